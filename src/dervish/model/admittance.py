"""Mode model on measured path admittances (the "admittance" variant, docs/mode-model.md,
"Realised strengths: the admittance variant").

The thesis' model (fro.py) gives every path k a transconductance a_k gm into a node of conductance
g and capacitance C (one pole per stage). A real stage also couples its input to its output through
capacitance: path k injects (-gm_k + s cf_k) v_(i-k) into node i (cf_k: gate-drain and the drain's
share of the channel charge), and the fan-out stage that node i drives through path k couples back
s cr_k v_(i+k). With v_i = exp(j theta i + s t) the node equation

    (g + s C) = sum_k (-gm_k + s cf_k) e^(-j k theta) + sum_k s cr_k e^(+j k theta)

is linear in s, so every spatial mode theta = 2 pi m / N has one eigenvalue in closed form:

    s_m = -(g + sum_k gm_k e^(-j k theta)) / (C - sum_k cf_k e^(-j k theta) - sum_k cr_k e^(+j k theta))

and H_m = 1 + s_m C / g plays the part of the thesis' loop gain: with cf = cr = 0 it is exactly
A G(theta) of eq. 5-5 (A = sum gm / g, realised alpha_k = gm_k / gm_1), so Re(H) is the thesis' gain,
-arg(H) its gamma, and the dominant mode, flags (the physical latch rule) and margin follow as there.
The couplings make the effective capacitance mode-dependent: a mode whose paths swing against each
other (large thesis gain) also carries the largest Miller charge, so the gain alone over-ranks it.
"""
from __future__ import annotations

import numpy as np

from .fro import LATCH_TOL, ModeResult


def eigenvalues(n: int, g: float, c: float, gm: dict, cf: dict, cr: dict) -> np.ndarray:
    """s_m (1/s) for spatial modes m = 1 .. N-1 (theta = 2 pi m / N)."""
    if not (g > 0 and c > 0):
        raise ValueError("node conductance and capacitance must be > 0")
    if gm.get(1, 0) <= 0:
        raise ValueError("the direct path a1 must have gm > 0")
    for k in gm:
        if not 1 <= k <= n - 1:
            raise ValueError(f"path {k} is not a path of a {n}-stage ring")
    theta = 2 * np.pi * np.arange(1, n) / n
    num = np.full(n - 1, -g, dtype=complex)
    den = np.full(n - 1, c, dtype=complex)
    for k, v in gm.items():
        e = np.exp(-1j * k * theta)
        num -= v * e
        den -= cf.get(k, 0.0) * e + cr.get(k, 0.0) * np.conj(e)
    if np.any(den.real <= 0):
        raise ValueError("a mode's effective capacitance is not positive: the couplings exceed the node's C")
    return num / den


def analyse_admittance(n: int, g: float, c: float, gm: dict, cf: dict | None = None,
                       cr: dict | None = None) -> ModeResult:
    """Dominant mode from measured admittances (dicts keyed by path k, SI units)."""
    cf, cr = cf or {}, cr or {}
    s = eigenvalues(n, g, c, gm, cf, cr)
    h = 1 + s * c / g
    gain = h.real
    gamma = -np.angle(h) / np.pi                       # in (-1, 1]
    flag = np.where((gamma <= 0) & (gamma > -0.5), 1, 0)
    flag = np.where(np.abs(gamma) < LATCH_TOL, -1, flag)   # zero frequency, growing if gain > 1
    dcgain = sum(gm.values()) / g
    with np.errstate(divide="ignore", invalid="ignore"):
        fmodes = h.imag / (h.real * dcgain)              # f0/fT as eq. 5-7 (H = A G there)
    cand = np.where(flag != 0, gain, -np.inf)
    best = int(np.argmax(cand))
    has = cand[best] > 1.0
    others = cand.copy()
    others[best] = -np.inf
    second = float(np.max(others))
    margin = (cand[best] / second if np.isfinite(second) and second > 0 else np.inf) if has else 0.0
    alpha = np.array([gm.get(k, 0.0) / gm[1] for k in range(1, n)])
    beta = 2 * np.pi * np.arange(1, n) / n - np.pi - np.pi * gamma     # as fro.py: gamma = theta - beta - pi
    return ModeResult(n=n, alpha=alpha, gain=gain, gamma=gamma, beta=beta, flag=flag.astype(int),
                      fnorm_modes=fmodes, dominant=np.array(best + 1 if has else 0),
                      f_norm=np.array(float(fmodes[best]) if has and flag[best] == 1 else 0.0),
                      margin=np.array(float(margin)), dcgain=float(dcgain), latch_rule="admittance")


def growth_rates(n: int, g: float, c: float, gm: dict, cf: dict | None = None, cr: dict | None = None) -> dict:
    """{m: (growth rate 1/s, frequency Hz)} of every spatial mode from the operating point."""
    s = eigenvalues(n, g, c, gm, cf or {}, cr or {})
    return {m: (float(z.real), float(z.imag / (2 * np.pi))) for m, z in enumerate(s, start=1)}
