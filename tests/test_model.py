import math

import numpy as np
import pytest

from dervish.model import (analyse, cmos_spro_fnorm, fro5_fmax_alpha1, resistor_loaded_fro5_fmax,
                           resistor_loaded_spro_fmax, single_ff_vector)

from mfile_port import fro, mfro

# Thesis Table 2-1: dominant mode of an N-stage inverter ring (single path), its theta/pi.
TABLE_2_1 = {3: (1, 2 / 3), 4: (2, 1.0), 5: (2, 4 / 5), 6: (3, 1.0), 7: (3, 6 / 7), 8: (4, 1.0), 9: (4, 8 / 9)}


@pytest.mark.parametrize("n", range(3, 10))
def test_single_path_rings_reproduce_table_2_1(n):
    res = analyse([1.0] + [0.0] * (n - 2))
    mode, theta_pi = TABLE_2_1[n]
    assert int(res.dominant) == mode
    assert 2 * mode / n == pytest.approx(theta_pi)
    dom_flag = res.flag[mode - 1]
    if n % 2 == 0:  # even rings latch in mode N/2 at theta = pi
        assert dom_flag == -1 and res.f_norm == 0.0
    else:
        assert dom_flag == 1 and res.f_norm > 0


def test_cmos_ring_frequency_matches_table_1_1():
    # Table 1-1, CMOS SPRO with DC gain 15: 0.116 (N=3), 0.048 (N=5), 0.032 (N=7)
    for n, f in [(3, 0.116), (5, 0.048), (7, 0.032)]:
        assert float(analyse([1.0] + [0.0] * (n - 2)).f_norm) == pytest.approx(f, abs=1e-3)
        assert float(cmos_spro_fnorm(n)) == pytest.approx(f, abs=1e-3)


def test_four_stage_crossover_at_half():
    below = analyse([1, 0.45, 0])
    above = analyse([1, 0.55, 0])
    at = analyse([1, 0.5, 0])
    assert int(below.dominant) == 2 and below.flag[1] == -1
    assert int(above.dominant) == 1 and above.flag[0] == 1
    # at exactly 0.5 modes 1 and 3 have the same gain as mode 2 (= A/2 * ... = 5)
    assert at.gain[0] == pytest.approx(at.gain[1], rel=1e-12)
    assert at.gain[2] == pytest.approx(at.gain[1], rel=1e-12)
    assert at.gain[1] == pytest.approx(15 * 0.5 / 1.5 + 0 * 0, rel=1e-12)  # A(1-a)/(1+a) -> 5
    assert float(at.margin) == pytest.approx(1.0)


def test_four_stage_gain_formulas():
    for a in np.linspace(0, 2, 9):
        r = analyse([1, a, 0])
        assert r.gain[1] == pytest.approx(15 * (1 - a) / (1 + a) if a <= 1 else 15 * (a - 1) / (1 + a), abs=1e-9)
        assert r.gain[0] == pytest.approx(15 * a / (1 + a), abs=1e-9)


def test_vector_form_matches_literal_fro_m():
    for n in range(3, 11):
        a1, out = fro(n, 0.0, 2.0, 41, 15)
        res = analyse(np.array([single_ff_vector(n, a) for a in a1]))
        for i in range(len(a1)):
            assert res.dominant[i] == out[i]["mode"], (n, a1[i])
            assert np.allclose(res.gain[i], out[i]["gain"], atol=1e-9)
            assert np.allclose(res.gamma[i], out[i]["gamma"], atol=1e-9)
            assert list(res.flag[i]) == out[i]["pc"]
            assert res.f_norm[i] == pytest.approx(out[i]["ff"], abs=1e-12)


@pytest.mark.parametrize("n,f1,f2", [(8, 3, 5), (8, 1, 2), (5, 1, 2), (6, 2, 4)])
def test_vector_form_matches_literal_mfro_m(n, f1, f2):
    a1, a2, out = mfro(n, f1, 0, 2, 21, f2, 0, 2, 21, 15)
    grid = np.zeros((len(a1), len(a2), n - 1))
    grid[..., 0] = 1
    grid[..., f1] = np.array(a1)[:, None]
    grid[..., f2] = np.array(a2)[None, :]
    res = analyse(grid)
    for (i, j), o in out.items():
        assert res.dominant[i, j] == o["mode"], (a1[i], a2[j])
        assert list(res.flag[i, j]) == o["pc"]
        assert np.allclose(res.gain[i, j], o["gain"], atol=1e-9)
        assert res.f_norm[i, j] == pytest.approx(o["ff"], abs=1e-12)


