"""The sky130 unit stage behind the model: DC gain at the switching point and fT = gm / (2 pi C).

The mode model takes the inverter DC gain A and normalises frequency to fT; both are measured
here on the block's own stage (all paths, trim code as given) loaded as a phase node is in the
ring, so that model and simulated frequencies can be compared.

`measure_paths` (issue 17) measures every path's strength on the same stage at the ring's operating
point: each path's transconductance (realised alpha_k = gm_k / gm_1), its input-output feedthrough and
reverse coupling, and the node admittance, which the mode model's admittance variant takes
(docs/mode-model.md, "Realised strengths: the admittance variant")."""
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
    """mode: dc (transfer curve), ac (gm and node admittance), noise (.noise), noise_source (static stage
    + the jitter bench's noise source)."""
    return env().get_template("bench/unitstage.spice.j2").render(
        p=p, cond=cond, code=code, vm=f"{vm:.6f}", mode=mode, model_lib=MODEL_LIB, load=block.load, f_ac=F_AC, **kw)


def _read_print(path: Path) -> complex:
    nums = re.findall(r"=\s*([-+0-9.eE]+)", path.read_text())
    return complex(float(nums[0]), float(nums[1]))


def _switching_point(path: Path) -> tuple[float, float]:
    """VM (Vout = Vin) and the DC gain -dVout/dVin there, from the DC transfer curve."""
    _, data = read_wrdata(path)
    vin, vout = data[:, 0], data[:, 1]
    diff = vout - vin
    j = int(np.nonzero(np.diff(np.sign(diff)))[0][0])
    vm = float(vin[j] - diff[j] * (vin[j + 1] - vin[j]) / (diff[j + 1] - diff[j]))
    slope = np.gradient(vout, vin)
    return vm, float(-np.interp(vm, vin, slope))


# the two measurement paths of the transfer curve (the Python code above, ngspice .meas in the deck)
DC_TOL = {"vm_v": 1e-3, "gain_rel": 0.02}


def check_dc_meas(d: Path, vm: float, gain: float) -> dict:
    """ngspice's own VM (.meas WHEN v(out)=v(in)) and slope there (.meas DERIV) against the Python figures;
    a disagreement beyond DC_TOL raises MeasureMismatch."""
    from .measure import MeasureMismatch, read_meas
    m = read_meas(d / "meas_dc.txt")
    if not m or "m_vm" not in m or "m_slope" not in m:
        raise MeasureMismatch(f"{d}: no .meas switching point")
    bad = []
    if abs(m["m_vm"] - vm) > DC_TOL["vm_v"]:
        bad.append(f"VM python {vm:.5f} V, .meas {m['m_vm']:.5f} V")
    if abs(-m["m_slope"] / gain - 1) > DC_TOL["gain_rel"]:
        bad.append(f"DC gain python {gain:.4f}, .meas {-m['m_slope']:.4f}")
    if bad:
        raise MeasureMismatch(f"{d}: transfer curve measured two ways disagrees: " + "; ".join(bad))
    return m


def measure(block: Block, cond: Condition = NOMINAL, code: int | None = None, p: RingParams | None = None,
            quiet: bool = False) -> UnitStage:
    p = p or block.params
    code = block.nominal_code if code is None else code
    tag = f"{p.name} unit stage {cond.label} code {code}"
    (d_dc,) = run_jobs([Job(f"{tag} dc", deck(block, p, cond, code, cond.vdd / 2, "dc"),
                            outputs=["dc.txt", "meas_dc.txt"])], what="unitstage", quiet=quiet)
    vm, gain = _switching_point(d_dc / "dc.txt")
    check_dc_meas(d_dc, vm, gain)
    (d_ac,) = run_jobs([Job(f"{tag} ac", deck(block, p, cond, code, vm, "ac"),
                            outputs=["ac_c.txt", "ac_gm.txt"])], what="unitstage", quiet=quiet)
    y = _read_print(d_ac / "ac_c.txt")      # current into vhold's + node per volt: -(g + jwC)
    ygm = _read_print(d_ac / "ac_gm.txt")   # short-circuit output current per input volt
    g_out, c = abs(y.real), abs(y.imag) / (2 * math.pi * F_AC)
    gm = abs(ygm.real)
    return UnitStage(vm=vm, dcgain=gain, dcgain_ac=gm / g_out, gm=gm, g_out=g_out, c_node=c,
                     ft_hz=gm / (2 * math.pi * c))


