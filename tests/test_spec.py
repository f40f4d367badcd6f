"""The spec table and the checker: short form on octal-sampler, and the planted mismatch fault; issue 45: a
Monte Carlo whose samples are one draw (no mismatch drawn) fails the rows judged over it, its gate on hand-made
samples and on deliberate test bugs planted in copies of the project, and the short form's Monte Carlo beside
the independent deck of tests/fixtures/c-mc-mismatch."""
import json
import re
import sys
from pathlib import Path

import pytest

from dervish import blocks
from dervish.faults import halve_stage_nfet
from dervish.spec.table import Row, load

from helpers import plant_test_bug, project_copy, run_cli, run_in_copy

HERE = Path(__file__).parent
MC_CASE = (HERE / "fixtures" / "c-mc-mismatch" / "README.md").read_text()


def test_every_row_keeps_the_briefs_figure_beside_its_limit():
    rows = load("octal-sampler")
    assert [r.id for r in rows] == ["mode", "model_margin", "frequency", "supply_current", "duty",
                                    "phase_step_error", "period_jitter", "area"]
    for r in rows:
        assert r.brief and r.limit and r.conditions


@pytest.mark.parametrize("limit,value,ok", [
    ({"min": 1.5e9}, 1.6e9, True), ({"min": 1.5e9}, 1.4e9, False),
    ({"max": 3e-3}, 2.9e-3, True), ({"max": 3e-3}, 3.1e-3, False),
    ({"min": 0.45, "max": 0.55}, (0.46, 0.54), True), ({"min": 0.45, "max": 0.55}, (0.44, 0.5), False),
    ({"min": 0.45, "max": 0.55}, (0.5, 0.56), False), ({"equals": 3}, 3, True), ({"equals": 3}, 2, False),
])
def test_row_judgement(limit, value, ok):
    assert Row("x", "x", "b", limit, "", "c").judge(value)[0] is ok


@pytest.mark.sim
def test_check_short_form_passes_and_prints_the_table():
    p = run_cli("check", "octal-sampler", "--form", "short", "--json", timeout=3 * 3600)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    d = json.loads(p.stdout.strip().splitlines()[-1])
    assert d["pass"] is True
    ids = [r["id"] for r in d["rows"]]
    assert ids == ["mode", "model_margin", "frequency", "supply_current", "duty", "phase_step_error",
                   "period_jitter", "area"]
    for r in d["rows"]:
        assert r["pass"] and r["brief"] and r["limit"]


@pytest.mark.sim
def test_planted_fault_one_stage_nfet_halved_fails_phase_step_row(tmp_path):
    octal = blocks.load("octal-sampler")
    text = octal.netlist_path.read_text()
    bad_text = halve_stage_nfet(text, 3)
    q = octal.params
    m = q.fingers // 2
    halved = f"xmn3_a1 {q.ring_node(3)} {q.ring_node(2)} vss vss sky130_fd_pr__nfet_01v8 w={q.wn * m:g} l={q.l:g} nf={m}"
    assert bad_text != text and halved in bad_text, halved
    bad = tmp_path / "octal_nfet_halved.spice"
    bad.write_text(bad_text)
    p = run_cli("check", "octal-sampler", "--rows", "phase_step_error", "--netlist", str(bad), "--json",
                timeout=3600)
    assert p.returncode == 1, p.stdout[-2000:] + p.stderr[-2000:]
    d = json.loads(p.stdout.strip().splitlines()[-1])
    row = d["rows"][0]
    assert row["id"] == "phase_step_error" and row["pass"] is False


def test_check_rejects_bad_input():
    assert run_cli("check", "nope").returncode == 2
    assert run_cli("check", "octal-sampler", "--rows", "bogus").returncode == 2
    assert run_cli("check", "octal-sampler", "--netlist", "/no/such/file").returncode == 2


