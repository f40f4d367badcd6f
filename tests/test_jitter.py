"""The jitter bench's own gates (docs/jitter.md): each fails just past its limit, on each side."""
import pytest

from dervish.benches.jitter import GATES, MIN_PERIODS, gates


def res(j=1.0e-13, floor=0.05e-13, periods=MIN_PERIODS, hand=1.0e-13):
    return {"noise": {"jitter_rms_s": j, "periods": periods}, "floor": {"jitter_rms_s": floor},
            "hand": {"jitter_rms_s": hand}}


def test_the_gates_are_the_documented_ones():
    assert GATES == {"ratio_min": 0.8, "ratio_max": 1.25, "floor_max": 0.10, "periods_min": 500, "hand_factor": 2.0}
    assert gates(res(), 1.0) == []


@pytest.mark.parametrize("ratio,ok", [(0.8, True), (0.799, False), (1.25, True), (1.251, False)])
def test_trnoise_over_noise_density(ratio, ok):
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
def test_trnoise_density_matches_noise():
    """The trnoise sources inject what .noise says the stage makes: the static biased stage with its
    trnoise source against .noise over the check band, at tt (the short-form check holds the same gate
    at every jitter corner)."""
    from dervish import blocks
    from dervish.benches.conditions import NOMINAL
    from dervish.benches.jitter import noise_density, trnoise_check
    b = blocks.load("octal-sampler")
    nd = noise_density(b, NOMINAL)
    assert nd["si_white"] > 0 and nd["na"] > 0
    ratio = trnoise_check(b, nd, NOMINAL)["ratio_trnoise_over_noise"]
    assert GATES["ratio_min"] <= ratio <= GATES["ratio_max"], ratio


def test_max_step_gives_at_least_80_steps_a_period_on_the_trnoise_grid():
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
