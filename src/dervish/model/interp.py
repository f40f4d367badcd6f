"""A small model of the phase interpolator (docs/phase-interp.md): ideal weights to phase, plus the
slew argument.

Ideal weights: with w of 8 legs on the later of two edges Delta apart and the mixing node integrating
the legs' currents linearly, the output crosses at t0 + w Delta / 8: phase = code LSB exactly (INL 0).

Slew argument: every leg delivers the same current I once its input has switched (step inputs); the
node reaches its threshold when the charge reaches Q* = 8 I tau (tau: its delay with all 8 legs
switched together). For the early edge at 0 and the late one at Delta, with n = w legs on the late edge,
    (8 - n) t + n max(t - Delta, 0) = 8 tau.
If the crossing comes after Delta: t* = tau + n Delta / 8 (linear). If it comes before the late edge
arrives, only the early legs count: t* = 8 tau / (8 - n), a curve. The first happens for every n iff
tau >= Delta: the mixing node must be slower than the phase spacing; a faster node bends the curve
inside every sector and steps at the sector edges."""
from __future__ import annotations

import numpy as np

LEGS = 8


def crossing_lsb(w: int, tau_lsb: float) -> float:
    """Delay (LSB) behind the early edge with w legs on the late edge (Delta = 8 LSB)."""
    delta = float(LEGS)
    t_lin = tau_lsb + w * delta / LEGS
    if t_lin >= delta:
        return t_lin
    return LEGS * tau_lsb / (LEGS - w)


def phases(tau_lsb: float) -> np.ndarray:
    """Model phase (LSB) of all 64 codes, offset removed at code 0."""
    ph = np.array([8 * (c >> 3) + crossing_lsb(c & 7, tau_lsb) for c in range(64)])
    return ph - ph[0]


def inl(ph: np.ndarray) -> np.ndarray:
    err = np.asarray(ph) - np.arange(len(ph))
    return err - np.mean(err)


def fit(measured_phase_lsb, taus=np.linspace(0.5, 16.0, 311)) -> dict:
    """tau fitted to a measured curve (least squares on the INL); the model's INL there."""
    m = inl(np.asarray(measured_phase_lsb, dtype=float))
    best = min(taus, key=lambda t: float(np.sum((inl(phases(t)) - m) ** 2)))
    mi = inl(phases(best))
    lin = next(float(t) for t in taus if np.max(np.abs(inl(phases(t)))) < 0.05)
    return {"tau_lsb": float(best), "tau_over_spacing": float(best) / LEGS, "model_inl": mi.tolist(),
            "model_inl_max": float(np.max(np.abs(mi))), "measured_inl_max": float(np.max(np.abs(m))),
            "rms_diff_lsb": float(np.sqrt(np.mean((mi - m) ** 2))), "tau_linear": lin / LEGS}
