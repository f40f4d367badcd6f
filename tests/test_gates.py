"""Every gate fails just past its limit and passes just inside (issue 13): the real spec rows of
octal-sampler through the real checker (spec.table.Row.judge, spec.check.table), the sign-off's
DRC / LVS / guard-ring gates, the Verilog-A tolerance and the LEF size; and the checker held to the
brief's table (tests/cases/brief-octal-sampler.yaml), with modified copies it must reject."""
from __future__ import annotations

import copy
from pathlib import Path

import pytest
import yaml

from dervish.benches import conditions as C
from dervish.spec import check
from dervish.spec.check import Figure, mode_figure
from dervish.spec.table import load

from brief_check import checker, conformance

BLOCK = "octal-sampler"
CASES = Path(__file__).parent / "cases"
GATES = yaml.safe_load((CASES / "gates-octal-sampler.yaml").read_text())
BRIEF = yaml.safe_load((CASES / f"brief-{BLOCK}.yaml").read_text())
REL = float(GATES["rel"])
ROWS = {r.id: r for r in load(BLOCK)}


def _judged(rid: str, value, **kw) -> dict:
    """One figure through the real checker's table (the real spec.yaml)."""
    rows, ok = check.table(BLOCK, {rid: Figure(value=value, condition="gate case", **kw)})
    assert len(rows) == 1 and rows[0]["id"] == rid
    assert rows[0]["pass"] is ok
    return rows[0]


def _edge_cases():
    """(row, case name, value, must pass) for every row and limit edge of the cases file."""
    out = []
    for rid, case in GATES["rows"].items():
        lim = ROWS[rid].limit
        if "pass" in case:
            out += [(rid, f"{rid}={v}", v, True) for v in case["pass"]]
            out += [(rid, f"{rid}={v}", v, False) for v in case["fail"]]
            continue
        for edge in case["edges"]:
            L = lim[edge]
            past = L * (1 - REL) if edge == "min" else L * (1 + REL)
            inside = L * (1 + REL) if edge == "min" else L * (1 - REL)
            if "min" in lim and "max" in lim:       # a range (duty): the other end of the figure inside
                mid = (lim["min"] + lim["max"]) / 2
                past, inside = ((past, mid), (inside, mid)) if edge == "min" else ((mid, past), (mid, inside))
            out += [(rid, f"{rid}-just-past-{edge}", past, False), (rid, f"{rid}-just-inside-{edge}", inside, True)]
    return out


def test_cases_cover_every_row_and_every_limit():
    assert set(GATES["rows"]) == set(ROWS), "a spec row without gate cases (or a case for no row)"
    for rid, case in GATES["rows"].items():
        lim = ROWS[rid].limit
        if "equals" in lim:
            assert lim["equals"] in case["pass"] and lim["equals"] not in case["fail"]
        else:
            assert sorted(case["edges"]) == sorted(lim), (rid, case, lim)


@pytest.mark.parametrize("rid,name,value,ok", _edge_cases(), ids=[c[1] for c in _edge_cases()])
def test_row_gate(rid, name, value, ok):
    row = _judged(rid, value)
    assert row["pass"] is ok, (name, value, row["limit"])
    assert ROWS[rid].judge(value)[0] is ok
    if row["margin"] is not None:
        assert (row["margin"] >= 0) is ok, row["margin"]


def test_duty_below_45_and_above_55_fail():
    lo, hi = ROWS["duty"].limit["min"], ROWS["duty"].limit["max"]
    assert not _judged("duty", (lo - 1e-4, 0.5))["pass"]
    assert not _judged("duty", (0.5, hi + 1e-4))["pass"]
    assert _judged("duty", (lo, hi))["pass"]          # the limits themselves are inside


def test_mode_row_from_runs():
    """The mode figure from runs: one latched run (mode 0) or one run in mode 2 or 4 fails the row."""
    good = {"status": "oscillating", "mode": 3, "notes": []}
    for bad in ({"status": "latched", "mode": 0, "notes": ["latched"]}, {"status": "oscillating", "mode": 2, "notes": []},
                {"status": "oscillating", "mode": 4, "notes": []}, {"status": "irregular", "mode": 3, "notes": ["x"]}):
        fig = mode_figure([("tt", "1", good), ("ss", "2", bad)], 3)
        rows, ok = check.table(BLOCK, {"mode": fig})
        assert not ok and not rows[0]["pass"], bad
    rows, ok = check.table(BLOCK, {"mode": mode_figure([("tt", "1", good)] * 3, 3)})
    assert ok