@pytest.mark.sim
def test_monte_carlo_sample_depends_only_on_its_seed():
    """Justifies running the samples in parallel sessions: sample 3 alone equals sample 3 after 1 and 2."""
    from dervish.benches.montecarlo import run_mc
    octal = blocks.load("octal-sampler")
    together = run_mc(octal, samples=3, session_samples=3)["runs"][2]
    alone = run_mc(octal, samples=3, session_samples=1)["runs"][2]
    assert together["seed"] == alone["seed"] == 3
    assert together["freq_hz"] == pytest.approx(alone["freq_hz"], rel=1e-9)
    assert together["spacing_err_deg"] == pytest.approx(alone["spacing_err_deg"], abs=1e-6)


# ------------------------------------------------------------------ issue 45: the Monte Carlo must draw mismatch
def _sample(seed, errs, f=3.0e9):
    return {"seed": seed, "status": "oscillating", "spacing_err_deg": list(errs), "freq_hz": f}


def _eight(**change):
    """Eight samples that differ (spacings about 1 deg apart, frequencies 10 MHz apart); `change` puts one sample
    at seed k in place: {k: (errs, f)}."""
    runs = [_sample(k, [((k * 7 + j * 3) % 11 - 5) * 0.4 for j in range(8)], 3.0e9 + 1e7 * k) for k in range(1, 9)]
    for k, (errs, f) in change.items():
        runs[int(k[1:]) - 1] = _sample(int(k[1:]), errs, f)
    return runs


def test_the_alike_limits_are_the_documented_ones():
    from dervish.benches.montecarlo import ALIKE, MIN_SAMPLES
    from dervish.spec.interp_check import ALIKE_STEP_LSB
    assert ALIKE == {"spacing_deg": 0.01, "freq_rel": 1e-5} and MIN_SAMPLES == 2 and ALIKE_STEP_LSB == 1e-3


def test_samples_that_differ_pass_and_one_draw_for_all_fails():
    from dervish.benches.montecarlo import draw_gates
    assert draw_gates(_eight()) == []
    same = [_sample(k, [0.0002] * 8) for k in range(1, 9)]        # the plain corner: every sample the same run
    bad = draw_gates(same)
    assert bad and "seeds 1 and 2" in bad[0] and "23 more pairs" in bad[0]
    assert draw_gates(same[:1]) and draw_gates([])                  # one sample, none: no spread to show


@pytest.mark.parametrize("dspacing,dfrel,ok", [
    (0.0101, 0.0, True), (0.0099, 0.0, False),                      # spacing just past / just inside, frequency equal
    (0.0, 1.01e-5, True), (0.0, 0.99e-5, False),                    # frequency just past / just inside, spacing equal
    (0.0099, 0.99e-5, False), (0.0101, 1.01e-5, True)])
def test_one_pair_just_inside_fails_the_rest_distinct(dspacing, dfrel, ok):
    """Seven samples distinct; sample 5 is sample 4 moved by (dspacing on one step, dfrel in frequency): inside
    both limits it is the same draw and the gate fails; past either limit the samples differ."""
    from dervish.benches.montecarlo import draw_gates
    runs = _eight()
    four = runs[3]
    e = list(four["spacing_err_deg"])
    e[6] += dspacing
    runs[4] = _sample(5, e, four["freq_hz"] * (1 + dfrel))
    for order in (runs, runs[::-1]):
        bad = draw_gates(order)
        assert (bad == []) is ok, bad
        if not ok:
            assert "4 and 5" in bad[0] or "5 and 4" in bad[0]


def test_a_sample_without_figures_is_not_alike_and_the_row_fails_on_it():
    """A garbled sample (no spacings, no frequency) is alike nothing; phase_step_stats fails the row on it."""
    from dervish.benches.montecarlo import alike, phase_step_stats
    a = _sample(1, [0.1] * 8)
    for bad in ({"seed": 2}, _sample(2, []), _sample(2, [0.1] * 8, f=None), _sample(2, [0.1] * 7)):
        assert alike(a, bad) is False and alike(bad, a) is False
    assert phase_step_stats([a, {"seed": 2, "status": "oscillating", "spacing_err_deg": []}])["phase_step_rms_deg"] == float("inf")


