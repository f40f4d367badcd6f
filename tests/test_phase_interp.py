"""phase-interp (issue 18): the gate list decodes every code as docs/phase-interp.md says, both backends
draw the same kit devices, the committed netlist is fresh, every spec row's gate fails just past its
limit, the checker holds the issue's table, the linearity arithmetic and the model, the short form
(CI) with its second measurement path, and the planted fault (one weight leg's device halved fails
the DNL row)."""
from __future__ import annotations

import copy
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
import yaml

from dervish import REPO
from dervish.benches import conditions as C
from dervish.benches import interp as I
from dervish.generators import interp_netlist
from dervish.generators.interp import DEVICES, EDGE_ORDER, LEGS, selected
from dervish.model import interp as M
from dervish.spec import check, interp_check
from dervish.spec.check import Figure
from dervish.spec.table import load

from brief_check import conformance
from helpers import run_cli

BLOCK = "phase-interp"
CASES = Path(__file__).parent / "cases"
GATES = yaml.safe_load((CASES / f"gates-{BLOCK}.yaml").read_text())
BRIEF = yaml.safe_load((CASES / f"brief-{BLOCK}.yaml").read_text())
ROWS = {r.id: r for r in load(BLOCK)}
P = I.load(BLOCK).params


# ------------------------------------------------------------------ the gate list, as logic
def evaluate(code: int) -> dict:
    """Every static node of the gate list for one code (boolean), and what drives e, o and m."""
    v = {"vdd": True, "vss": False} | {f"c{b}": bool((code >> b) & 1) for b in range(6)}
    fn = {"inv": lambda a: not a, "nand2": lambda a, b: not (a and b), "nand3": lambda a, b, c: not (a and b and c),
          "nor2": lambda a, b: not (a or b), "nor3": lambda a, b, c: not (a or b or c),
          "aoi21": lambda a, b, c: not ((a and b) or c), "oai21": lambda a, b, c: not ((a or b) and c),
          "aoi22": lambda a, b, c, d: not ((a and b) or (c and d))}
    data = {"eb", "ob", "e", "o", "m"} | {f"ph{i}" for i in range(8)}     # the clocked path: not static logic
    pending = [g for g in P.gates() if g.kind in fn and not data & {net for _, net in g.pins}]
    while pending:                     # static logic: evaluate in dependency order
        left = []
        for g in pending:
            ins = [net for pin, net in g.pins if pin != "y"]
            if all(n in v for n in ins):
                v[g.net("y")] = fn[g.kind](*[v[n] for n in ins])
            else:
                left.append(g)
        assert len(left) < len(pending), f"a loop or an undriven input among {[g.name for g in left]}"
        pending = left
    on = {}
    for g in P.gates():
        if g.kind in ("tinv", "tinvi"):
            en, enb = v[g.net("en")], v[g.net("enb")]
            assert en != enb, f"{g.name}: en and enb equal at code {code}"
            if en:
                on.setdefault(g.net("y"), []).append(g.net("a"))
    return on


@pytest.mark.parametrize("code", range(64))
def test_decoder_selects_the_pair_and_the_weight(code):
    on = evaluate(code)
    want = selected(code)
    ye, yo = P.mux_out
    assert on[ye] == [P.mux_in(want["even_port"])] and on[yo] == [P.mux_in(want["odd_port"])]
    assert sorted(on["m"]) == sorted(["e"] * (LEGS - want["n_o"]) + ["o"] * want["n_o"])


def test_code_to_phase_map():
    """Sector k pairs e_k and e_k+1 (45 deg apart, edge order ph0 ph5 ph2 ...); the weight moves from the
    earlier to the later of the two one leg per code, continuing across every sector edge."""
    slot = {port: j for j, port in enumerate(EDGE_ORDER)}
    for code in range(64):
        s = selected(code)
        k, w = s["sector"], s["weight"]
        early, late = (s["even_port"], s["odd_port"]) if k % 2 == 0 else (s["odd_port"], s["even_port"])
        assert slot[early] == k and slot[late] == (k + 1) % 8
        n_late = s["n_o"] if k % 2 == 0 else LEGS - s["n_o"]
        assert n_late == w
        assert s["phase_deg"] == pytest.approx(45 * k + 5.625 * w)


