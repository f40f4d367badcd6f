"""Hand-over views of phase-interp (issue 20): LEF, Verilog-A view, datasheet; each check shown failing on a
planted fault (edited copies in tmp_path, never the committed views).

Cost: the LEF check builds the interpolator's layout if it is missing (shared with test_interp_layout.py,
about 10 s) and writes a fresh LEF with Magic; the Verilog-A checks compile the view and run it five times
(three corners, one planted table, once beside octal-sampler's view; 266 ns each). Needs magic, openvaf and
ngspice on PATH and the kit at $PDK_ROOT/$PDK."""
from __future__ import annotations

import json
import re

import numpy as np
import pytest

from dervish.benches import conditions as C
from dervish.views import datasheet, interp_datasheet, interp_va, lef

BLOCK = "phase-interp"


# ------------------------------------------------------------------ LEF
@pytest.fixture(scope="module")
def layout():
    from dervish.signoff.extract import area
    from dervish.signoff.flow import ensure_layout
    ensure_layout(BLOCK, quiet=True)
    a = area(BLOCK)
    b = lef.load(BLOCK)
    return {"bbox": (a["width_um"], a["height_um"]), "netlist": b.netlist_path, "cell": b.params.subckt,
            "roles": lef.pin_roles(b.params)}


def _check(layout, path):
    return lef.check(path, layout["netlist"], layout["cell"], layout["bbox"], layout["roles"])


def test_committed_lef_matches_netlist_and_layout(layout):
    path = lef.lef_path(BLOCK)
    assert path.exists(), "run `make lef BLOCK=phase-interp`"
    assert _check(layout, path) == []
    m = lef.parse(path)
    assert list(m.pins) == lef.netlist_ports(layout["netlist"], layout["cell"])
    assert len(m.pins) == 17
    assert (m.pins["vdd"].direction, m.pins["vdd"].use) == ("INOUT", "POWER")
    assert (m.pins["vss"].direction, m.pins["vss"].use) == ("INOUT", "GROUND")
    # the interpolator takes the phases and the code, and gives out
    assert all((m.pins[f"ph{i}"].direction, m.pins[f"ph{i}"].use) == ("INPUT", "SIGNAL") for i in range(8))
    assert all((m.pins[f"c{i}"].direction, m.pins[f"c{i}"].use) == ("INPUT", "SIGNAL") for i in range(6))
    assert (m.pins["out"].direction, m.pins["out"].use) == ("OUTPUT", "SIGNAL")
    assert abs(m.size[0] - layout["bbox"][0]) <= lef.SIZE_TOL_UM and abs(m.size[1] - layout["bbox"][1]) <= lef.SIZE_TOL_UM


def test_magic_writes_the_same_lef(layout, tmp_path):
    """The committed LEF is what Magic writes from the current layout (not stale)."""
    fresh = lef.write(BLOCK, quiet=True, dest=tmp_path / "fresh.lef")
    assert _check(layout, fresh) == []
    assert fresh.read_text() == lef.lef_path(BLOCK).read_text()


