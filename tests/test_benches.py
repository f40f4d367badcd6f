"""Short forms of the bench acceptance (ngspice): sign convention, crossover, four-phase case,
odd-five regions, the mode grid's operating-point column against the model on measured path
strengths (issue 17), the linear start-up against the admittance variant, the path-strength bench,
and the latch fault."""
import json
import re
from dataclasses import replace

import pytest

from dervish import REPO, blocks
from dervish.benches import acceptance as acc
from dervish.benches.conditions import NOMINAL
from dervish.benches.tran import Case, simulate, starts
from dervish.model import analyse
from dervish.faults import shrink_feedforward
from dervish.spec.check import mode_figure

pytestmark = pytest.mark.sim


def op_start(n):
    return starts(n, NOMINAL.vdd, 0, symmetric=False)[0]


def test_sign_convention_plain_five_is_mode_2_and_octal_is_mode_3():
    five = blocks.load("odd-five")
    octal = blocks.load("octal-sampler")
    p5 = acc.plain_ring(5)
    r5, r8 = simulate([Case(five, p5, NOMINAL, op_start(5), code=0), Case(octal, octal.params, NOMINAL, op_start(8))],
                      what="sign convention")
    assert r5["status"] == "oscillating" and r5["mode"] == 2 and r5["phases"] == 5
    assert r8["status"] == "oscillating" and r8["mode"] == 3 and r8["phases"] == 8
    assert r8["edge_order"] == octal.params.phase_order(3) == [0, 5, 2, 7, 4, 1, 6, 3]


def test_quad_clock_crossover_op_start_follows_the_model_on_measured_strengths():
    c = acc.crossover(alphas=[0.3, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8], seeds=0)
    rows = {round(r["realised"], 2): r for r in c["rows"]}
    # the OP start equals the admittance variant (measured path admittances) at every sweep point
    bad = [(a, r["model_admittance"], r["measured"][0]) for a, r in rows.items() if r["measured"][0] != r["model_admittance"]]
    assert not bad, bad
    assert rows[0.3]["measured"][0] == "L" and rows[0.8]["measured"][0] == "1"
    # the finger-ratio model misses 0.45 (one step below its 0.5): the same gate fails on it
    assert rows[0.45]["model"] == "L" and rows[0.45]["measured"][0] == "1"
    # realised strengths of whole fingers are the finger ratios; the threshold moves by the couplings
    for a, r in rows.items():
        assert r["gm_ratio"] == pytest.approx(a, rel=0.01), (a, r["gm_ratio"])
    th = c["model_threshold_admittance"]
    assert th is not None and rows[0.4]["gm_ratio"] < th < rows[0.45]["gm_ratio"], th
    assert c["thresholds_gm"]["op"] == rows[0.45]["gm_ratio"]          # the first point above it


def test_octal_fourphase_is_four_phase_mode_2():
    g = acc.single_block("octal-fourphase", seeds=1)
    assert g["model"] == "2"
    for r in g["runs"]:
        assert r["status"] == "oscillating" and r["mode"] == 2 and r["phases"] == 4, r


def test_odd_five_follows_the_models_three_regions():
    s = acc.alpha_sweep(alphas=(0.25, 0.8, 1.5), seeds=0)
    got = [(r["model"], r["measured"][0]) for r in s["rows"]]
    assert [m for m, _ in got] == ["2", "3", "1"]
    assert all(m == meas for m, meas in got), got


def test_mode_grid_model_on_measured_strengths_equals_op_start_at_all_25_points():
    """Issue 17's acceptance: over the 5x5 (a4, a6) grid the admittance variant on each point's measured
    path strengths gives the OP start's mode at every point; the committed report was made from the
    same OP results and lists the bistable points."""
    g = acc.mode_grid(seeds=0, with_symmetric=False, linear=False)
    assert len(g["rows"]) == 25
    assert len({r["model_admittance"] for r in g["rows"]}) >= 3          # the grid spans three model modes
    n, total, bad = acc.agreement(g, "admittance")
    assert (n, total) == (25, 25), bad
    # the gate can fail: the finger-ratio model (physical rule) gives mode 2 at (0.5, 2.0), the OP start 3
    n_fr, _, bad_fr = acc.agreement(g, "physical")
    assert (0.5, 2.0) in bad_fr and n_fr < 25
    summary = json.loads((REPO / "reports" / "octal-sampler-modegrid.json").read_text())
    fresh = {(r["a4"], r["a6"]): r["measured_op"] for r in g["rows"]}
    committed = {(r["a4"], r["a6"]): r["measured_op"] for r in summary["rows"]}
    assert committed == fresh, "reports/octal-sampler-modegrid.md is stale: run `dervish accept --form full`"
    assert summary["agree"]["admittance"] == 25 == summary["points"]
    listed = {tuple(x) for x in summary["bistable"]}
    from_starts = {(r["a4"], r["a6"]) for r in summary["rows"] if len(set(r["measured_starts"])) > 1}
    assert listed == from_starts and all(len(r["measured_starts"]) >= 10 for r in summary["rows"])


