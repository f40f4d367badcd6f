"""Vectorised FRO/MFRO mode model.

For an N-stage ring with path ratios alpha = [a1 .. a_{N-1}] (a_k drives ph_i from
ph_{i-k}; a1 is the direct path), every mode k = 1..N-1 has theta = 2*pi*k/N and
(thesis eqs. 5-2 .. 5-7):

    X = sum a_k cos((1-k) theta),   Y = sum a_k sin((1-k) theta)
    |H| = -A * sum(a_k cos k theta) / sum(a_k)          (5-5)
    beta = atan(Y/X) (+pi when X < 0)                    (5-6)
    gamma = theta - beta - pi, wrapped to [-pi, pi)
    f0/fT = -(1/A) * sum(a_k sin k theta) / sum(a_k cos k theta)   (5-7)

Flags follow the m-files: 1 when -pi/2 < gamma <= 0, 0 otherwise, -1 (latch) when
gamma == 0 or gamma == pi; at gamma == pi the m-files flip the gain's sign.

``latch_rule="mfile"`` is the literal rule. ``latch_rule="physical"`` is the variant
derived in docs/mode-model.md: a zero-frequency mode is a latch only when its
unflipped gain (the real DC eigenvalue of the linearised ring) exceeds one; the
gamma == pi case has a negative DC loop gain, decays, and is no mode at all.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

LATCH_TOL = 1e-5  # in units of pi, as the m-files


@dataclass
class ModeResult:
    """Model output for a batch of alpha vectors (leading axes = batch shape)."""

    n: int
    alpha: np.ndarray      # (..., N-1)
    gain: np.ndarray       # (..., N-1) unit-stage gain per mode (after any m-file flip)
    gamma: np.ndarray      # (..., N-1) frequency-dependent phase / pi
    beta: np.ndarray       # (..., N-1) frequency-independent phase (rad)
    flag: np.ndarray       # (..., N-1) 1 admissible, 0 not, -1 latch
    fnorm_modes: np.ndarray  # (..., N-1) f0/fT each mode would have (eq. 5-7)
    dominant: np.ndarray   # (...) dominant mode index, 0 when none
    f_norm: np.ndarray     # (...) f0/fT of the dominant mode (0 when none or latch)
    margin: np.ndarray     # (...) gain(dominant) / gain(next admissible mode); inf when alone
    dcgain: float
    latch_rule: str

    def scalar(self) -> dict:
        """JSON-ready dict for a single alpha vector."""
        if self.dominant.ndim != 0:
            raise ValueError("scalar() needs a single alpha vector")
        modes = [
            {"k": k + 1, "gain": float(self.gain[k]), "gamma": float(self.gamma[k]),
             "flag": int(self.flag[k])}
            for k in range(self.n - 1)
        ]
        return {"dominant": int(self.dominant), "f_norm": float(self.f_norm),
                "margin": float(self.margin), "modes": modes}


def _matlab_mod(x, y):
    """MATLAB's mod: x - floor(x / y) * y."""
    return x - np.floor(x / y) * y


def single_ff_vector(stages: int, ff: float) -> list[float]:
    """The single-feedforward FRO [1, a, 0, ...] of N stages."""
    if stages < 3:
        raise ValueError("a ring needs at least 3 stages")
    vec = [0.0] * (stages - 1)
    vec[0] = 1.0
    vec[1] = float(ff)
    return vec


def validate_alpha(alpha) -> np.ndarray:
    a = np.asarray(alpha, dtype=float)
    if a.ndim < 1 or a.shape[-1] < 2:
        raise ValueError("alpha needs N-1 >= 2 entries (N >= 3 stages)")
    if np.any(~np.isfinite(a)):
        raise ValueError("alpha entries must be finite numbers")
    if np.any(a < 0):
        raise ValueError("feedforward ratios must be >= 0")
    if np.any(np.abs(a[..., 0] - 1.0) > 1e-12):
        raise ValueError("a1 (the direct path) must be 1")
    return a


