"""The jitter bench (docs/jitter.md): its own gates, each failing just past its limit on each side; its
noise source against .noise; and its seeds: one deck gives one waveform (issue 42)."""
import pytest

from dervish.benches.jitter import GATES, MIN_PERIODS, gates


def res(j=1.0e-13, floor=0.05e-13, periods=MIN_PERIODS, hand=1.0e-13):
    return {"noise": {"jitter_rms_s": j, "periods": periods}, "floor": {"jitter_rms_s": floor},
            "hand": {"jitter_rms_s": hand}}


def test_the_gates_are_the_documented_ones():
    assert GATES == {"ratio_min": 0.8, "ratio_max": 1.25, "floor_max": 0.10, "periods_min": 500, "hand_factor": 2.0}
    assert gates(res(), 1.0) == []


@pytest.mark.parametrize("ratio,ok", [(0.8, True), (0.799, False), (1.25, True), (1.251, False)])
def test_noise_source_over_noise_density(ratio, ok):
    assert (gates(res(), ratio) == []) is ok


@pytest.mark.parametrize("floor,ok", [(0.0999e-13, True), (0.1001e-13, False), (0.2e-13, False)])
def test_noiseless_floor_below_a_tenth(floor, ok):
    assert (gates(res(floor=floor), 1.0) == []) is ok


@pytest.mark.parametrize("periods,ok", [(500, True), (499, False)])
def test_at_least_500_periods(periods, ok):
    assert (gates(res(periods=periods), 1.0) == []) is ok


@pytest.mark.parametrize("hand,ok", [(0.5e-13, True), (0.499e-13, False), (2.0e-13, True), (2.001e-13, False)])
def test_hand_estimate_within_a_factor_of_two_on_both_sides(hand, ok):
    assert (gates(res(hand=hand), 1.0) == []) is ok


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