# ------------------------------------------------------------------ netlists: both backends, kit devices only
def cards(text):
    out = []
    for raw in text.splitlines():
        ln = raw.strip()
        if not ln or ln.startswith("*"):
            continue
        if ln.startswith("+"):
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def devices(text):
    cs = cards(text)
    s = next(i for i, c in enumerate(cs) if c.lower().startswith(".subckt"))
    e = next(i for i, c in enumerate(cs) if c.lower().startswith(".ends"))
    assert cs[:s] == [] and cs[e + 1:] == [], "cards outside the subcircuit"
    dev = {}
    for c in cs[s + 1:e]:
        t = c.split()
        pr = {}
        while "=" in t[-1]:
            k, val = t.pop().split("=", 1)
            pr[k.lower()] = float(val.strip("'"))
        dev[t[0].lower()] = (tuple(t[1:-1]), t[-1], pr["w"], pr["l"], int(pr["nf"]), tuple(sorted(pr)))
    return cs[s].split()[1:], dev


@pytest.fixture(scope="module")
def both():
    return {be: interp_netlist(P, be) for be in ("jinja", "hdl21")}


def test_backends_give_the_same_devices(both):
    pj, dj = devices(both["jinja"])
    ph, dh = devices(both["hdl21"])
    assert pj == ph and pj[0].lower() == P.subckt and pj[1:] == P.ports
    assert dj == dh
    assert len(dj) == P.device_count() == sum(DEVICES[g.kind] for g in P.gates())


def test_only_the_two_1v8_devices(both):
    for be, text in both.items():
        _, dev = devices(text)
        assert {m for _, m, *_ in dev.values()} == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}, be
        for name, (nodes, model, w, l, nf, keys) in dev.items():
            assert name[0] == "x" and len(nodes) == 4 and keys == ("l", "nf", "w"), name
            assert nodes[3] == ("vdd" if model.endswith("pfet_01v8") else "vss"), name
            assert w / nf >= 0.42 - 1e-9 and l >= 0.15 - 1e-9, name
        low = text.lower()
        assert ".model" not in low and ".include" not in low and ".lib" not in low


def test_committed_netlist_is_fresh():
    p = run_cli("netlist", BLOCK, "--backend", "jinja", timeout=120)
    assert p.returncode == 0, p.stderr
    assert (REPO / "blocks" / BLOCK / f"{BLOCK}.spice").read_text() == p.stdout, \
        f"regenerate: dervish netlist {BLOCK} --backend jinja -o blocks/{BLOCK}/{BLOCK}.spice"


def test_netgen_hdl21_equals_jinja(both, tmp_path):
    from dervish.signoff.netgen import compare
    for be, text in both.items():
        (tmp_path / f"{be}.spice").write_text(text)
    r = compare(tmp_path / "hdl21.spice", P.subckt, tmp_path / "jinja.spice", P.subckt, tmp_path / "lvs")
    assert r.match and r.unique and r.pins_match and not r.property_errors, r.summary()


# ------------------------------------------------------------------ every gate, just past and just inside
REL = float(GATES["rel"])


def _judged(rid, value, **kw):
    rows, ok = check.table(BLOCK, {rid: Figure(value=value, condition="gate case", **kw)})
    assert len(rows) == 1 and rows[0]["pass"] is ok
    return rows[0]


def _edge_cases():
    out = []
    for rid, case in GATES["rows"].items():
        lim = ROWS[rid].limit
        if "pass" in case:
            out += [(rid, f"{rid}={v}", v, True) for v in case["pass"]] + [(rid, f"{rid}={v}", v, False) for v in case["fail"]]
            continue
        for edge in case["edges"]:
            L = lim[edge]
            past, inside = (L * (1 - REL), L * (1 + REL)) if edge == "min" else (L * (1 + REL), L * (1 - REL))
            if "min" in lim and "max" in lim:
                mid = (lim["min"] + lim["max"]) / 2
                past, inside = ((past, mid), (inside, mid)) if edge == "min" else ((mid, past), (mid, inside))
            out += [(rid, f"{rid}-just-past-{edge}", past, False), (rid, f"{rid}-just-inside-{edge}", inside, True)]
    return out


def test_cases_cover_every_row():
    assert set(GATES["rows"]) == set(ROWS)


@pytest.mark.parametrize("rid,name,value,ok", _edge_cases(), ids=[c[1] for c in _edge_cases()])
def test_row_gate(rid, name, value, ok):
    assert _judged(rid, value)["pass"] is ok, (name, value)


def test_area_row_is_the_layouts_bounding_box():
    """Laid out (issue 19): the area row reads the generated layout's bounding box, never an estimate."""
    from dervish.signoff.extract import area
    from dervish.signoff.flow import ensure_layout
    fig = interp_check.layout_area(BLOCK)
    assert not fig.estimate and fig.value == pytest.approx(area(ensure_layout(BLOCK, quiet=True))["mm2"])
    assert _judged("area", fig.value)["pass"] is (fig.value <= ROWS["area"].limit["max"])