def _planted(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_lef_planted_pin_removed(layout, tmp_path):
    text = lef.lef_path(BLOCK).read_text()
    cut = re.sub(r"\n  PIN c3\n.*?\n  END c3", "", text, flags=re.S)
    assert cut != text
    probs = _check(layout, _planted(tmp_path, "cut.lef", cut))
    assert any("without a LEF pin" in p and "c3" in p for p in probs), probs


@pytest.mark.parametrize("axis", ["width", "height"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_lef_size_just_past_the_tolerance(layout, tmp_path, axis, sign):
    """The SIZE check's tolerance (one LEF unit, 0.005 um) on each side: 0.004 um off passes, 0.006 um fails."""
    text = lef.lef_path(BLOCK).read_text()
    w, h = lef.parse(lef.lef_path(BLOCK)).size

    def with_size(d):
        ww, hh = (w + d, h) if axis == "width" else (w, h + d)
        return re.sub(r"SIZE \S+ BY \S+", f"SIZE {ww:.3f} BY {hh:.3f}", text)

    assert _check(layout, _planted(tmp_path, "in.lef", with_size(sign * 0.004))) == []
    probs = _check(layout, _planted(tmp_path, "out.lef", with_size(sign * 0.006)))
    assert any(f"SIZE {axis}" in p for p in probs), probs


def test_lef_planted_direction_and_use(layout, tmp_path):
    text = lef.lef_path(BLOCK).read_text()
    bad = re.sub(r"(PIN ph2\n\s+)DIRECTION INPUT", r"\1DIRECTION OUTPUT", text)
    assert bad != text
    probs = _check(layout, _planted(tmp_path, "dir.lef", bad))
    assert any("pin ph2" in p and "DIRECTION OUTPUT" in p for p in probs), probs
    bad = re.sub(r"(PIN out\n\s+DIRECTION OUTPUT ;\n\s+)USE SIGNAL", r"\1USE CLOCK", text)
    assert bad != text
    probs = _check(layout, _planted(tmp_path, "use.lef", bad))
    assert any("pin out" in p and "USE CLOCK" in p for p in probs), probs


def test_lef_pin_off_metal_is_caught(layout, tmp_path):
    """A pin whose shapes are not on metal (here moved to poly) is no pin a router can reach."""
    text = lef.lef_path(BLOCK).read_text()
    m = re.search(r"\n  PIN out\n.*?\n  END out", text, flags=re.S)
    bad = text[:m.start()] + re.sub(r"LAYER \S+ ;", "LAYER poly ;", m.group(0)) + text[m.end():]
    probs = _check(layout, _planted(tmp_path, "poly.lef", bad))
    assert any("pin out" in p and "no shape on metal" in p for p in probs), probs


# ------------------------------------------------------------------ Verilog-A
# The view is characterised on the post-layout ring-driven runs (both blocks RC-extracted, about 1300 CPU-s
# each); `make va BLOCK=phase-interp` records what the comparison needs of them (one settled period of the ports
# and every code's measured window) in tests/cases/phase-interp-va.json. Here the committed view is compiled and
# simulated afresh (the ports replayed, the 64-code schedule, the same measurement code) and held against them.
@pytest.fixture(scope="module")
def refs():
    assert interp_va.FIXTURE.exists(), "run `make va BLOCK=phase-interp`"
    return json.loads(interp_va.FIXTURE.read_text())


@pytest.fixture(scope="module")
def va_cmp(refs):
    assert interp_va.va_path(BLOCK).exists(), "run `make va BLOCK=phase-interp`"
    return interp_va.compare(BLOCK, refs=refs)


def test_va_tables_are_the_recorded_transistor_runs(refs):
    """Every table entry of the committed view is the recorded transistor-level measurement of that code."""
    va = interp_va.va_path(BLOCK)
    assert [c["cond"] for c in refs["corners"]] == [c.label for c in C.SHORT_SPEC]
    for i, rc in enumerate(refs["corners"]):
        t = interp_va.table(va, i)
        assert len(rc["windows"]) == 64
        for code, w in enumerate(rc["windows"]):
            assert t["lam"][code] == pytest.approx((w["rise_lag_s"] / w["period_s"]) % 1.0, abs=2e-6), (i, code)
            assert t["dout"][code] == pytest.approx(w["duty"], abs=2e-5), (i, code)
            assert t["idd"][code] == pytest.approx(w["idd_a"], rel=1e-4), (i, code)
    assert refs["netlist"] in va.read_text()


def test_va_matches_the_transistor_level_block_at_tt_and_the_extremes(va_cmp):
    assert [c["cond"] for c in va_cmp] == [c.label for c in C.SHORT_SPEC]
    for c in va_cmp:
        assert "failed" not in c, c.get("failed")
        assert c["ok"], (c["cond"], c["worst"], c["codes"])
        assert len(c["phase_err_lsb"]) == 64
        assert max(map(abs, c["phase_err_lsb"])) <= interp_va.TOL_LSB


def test_va_tolerances_are_the_stated_ones():
    assert (interp_va.TOL_LSB, interp_va.TOL_DUTY, interp_va.TOL_IDD_REL) == (0.1, 0.005, 0.01)
    assert [c.label for c in interp_va.CONDS] == ["tt/27C/1.80V", "ss/125C/1.62V", "ff/-40C/1.98V"]


def _shifted(win, code, what, amount):
    out = [dict(w) for w in win]
    w = out[code]
    if what == "phase":
        w["rise_lag_s"] += amount * w["period_s"] / 64
    elif what == "duty":
        w["duty"] += amount
    else:
        w["idd_a"] *= 1 + amount
    return out


@pytest.mark.parametrize("what", ["phase", "duty", "idd"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_va_gate_just_past_each_tolerance(refs, what, sign):
    """The comparison's gate on each side of each tolerance: 5 % inside passes, 5 % past fails."""
    tol = {"phase": interp_va.TOL_LSB, "duty": interp_va.TOL_DUTY, "idd": interp_va.TOL_IDD_REL}[what]
    tr = refs["corners"][0]["windows"]
    assert interp_va.judge(tr, tr)["ok"]
    assert interp_va.judge(_shifted(tr, 37, what, sign * 0.95 * tol), tr)["ok"]
    bad = interp_va.judge(_shifted(tr, 37, what, sign * 1.05 * tol), tr)
    assert not bad["ok"]
    if what in ("phase", "duty"):
        assert bad["codes"][what] == 37


def test_va_planted_table_error_is_caught(refs, tmp_path):
    """A view whose tt table puts code 21 0.2 LSB late (text edited, compiled afresh) fails the comparison at that code."""
    va = interp_va.va_path(BLOCK)
    text = va.read_text()
    lam = interp_va.table(va, 0)["lam"][21]
    old = f"21: begin lam = {lam:.6f};"
    assert text.count(old) >= 1
    i = text.index("if (corner == 0)")
    j = text.index(old, i)
    bad = text[:j] + f"21: begin lam = {(lam + 0.2 / 64) % 1.0:.6f};" + text[j + len(old):]
    planted = tmp_path / va.name
    planted.write_text(bad)
    one = {"corners": refs["corners"][:1], "netlist": refs["netlist"]}
    out = interp_va.compare(BLOCK, va=planted, osdi=interp_va.compile_va(planted, tmp_path), refs=one)
    assert not out[0]["ok"]
    assert out[0]["codes"]["phase"] == 21
    assert out[0]["worst"]["phase_lsb"] == pytest.approx(0.2, abs=0.06)


@pytest.fixture(scope="module")
def pair_views():
    return interp_va.pair_views(BLOCK)


def test_va_runs_beside_octal_samplers_view(pair_views):
    """octal-sampler's own view drives this one through the 64 codes: it oscillates at its tt frequency, the
    output follows every code (monotonic), and each code's INL and DNL are the table's within TOL_LSB."""
    pv = pair_views
    assert "failed" not in pv, pv.get("failed")
    assert 1.3e9 < pv["freq_hz"] < 1.9e9
    assert pv["ok"], (pv["worst_lsb"], pv["dnl"], pv["table_dnl"])


@pytest.mark.parametrize("sign", [+1, -1])
def test_pair_gate_just_past_its_tolerance(refs, sign):
    tr = refs["corners"][0]["windows"]
    lam = [(w["rise_lag_s"] / w["period_s"]) % 1.0 for w in tr]
    from dervish.benches import interp as I

    def got(shift):
        ph = I.unwrap_codes(np.array(lam) * 64)
        ph[40] += shift
        return I.linearity(ph)
    assert interp_va.pair_judge(got(0.0), lam)["ok"]
    # one code moved by s changes its own INL by about s (less the mean's share) and two DNL steps by s
    assert interp_va.pair_judge(got(sign * 0.95 * interp_va.TOL_LSB), lam)["ok"]
    assert not interp_va.pair_judge(got(sign * 1.05 * interp_va.TOL_LSB), lam)["ok"]


# ------------------------------------------------------------------ datasheet
def test_datasheet_consistent_and_from_its_data():
    from dervish.views import trace
    path = interp_datasheet.datasheet_path(BLOCK)
    assert path.exists(), "run `make datasheet BLOCK=phase-interp`"
    md = path.read_text()
    assert datasheet.consistency(md) == []
    assert trace.check(path) == []
    for sec in ("## Description", "## Pinout", "## Code to phase", "## Specification", "## Verilog-A view",
                "## Layout", "## How it was measured"):
        assert sec in md, sec
    for png in re.findall(r"\]\((datasheet/[^)]+\.png)\)", md):
        f = path.parent / png
        assert f.exists(), png
        assert f.stat().st_size < 150_000, (png, f.stat().st_size)
    figs = datasheet.read_figures(md)
    assert {f"dnl {c.label}" for c in C.SHORT_SPEC} <= set(figs)


def test_datasheet_figures_are_the_recorded_runs(refs):
    """Each condition's DNL and INL in the datasheet is what the recorded transistor-level windows give
    (benches/interp.py figures(), recomputed here); a figure edited in the text and its list fails."""
    from dervish.benches import interp as I
    md = interp_datasheet.datasheet_path(BLOCK).read_text()
    fresh = {}
    for rc in refs["corners"]:
        fig = I.figures(rc["windows"])
        fresh[f"dnl {rc['cond']}"] = fig["rise"]["dnl_max"]
        fresh[f"inl {rc['cond']}"] = fig["rise"]["inl_max"]
        fresh[f"freq_hz {rc['cond']}"] = 1 / fig["period_s"]
    assert datasheet.against_run(md, fresh, rel_tol=1e-9) == []
    key = f"dnl {C.NOMINAL.label}"
    planted = md.replace(repr(datasheet.read_figures(md)[key]), repr(fresh[key] * 1.02))
    assert planted != md
    assert datasheet.against_run(planted, fresh, rel_tol=1e-9)


def test_datasheet_va_figures_are_this_runs(va_cmp):
    md = interp_datasheet.datasheet_path(BLOCK).read_text()
    fresh = {f"va phase_err_lsb {c['cond']}": c["worst"]["phase_lsb"] for c in va_cmp}
    assert datasheet.against_run(md, fresh, rel_tol=1e-6) == []


def test_datasheet_planted_hand_edit():
    md = interp_datasheet.datasheet_path(BLOCK).read_text()
    figs = datasheet.read_figures(md)
    key = f"inl {C.SLOW.label}"
    printed = f"{figs[key]:.3f} LSB"
    body, tail = md.split("<!-- dervish")
    assert printed in body
    bad = body.replace(printed, f"{figs[key] + 0.1:.3f} LSB") + "<!-- dervish" + tail
    assert datasheet.consistency(bad)


# ------------------------------------------------------------------ the pair's report
def _run(dnl, inl, min_step=0.5):
    py = {"period_s": 650e-12, "lsb_s": 650e-12 / 64, "rise": {"dnl_max": dnl, "inl_max": inl, "min_step": min_step},
          "duty_min": 0.47, "duty_max": 0.52, "idd_max_a": 0.8e-3}
    return {"py": py, "meas": {"rise": {"dnl_max": dnl, "inl_max": inl}}}


def test_pair_report_counts_runs_just_past_the_blocks_limits():
    """The pair's report is not judged, but it counts the runs past the interpolator's own limits (read from its
    spec.yaml): 1 % past counts, 1 % inside does not, on DNL and INL; a non-monotonic and an unmeasurable run too."""
    from dervish.spec import pair
    lim = pair.limits()
    assert (lim["dnl"]["max"], lim["inl"]["max"]) == (0.5, 1.0)
    labs = ["tt/27C/1.80V", "ss/125C/1.62V", "ff/-40C/1.98V"]
    ring = {labs[0]: _run(0.99 * 0.5, 0.99 * 1.0) | {"trim_code": 3},
            labs[1]: _run(1.01 * 0.5, 0.99 * 1.0) | {"trim_code": 7},
            labs[2]: _run(0.99 * 0.5, 1.01 * 1.0, min_step=-0.01) | {"trim_code": 0}}
    runs = [_run(0.2, 0.3) | {"seed": 1}, {"failed": "no out edge", "seed": 2}, _run(0.6, 1.2) | {"seed": 3}]
    m = {"form": "short", "netlist": "a.spice", "ring_netlist": "b.spice", "gds": "g", "conds": labs, "ring": ring,
         "both": {"cond": "tt_mm/27C/1.80V", "trim_code": 3, "runs": runs}, "seconds": 1.0}
    d = pair.report_data(m, lim)
    assert d["past"] == {"dnl": 2, "inl": 2}
    assert d["nonmono"] == 1 and d["failed"] == 1
    assert d["mc_stats"]["dnl"]["n"] == 2 and d["mc_stats"]["dnl"]["max"] == pytest.approx(0.6)
    md = pair.report_md(d)
    assert "not measurable: no out edge" in md and "past its INL limit: 2" in md
