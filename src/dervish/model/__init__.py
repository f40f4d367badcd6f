"""FRO/MFRO oscillation-mode model (port of the thesis' fro.m / mfro.m, generalised)."""
from .fro import ModeResult, analyse, single_ff_vector, sweep_grid
from .latch import static_latch_patterns
from .limits import resistor_loaded_spro_fmax, resistor_loaded_fro5_fmax, fro5_fmax_alpha1, cmos_spro_fnorm

__all__ = ["static_latch_patterns", "ModeResult", "analyse", "single_ff_vector", "sweep_grid",
           "resistor_loaded_spro_fmax", "resistor_loaded_fro5_fmax", "fro5_fmax_alpha1", "cmos_spro_fnorm"]