# ------------------------------------------------------------------ the checker against the issue's table
def _checker():
    def conds(cs):
        return {(c.corner, round(float(c.vdd), 2), float(c.temp)) for c in cs}
    forms = {f: {"mode_conds": conds(interp_check._forms(f)["spec_conds"]),
                 "spec_conds": conds(interp_check._forms(f)["spec_conds"]), "jitter_conds": set(),
                 "mc": interp_check._forms(f)["mc"], "random_starts": 0, "starts": set()} for f in interp_check.FORMS}
    from dervish.spec.summary import judged_on
    return {"rows": {r.id: dict(r.limit) for r in load(BLOCK)}, "forms": forms, "judged_on": judged_on(BLOCK)}


def test_spec_and_forms_hold_the_issues_table():
    real = _checker()
    assert set(BRIEF["rows"]) == set(real["rows"])
    assert conformance(BRIEF, real) == []


@pytest.mark.parametrize("name,edit", [
    ("DNL eased", lambda c: c["rows"]["dnl"].update(max=0.6)),
    ("INL eased", lambda c: c["rows"]["inl"].update(max=1.5)),
    ("current eased", lambda c: c["rows"]["supply_current"].update(max=1.1e-3)),
    ("duty widened", lambda c: c["rows"]["duty"].update(min=0.44)),
    ("monotonic allows one", lambda c: c["rows"]["monotonic"].update(equals=1)),
    ("area eased", lambda c: c["rows"]["area"].update(max=0.01)),
    ("short form without ss", lambda c: c["forms"]["short"]["spec_conds"].discard(("ss", 1.62, 125.0))),
    ("4 MC samples short", lambda c: c["forms"]["short"].update(mc=4)),
    ("8 MC samples full", lambda c: c["forms"]["full"].update(mc=8)),
    ("not judged on rc", lambda c: c.update(judged_on=[f for f in c["judged_on"] if f["netlist"] != "rc"])),
])
def test_a_modified_checker_fails_the_table(name, edit):
    chk = copy.deepcopy(_checker())
    edit(chk)
    assert conformance(BRIEF, chk), name


# ------------------------------------------------------------------ linearity arithmetic and the model
def test_linearity_of_an_ideal_curve_and_of_planted_errors():
    ideal = np.arange(64) + 3.7
    lin = I.linearity(ideal)
    assert lin["dnl_max"] == pytest.approx(0, abs=1e-12) and lin["inl_max"] == pytest.approx(0, abs=1e-12)
    assert lin["monotonic"] and lin["offset_lsb"] == pytest.approx(3.7)
    bent = ideal.copy()
    bent[20:] += 0.6                       # one step 0.6 LSB long: DNL +0.6 there and -0.6 across the period
    lin = I.linearity(bent)
    assert lin["dnl"][19] == pytest.approx(0.6) and lin["dnl"][63] == pytest.approx(-0.6)
    assert lin["dnl_max"] == pytest.approx(0.6)
    back = ideal.copy()
    back[30] -= 1.2                        # code 30 before code 29: not monotonic
    lin = I.linearity(back)
    assert not lin["monotonic"] and lin["min_step"] == pytest.approx(-0.2)
    # a curve measured at half the step (a factor of 2) is far off; the unwrap keeps 64 steps = 64 LSB
    half = I.linearity(I.unwrap_codes((np.arange(64) * 0.5) % 64))
    assert half["dnl_max"] > 0.4 and half["inl_max"] > 10


def test_unwrap_follows_the_codes_across_the_period():
    lag = (np.arange(64) + 50.0) % 64      # lags wrap at one period
    ph = I.unwrap_codes(lag)
    assert np.allclose(np.diff(ph), 1.0)
    rev = I.unwrap_codes((-np.arange(64) + 50.0) % 64)   # a swapped sense runs backwards: every step < 0
    assert not I.linearity(rev)["monotonic"]


def test_model_slew_argument():
    assert M.inl(M.phases(8.0)).max() == pytest.approx(0, abs=1e-12)      # tau = spacing: linear
    assert np.max(np.abs(M.inl(M.phases(4.0)))) > 0.3                       # tau = spacing / 2: bent
    assert M.fit(M.phases(5.0))["tau_lsb"] == pytest.approx(5.0, abs=0.06)
    assert 0.75 < M.fit(M.phases(5.0))["tau_linear"] <= 1.0     # INL < 0.05 LSB a little before tau = spacing


# ------------------------------------------------------------------ the short form (CI) and the planted fault
@pytest.fixture(scope="module")
def short_form():
    """`dervish check phase-interp --form short` as a user runs it, and the data it measured."""
    p = run_cli("check", BLOCK, "--form", "short", timeout=3 * 3600)
    import json
    from dervish import BUILD
    d = json.loads((BUILD / "results" / f"check_{BLOCK}_short.json").read_text())
    return p, d