def analyse(alpha, dcgain: float = 15.0, latch_rule: str = "mfile") -> ModeResult:
    """Evaluate every mode of one or many alpha vectors (last axis = N-1 paths)."""
    if latch_rule not in ("mfile", "physical"):
        raise ValueError(f"unknown latch rule {latch_rule!r}")
    if not dcgain > 0:
        raise ValueError("dcgain must be > 0")
    a = validate_alpha(alpha)
    n = a.shape[-1] + 1
    kpath = np.arange(1, n)                       # path index k (a_k)
    theta = np.arange(1, n) * (2 * np.pi / n)     # mode thetas, k * th as the m-files
    # accumulate path by path in index order, as the m-files add their terms
    zeros = np.zeros(a.shape[:-1] + (n - 1,))
    g1, g3, ccc, sss = zeros.copy(), zeros.copy(), zeros.copy(), zeros.copy()
    for k in kpath:
        ak = a[..., k - 1:k]
        if not np.any(ak):
            continue
        g1 = g1 + ak * np.cos(k * theta)          # sum a_k cos k theta
        g3 = g3 + ak * np.sin(k * theta)          # sum a_k sin k theta
        ccc = ccc + ak * np.cos((k - 1) * theta)  # X
        sss = sss - ak * np.sin((k - 1) * theta)  # Y
    g2 = np.sum(a, axis=-1)[..., None]
    gain = -g1 / g2
    with np.errstate(divide="ignore", invalid="ignore"):
        beta = np.arctan(sss / ccc)
    beta = np.where(ccc < 0, beta + np.pi, beta)
    gamma = theta - beta - np.pi
    gamma = _matlab_mod(gamma + np.pi, 2 * np.pi) - np.pi
    gamma = gamma / np.pi
    gain = dcgain * gain

    flag = np.where((gamma <= 0) & (gamma > -0.5), 1, 0)
    at_zero = np.abs(gamma) < LATCH_TOL
    at_pi = np.abs(gamma - 1) < LATCH_TOL
    flag = np.where(at_zero, -1, flag)
    if latch_rule == "mfile":
        flag = np.where(at_pi, -1, flag)
        gain = np.where(at_pi, -gain, gain)
    # physical rule: gamma == pi is a decaying DC pattern, flag stays 0, gain unflipped

    with np.errstate(divide="ignore", invalid="ignore"):
        fmodes = -(1.0 / dcgain) * g3 / g1

    # dominant: the m-files scan k ascending and keep strictly larger gains above 1
    cand = np.where(flag != 0, gain, -np.inf)
    best = np.argmax(cand, axis=-1)                 # first index of the max, as the scan
    best_gain = np.take_along_axis(cand, best[..., None], axis=-1)[..., 0]
    has = best_gain > 1.0
    dominant = np.where(has, best + 1, 0)
    dom_flag = np.take_along_axis(flag, best[..., None], axis=-1)[..., 0]
    fdom = np.take_along_axis(fmodes, best[..., None], axis=-1)[..., 0]
    f_norm = np.where(has & (dom_flag == 1), fdom, 0.0)
    # margin over the next mode that is admissible or latching
    others = cand.copy()
    np.put_along_axis(others, best[..., None], -np.inf, axis=-1)
    second = np.max(others, axis=-1)
    with np.errstate(divide="ignore", invalid="ignore"):
        margin = np.where(np.isfinite(second) & (second > 0), best_gain / second, np.inf)
    margin = np.where(has, margin, 0.0)
    return ModeResult(n=n, alpha=a, gain=gain, gamma=gamma, beta=beta, flag=flag.astype(int),
                      fnorm_modes=fmodes, dominant=dominant, f_norm=f_norm, margin=margin,
                      dcgain=float(dcgain), latch_rule=latch_rule)


def sweep_grid(base, sweeps: dict[int, np.ndarray]):
    """Alpha grid from a base vector and {path index k (1-based): values}.

    Returns (grid of shape (len(v1), len(v2), ..., N-1), list of axes)."""
    base = np.asarray(base, dtype=float)
    keys = list(sweeps)
    mesh = np.meshgrid(*[np.asarray(sweeps[k], float) for k in keys], indexing="ij")
    grid = np.broadcast_to(base, mesh[0].shape + base.shape).copy()
    for k, m in zip(keys, mesh):
        grid[..., k - 1] = m
    return grid, [np.asarray(sweeps[k], float) for k in keys]
