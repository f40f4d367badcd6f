"""Linear start-up bench: every spatial mode's growth rate from the operating point, measured on the ring.

The start-up transient (templates/bench/tran.spice.j2) runs from the operating point with a kick a
thousand times smaller than the OP start's (KICK): for about 0.5 ns every node stays within a few
millivolts of VM, where the ring is linear. The spatial DFT of the ring-node deviations,
c_m(t) = sum_i (v_i(t) - v_i(0)) exp(-j 2 pi m i / N), separates the modes: c_m grows as exp(s_m t),
with s_m the eigenvalue of spatial mode m (theta = 2 pi m / N; a positive frequency is mode m, a
negative one its mirror N - m, docs/mode-model.md (b)). The fit of log|c_m| and its phase over the
linear window gives Re(s_m) and Im(s_m) / 2 pi: what every small-signal model (the thesis' and the
admittance variant, dervish.model.admittance) predicts, measured without a model."""
from __future__ import annotations

import numpy as np

from ..blocks import Block
from ..generators.params import RingParams
from .conditions import NOMINAL, Condition
from .measure import read_wrdata
from dataclasses import replace

from .runner import FAST, run_jobs
from .tran import Start, ring_nodes, tran_job

KICK = "50n"            # A, for 10 ps: the OP start's kick (50 uA) / 1000
TSTOP_NS = 3.0
LINEAR_MAX_V = 3e-3     # the window ends when any node is this far from its operating point
WINDOW_START = 0.1e-9   # after the kick (20 .. 45 ps) and its fast-decaying transients
MIN_POINTS = 20
# the fit needs points in a window of a few tenths of a ns, not speed: a 1 ps maximum step (the start-up
# benches' 5 ps left 19 points in the fastest-growing grid point's window)
SPEED = replace(FAST, tmax_ps=1.0)


def linear_start(kick: str = KICK) -> Start:
    return Start(f"operating point + small kick ({kick}A)", "op-linear", kick=kick)


def job(block: Block, p: RingParams, code: int, cond: Condition = NOMINAL, kick: str = KICK):
    return tran_job(block, p, cond, linear_start(kick), code=code, tstop_ns=TSTOP_NS, speed=SPEED,
                    label=f"{p.name} linear start-up {cond.label} code {code}")


def modal_amplitudes(d, p: RingParams) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(t, deviations v_i - v_i(0), spatial DFT c_m(t)) of a finished linear start-up run."""
    names, data = read_wrdata(d / "out.txt")
    col = {nm.lower(): j for j, nm in enumerate(names)}
    v = data[:, [col[f"v({n.lower()})"] for n in ring_nodes(p)]]
    dev = v - v[0]
    return data[:, 0], dev, np.fft.fft(dev, axis=1)


def fit_growth(t: np.ndarray, dev: np.ndarray, c: np.ndarray) -> dict:
    """{m: {"rate": 1/s, "freq": Hz}} for m = 1 .. N/2 over the linear window."""
    top = np.max(np.abs(dev), axis=1)
    beyond = np.nonzero(top > LINEAR_MAX_V)[0]
    end = beyond[0] if len(beyond) else len(t)
    idx = np.nonzero(t[:end] >= WINDOW_START)[0]
    if len(idx) < MIN_POINTS:
        raise RuntimeError(f"linear window too short ({len(idx)} points): the ring left the operating point "
                           f"before {WINDOW_START * 1e9:.2f} ns")
    out = {}
    n = dev.shape[1]
    for m in range(1, n // 2 + 1):
        a = np.abs(c[idx, m])
        rate = float(np.polyfit(t[idx], np.log(np.maximum(a, 1e-300)), 1)[0])
        freq = float(np.polyfit(t[idx], np.unwrap(np.angle(c[idx, m])), 1)[0] / (2 * np.pi))
        out[m] = {"rate": rate, "freq": freq}
    out["window_s"] = [float(t[idx[0]]), float(t[idx[-1]])]
    return out


def measure_many(block: Block, items: list[tuple[RingParams, int]], cond: Condition = NOMINAL,
                 quiet: bool = False, what: str = "linear start-up") -> list[dict]:
    dirs = run_jobs([job(block, p, k, cond) for p, k in items], what=what, quiet=quiet)
    return [fit_growth(*modal_amplitudes(d, p)) for d, (p, _) in zip(dirs, items)]


ZERO_FREQ_HZ = 10e6     # a fitted frequency below this is a zero-frequency (latching) pattern


def fastest(g: dict, n: int) -> str:
    """The fastest-growing spatial mode as the model labels it: "L" for a zero-frequency pattern,
    else the mode index (m for a positive frequency, N - m for a negative one)."""
    ms = [m for m in g if isinstance(m, int)]
    m = max(ms, key=lambda k: g[k]["rate"])
    if g[m]["rate"] <= 0:
        return "none"
    if abs(g[m]["freq"]) < ZERO_FREQ_HZ:
        return "L"
    return str(m if g[m]["freq"] > 0 else n - m)