def test_estimate_is_never_a_pass():
    row = _judged("area", ROWS["area"].limit["max"] * 0.01, estimate=True)
    assert row["pass"] is False and row["estimate"] is True
    assert "ESTIMATE" in check.render([row], "t")


def test_area_measurement_failure_is_a_fail(monkeypatch):
    from dervish.signoff import extract

    def boom(block):
        raise RuntimeError("no bounding box from KLayout")
    monkeypatch.setattr(extract, "area", boom)
    fig = check.area_figure(BLOCK)
    assert fig.value is None and not fig.estimate and "no bounding box" in fig.error
    rows, ok = check.table(BLOCK, {"area": fig})
    assert not ok and rows[0]["pass"] is False and rows[0]["measured"].startswith("not measured")


@pytest.mark.parametrize("rel,ok", [(1 + REL, False), (1 - REL, True)])
def test_area_gate_through_area_figure(monkeypatch, rel, ok):
    from dervish.signoff import extract
    um2 = ROWS["area"].limit["max"] * 1e6 * rel
    monkeypatch.setattr(extract, "area", lambda block: {"um2": um2, "mm2": um2 * 1e-6, "width_um": 1, "height_um": um2})
    rows, got = check.table(BLOCK, {"area": check.area_figure(BLOCK)})
    assert got is ok and rows[0]["estimate"] is False


def test_candidate_area_is_an_estimate_never_a_pass():
    from dervish import blocks
    fig = check.area_figure(BLOCK, blocks.load(BLOCK))
    assert fig.estimate
    rows, ok = check.table(BLOCK, {"area": fig})
    assert not ok


# ------------------------------------------------------------------ sign-off's physical gates
def _lay(magic=0, klayout=0, ring_ok=True, lvs=None):
    from dervish.signoff.drc import DrcResult
    from dervish.signoff.guardring import GuardRingResult
    from dervish.signoff.netgen import LvsResult
    ring = {"kind": "x", "devices": 1, "rings": [], "messages": [] if ring_ok else ["gap"], "supply": "vss"}
    return {"magic": DrcResult("magic", magic, {"poly.2": magic} if magic else {}),
            "klayout": DrcResult("klayout", klayout, {"poly.2": klayout} if klayout else {}),
            "guardring": GuardRingResult(ring_ok, {"p": ring, "n": ring}, Path("g.json"), 0.0),
            "lvs": lvs or LvsResult(True, True, False, True, "Circuits match uniquely.", Path("comp.out")),
            "area": {"width_um": 1.0, "height_um": 1.0, "um2": 1.0, "mm2": 1e-6}}


def _gates(lay):
    from dervish.spec.signoff import physical_gates
    return {name.split(",")[0]: ok for name, ok, _ in physical_gates(lay)}


def test_drc_gate_clean_passes():
    assert all(_gates(_lay()).values())


@pytest.mark.parametrize("magic,klayout", [(1, 0), (0, 1)], ids=["one-magic-error", "one-klayout-error"])
def test_drc_gate_fails_on_one_error_from_either_tool(magic, klayout):
    g = _gates(_lay(magic, klayout))
    assert g["Magic DRC"] is (magic == 0)
    assert next(v for k, v in g.items() if k.startswith("KLayout DRC")) is (klayout == 0)
    assert not all(g.values())


@pytest.fixture(scope="module")
def one_error_layout():
    """The block's layout (built if missing, shared with test_layout / test_views) and an edited copy with
    one met1 strip under the width rule, away from everything: DRC of both by both tools."""
    from dervish import BUILD
    from dervish.signoff import drc, faults
    from dervish.signoff.flow import edited_copy, ensure_layout
    d = ensure_layout(BLOCK, quiet=True)
    e = edited_copy(d, BUILD / "layout-faults" / "one-narrow-met1", faults.narrow_metal(faults.floorplan(BLOCK)),
                    why="one met1 strip under the width rule")
    return {"clean": {"magic": drc.magic_drc(d, quiet=True), "klayout": drc.klayout_drc(d, quiet=True)},
            "one": {"magic": drc.magic_drc(e, quiet=True), "klayout": drc.klayout_drc(e, quiet=True)}}


