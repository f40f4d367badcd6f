"""Issue 47: the words on an RC netlist's scope are read off the netlist (dervish.views.rc_scope), not fixed in a
generator's text. Two hand-written netlists (tests/cases/rc-scope-*.spice: one ring with a resistor on every net,
the same ring with resistance on the phase nodes only) go through the reader and every renderer that states a
scope (octal-sampler's and phase-interp's datasheets, the Verilog-A view's header words, the layout and throughput
reports), each rendered from its committed data with the scope swapped; garbled netlists and data without a scope
fail. No simulation, no layout: plain files (the real extractions: tests/test_layout.py, tests/test_interp_layout.py)."""
from __future__ import annotations

import copy
import json
import re

import pytest

from dervish import REPO
from dervish.views import datasheet, interp_datasheet, rc_scope, trace, veriloga

CASES = REPO / "tests" / "cases"
EVERY = CASES / "rc-scope-every-net.spice"
PHASE = CASES / "rc-scope-phase-only.spice"
FIXED = ("phase nodes' wiring resistance", "every net's wiring resistance", "every wiring capacitance")


def _data(md: str) -> dict:
    return json.loads(trace.data_path(REPO / md).read_text())["data"]


# ------------------------------------------------------------------ the reader
def test_node_names_resolve_to_their_net():
    assert [rc_scope.net_of(n) for n in ("vdd", "vdd.t201", "trim1.n15", "ph0.2", "a_761_14986.t0", "a_761_14986")] \
        == ["vdd", "vdd", "trim1", "ph0", "a_761_14986", "a_761_14986"]


def test_every_net_fixture():
    s = rc_scope.read(EVERY)
    assert (s["subckt"], s["devices"], s["capacitors"], s["resistors"]) == ("ring3", 9, 9, 21)
    assert s["ports"] == ["vdd", "vss", "ph0", "ph1", "ph2", "trim0"]
    assert s["nets"] == ["vdd", "vss", "ph0", "ph1", "ph2", "trim0", "r0", "r1", "r2", "tn0"]
    assert s["bare_nets"] == []
    assert s["resistor_nets"] == {"vdd": 9, "vss": 4, "ph0": 1, "ph1": 1, "ph2": 1, "trim0": 1, "r0": 1, "r1": 1,
                                  "r2": 1, "tn0": 1}
    w = rc_scope.words(s)
    assert "wiring resistance on every one of the netlist's 10 nets (21 resistors: vdd 9, vss 4, " in w
    assert "without a resistor" not in w and "only" not in w
    assert rc_scope.short_words(s) == ("devices, wiring capacitance and the wiring resistance of every net "
                                       "(21 resistors on all 10 nets)")


def test_phase_only_fixture_names_the_nets_without_resistance():
    s = rc_scope.read(PHASE, "ring3")
    assert (s["devices"], s["capacitors"], s["resistors"]) == (9, 9, 7)
    assert s["resistor_nets"] == {"ph0": 1, "ph1": 1, "ph2": 1, "r0": 2, "r1": 1, "r2": 1}
    assert s["bare_nets"] == ["vdd", "vss", "trim0", "tn0"]
    w = rc_scope.words(s)
    assert "wiring resistance on 6 of the netlist's 10 nets only (7 resistors: ph0..ph2 1 each, r0 2, r1 1, r2 1)" in w
    assert w.endswith("; nets without a resistor: vdd, vss, trim0, tn0")
    assert "every" not in w
    sw = rc_scope.short_words(s)
    assert "on 6 of its 10 nets only" in sw and "nets without a resistor: vdd, vss, trim0, tn0" in sw


def test_the_words_change_with_the_netlist():
    assert rc_scope.words(rc_scope.read(EVERY)) != rc_scope.words(rc_scope.read(PHASE))
    assert rc_scope.short_words(rc_scope.read(EVERY)) != rc_scope.short_words(rc_scope.read(PHASE))


def test_runs_of_numbered_nets_and_magic_named_nets():
    s = {"nets": [f"r{i}" for i in range(8)] + ["r9", "a_1_2", "a_3_4", "vdd"],
         "resistor_nets": {**{f"r{i}": 5 for i in range(8)}, "r9": 5, "a_1_2": 1, "a_3_4": 3},
         "bare_nets": ["vdd"], "devices": 1, "capacitors": 1, "capacitor_nets": 1, "resistors": 52, "netlist": "x"}
    w = rc_scope.words(s)
    assert "r0..r7 5 each, r9 5, 2 nets Magic named itself (a_<x>_<y>) 4 in all, 1..3 each" in w
    assert w.startswith("1 device, wiring capacitance (1 capacitor on 1 net) and wiring resistance on 11 of")
    assert w.endswith("nets without a resistor: vdd")


