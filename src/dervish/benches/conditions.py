"""Operating conditions: process corner, supply, temperature. One source for the corner lists."""
from __future__ import annotations

from dataclasses import dataclass
from itertools import product

PROCESS = ("tt", "ff", "ss", "sf", "fs")
VDDS = (1.62, 1.80, 1.98)
TEMPS = (-40, 27, 125)


@dataclass(frozen=True)
class Condition:
    corner: str = "tt"
    vdd: float = 1.8
    temp: float = 27
    mismatch: bool = False

    @property
    def lib_section(self) -> str:
        return f"{self.corner}_mm" if self.mismatch else self.corner

    @property
    def label(self) -> str:
        return f"{self.corner}{'_mm' if self.mismatch else ''}/{self.temp:g}C/{self.vdd:.2f}V"


NOMINAL = Condition()
SLOW = Condition("ss", 1.62, 125)
FAST = Condition("ff", 1.98, -40)
SHORT_SPEC = (NOMINAL, SLOW, FAST)                      # the spec's short form
SHORT_MODE = SHORT_SPEC + (Condition("sf"), Condition("fs"))   # plus the skewed corners for the mode row
FULL = tuple(Condition(c, v, t) for c, v, t in product(PROCESS, VDDS, TEMPS))