def test_drc_gate_on_a_real_one_error_layout(one_error_layout):
    clean, one = one_error_layout["clean"], one_error_layout["one"]
    assert clean["magic"].count == 0 and clean["klayout"].count == 0
    assert one["magic"].count == 1 and list(one["magic"].rules.values()) == [1], one["magic"].summary()
    assert one["klayout"].count == 1 and list(one["klayout"].rules) == ["m1.1"], one["klayout"].summary()
    assert all(_gates(_lay() | clean).values())
    for tool in ("magic", "klayout"):            # the one error from either tool alone fails the gate
        g = _gates(_lay() | clean | {tool: one[tool]})
        assert not all(g.values()), tool


def test_guard_ring_gate():
    assert _gates(_lay(ring_ok=False))["guard-ring rule"] is False


@pytest.fixture(scope="module")
def lvs_runs(tmp_path_factory):
    """netgen on one inverter against itself and against a copy with its nfet 0.1 um wider."""
    from dervish.signoff.netgen import compare
    d = tmp_path_factory.mktemp("lvs")
    same = compare(CASES / "lvs-inv.spice", "inv", CASES / "lvs-inv.spice", "inv", d / "same")
    wide = compare(CASES / "lvs-inv-wide.spice", "inv", CASES / "lvs-inv.spice", "inv", d / "wide")
    return same, wide


def test_lvs_property_error_fails_the_gate(lvs_runs):
    same, wide = lvs_runs
    assert same.match and _gates(_lay(lvs=same))["LVS (netgen)"] is True
    assert wide.unique and wide.property_errors and not wide.match, wide.summary()
    assert _gates(_lay(lvs=wide))["LVS (netgen)"] is False


# ------------------------------------------------------------------ Verilog-A tolerance
def _va_case(cond, err_pct):
    from dervish.views import veriloga
    order = [0, 5, 2, 7, 4, 1, 6, 3]
    tr = {"freq_hz": 1.6e9, "status": "oscillating", "edge_order": order}
    va = {"freq_hz": 1.6e9 * (1 + err_pct / 100), "status": "oscillating", "edge_order": list(order)}
    return veriloga.judge(cond, va, tr)


@pytest.mark.parametrize("cond", [C.NOMINAL, C.SLOW, C.FAST], ids=lambda c: c.label)
@pytest.mark.parametrize("sign", [1, -1], ids=["fast", "slow"])
def test_va_tolerance_gate(cond, sign):
    from dervish.views import veriloga
    tol = veriloga.TOL_TT_PCT if cond.corner == "tt" else veriloga.TOL_CORNER_PCT
    err, t, ok = _va_case(cond, sign * tol * (1 + 1e-4))
    assert t == tol and not ok, (err, t)
    err, t, ok = _va_case(cond, sign * tol * (1 - 1e-4))
    assert ok, (err, t)


def test_va_gate_needs_the_same_order_and_oscillation():
    from dervish.views import veriloga
    tr = {"freq_hz": 1.6e9, "status": "oscillating", "edge_order": [0, 5, 2, 7, 4, 1, 6, 3]}
    assert not veriloga.judge(C.NOMINAL, dict(tr, edge_order=[0, 3, 6, 1, 4, 7, 2, 5]), tr)[2]
    assert not veriloga.judge(C.NOMINAL, dict(tr, status="latched"), tr)[2]
    assert veriloga.judge(C.NOMINAL, dict(tr), tr)[2]


