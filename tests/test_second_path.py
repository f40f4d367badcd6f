"""The second measurement path (ngspice .meas beside the Python edge code): every comparison fails
just past its tolerance, and catches a factor of 2, a swapped edge, a sign and a min taken for a max."""
import pytest

from dervish.benches.measure import MEAS_TOL, MeasureMismatch, compare_meas, meas_figures
from dervish.benches.unitstage import DC_TOL, check_dc_meas

N = 8
T = 1 / 1.6e9
PY = {"freq_hz": 1.6e9, "duty": [0.5] * N, "lag_deg": [(135.0 * (-i)) % 360 for i in range(N)], "idd_a": 2e-3}


def meas_values(freq=1.6e9, duty=0.5, lag=None, idd=2e-3, rise_fall_swapped=False):
    """.meas `print` values for a run with these figures (what templates/bench/meas.j2 writes)."""
    t = 1 / freq
    lag = lag or PY["lag_deg"]
    m = {"m_k": 5.0, "m_t": t, "m_ta": 10e-9, "m_tl": 10e-9 + 5 * t, "m_i_vdd": -idd}
    for i in range(N):
        r = 10.1e-9 + lag[i] / 360 * t
        f = r + duty * t
        m[f"m_r{i}"], m[f"m_f{i}"], m[f"m_n{i}"] = (r, f, r + t)
        if rise_fall_swapped:        # the fall taken for the rise: the duty becomes 1 - duty
            m[f"m_r{i}"], m[f"m_f{i}"], m[f"m_n{i}"] = (f, r + t, f + t)
    return m


def bad(**kw):
    return compare_meas(PY, meas_figures(meas_values(**kw), N), ("vdd",), {"vdd": PY["idd_a"]})


def test_tolerances_are_the_stated_ones():
    assert MEAS_TOL == {"freq_rel": 1e-3, "duty_abs": 2e-3, "lag_deg": 0.4, "idd_rel": 5e-3}
    assert bad() == []


@pytest.mark.parametrize("kw,ok", [
    ({"freq": 1.6e9 * 1.0009}, True), ({"freq": 1.6e9 * 1.0011}, False), ({"freq": 1.6e9 * 0.9989}, False),
    ({"freq": 0.8e9}, False),                                           # a factor of 2
    ({"duty": 0.5019}, True), ({"duty": 0.5021}, False), ({"duty": 0.4979}, False),
    ({"idd": 2e-3 * 1.0049}, True), ({"idd": 2e-3 * 1.0051}, False), ({"idd": -2e-3}, False),   # a sign
    ({"idd": 4e-3}, False),
])
def test_each_figure_fails_just_past_its_tolerance(kw, ok):
    assert (bad(**kw) == []) is ok


def test_lag_fails_just_past_its_tolerance_and_a_swapped_edge_is_caught():
    lag = list(PY["lag_deg"])
    lag[3] += 0.399
    assert bad(lag=lag) == []
    lag[3] += 0.002
    assert bad(lag=lag) != []
    assert any("duty" in b for b in bad(duty=0.45))
    assert bad(duty=0.45, rise_fall_swapped=False) != []
    py_skew = PY | {"duty": [0.45] * N}
    swapped = meas_figures(meas_values(duty=0.45, rise_fall_swapped=True), N)    # reads 0.55
    assert compare_meas(py_skew, swapped, ("vdd",), {"vdd": PY["idd_a"]})


def _dc(tmp_path, vm, slope):
    (tmp_path / "meas_dc.txt").write_text(f"m_vm = {vm:.8e}\nm_slope = {slope:.8e}\n")
    return tmp_path


@pytest.mark.parametrize("vm,slope,ok", [
    (0.8800, -12.0, True), (0.8809, -12.0, True), (0.8811, -12.0, False), (0.8791, -12.0, True), (0.8789, -12.0, False),
    (0.88, -12.0 * 1.019, True), (0.88, -12.0 * 1.021, False), (0.88, 12.0, False), (0.88, -6.0, False),
])
def test_transfer_curve_two_ways(tmp_path, vm, slope, ok):
    assert DC_TOL == {"vm_v": 1e-3, "gain_rel": 0.02}
    d = _dc(tmp_path, vm, slope)
    if ok:
        check_dc_meas(d, 0.88, 12.0)
    else:
        with pytest.raises(MeasureMismatch):
            check_dc_meas(d, 0.88, 12.0)