@pytest.mark.parametrize("case", ["missing", "no_subckt", "two_nets", "no_ends", "unknown_element", "short_resistor",
                                  "two_subckts"])
def test_unreadable_netlists_fail(case, tmp_path):
    text = EVERY.read_text()
    f = tmp_path / f"{case}.spice"
    if case == "no_subckt":
        text = "\n".join(ln for ln in text.splitlines() if not ln.startswith((".subckt", ".ends")))
    elif case == "two_nets":          # a resistor joining vdd and vss belongs to no single net
        text = text.replace(".ends", "R99 vdd.t0 vss.t0 1.0\n.ends")
    elif case == "no_ends":
        text = text.replace(".ends", "")
    elif case == "unknown_element":
        text = text.replace(".ends", "V1 vdd vss 1.8\n.ends")
    elif case == "short_resistor":
        text = text.replace(".ends", "R99 vdd.t0\n.ends")
    elif case == "two_subckts":
        text = text + "\n.subckt other a b\nR0 a.1 a 1\n.ends\n"
    if case != "missing":
        f.write_text(text)
    with pytest.raises(rc_scope.ScopeError):
        rc_scope.read(f)
    if case == "two_subckts":       # named, the cell is read
        assert rc_scope.read(f, "ring3")["resistors"] == 21


def test_words_refuse_a_missing_scope():
    for bad in (None, {}, "every net's wiring resistance"):
        with pytest.raises(rc_scope.ScopeError, match=rc_scope.NOT_RECORDED):
            rc_scope.words(bad)


# ------------------------------------------------------------------ octal-sampler's datasheet
def _octal_md(scope: dict | None, netlist: str) -> str:
    d = copy.deepcopy(_data("blocks/octal-sampler/datasheet.md"))
    d["spec"]["post"]["netlist"] = netlist
    if scope is None:
        d["spec"]["post"].pop("rc_scope", None)
    else:
        d["spec"]["post"]["rc_scope"] = scope
    return trace.render_pure(datasheet.render, trace.roundtrip(d))


def _post_sentence(md: str) -> str:
    return next(ln for ln in md.splitlines() if "post-extraction figures from" in ln)


@pytest.mark.parametrize("net", [EVERY, PHASE])
def test_datasheet_sentence_is_read_off_the_netlist(net):
    """The specification section's post-extraction sentence carries the words of the netlist's own scope."""
    s = rc_scope.read(net)
    line = _post_sentence(_octal_md(s, f"build/pex/ring3/{net.name}"))
    assert f"read off that netlist: {rc_scope.words(s)})." in line
    assert not any(x in line for x in FIXED), line
    if net == PHASE:
        assert "nets without a resistor: vdd, vss, trim0, tn0" in line and "every one" not in line


def test_datasheet_sentences_differ_between_the_netlists():
    a = _post_sentence(_octal_md(rc_scope.read(EVERY), "build/pex/ring3/rc-scope-every-net.spice"))
    b = _post_sentence(_octal_md(rc_scope.read(PHASE), "build/pex/ring3/rc-scope-phase-only.spice"))
    strip = [re.sub(r"read off that netlist: .*", "", x.replace(n, "")) for x, n in
             ((a, "rc-scope-every-net.spice"), (b, "rc-scope-phase-only.spice"))]
    assert a != b and strip[0] == strip[1]


def test_datasheet_without_a_scope_does_not_render():
    with pytest.raises(rc_scope.ScopeError, match=rc_scope.NOT_RECORDED):
        _octal_md(None, "build/pex/ring3/rc-scope-every-net.spice")


def test_datasheet_scope_of_another_file_says_so():
    s = rc_scope.read(EVERY) | {"provenance": "a re-extraction of the same layout"}
    md = _octal_md(s, "build/pex/ring3/earlier.spice")
    line = _post_sentence(md)
    assert "read off `rc-scope-every-net.spice`: " in line
    assert ("The scope was read off `rc-scope-every-net.spice`, not off `earlier.spice`: a re-extraction of the same "
            "layout.") in line