def test_octal_sampler_thesis_point():
    r = analyse([1, 0, 0, 0.46, 0, 1, 0])
    assert int(r.dominant) == 3
    assert float(r.f_norm) == pytest.approx(0.1, abs=0.005)
    assert 2.0 < float(r.margin) < 2.3   # over mode 2 (3.29): 7.12 / 3.29


def test_physical_latch_rule_drops_spurious_theta_pi_latch():
    # a4 + a6 > 1: the m-file flags mode 4 as a latch with flipped gain; its DC loop gain is negative
    m = analyse([1, 0, 0, 1.0, 0, 1.9, 0], latch_rule="mfile")
    p = analyse([1, 0, 0, 1.0, 0, 1.9, 0], latch_rule="physical")
    assert int(m.dominant) == 4 and m.flag[3] == -1
    assert int(p.dominant) == 3 and p.flag[3] == 0 and p.gain[3] < 0
    # a genuine direct-path latch (a4 + a6 < 1, small feedforward) stays a latch under both rules
    for rule in ("mfile", "physical"):
        r = analyse([1, 0, 0, 0.0, 0, 0.0, 0], latch_rule=rule)
        assert int(r.dominant) == 4 and r.flag[3] == -1


def test_grid_evaluates_in_one_call_and_margin_inf_when_alone():
    grid = np.zeros((7, 5, 3)); grid[..., 0] = 1; grid[..., 1] = np.linspace(0, 2, 5)[None, :]
    r = analyse(grid)
    assert r.dominant.shape == (7, 5) and r.gain.shape == (7, 5, 3)
    alone = analyse([1, 0])  # three-stage ring: only mode 1 is admissible
    assert math.isinf(float(alone.margin))


def test_resistor_loaded_limits():
    assert float(resistor_loaded_spro_fmax(3)) == pytest.approx(0.866, abs=1e-3)   # Table 1-1
    assert float(resistor_loaded_spro_fmax(10)) == pytest.approx(0.309, abs=1e-3)
    assert fro5_fmax_alpha1() == pytest.approx(0.769, abs=1e-3)                      # eq. 4-3
    assert float(resistor_loaded_fro5_fmax(0.0)) == pytest.approx(math.sin(2 * math.pi / 5))


@pytest.mark.parametrize("bad", [[1, -0.2, 0], [0.5, 0.2, 0], [1], [1, float("nan")]])
def test_bad_alpha_rejected(bad):
    with pytest.raises(ValueError):
        analyse(bad)


def test_static_latch_patterns():
    from dervish.model import static_latch_patterns
    # an even inverter ring holds its alternating pattern; a weak feedforward does not break it
    assert [p for p, _ in static_latch_patterns([1, 0, 0])] == ["0101", "1010"]
    assert static_latch_patterns([1, 0.3, 0])[0][1] == pytest.approx(0.7)
    # the thesis' remedy a = 1 ties the contention: no strict latch
    assert static_latch_patterns([1, 1, 0]) == []
    # a dominant a4 holds x(i-4) = not x(i): the feedforward-path latch of the thesis' fig. 3-5(b)
    pats = [p for p, _ in static_latch_patterns([1, 0, 0, 2, 0, 0, 0])]
    assert "00001111" in pats
    # octal-sampler at every trim code (a6 = 0.5 .. 1.375): none
    for code in range(8):
        assert static_latch_patterns([1, 0, 0, 0.5, 0, 0.5 + 0.125 * code, 0]) == []


# ---------------------------------------------------------------- admittance variant (issue 17)
from dervish.model.admittance import analyse_admittance, growth_rates


def _adm(alpha, A=12.0, cf=0.0, cr=0.0, g=1e-4, c=40e-15):
    """Admittance-variant inputs for a ring whose paths scale with alpha (gm_1 = A g / sum alpha)."""
    gm1 = A * g / sum(alpha)
    ks = [k for k, a in enumerate(alpha, start=1) if a > 0]
    return (len(alpha) + 1, g, c, {k: alpha[k - 1] * gm1 for k in ks}, {k: alpha[k - 1] * cf for k in ks},
            {k: alpha[k - 1] * cr for k in ks})


