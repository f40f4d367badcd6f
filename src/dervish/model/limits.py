"""Closed-form frequency limits of the thesis (normalised to fT = gm / 2 pi C)."""
import numpy as np


def resistor_loaded_spro_fmax(n):
    """Eq. 1-11: resistor-loaded single-path ring, f_max / fT = sin(pi/N)."""
    return np.sin(np.pi / np.asarray(n, float))


def cmos_spro_fnorm(n, dcgain=15.0):
    """Table 1-1 second row: CMOS ring with fixed DC gain, f0/fT = tan(pi/N) / A."""
    return np.tan(np.pi / np.asarray(n, float)) / dcgain


def resistor_loaded_fro5_fmax(alpha, mode=1):
    """Eq. 4-2: five-stage FRO at R = R_min, f_max / fT = (sin t + a sin 2t) / (1 + a)."""
    t = 2 * np.pi * mode / 5
    a = np.asarray(alpha, float)
    return (np.sin(t) + a * np.sin(2 * t)) / (1 + a)


def fro5_fmax_alpha1():
    """Eq. 4-3: the optimum alpha = 1, theta = 2 pi / 5: about 0.769 fT."""
    return float(resistor_loaded_fro5_fmax(1.0))