# ------------------------------------------------------------------ path strengths (issue 17)
F_HI = 100e9     # the path sweep runs F_AC .. F_HI (the modes sit at 0.1 .. 0.8 fT)
PPD = 10         # points per decade of that sweep
F_FIT = 10e9     # first-order fits y(s) = y0 + s y1 use F_AC .. F_FIT: about the stage fT, above every mode


@dataclass
class PathStrengths:
    """Every path's small-signal strength in the stage's own environment, at the ring's operating point.

    Each path k drives the stage output from its own input in<k>; every input and the output sit at
    the switching point VM, the output held there by a source; the trim switches, drains, fan-out
    (split by path), output buffer and sampler load are all in place (templates/bench/unitstage.spice.j2,
    mode `paths`). Per path k:
      gm_k  the output's short-circuit current per volt on in<k> alone (at F_AC; sign: a sink);
      cf_k  its forward feedthrough capacitance (the current's capacitive part, in<k> -> out);
      cr_k  its reverse coupling: current into `out` per volt on the output of the fan-out stage whose
            path k `out` drives (that stage's gate-drain capacitance, as a capacitance);
    and the node: g (output conductance) and c (every capacitance to AC ground, with the inputs and
    the fan-out outputs held). The realised strength is alpha_k = gm_k / gm_1; with cf, cr the model's
    admittance variant (dervish.model.admittance) places every mode's eigenvalue.
    The complex sweeps (F_AC .. F_HI) are kept for the fits' check."""
    code: int
    vm: float                 # switching point, V (the stage with its inputs on its output: the ring's OP)
    dcgain: float             # DC gain: sum of gm_k over the node conductance, both at F_AC
    gm: dict                  # {path k: gm_k at F_AC, S}
    alpha: list               # realised [a1 .. a_{N-1}] = gm_k / gm_1 (0 where a path has no devices)
    alpha_fingers: list       # the sizing rule's finger ratios at this code (RingParams.realised_alpha)
    g: float                  # node conductance (first-order fit), S
    c: float                  # node capacitance (first-order fit), F
    cf: dict                  # {path k: forward feedthrough capacitance, F}
    cr: dict                  # {path k: reverse coupling capacitance, F}
    fit_rms: float            # worst rms misfit of the first-order fits over F_AC .. F_FIT, relative to |y|
    f: list                   # sweep frequencies, Hz
    y_node: list              # node admittance per frequency, [re, im] (current drawn per volt)
    y_path: dict              # {k: current injected into `out` per volt on in<k>, [re, im]}
    y_rev: dict               # {k: current injected into `out` per volt on fo<k>, [re, im]}

    @property
    def gm_total(self) -> float:
        return sum(self.gm.values())

    def to_json(self):
        return asdict(self)

    @classmethod
    def from_json(cls, d: dict) -> "PathStrengths":
        d = dict(d)
        for key in ("gm", "cf", "cr", "y_path", "y_rev"):
            d[key] = {int(k): v for k, v in d[key].items()}
        return cls(**d)


def measured_paths(p: RingParams) -> list[int]:
    """The paths that have devices: fixed fingers or the trim segments."""
    ks = set(p.path_fingers)
    if p.trim is not None:
        ks.add(p.trim.path)
    return sorted(ks)