def test_admittance_variant_without_couplings_is_the_thesis_model():
    rng = np.random.default_rng(17)
    for n in (4, 5, 8):
        for _ in range(40):
            al = [1.0] + list(np.round(rng.uniform(0, 2, n - 2) * (rng.uniform(size=n - 2) > 0.4), 3))
            ref = analyse(al, dcgain=12.0, latch_rule="physical")
            got = analyse_admittance(*_adm(al, A=12.0))
            assert int(got.dominant) == int(ref.dominant), al
            assert np.allclose(got.gain, ref.gain, atol=1e-9)
            adm = (ref.flag != 0) & (np.abs(np.abs(ref.gamma) - 0.5) > 1e-6)   # off the +-pi/2 edge (gain 0)
            assert list(got.flag[adm]) == list(ref.flag[adm]), al
            if np.isfinite(ref.margin) and ref.margin < 1e3:
                assert float(got.margin) == pytest.approx(float(ref.margin), rel=1e-9)
            assert float(got.f_norm) == pytest.approx(float(ref.f_norm), abs=1e-12)


def _quad_crossover(A, cf, cr, c=40e-15):
    """Where mode 1's growth overtakes the latch's in the four-stage FRO [1, a, 0] (bisection)."""
    def diff(a):
        r = growth_rates(*_adm([1.0, a, 0.0], A=A, cf=cf, cr=cr, c=c))
        return r[1][0] - r[2][0]
    lo, hi = 0.05, 0.95
    assert diff(lo) < 0 < diff(hi)
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if diff(mid) < 0 else (lo, mid)
    return (lo + hi) / 2


def test_four_stage_crossover_moves_by_the_hand_formula():
    A, c = 12.0, 40e-15
    assert _quad_crossover(A, 0.0, 0.0, c) == pytest.approx(0.5, abs=1e-9)          # the thesis' 0.5
    assert _quad_crossover(A, 1.5e-15, 1.5e-15, c) == pytest.approx(0.5, abs=1e-9)  # reciprocal: no shift
    for cf, cr in [(1.0e-15, 0.2e-15), (2.0e-15, 0.5e-15), (0.4e-15, 0.1e-15)]:
        a_num = _quad_crossover(A, cf, cr, c)
        kappa = 1.5 / c                                   # (1 + a) / C at the crossover, first order
        a_hand = 0.5 - (1 / 3) * kappa * (cf - cr) * A / (A + kappa * (cf + cr))
        assert a_num < 0.5
        assert a_num == pytest.approx(a_hand, abs=0.2 * (0.5 - a_hand)), (cf, cr, a_num, a_hand)
    # past the limit: a reverse coupling stronger than the forward one moves the crossover up, not down
    assert _quad_crossover(A, 0.2e-15, 1.0e-15, c) > 0.5


def test_admittance_variant_can_reorder_close_modes():
    # octal [1,0,0,0.5,0,2,0]: the thesis model ranks mode 2 first (gain ratio 1.24); a non-reciprocal
    # coupling adds A kappa (cf - cr) y^2 and favours mode 3 (Im G 0.77 against 0.29)
    al = [1, 0, 0, 0.5, 0, 2.0, 0]
    assert int(analyse(al, dcgain=12.0, latch_rule="physical").dominant) == 2
    assert int(analyse_admittance(*_adm(al, A=12.0)).dominant) == 2
    assert int(analyse_admittance(*_adm(al, A=12.0, cf=3.0e-15, cr=0.5e-15, c=38e-15)).dominant) == 3
    # a reciprocal coupling of the same size does not: it keeps the thesis' order
    assert int(analyse_admittance(*_adm(al, A=12.0, cf=1.75e-15, cr=1.75e-15, c=38e-15)).dominant) == 2


def test_admittance_variant_rejects_bad_input():
    with pytest.raises(ValueError):
        analyse_admittance(4, 0.0, 40e-15, {1: 1e-3})
    with pytest.raises(ValueError):
        analyse_admittance(4, 1e-4, 40e-15, {1: 1e-3, 4: 1e-3})       # path 4 is not a path of a 4-ring
    with pytest.raises(ValueError):
        analyse_admittance(8, 1e-4, 1e-15, {1: 1e-3}, cf={1: 5e-15})  # couplings larger than the node's C
