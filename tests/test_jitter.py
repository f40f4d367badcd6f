"""The jitter bench (docs/jitter.md): its own gates, each failing just past its limit on each side; its
noise source against .noise; its seeds: one deck gives one waveform (issue 42); and its figure held to an
independent estimate tightly enough that half or twice the figure fails (issue 46: the impulse-sensitivity
estimate in the product's gate, the independent deck of tests/fixtures/c-jitter-factor2 here, and deliberate
test bugs that halve and double the figure, planted in copies of the project)."""
import json
import re
import sys
from pathlib import Path

import pytest

from dervish.benches.jitter import GATES, MIN_PERIODS, gates

from helpers import plant_test_bug, project_copy, run_in_copy

HERE = Path(__file__).parent
CASE = (HERE / "fixtures" / "c-jitter-factor2" / "README.md").read_text()


def res(j=1.0e-13, floor=0.05e-13, periods=MIN_PERIODS, isf=1.0e-13, settle=0.01e-12, largest=1.0e-12):
    return {"noise": {"jitter_rms_s": j, "periods": periods}, "floor": {"jitter_rms_s": floor},
            "isf": {"jitter_rms_s": isf, "settle_residual_s": settle, "largest_shift_s": largest}}


def test_the_gates_are_the_documented_ones():
    assert GATES == {"ratio_min": 0.8, "ratio_max": 1.25, "floor_max": 0.10, "periods_min": 500, "isf_factor": 1.33,
                     "isf_settle_max": 0.05}
    assert gates(res(), 1.0) == []
    doc = (HERE.parent / "docs" / "jitter.md").read_text()
    assert "| transient figure / impulse-sensitivity estimate (below) | 1/1.33 .. 1.33 |" in doc


@pytest.mark.parametrize("ratio,ok", [(0.8, True), (0.799, False), (1.25, True), (1.251, False)])
def test_noise_source_over_noise_density(ratio, ok):
    assert (gates(res(), ratio) == []) is ok


@pytest.mark.parametrize("floor,ok", [(0.0999e-13, True), (0.1001e-13, False), (0.2e-13, False)])
def test_noiseless_floor_below_a_tenth(floor, ok):
    assert (gates(res(floor=floor), 1.0) == []) is ok


@pytest.mark.parametrize("periods,ok", [(500, True), (499, False)])
def test_at_least_500_periods(periods, ok):
    assert (gates(res(periods=periods), 1.0) == []) is ok


@pytest.mark.parametrize("isf,ok", [(1e-13 / 1.33, True), (1e-13 / 1.3301, False), (1e-13 * 1.33, True),
                                    (1e-13 * 1.3301, False), (0.5e-13, False), (2.0e-13, False), (0.0, False)])
def test_impulse_sensitivity_estimate_within_its_factor_on_both_sides(isf, ok):
    """The transient (1e-13 s here) against the estimate: inside 1/1.33 .. 1.33 passes, just past either end
    fails, and so do half and twice (and an estimate of zero)."""
    assert (gates(res(isf=isf), 1.0) == []) is ok


@pytest.mark.parametrize("settle,ok", [(0.05e-12, True), (0.0501e-12, False)])
def test_impulse_shifts_must_have_settled(settle, ok):
    assert (gates(res(settle=settle), 1.0) == []) is ok


@pytest.mark.sim
def test_noise_source_density_matches_noise():
    """The noise sources inject what .noise says the stage makes: the static biased stage with its
    noise source against .noise over the check band, at tt (the short-form check holds the same gate
    at every jitter corner)."""
    from dervish import blocks
    from dervish.benches.conditions import NOMINAL
    from dervish.benches.jitter import noise_density, source_check
    b = blocks.load("octal-sampler")
    nd = noise_density(b, NOMINAL)
    assert nd["si_white"] > 0 and nd["na"] > 0
    ratio = source_check(b, nd, NOMINAL)["ratio_source_over_noise"]
    assert GATES["ratio_min"] <= ratio <= GATES["ratio_max"], ratio


def test_max_step_gives_at_least_80_steps_a_period_on_the_noise_grid():
    """The jitter deck's maximum step: NT at a 1.6 GHz ring, NT / 2 at the 4.17 GHz of ff/-40C/1.98V (where
    T/48 left a floor of 0.014 ps against a 0.062 ps jitter), and a step that divides NT."""
    from dervish.benches.jitter import NT, STEPS_PER_PERIOD, max_step
    assert STEPS_PER_PERIOD == 80
    assert max_step(1.6e9) == pytest.approx(NT)
    assert max_step(4.17e9) == pytest.approx(NT / 2)
    for f in (0.5e9, 1.6e9, 2.5e9, 3.2e9, 4.17e9, 6e9):
        h = max_step(f)
        assert 1 / (f * h) >= STEPS_PER_PERIOD
        assert (NT / h) == pytest.approx(round(NT / h))
        assert 1 / (f * h * 2) < STEPS_PER_PERIOD or h == NT      # the largest such step, not a smaller one


