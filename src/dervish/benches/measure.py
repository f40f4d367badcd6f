"""Waveform measures: mode from zero-crossing order, frequency, duty, spacing, current.

Mode convention (docs/mode-model.md (b)): with t_i the rising-edge time of ph_i and T the
period, step_i = -360 (t_i - t_(i-1)) / T mod 360 and mode k = round(step_i N / 360) mod N.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass, field
from math import gcd
from pathlib import Path

import numpy as np

# settling: a period counts as settled when within PERIOD_TOL of the median of the last periods
PERIOD_TOL = 0.005
MIN_WINDOW_PERIODS = 6
STEP_TOL_DEG = 360.0 / 16      # a step further than this from every 360 k / N is irregular
SYMMETRIC_EQ = "symmetric equilibrium, not started"
DRIFT_TOL_DEG = 2.0            # step change between the window's halves beyond this: drifting
PHASE_TOL_DEG = 0.05           # a period's phases count as settled within this of their final lags
DRIFTING = "phase order drifts"
UNSETTLED = "period not settled"


def read_wrdata(path: Path) -> tuple[list[str], np.ndarray]:
    """ngspice `wrdata` with wr_singlescale and wr_vecnames: header + columns."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return names, data


def rising_edges(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Times where v rises through level. Inverse cubic interpolation through the two samples on
    each side of the crossing (t as a cubic in v, the Lagrange form) where those four samples rise
    monotonically, else linear between the two. Linear interpolation of a curved edge errs by a
    fraction of the time step that changes from period to period as the time grid slides along the
    waveform: a noiseless ring at 5 ps steps showed 0.0095 ps rms of period variation with linear and
    0.0050 ps with cubic interpolation (the rest is the solution's own step-to-step error), against a
    period jitter of 0.08 ps that the floor must stay under 10 % of (benches/jitter.py)."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    t0, t1, s0, s1 = t[idx], t[idx + 1], s[idx], s[idx + 1]
    lin = t0 - s0 * (t1 - t0) / (s1 - s0)
    ok = (idx >= 1) & (idx + 2 < len(t))
    j = idx[ok]
    if len(j):
        ts = np.stack([t[j - 1], t[j], t[j + 1], t[j + 2]])
        vs = np.stack([s[j - 1], s[j], s[j + 1], s[j + 2]])
        mono = np.all(np.diff(vs, axis=0) > 0, axis=0)
        cub = np.zeros(len(j))
        for a in range(4):           # Lagrange basis in v, evaluated at v = 0
            w = np.ones(len(j))
            for b in range(4):
                if b != a:
                    w *= (0.0 - vs[b]) / np.where(mono, vs[a] - vs[b], 1.0)
            cub += w * ts[a]
        # the cubic must land between the two samples that bracket the crossing
        good = mono & (cub >= ts[1]) & (cub <= ts[2])
        out = lin.copy()
        sub = out[ok]
        sub[good] = cub[good]
        out[ok] = sub
        return out
    return lin


def falling_edges(t, v, level):
    return rising_edges(t, -v, -level)


def edge_duty(rise: np.ndarray, fall: np.ndarray, w0: float, w1: float) -> float:
    """Duty cycle from interpolated edge times: the mean over the whole periods inside [w0, w1] of
    (falling edge - rising edge) / (next rising edge - rising edge)."""
    r = rise[(rise >= w0) & (rise <= w1)]
    d = []
    for a, b in zip(r[:-1], r[1:]):
        f = fall[(fall > a) & (fall < b)]
        if len(f) != 1:
            raise ValueError(f"{len(f)} falling edges between rising edges at {a:.4e} and {b:.4e} s")
        d.append((f[0] - a) / (b - a))
    if not d:
        raise ValueError("no whole period in the window")
    return float(np.mean(d))


@dataclass
class RunResult:
    seed: object                    # int for random starts, "op" or "symmetric"
    mode: int                       # measured mode k (0 when latched / irregular)
    status: str                     # "oscillating", "latched", "irregular"
    phases: int                     # number of distinct phases (0 when not oscillating)
    latched: bool
    freq_hz: float
    period_s: float
    duty: list[float]               # per phase, 0..1
    step_deg: list[float]           # ph(i-1) -> ph(i) step, i = 0..N-1 (ph(-1) = ph(N-1))
    step_err_deg: list[float]       # step - 360 k / N, wrapped to +-180
    spacing_deg: list[float]        # consecutive rising edges in time order (edge-order spacing)
    spacing_err_deg: list[float]    # spacing - 360 / phases
    edge_order: list[int]           # phase indices in rising-edge order, from ph0
    lag_deg: list[float]            # per phase: mean lag of its rising edge behind ph0's, [0, 360)
    swing_v: list[float]            # max - min per phase in the window
    settle_s: float                 # time after which the period stays settled
    idd_a: float                    # average supply current over whole periods (positive = drawn)
    window_s: tuple[float, float] = (0.0, 0.0)
    notes: list[str] = field(default_factory=list)

    def to_json(self) -> dict:
        d = asdict(self)
        return d


def _circ_mean_deg(x):
    r = np.deg2rad(np.asarray(x))
    return float(np.rad2deg(np.arctan2(np.mean(np.sin(r)), np.mean(np.cos(r)))) % 360)


def _wrap180(x):
    return (np.asarray(x) + 180.0) % 360.0 - 180.0


def analyse_run(t: np.ndarray, v: np.ndarray, idd: np.ndarray | None, vdd: float, seed=None,
                v_ring: np.ndarray | None = None) -> RunResult:
    """t: (T,), v: (T, N) phase voltages, idd: (T,) current into the VDD source's + node; v_ring: (T, N)
    the ring's own nodes when the ports are buffered (only to recognise the symmetric equilibrium:
    behind a buffer the ports sit at the rails while the ring nodes sit equal at the switching point)."""
    n = v.shape[1]
    level = vdd / 2
    tend = t[-1]
    edges = [rising_edges(t, v[:, i], level) for i in range(n)]
    notes = []
    nan = float("nan")

    def not_osc(status, why, period=nan):
        last = t >= t[0] + 0.8 * (tend - t[0])
        vl = v[last]
        stuck = [float(np.mean(vl[:, i])) for i in range(n)]
        latched = status == "latched"
        notes.append(why)
        vr = v_ring[last] if v_ring is not None else vl
        rs = [float(np.mean(vr[:, i])) for i in range(n)]
        if max(rs) - min(rs) < 0.02 * vdd and max(float(np.ptp(vr[:, i])) for i in range(n)) < 0.05 * vdd:
            # every node equal and flat: no static latch pattern of an inverting ring looks like this; it
            # is the symmetric equilibrium (ring nodes at the switching point), which a noiseless deck
            # leaves only on numerical noise (measured: ss/-40 C/1.62 V, symmetric start, left at 19 ns)
            notes.append(f"{SYMMETRIC_EQ}: every {'ring ' if v_ring is not None else ''}node at {np.mean(rs):.3f} V")
        return RunResult(seed=seed, mode=0, status=status, phases=0, latched=latched, freq_hz=0.0, period_s=period,
                         duty=[float(np.mean(vl[:, i] > level)) for i in range(n)], step_deg=[], step_err_deg=[],
                         spacing_deg=[], spacing_err_deg=[], edge_order=[], lag_deg=[],
                         swing_v=[float(np.ptp(vl[:, i])) for i in range(n)], settle_s=nan,
                         idd_a=float(-np.mean(idd[last])) if idd is not None else nan,
                         window_s=(float(t[last][0]), float(tend)),
                         notes=notes + [f"node voltages at end: {np.round(stuck, 3).tolist()}"])

    # latch: too few crossings near the end on any node, and every node still (a latch is static: a node
    # that still crosses VDD/2 in the last fifth is a slow oscillation or a start-up, not a latch; measured:
    # octal-sampler at (a4, a6) = (2, 0) runs below 1 GHz and left fewer than 3 edges in a 3 ns half)
    tail0 = t[0] + 0.5 * (tend - t[0])
    if min(np.sum(e > tail0) for e in edges) < 3:
        last = t >= t[0] + 0.8 * (tend - t[0])
        if any(np.any(e > t[last][0]) for e in edges):
            return not_osc("irregular", f"{UNSETTLED}: fewer than 3 rising edges in the last half, but nodes "
                                        "still cross VDD/2 in the last fifth (a slow start or oscillation)")
        return not_osc("latched", "fewer than 3 rising edges in the last half on some node, none in the last fifth")

    # settling from ph0's period sequence
    e0 = edges[0]
    per = np.diff(e0)
    ref = np.median(per[-MIN_WINDOW_PERIODS:])
    ok = np.abs(per / ref - 1) < PERIOD_TOL
    bad = np.nonzero(~ok)[0]
    first_ok = 0 if len(bad) == 0 else bad[-1] + 1    # periods from here on are all settled
    n_ok = len(per) - first_ok
    if n_ok < MIN_WINDOW_PERIODS:
        return not_osc("irregular", f"period not settled: only {n_ok} stable periods at the end "
                                    f"(tolerance {PERIOD_TOL * 100:.1f} %)")
    settle = float(e0[first_ok])
    w0, w1 = e0[first_ok], e0[-1]
    T = float(np.mean(per[first_ok:]))

    # every node must run at the same period in the window
    for i in range(n):
        ei = edges[i][(edges[i] >= w0) & (edges[i] <= w1)]
        if len(ei) < 3 or abs(np.mean(np.diff(ei)) / T - 1) > 0.01:
            return not_osc("irregular", f"ph{i} does not run at ph0's period in the settled window")

    def phase_of(i, lo, hi):
        """Mean phase of ph_i rising edges relative to ph0's, degrees of lag in [0, 360)."""
        refs = e0[(e0 >= lo) & (e0 < hi)]
        ei = edges[i]
        lags = []
        for r in refs:
            nxt = ei[ei >= r - 1e-15]
            if len(nxt):
                lags.append(360.0 * ((nxt[0] - r) / T % 1.0))
        return _circ_mean_deg(lags)

    # the phases settle after the period does: the window starts where every phase's lag stays within
    # PHASE_TOL of its value over the last periods (the .meas path reads the last periods; measured:
    # a random start at ss/125 C/1.62 V had a settled period from 0.3 ns but a lag still 0.12 deg off)
    refs = e0[(e0 >= w0) & (e0 < w1)]
    lags = np.array([[360.0 * (((ei[ei >= r - 1e-15][0] - r) / T) % 1.0) if np.any(ei >= r - 1e-15) else np.nan
                      for ei in edges] for r in refs])
    final = np.array([_circ_mean_deg(lags[-MIN_WINDOW_PERIODS:, i]) for i in range(n)])
    dev = np.abs(_wrap180(lags - final[None, :]))
    bad_p = np.nonzero(~np.all(dev <= PHASE_TOL_DEG, axis=1))[0]
    first_p = 0 if len(bad_p) == 0 else bad_p[-1] + 1
    if len(refs) - first_p < MIN_WINDOW_PERIODS:
        # its period has settled: period_s tells simulate() whether the time step can resolve the lags
        return not_osc("irregular", f"{DRIFTING}: only {len(refs) - first_p} periods at the end with every phase "
                                    f"within {PHASE_TOL_DEG} deg of its final lag", period=T)
    w0 = float(refs[first_p])
    settle = w0
    T = float(np.mean(np.diff(e0[(e0 >= w0) & (e0 <= w1)])))

    lag = np.array([phase_of(i, w0, w1) for i in range(n)])
    mid = 0.5 * (w0 + w1)
    lag_a = np.array([phase_of(i, w0, mid) for i in range(n)])
    lag_b = np.array([phase_of(i, mid, w1) for i in range(n)])
    drift = float(np.max(np.abs(_wrap180(lag_b - lag_a))))

    step = np.array([(lag[(i - 1) % n] - lag[i]) % 360.0 for i in range(n)])   # -360 dt / T
    ks = np.round(step * n / 360.0).astype(int) % n
    k = int(np.bincount(ks).argmax())
    step_err = _wrap180(step - 360.0 * k / n)
    order = [int(i) for i in np.argsort(lag, kind="stable")]
    sorted_lag = lag[order]
    spacing = np.diff(np.append(sorted_lag, sorted_lag[0] + 360.0))
    # distinct phases: clusters of lag closer than half a nominal slot
    distinct = 1 + int(np.sum(spacing[:-1] > 360.0 / (2 * n))) if n > 1 else 1
    if spacing[-1] <= 360.0 / (2 * n):
        distinct = max(1, distinct - 1)
    expected_distinct = n // gcd(k, n) if k else 0
    status = "oscillating"
    if np.any(ks != k) or np.max(np.abs(step_err)) > STEP_TOL_DEG:
        status = "irregular"
        notes.append(f"non-uniform steps {np.round(step, 1).tolist()}")
    if drift > DRIFT_TOL_DEG:
        status = "irregular"
        notes.append(f"phase order drifts by {drift:.1f} deg across the window")
    if status == "oscillating" and distinct != expected_distinct:
        notes.append(f"{distinct} distinct phases where mode {k} has {expected_distinct}")
    # edge-order spacing over the distinct phases
    if distinct:
        uniq = [sorted_lag[0]]
        for x in sorted_lag[1:]:
            if x - uniq[-1] > 360.0 / (2 * n):
                uniq.append(x)
        if len(uniq) > 1 and uniq[0] + 360.0 - uniq[-1] <= 360.0 / (2 * n):
            uniq.pop()               # the last cluster is the first one, across 0 / 360 degrees
        uniq = np.array(uniq)
        sp = np.diff(np.append(uniq, uniq[0] + 360.0))
    else:
        sp = np.array([])
    sp_err = sp - 360.0 / max(len(sp), 1)

    win = (t >= w0) & (t <= w1)
    try:
        duty = [edge_duty(edges[i], falling_edges(t, v[:, i], level), w0, w1) for i in range(n)]
    except ValueError as e:          # a glitch (two crossings in one half period) is not a settled run
        return not_osc("irregular", f"duty: {e}")
    swing = [float(np.ptp(v[win, i])) for i in range(n)]
    idd_avg = float(-np.trapezoid(idd[win], t[win]) / (t[win][-1] - t[win][0])) if idd is not None else nan
    return RunResult(seed=seed, mode=k if status == "oscillating" else 0, status=status,
                     phases=distinct if status == "oscillating" else 0, latched=False, freq_hz=1.0 / T, period_s=T,
                     duty=duty, step_deg=step.tolist(), step_err_deg=step_err.tolist(), spacing_deg=sp.tolist(),
                     spacing_err_deg=sp_err.tolist(), edge_order=order, lag_deg=lag.tolist(), swing_v=swing, settle_s=settle,
                     idd_a=idd_avg, window_s=(float(w0), float(w1)), notes=notes)


# ---------------------------------------------------------------- the second measurement path
# Tolerances of the comparison between ngspice's .meas (templates/bench/meas.j2: the last whole periods
# of the run) and the Python edge code (the whole settled window). In a settled noiseless run both see
# the same periodic waveform; they differ by the interpolation of the saved points and by what is left
# of the settling, which the drift test (DRIFT_TOL_DEG) bounds. .meas interpolates each crossing
# linearly between two saved points, the Python code by an inverse cubic through four; on one edge the two
# differed by up to 0.09 ps at a 5 ps step (ff/125C/1.98V, 246 ps period; .meas and a linear
# interpolation in Python agree to 0.001 ps on every edge). A lag takes two edges and the error grows
# with the step squared: at 6 ps (an extracted or edited netlist) up to 2 x 0.09 x (6/5)^2 = 0.26 ps,
# 0.39 deg of a 240 ps period. Measured: 0.107 and 0.123 deg. The lag tolerance is 0.4 deg; a swapped
# edge, a wrong sense or a factor of 2 in a lag is tens of degrees.
MEAS_TOL = {"freq_rel": 1e-3, "duty_abs": 2e-3, "lag_deg": 0.4, "idd_rel": 5e-3}


class MeasureMismatch(RuntimeError):
    """The two measurement paths of one run disagree beyond MEAS_TOL: neither figure is trusted."""


def read_meas(path: Path) -> dict[str, float] | None:
    """`print` output of the .meas block: `name = value` lines; None when the file is missing."""
    if not Path(path).exists():
        return None
    out = {}
    for ln in Path(path).read_text().splitlines():
        parts = ln.split("=")
        if len(parts) == 2:
            try:
                out[parts[0].strip()] = float(parts[1])
            except ValueError:
                pass
    return out


def meas_figures(m: dict[str, float], n: int, supplies=("vdd",)) -> dict:
    """Frequency, per-port duty and lag behind ph0, and supply currents from the .meas values alone."""
    need = ["m_t", "m_r0"] + [f"m_{x}{i}" for i in range(n) for x in "rfn"] + [f"m_i_{s}" for s in supplies]
    missing = [k for k in need if k not in m]
    if missing:
        raise KeyError(f".meas values missing: {', '.join(missing[:6])}")
    T = m["m_t"]
    duty = [(m[f"m_f{i}"] - m[f"m_r{i}"]) / (m[f"m_n{i}"] - m[f"m_r{i}"]) for i in range(n)]
    lag = [360.0 * (((m[f"m_r{i}"] - m["m_r0"]) / T) % 1.0) for i in range(n)]
    return {"freq_hz": 1.0 / T, "duty": duty, "lag_deg": lag, "periods": int(round(m["m_k"])),
            "idd_a": {s: -m[f"m_i_{s}"] for s in supplies}}


def compare_meas(r: dict, mf: dict, supplies=("vdd",), idd_python: dict | None = None) -> list[str]:
    """Disagreements (empty when none) between a run's Python figures `r` and its .meas figures `mf`."""
    bad = []
    df = mf["freq_hz"] / r["freq_hz"] - 1
    if abs(df) > MEAS_TOL["freq_rel"]:
        bad.append(f"frequency: python {r['freq_hz'] / 1e9:.5f} GHz, .meas {mf['freq_hz'] / 1e9:.5f} GHz ({100 * df:+.3f} %)")
    for i, (a, b) in enumerate(zip(r["duty"], mf["duty"])):
        if abs(a - b) > MEAS_TOL["duty_abs"]:
            bad.append(f"duty ph{i}: python {100 * a:.3f} %, .meas {100 * b:.3f} %")
    for i, (a, b) in enumerate(zip(r["lag_deg"], mf["lag_deg"])):
        d = float(_wrap180(b - a))
        if abs(d) > MEAS_TOL["lag_deg"]:
            bad.append(f"lag ph{i}: python {a:.3f} deg, .meas {b:.3f} deg ({d:+.3f})")
    for s in supplies:
        a = (idd_python or {}).get(s, r["idd_a"] if s == "vdd" else None)
        b = mf["idd_a"][s]
        if a is None or abs(b / a - 1) > MEAS_TOL["idd_rel"]:
            bad.append(f"current i({s}): python {a}, .meas {b}")
    return bad