def test_datasheet_post_scope_from_the_run_or_the_netlist(tmp_path):
    """_spec_data's scope: as recorded with the post-extraction run, else read off its netlist, else an error."""
    s = rc_scope.read(PHASE)
    assert datasheet._post_scope("octal-sampler", {"rc_scope": s, "netlist": "gone.spice"}) == s
    f = tmp_path / "octal_sampler.pex.rc.x.spice"
    f.write_text(PHASE.read_text().replace("ring3", "octal_sampler"))
    assert datasheet._post_scope("octal-sampler", {"netlist": str(f)})["bare_nets"] == s["bare_nets"]
    with pytest.raises(rc_scope.ScopeError, match=rc_scope.NOT_RECORDED):
        datasheet._post_scope("octal-sampler", {"netlist": str(tmp_path / "gone.spice"), "source": "x.json"})


# ------------------------------------------------------------------ phase-interp's datasheet
def test_interp_datasheet_extraction_words_follow_both_netlists():
    d = copy.deepcopy(_data("blocks/phase-interp/datasheet.md"))
    d["netlist"], d["ring_netlist"] = PHASE.name, EVERY.name
    d["extraction"] = {"netlist": rc_scope.read(PHASE), "ring_netlist": rc_scope.read(EVERY)}
    md = trace.render_pure(interp_datasheet.render_md, trace.roundtrip(d))
    assert (f"Extraction of this block's RC netlist `{PHASE.name}` (read off that netlist): "
            f"{rc_scope.words(rc_scope.read(PHASE))}.") in md
    assert (f"Extraction of {d['driven_by']}'s RC netlist `{EVERY.name}` (read off that netlist): "
            f"{rc_scope.words(rc_scope.read(EVERY))}.") in md
    d["extraction"] = None
    with pytest.raises(rc_scope.ScopeError):
        trace.render_pure(interp_datasheet.render_md, trace.roundtrip(d))


def test_interp_datasheet_has_no_fixed_scope_constant():
    assert not hasattr(interp_datasheet, "RC_SCOPE")


# ------------------------------------------------------------------ the Verilog-A view's words
def test_characterised_text_is_read_off_the_netlist(tmp_path):
    for net in (EVERY, PHASE):
        s = rc_scope.read(net)
        recorded = veriloga.characterised_text({"block": "octal-sampler", "netlist": str(net), "rc_scope": s})
        assert recorded == f"the RC-extracted netlist of the generated layout ({net.name}: {rc_scope.short_words(s)})"
        assert not any(x in recorded for x in FIXED)
    f = tmp_path / "octal_sampler.pex.rc.y.spice"
    f.write_text(PHASE.read_text().replace("ring3", "octal_sampler"))
    read_now = veriloga.characterised_text({"block": "octal-sampler", "netlist": str(f)})
    assert "nets without a resistor: vdd, vss, trim0, tn0" in read_now
    with pytest.raises(rc_scope.ScopeError, match=rc_scope.NOT_RECORDED):
        veriloga.characterised_text({"block": "octal-sampler", "netlist": str(tmp_path / "gone.spice")})
    assert "schematic" in veriloga.characterised_text({"netlist": "schematic"})


# ------------------------------------------------------------------ the layout and throughput reports
@pytest.mark.parametrize("md,render,short", [("reports/octal-sampler-layout.md", "dervish.signoff.report:render", False),
                                             ("reports/sim-throughput.md", "dervish.benches.throughput:render", True)])
def test_reports_read_the_scope_off_the_netlist(md, render, short):
    d = copy.deepcopy(_data(md))
    d["rc_netlist"] = f"build/layout/ring3/{PHASE.name}"
    d["rc_scope"] = rc_scope.read(PHASE)
    text = trace.render_pure(render, trace.roundtrip(d))
    w = (rc_scope.short_words if short else rc_scope.words)(d["rc_scope"])
    assert f"read off that netlist: {w}" in text
    assert not any(x in text for x in FIXED), [x for x in FIXED if x in text]
    d.pop("rc_scope")
    with pytest.raises(rc_scope.ScopeError):
        trace.render_pure(render, trace.roundtrip(d))


# ------------------------------------------------------------------ the committed reports
def test_committed_reports_state_a_scope_read_off_a_netlist():
    """octal-sampler's datasheet, its layout report and the throughput report carry a scope read off a netlist,
    and their text its words (the rest of the text is held to the data by tests/test_trace.py)."""
    for md, scope in (("blocks/octal-sampler/datasheet.md", lambda d: d["spec"]["post"]["rc_scope"]),
                      ("reports/octal-sampler-layout.md", lambda d: d["rc_scope"]),
                      ("reports/sim-throughput.md", lambda d: d["rc_scope"])):
        s = scope(_data(md))
        assert s["resistor_nets"] and s["nets"], md
        text = (REPO / md).read_text()
        assert rc_scope.short_words(s) in text or rc_scope.words(s) in text, md
        assert "phase nodes' wiring resistance" not in text, md