# ------------------------------------------------------------------ seeds (issue 42)
def test_noise_file_is_fixed_by_its_seed_and_has_the_sources_statistics():
    """The noise samples: the same arguments give the same file (same name, same bytes), another seed
    another draw; every column is white noise of rms NA on the NT grid, the columns independent."""
    import numpy as np
    from dervish.benches.jitter import NT, noise_file
    a, b, c = (noise_file(2e-6, NT, 40e-9, 8, s) for s in (3, 3, 4))
    assert a == b and a.read_bytes() == b.read_bytes() and c != a
    z = np.loadtxt(a)
    assert z.shape == (int(np.ceil(40e-9 / NT)) + 3, 9)
    assert np.allclose(np.diff(z[:, 0]), NT, rtol=1e-5) and z[0, 0] == 0 and z[-1, 0] > 40e-9
    x = z[:, 1:]
    assert np.allclose(x.std(axis=0), 2e-6, rtol=0.1)                          # 8003 samples a column
    assert abs(np.corrcoef(x[1:, 0], x[:-1, 0])[0, 1]) < 0.05                  # white: no memory
    assert np.max(np.abs(np.corrcoef(x.T) - np.eye(8))) < 0.05                 # one independent draw per node
    assert not np.allclose(np.loadtxt(c)[:, 1:], x)


@pytest.mark.sim
def test_the_same_jitter_deck_gives_the_same_waveform(tmp_path):
    """Issue 42: one jitter deck (octal-sampler, tt, one noise segment of 20 periods) run twice by ngspice in
    two fresh folders gives the same waveform, byte for byte; a deck with another seed gives another.
    (ngspice 45's own trnoise did not: three runs of one deck, three waveforms.)"""
    import subprocess
    from dervish import blocks
    from dervish.benches.conditions import NOMINAL
    from dervish.benches.jitter import noise_density, ring_jitter_jobs
    from dervish.benches.runner import write_spiceinit
    b = blocks.load("octal-sampler")
    nd = noise_density(b, NOMINAL)
    decks = {s: ring_jitter_jobs(b, nd, NOMINAL, periods=20, f_est=3.0e9, seed=s, segments=1)[0].deck for s in (1, 2)}
    out = {}
    for name, deck in (("a", decks[1]), ("b", decks[1]), ("other seed", decks[2])):
        d = tmp_path / name.replace(" ", "_")
        d.mkdir()
        write_spiceinit(d)
        (d / "deck.spice").write_text(deck)
        r = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=d, capture_output=True, text=True, timeout=900)
        assert r.returncode == 0 and (d / "jitter.txt").exists(), r.stdout[-2000:]
        out[name] = (d / "jitter.txt").read_bytes()
    assert out["a"] == out["b"]
    assert out["other seed"] != out["a"]


# ------------------------------------------------------------------ issue 46: a factor of 2 either way fails
def test_the_periodic_integral_of_a_known_sensitivity():
    """isf_estimate's integral over the phase: sin^2 over one period is 1/2 on 24 even phases, in any order,
    and on uneven phases within the trapezoid's error; two samples, or one phase twice, cannot be integrated."""
    import numpy as np
    from dervish.benches.jitter import ISF_IMPULSES, MeasureMismatch, periodic_integral
    x = (np.arange(ISF_IMPULSES) + 0.3) / ISF_IMPULSES
    y = np.sin(2 * np.pi * x) ** 2
    assert periodic_integral(x, y) == pytest.approx(0.5, rel=1e-9)
    assert periodic_integral(x[::-1], y[::-1]) == pytest.approx(0.5, rel=1e-9)
    xu = np.sort(np.random.RandomState(5).uniform(0, 1, 200))
    assert periodic_integral(xu, np.sin(2 * np.pi * xu) ** 2) == pytest.approx(0.5, rel=0.02)
    for bad in ([0.1, 0.6], [0.1, 0.1, 0.5]):
        with pytest.raises(MeasureMismatch):
            periodic_integral(bad, [1.0] * len(bad))


def _rotations(seq):
    seq = list(seq)
    return [seq[i:] + seq[:i] for i in range(len(seq))]


