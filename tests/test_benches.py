"""Short forms of the bench acceptance (ngspice): sign convention, crossover, four-phase case,
odd-five regions, the mode grid's operating-point column, and the latch fault."""
import re
from dataclasses import replace

import pytest

from dervish import blocks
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


def test_quad_clock_crossover_follows_model_from_operating_point():
    c = acc.crossover(alphas=[0.3, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8], seeds=0)
    for r in c["rows"]:
        if abs(r["realised"] - 0.5) >= 0.1 - 1e-9:    # away from the crossover the OP start follows the model
            assert r["measured"][0] == r["model"], r
    assert c["rows"][0]["measured"][0] == "L" and c["rows"][-1]["measured"][0] == "1"
    th = c["thresholds"]["op"]
    assert abs(th - 0.5) <= 0.05 + 1e-9, th          # the measured threshold is within one step of 0.5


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


def test_mode_grid_operating_point_column_matches_model():
    g = acc.mode_grid(values=(0.0, 1.0, 2.0), seeds=0, with_symmetric=False)
    modes = {r["model_physical"] for r in g["rows"]}
    assert len(modes) >= 3, modes                      # the grid spans at least three model modes
    bad = [r for r in g["rows"] if not r["agree_physical"]]
    assert not bad, [(r["a4"], r["a6"], r["model_physical"], r["measured_op"]) for r in bad]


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