def _read_complex(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """wrdata of `yre yim` after an ac sweep: the frequency column, then the two vectors."""
    _, data = read_wrdata(path)
    return data[:, 0], data[:, -2] + 1j * data[:, -1]


def first_order_fit(f: np.ndarray, y: np.ndarray, f_fit: float = F_FIT) -> tuple[float, float, float]:
    """Real y0, y1 with y(j w) ~ y0 + j w y1 over F_AC .. f_fit (least squares); rms misfit / rms |y|."""
    band = f <= f_fit * (1 + 1e-9)
    w = 2 * math.pi * f[band]
    # real unknowns: Re y = y0, Im y = w y1 (the two parts decouple)
    y0 = float(np.mean(y[band].real))
    y1 = float(np.sum(w * y[band].imag) / np.sum(w * w))
    res = y[band] - (y0 + 1j * w * y1)
    rel = float(np.sqrt(np.mean(np.abs(res) ** 2)) / np.sqrt(np.mean(np.abs(y[band]) ** 2)))
    return y0, y1, rel


def paths_job(block: Block, p: RingParams, cond: Condition, code: int) -> Job:
    """One deck: the VM finder's operating point, then the node, forward and reverse AC sweeps."""
    ks = measured_paths(p)
    return Job(f"{p.name} path strengths {cond.label} code {code}",
               deck(block, p, cond, code, float("nan"), "paths", paths=ks, ppd=PPD, f_hi=F_HI),   # VM: found in the deck
               outputs=["vm.txt", "node.txt"] + [f"path{k}.txt" for k in ks] + [f"rev{k}.txt" for k in ks])


def read_paths(d: Path, p: RingParams, code: int) -> PathStrengths:
    ks = measured_paths(p)
    vm = float(re.findall(r"=\s*([-+0-9.eE]+)", (d / "vm.txt").read_text())[0])
    f, yn = _read_complex(d / "node.txt")
    yn = -yn                                  # vhold delivers the node's current: -(g + jwC) flows into it
    yk, yr = {}, {}
    for k in ks:
        for store, name in ((yk, "path"), (yr, "rev")):
            fk, y = _read_complex(d / f"{name}{k}.txt")
            if not np.allclose(fk, f):
                raise RuntimeError(f"{name} {k} sweep has other frequencies than the node sweep ({d})")
            store[k] = y
    if 1 not in yk:
        raise RuntimeError(f"{p.name} has no direct path a1")
    gm = {k: float(-y[0].real) for k, y in yk.items()}
    if gm[1] <= 0:
        raise RuntimeError(f"{p.name}: the direct path does not invert at VM (gm_1 = {gm[1]:.3e} S)")
    g, c, e0 = first_order_fit(f, yn)
    cf, cr, errs = {}, {}, [e0]
    for k in ks:
        _, cf[k], e1 = first_order_fit(f, yk[k])
        _, cr[k], _ = first_order_fit(f, yr[k])   # a near-zero current: its relative misfit is not a figure
        errs.append(e1)
    alpha = [gm.get(k, 0.0) / gm[1] for k in range(1, p.stages)]
    cx = lambda y: [[float(z.real), float(z.imag)] for z in y]
    # the DC gain: all paths' gm over the node conductance at F_AC (the DC sweep's slope at VM, checked in
    # tests/test_benches.py against `measure`)
    return PathStrengths(code=code, vm=vm, dcgain=sum(gm.values()) / float(yn[0].real), gm=gm, alpha=alpha,
                         alpha_fingers=p.realised_alpha(code), g=g, c=c, cf=cf, cr=cr, fit_rms=max(errs),
                         f=f.tolist(), y_node=cx(yn), y_path={k: cx(y) for k, y in yk.items()},
                         y_rev={k: cx(y) for k, y in yr.items()})


def measure_paths(block: Block, cond: Condition = NOMINAL, code: int | None = None, p: RingParams | None = None,
                  quiet: bool = False) -> PathStrengths:
    """One stage's path strengths at one trim code."""
    (s,) = measure_paths_many(block, [(p or block.params, block.nominal_code if code is None else code)], cond, quiet)
    return s


def measure_paths_many(block: Block, items: list[tuple[RingParams, int]], cond: Condition = NOMINAL,
                       quiet: bool = False, what: str = "path strengths") -> list[PathStrengths]:
    """Path strengths for many (params, code) pairs in one parallel batch."""
    dirs = run_jobs([paths_job(block, p, cond, k) for p, k in items], what=what, quiet=quiet)
    return [read_paths(d, p, k) for d, (p, k) in zip(dirs, items)]