def _synthetic(d, r, period=1e-9):
    """ph0's edges of an impulse run built by hand: impulse k (at isf_schedule's times) shifts every later edge
    by d[k]; the edge before the last one read for impulse k lags the settled shift by r[k]."""
    import numpy as np
    from dervish.benches.jitter import ISF_GAP, ISF_IMPULSES, isf_schedule
    e_ref = 3.2e-9 + np.arange(60) * period
    taus = isf_schedule(e_ref[0], period, e_ref[-1] + period)
    hits = np.searchsorted(taus, e_ref)                  # impulses before each edge
    e = e_ref + np.concatenate([[0.0], np.cumsum(d)])[hits]
    for k, tau in enumerate(taus):
        nxt = taus[k + 1] if k + 1 < len(taus) else tau + (ISF_GAP + 1.0 / ISF_IMPULSES) * period
        last = np.nonzero(e < nxt - 0.1 * period)[0][-1]
        e[last - 1] -= r[k]
    return e, e_ref, e_ref - 0.3 * period, taus


def test_impulse_shifts_take_the_largest_shift_and_residual_in_every_order():
    """Issue 46, worst values: the largest |shift| (here negative) and the largest settling residual are found
    wherever they sit among the 12 impulses; the shifts are read back as built; the phases step by 1/12."""
    import numpy as np
    from dervish.benches.jitter import ISF_IMPULSES, impulse_shifts
    base_d = [1e-13 * (1 + 0.1 * k) for k in range(ISF_IMPULSES - 1)] + [-5e-12]
    base_r = [1e-15 * (1 + k) for k in range(ISF_IMPULSES - 1)] + [7e-14]
    for d, r in zip(_rotations(base_d), _rotations(base_r[::-1])):
        e, e_ref, cross, taus = _synthetic(d, r)
        out = impulse_shifts(e, e_ref, cross, taus, 1e-9)
        assert out["shift_s"] == pytest.approx(d, abs=1e-20)
        assert out["largest_shift_s"] == pytest.approx(5e-12) and out["settle_residual_s"] == pytest.approx(7e-14)
    steps = np.diff(out["phase"]) % 1.0
    assert steps == pytest.approx([1 / ISF_IMPULSES] * (ISF_IMPULSES - 1))


def test_impulse_shifts_without_edges_to_read_cannot_be_made():
    from dervish.benches.jitter import MeasureMismatch, impulse_shifts
    e, e_ref, cross, taus = _synthetic([1e-13] * 12, [0.0] * 12)
    with pytest.raises(MeasureMismatch):
        impulse_shifts(e[:20], e_ref[:20], cross, taus, 1e-9)         # the run's edges stop early
    with pytest.raises(MeasureMismatch):
        impulse_shifts(e, e_ref, cross[cross > taus[-1]], taus, 1e-9)   # no crossing of the node before an impulse


def test_the_estimate_takes_the_largest_residual_and_shift_over_the_nodes_in_every_order():
    from dervish.benches.jitter import isf_from_shifts
    ph = [k / 12 for k in range(12)]
    nodes = [{"phase": ph, "shift_s": [1e-12] * 12, "settle_residual_s": s, "largest_shift_s": m}
             for s, m in ((1e-15, 2e-12), (9e-15, 1e-12), (2e-15, 3e-12))]
    for order in _rotations(nodes) + _rotations(nodes[::-1]):
        out = isf_from_shifts(order, 1e-15, 2e-23, 1e-9)
        assert out["settle_residual_s"] == 9e-15 and out["largest_shift_s"] == 3e-12
        # (S/2) T sum_i int (shift/dq)^2 = 1e-23 * 1e-9 * 3 * 1e6
        assert out["jitter_rms_s"] == pytest.approx((1e-23 * 1e-9 * 3 * 1e6) ** 0.5)


@pytest.mark.parametrize("past", ["low", "high"])
def test_one_condition_past_the_estimates_factor_fails_the_row(past):
    """Three conditions, two well inside; the third just past 1/1.33 (or 1.33): the row fails, naming it."""
    from dervish.spec import check
    per, invalid = [], []
    for lab, ratio in (("tt", 1.0), ("ss", 1 / 1.3301 if past == "low" else 1.3301), ("ff", 1.05)):
        r = res(j=1e-13, isf=1e-13 / ratio)
        invalid += [f"{lab}: {b}" for b in gates(r, 1.0)]
        per.append((lab, 1e-13))
    rows, ok = check.table("octal-sampler", {"period_jitter": check.jitter_figure(per, [], invalid)})
    assert not ok and not rows[0]["pass"] and len(invalid) == 1 and invalid[0].startswith("ss: ")