def test_short_form_prints_the_table(short_form):
    p, d = short_form
    assert p.returncode in (0, 1), p.stderr[-3000:]
    assert "| row | condition | measured | limit |" in p.stdout
    for r in ROWS.values():
        assert f"| {r.name} |" in p.stdout, r.name
    assert ("overall: PASS" in p.stdout) is (p.returncode == 0)
    rows = {r["id"]: r for r in d["rows"]}
    assert set(rows) == set(ROWS)
    assert not rows["area"]["estimate"]


def test_short_form_rows_are_the_worst_of_the_runs(short_form):
    """Recomputed from the per-run data: max |DNL| and |INL| of the rising edge over every condition and
    sample, both measurement paths within MEAS_TOL-sized agreement, the current the worst code window."""
    _, d = short_form
    data = d["data"]
    rows = {r["id"]: r for r in d["rows"]}
    assert len(data["ring"]) == 3 and len(data["mc"]["runs"]) == interp_check.SHORT_SAMPLES
    failed = interp_check.failed_runs(data)
    for rid in ("dnl", "inl", "monotonic", "duty", "supply_current"):     # a run that did not interpolate fails them
        assert (rows[rid]["error"] is not None) is bool(failed) and (not failed or not rows[rid]["pass"]), rid
    runs = [r for r in list(data["ring"].values()) + data["mc"]["runs"] if "failed" not in r]
    for rid, key in (("dnl", "dnl_max"), ("inl", "inl_max")) if runs else ():
        py = [max(abs(x) for x in r["py"]["rise"][key[:3]]) for r in runs]
        assert rows[rid]["value"] == pytest.approx(max(py), rel=1e-12)
        ms = [r["meas"]["rise"][key] for r in runs]
        assert max(ms) == pytest.approx(max(py), abs=0.2)          # the second path, independently
    assert rows["monotonic"]["value"] == sum(sum(s <= 0 for s in r["py"]["rise"]["steps"]) for r in runs)
    assert rows["supply_current"]["value"] == pytest.approx(max(r["py"]["idd_max_a"] for r in data["ring"].values()
                                                                if "failed" not in r))
    lo, hi = rows["duty"]["value"]
    assert lo == pytest.approx(min(r["py"]["duty_min"] for r in runs)) and hi == pytest.approx(max(r["py"]["duty_max"] for r in runs))
    for r in runs:             # 64 steps make one period
        assert sum(r["py"]["rise"]["steps"]) == pytest.approx(64) and sum(r["py"]["fall"]["steps"]) == pytest.approx(64)


def test_planted_fault_leg_halved_fails_the_dnl_row():
    """One weight leg's device at half strength (faults.halve_interp_leg) in a netlist copy: the DNL row, judged
    at tt (driven by octal-sampler at its picked trim code), fails, and the copy is worse than the block."""
    from dervish.faults import halve_interp_leg
    b = I.load(BLOCK)
    text = b.netlist_path.read_text()
    bad = halve_interp_leg(text)
    assert bad != text
    from dervish import BUILD
    path = BUILD / "faults" / "interp-leg-halved.spice"       # the same copy as `make faults` (cached runs)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(bad)
    # judged at tt alone: a row fails when any of its conditions fails (`make faults` judges all three;
    # measured: DNL 0.609 / 0.659 / 0.511 LSB at tt / ss / ff against the block's 0.18 / 0.36 / 0.42)
    row, per = interp_check.dnl_row_on(path.resolve(), conds=(C.NOMINAL,))
    good_row, good = interp_check.dnl_row_on(None, conds=(C.NOMINAL,))
    assert list(per) == [C.NOMINAL.label]
    assert good_row["pass"], good
    assert not row["pass"], per
    assert all(per[k] > good[k] for k in per), (per, good)


def test_replayed_port_waveform_stays_within_its_tolerance():
    """The Monte Carlo bench's port table: a piecewise-linear fit within PWL_TOL_V of a sharp periodic edge."""
    t = np.arange(0, 330e-12, 1e-12)
    v = 0.9 * (1 + np.tanh((t - 100e-12) / 15e-12)) - 0.9 * (1 + np.tanh((t - 260e-12) / 8e-12)) + 0.0
    idx = I.simplify(t, v)
    assert idx[0] == 0 and idx[-1] == len(t) - 1 and len(idx) < len(t) / 4
    assert np.max(np.abs(np.interp(t, t[idx], v[idx]) - v)) <= I.PWL_TOL_V + 1e-12
    assert len(I.simplify(t, v, tol=0.5)) < len(idx)              # a looser fit needs fewer points
