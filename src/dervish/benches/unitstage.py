"""The sky130 unit stage behind the model: DC gain at the switching point and fT = gm / (2 pi C).

The mode model takes the inverter DC gain A and normalises frequency to fT; both are measured
here on the block's own stage (all paths, trim code as given) loaded as a phase node is in the
ring, so that model and simulated frequencies can be compared."""
from __future__ import annotations

import json
import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..blocks import Block
from ..generators.jinja_backend import env
from ..generators.params import RingParams
from .conditions import NOMINAL, Condition
from .measure import read_wrdata
from .runner import MODEL_LIB, Job, run_jobs

F_AC = 100e6   # well below the stage pole, where the node admittance is g + j w C


@dataclass
class UnitStage:
    vm: float          # switching point (Vout = Vin), V
    dcgain: float      # -dVout/dVin at VM (DC sweep)
    dcgain_ac: float   # gm / g_out at F_AC (cross-check)
    gm: float          # total stage transconductance, S
    g_out: float       # output conductance, S
    c_node: float      # phase-node capacitance, F
    ft_hz: float       # gm / (2 pi C)

    def to_json(self):
        return asdict(self)


def deck(block: Block, p: RingParams, cond: Condition, code: int, vm: float, mode: str, **kw) -> str:
    """mode: dc (transfer curve), ac (gm and node admittance), noise (.noise), trnoise (static stage + trnoise)."""
    return env().get_template("bench/unitstage.spice.j2").render(
        p=p, cond=cond, code=code, vm=f"{vm:.6f}", mode=mode, model_lib=MODEL_LIB, load=block.load, f_ac=F_AC, **kw)


def _read_print(path: Path) -> complex:
    nums = re.findall(r"=\s*([-+0-9.eE]+)", path.read_text())
    return complex(float(nums[0]), float(nums[1]))


def measure(block: Block, cond: Condition = NOMINAL, code: int | None = None, p: RingParams | None = None,
            quiet: bool = False) -> UnitStage:
    p = p or block.params
    code = block.nominal_code if code is None else code
    tag = f"{p.name} unit stage {cond.label} code {code}"
    (d_dc,) = run_jobs([Job(f"{tag} dc", deck(block, p, cond, code, cond.vdd / 2, "dc"), outputs=["dc.txt"])],
                       what="unitstage", quiet=quiet)
    _, data = read_wrdata(d_dc / "dc.txt")
    vin, vout = data[:, 0], data[:, 1]
    diff = vout - vin
    j = int(np.nonzero(np.diff(np.sign(diff)))[0][0])
    vm = float(vin[j] - diff[j] * (vin[j + 1] - vin[j]) / (diff[j + 1] - diff[j]))
    slope = np.gradient(vout, vin)
    gain = float(-np.interp(vm, vin, slope))
    (d_ac,) = run_jobs([Job(f"{tag} ac", deck(block, p, cond, code, vm, "ac"),
                            outputs=["ac_c.txt", "ac_gm.txt"])], what="unitstage", quiet=quiet)
    y = _read_print(d_ac / "ac_c.txt")      # current into vhold's + node per volt: -(g + jwC)
    ygm = _read_print(d_ac / "ac_gm.txt")   # short-circuit output current per input volt
    g_out, c = abs(y.real), abs(y.imag) / (2 * math.pi * F_AC)
    gm = abs(ygm.real)
    return UnitStage(vm=vm, dcgain=gain, dcgain_ac=gm / g_out, gm=gm, g_out=g_out, c_node=c,
                     ft_hz=gm / (2 * math.pi * c))