@pytest.fixture(scope="module")
def ss_runs(tmp_path_factory):
    """The short form's jitter runs at ss/125C/1.62V, code 3 (the case's condition): the same decks as
    `dervish check --form short` (run once, cached), and the arguments tests/jitter_row.py needs."""
    from dervish import blocks
    from dervish.benches.conditions import SLOW
    from dervish.benches.jitter import (deck_tstop, isf_jobs, jitter_f_est, noise_density, ring_jitter_jobs,
                                        source_check_job)
    from dervish.benches.runner import run_jobs
    b = blocks.load("octal-sampler")
    nd = noise_density(b, SLOW)
    jobs = [source_check_job(b, nd, SLOW)] + ring_jitter_jobs(b, nd, SLOW, f_est=jitter_f_est(b, SLOW))
    dirs = run_jobs(jobs, what="jitter")
    idirs = run_jobs(isf_jobs(b, nd, SLOW, jobs[-1], dirs[-1]), what="jitter impulse sensitivity")
    arg = tmp_path_factory.mktemp("jitter") / "runs.json"
    arg.write_text(json.dumps({"block": "octal-sampler", "conditions": [{
        "cond": {"corner": SLOW.corner, "vdd": SLOW.vdd, "temp": SLOW.temp}, "nd": nd, "dirs": [str(d) for d in dirs],
        "isf_dirs": [str(d) for d in idirs], "tstop": deck_tstop(jobs[-1].deck)}]}))
    return arg


def _case_ps() -> float:
    m = re.search(r"\| period jitter of ph0, 555 periods pooled \| ([0-9.]+) ps rms", CASE)
    assert m, "tests/fixtures/c-jitter-factor2/README.md: no pooled jitter figure"
    return float(m.group(1)) * 1e-12


def _row(root: Path, arg: Path) -> dict:
    p = run_in_copy(root, [sys.executable, str(HERE / "jitter_row.py"), str(arg)], timeout=600)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-3000:]
    return json.loads(p.stdout.strip().splitlines()[-1])


@pytest.mark.sim
def test_the_jitter_figure_agrees_with_the_independent_deck_and_its_own_estimate(ss_runs, tmp_path):
    """The unchanged project (a copy without a bug): the row passes at ss/125C/1.62V; its figure is within the
    gate's factor of the case's independent figure (0.140 ps: its own .noise, its own trnoise sources), and of
    the impulse-sensitivity estimate (the gate)."""
    row = _row(project_copy(tmp_path / "copy"), ss_runs)
    assert row["pass"] is True and not row["invalid"], row
    f = GATES["isf_factor"]
    assert 1 / f <= row["value"] / _case_ps() <= f, (row["value"], _case_ps())


@pytest.mark.sim
def test_the_estimate_without_its_runs_cannot_be_made(ss_runs, tmp_path):
    """The impulse runs removed (a folder without its waveforms) raise; the control in place of an impulse run (no
    impulse at all) gives an estimate of zero, which the gate fails."""
    import shutil
    from dervish.benches.conditions import SLOW
    from dervish.benches.jitter import isf_estimate
    a = json.loads(ss_runs.read_text())["conditions"][0]
    nodes = [f"xdut.r{i}" for i in range(8)]
    control, idirs = Path(a["dirs"][-1]), [Path(d) for d in a["isf_dirs"]]
    gone = tmp_path / "gone"
    shutil.copytree(idirs[3], gone)
    (gone / "ring.txt").unlink()
    with pytest.raises(Exception):
        isf_estimate(control, idirs[:3] + [gone] + idirs[4:], a["nd"], SLOW, nodes, a["tstop"])
    zero = isf_estimate(control, [control] * 8, a["nd"], SLOW, nodes, a["tstop"])
    assert zero["jitter_rms_s"] == 0.0
    assert gates(res(isf=0.0), 1.0)
    ok = isf_estimate(control, idirs, a["nd"], SLOW, nodes, a["tstop"])
    assert ok["jitter_rms_s"] > 0


@pytest.mark.sim
@pytest.mark.parametrize("bug,scale", [("bug-jitter-halved.patch", 0.5), ("bug-jitter-doubled.patch", 2.0)])
def test_a_jitter_figure_half_or_twice_its_runs_fails(ss_runs, tmp_path, bug, scale):
    """Issue 46: a deliberate test bug in a copy reports half (twice) the standard deviation of the same runs.
    The row fails on the impulse-sensitivity gate, and the figure is outside the factor of the case's deck."""
    good = _row(project_copy(tmp_path / "good"), ss_runs)
    root = project_copy(tmp_path / "copy")
    plant_test_bug(root, HERE / "cases" / bug)
    row = _row(root, ss_runs)
    assert row["value"] == pytest.approx(scale * good["value"], rel=1e-9)
    assert row["pass"] is False, row
    assert any("impulse-sensitivity estimate" in b for b in row["invalid"]), row["invalid"]
    f = GATES["isf_factor"]
    assert not 1 / f <= row["value"] / _case_ps() <= f