def test_linear_start_up_growth_rates_match_the_admittance_variant():
    """At (0.5, 2.0) the ring's own linear start-up grows mode 3 faster than mode 2, as the variant
    says; the coupling-free (thesis) eigenvalues miss mode 3's rate by far more than the tolerance."""
    from dervish.benches import growth
    from dervish.benches.unitstage import measure_paths_many
    from dervish.model.admittance import growth_rates
    octal = blocks.load("octal-sampler")
    p = octal.params.with_alpha(a4=0.5, a6=2.0)
    (s,) = measure_paths_many(octal, [(p, 0)])
    (lin,) = growth.measure_many(octal, [(p, 0)])
    assert growth.fastest(lin, 8) == "3"
    var = growth_rates(8, s.g, s.c, s.gm, s.cf, s.cr)
    bare = growth_rates(8, s.g, s.c, s.gm)
    for m in (2, 3):                                   # the growing pair
        assert lin[m]["rate"] > 0
        assert var[m][0] == pytest.approx(lin[m]["rate"], rel=0.05), (m, var[m], lin[m])
        assert var[m][1] == pytest.approx(lin[m]["freq"], rel=0.05), (m, var[m], lin[m])
    assert abs(bare[3][0] / lin[3]["rate"] - 1) > 0.10           # past the limit: no couplings, no match


def test_path_strength_bench_realised_alpha():
    from dervish.benches.unitstage import measure, measure_paths_many
    octal = blocks.load("octal-sampler")
    p = octal.params
    s0, s7 = measure_paths_many(octal, [(p, 0), (p, max(p.codes))])
    for s in (s0, s7):
        assert s.fit_rms < 0.05, s.fit_rms
        u = measure(octal, code=s.code, quiet=True)          # the DC-sweep bench: same VM, same gain
        assert abs(s.vm - u.vm) < 1e-3 and s.dcgain == pytest.approx(u.dcgain, rel=0.02), (s.vm, u.vm, s.dcgain, u.dcgain)
        assert all(s.cf[k] > s.cr[k] > 0 for k in s.gm)           # the coupling is not reciprocal
        for k in p.path_fingers:                                   # whole unit fingers: the finger ratio
            if k != p.trim.path:
                assert s.alpha[k - 1] == pytest.approx(s.alpha_fingers[k - 1], rel=0.01)
    k = p.trim.path
    assert s0.alpha[k - 1] == pytest.approx(s0.alpha_fingers[k - 1], rel=0.01)
    # the stacked trim segments are weaker than the sizing rule's nominal stack factor: past the 1 %
    assert s7.alpha[k - 1] < s7.alpha_fingers[k - 1] * 0.99


def test_planted_fault_feedforward_shrunk_latches_and_mode_row_fails(tmp_path):
    octal = blocks.load("octal-sampler")
    text = octal.netlist_path.read_text()
    shrunk = shrink_feedforward(text)
    assert shrunk != text
    bad = tmp_path / "octal_shrunk_ff.spice"
    bad.write_text(shrunk)
    cases = [Case(octal, octal.params, NOMINAL, s, netlist=bad) for s in starts(8, NOMINAL.vdd, 1)]
    runs = simulate(cases, what="fault: feedforward shrunk")
    fig = mode_figure([("tt", str(r["seed"]), r) for r in runs], octal.intended_mode)
    assert fig.value != 3
    # the operating-point and symmetric starts latch; a random start may still find a weak mode-3
    # oscillation (the shrunk ring is bistable), which the mode row must not hide either way
    by_seed = {r["seed"]: r for r in runs}
    assert by_seed["op"]["status"] == "latched" and by_seed["symmetric"]["status"] == "latched"
    from dervish.spec.table import load
    row = [r for r in load("octal-sampler") if r.id == "mode"][0]
    assert row.judge(fig.value)[0] is False