# ------------------------------------------------------------------ LEF size
@pytest.mark.parametrize("dh,ok", [(2, False), (-2, False), (0.5, True), (-0.5, True)])
def test_lef_height_gate(dh, ok):
    """The committed LEF against a layout height one and a half tolerances off either way (fails) and half
    a tolerance off (passes); the layout's bounding box is taken from the LEF itself, so no Magic run."""
    from dervish.blocks import load as load_block
    from dervish.views import lef
    b = load_block(BLOCK)
    path = lef.lef_path(BLOCK)
    w, h = lef.parse(path).size
    probs = lef.check(path, b.netlist_path, b.params.subckt, (w, h + dh * lef.SIZE_TOL_UM), lef.pin_roles(b.params))
    assert (not any("SIZE height" in p for p in probs)) is ok, probs
    assert not any("SIZE width" in p for p in probs)


# ------------------------------------------------------------------ the checker held to the brief
@pytest.fixture(scope="module")
def real():
    return checker(BLOCK)


def test_spec_matches_the_briefs_table(real):
    assert set(BRIEF["rows"]) == set(real["rows"])
    assert conformance(BRIEF, real) == []


def test_checker_forms_hold_the_brief(real):
    full = real["forms"]["full"]
    assert len(full["mode_conds"]) == len(C.PROCESS) * len(C.VDDS) * len(C.TEMPS)
    assert conformance({"rows": {}, "forms": BRIEF["forms"], "judged_on": BRIEF["judged_on"]}, real) == []


def _ease(chk, rid, k, factor):
    chk["rows"][rid][k] *= factor


MUTATIONS = {
    "phase-step limit raised to 3.0": lambda c: c["rows"]["phase_step_error"].update(max=3.0),
    "margin limit lowered to 1.0": lambda c: c["rows"]["model_margin"].update(min=1.0),
    "frequency limit eased": lambda c: _ease(c, "frequency", "min", 0.99),
    "current limit eased": lambda c: _ease(c, "supply_current", "max", 1.01),
    "duty range widened": lambda c: c["rows"]["duty"].update(min=0.44),
    "jitter limit eased": lambda c: _ease(c, "period_jitter", "max", 2),
    "area limit eased": lambda c: _ease(c, "area", "max", 2),
    "mode row allows any mode": lambda c: c["rows"]["mode"].pop("equals"),
    "sf and fs corners dropped": lambda c: [c["forms"]["full"][k].difference_update(
        {x for x in c["forms"]["full"][k] if x[0] in ("sf", "fs")}) for k in ("mode_conds", "spec_conds")],
    "a supply dropped": lambda c: c["forms"]["full"]["spec_conds"].difference_update(
        {x for x in c["forms"]["full"]["spec_conds"] if x[1] == 1.62}),
    "8 Monte Carlo samples instead of 40": lambda c: c["forms"]["full"].update(mc=8),
    "4 random starts": lambda c: c["forms"]["full"].update(random_starts=4),
    "no symmetric start": lambda c: c["forms"]["full"]["starts"].discard("symmetric"),
    "jitter at tt only": lambda c: c["forms"]["full"].update(jitter_conds={("tt", 1.8, 27.0)}),
    "not judged on the RC netlist": lambda c: c.update(judged_on=[f for f in c["judged_on"] if f["netlist"] != "rc"]),
    "short form with 4 random starts": lambda c: c["forms"]["short"].update(random_starts=4),
    "short form jitter at tt only": lambda c: c["forms"]["short"].update(jitter_conds={("tt", 1.8, 27.0)}),
    "short form without the slow corner": lambda c: c["forms"]["short"]["spec_conds"].discard(("ss", 1.62, 125.0)),
    "post form with 4 Monte Carlo samples": lambda c: c["forms"]["post"].update(mc=4),
    "post form with 1 random start": lambda c: c["forms"]["post"].update(random_starts=1),
}


@pytest.mark.parametrize("name", list(MUTATIONS))
def test_a_modified_checker_fails_the_brief(real, name):
    chk = copy.deepcopy(real)
    MUTATIONS[name](chk)
    assert chk != real
    assert conformance(BRIEF, chk), f"{name}: the comparison did not notice"


def test_the_brief_names_no_form_the_checker_lacks(real):
    brief = copy.deepcopy(BRIEF)
    brief["forms"]["nightly"] = {"mc_samples_min": 1}
    assert any("no such form" in p for p in conformance(brief, real))