def test_the_interpolators_monte_carlo_is_held_the_same_way():
    """phase-interp's rows over its Monte Carlo: samples whose rising code steps all agree within 1e-3 LSB are one
    draw; one pair just inside fails, just past passes; a sample that failed to measure is left to its own row."""
    from dervish.spec.interp_check import mc_gates

    def s(seed, d=0.0, failed=False):
        import numpy as np
        steps = list(1.0 + 0.05 * np.random.RandomState(seed).standard_normal(64))
        steps[10] += d
        return {"seed": seed, "failed": "x"} if failed else {"seed": seed, "py": {"rise": {"steps": steps}}}
    runs = [s(k) for k in range(1, 9)]
    assert mc_gates({"runs": runs}) == []
    assert mc_gates({"runs": [s(1)] + [dict(s(1), seed=k) for k in range(2, 9)]})
    for d, ok in ((0.00101, True), (0.00099, False)):
        twin = dict(s(3, d), seed=9)
        assert (mc_gates({"runs": runs + [twin]}) == []) is ok
    assert mc_gates({"runs": [s(1), s(2, failed=True)]})            # one measured sample: no spread to show


@pytest.mark.sim
@pytest.mark.parametrize("bug", ["bug-mc-plain-corner.patch", "bug-mc-one-seed.patch"])
def test_a_monte_carlo_that_draws_no_mismatch_fails_the_phase_step_row(tmp_path, bug):
    """Issue 45: a deliberate test bug in a copy of the project (the plain corner's library section for a
    condition that asks for mismatch; one seed for every sample of a session) makes the Monte Carlo's samples
    one draw; the phase-step row then fails on the gate, whatever its figure."""
    root = project_copy(tmp_path / "copy")
    plant_test_bug(root, HERE / "cases" / bug)
    p = run_in_copy(root, [sys.executable, "-m", "dervish", "check", "octal-sampler", "--rows", "phase_step_error",
                           "--json"], timeout=1800)
    assert p.returncode == 1, p.stdout[-2000:] + p.stderr[-2000:]
    row = json.loads(p.stdout.strip().splitlines()[-1])["rows"][0]
    assert row["id"] == "phase_step_error" and row["pass"] is False
    assert any("samples alike" in d and "no mismatch was drawn" in d for d in row["detail"]), row["detail"]
    if bug == "bug-mc-plain-corner.patch":
        assert row["value"] < 0.01            # what the row read before issue 45: about 0.000 deg rms


def _case(name: str) -> float:
    m = re.search(r"\| " + re.escape(name) + r" \| ([0-9.]+)", MC_CASE)
    assert m, f"tests/fixtures/c-mc-mismatch/README.md: no {name!r}"
    return float(m.group(1))


@pytest.mark.sim
def test_the_short_forms_monte_carlo_beside_the_independent_deck():
    """The short form's 8 samples (the block's Monte Carlo view, a finger per instance) against the case's 8
    (plain ngspice around the committed schematic, `.option seed`). The phase-step error, the row's figure, agrees
    within a factor 1.6 either way (the case's bootstrap se is 12 %; the two netlists draw the fingers
    differently), so no mismatch (0.000 deg) and half or twice the figure fail. The frequency's spread, not a
    row's figure, is only held to the same order (a factor 3: the sd of 8 samples has a se of about 25 %). The
    gate passes: the samples differ."""
    from dervish.benches.montecarlo import SHORT_SAMPLES, run_mc
    octal = blocks.load("octal-sampler")
    mc = run_mc(octal, samples=SHORT_SAMPLES)
    assert mc["gates_failed"] == []
    rms = _case("phase-step error (edge-order spacing - 45 deg), rms over 8 samples x 8 steps")
    r = mc["phase_step_rms_deg"] / rms
    assert 1 / 1.6 <= r <= 1.6, (mc["phase_step_rms_deg"], rms)
    assert not 1 / 1.6 <= 0.5 * r <= 1.6 and not 1 / 1.6 <= 2 * r <= 1.6
    m = re.search(r"\| frequency, mean and sd over the samples \| ([0-9.]+) GHz, ([0-9.]+) MHz", MC_CASE)
    assert m, "tests/fixtures/c-mc-mismatch/README.md: no frequency spread"
    assert mc["freq_mean_hz"] == pytest.approx(float(m.group(1)) * 1e9, rel=0.01)
    assert 1 / 3 <= mc["freq_std_hz"] / (float(m.group(2)) * 1e6) <= 3
