"""hdl21 generator of an FRO/MFRO block: JSON `RingParams.to_dict()` on stdin -> SPICE on stdout.

Runs inside .venv-hdl21 (`make hdl21`), never in the main venv: hdl21's wheel installs a top-level
package `tests` that would shadow the project's tests. hdl21_backend.py calls it as a subprocess.

It builds the same flat circuit as templates/netlist/ring.spice.j2 (one subcircuit `p.subckt`,
ports in `p.ports` order, the same instance and net names), with the sizing rule taken from
params.py (one source: `RingParams.path_fingers`, `TrimParams.segment_fingers`).

Devices: the SKY130 PDK's own `sky130_fd_pr__nfet_01v8` / `pfet_01v8` external modules from
sky130_hdl21 (not a generic `h.Mos`, which hdl21 would map by family/vth and, without
`family=CORE`, to the 20 V device). Sizes are plain microns: the kit sets `.option scale=1u`.

Device parameters: only w, l and nf are written, as in the Jinja netlist, so every other
instance parameter takes the kit subcircuit's own default. sky130_hdl21's `MosParams` (the
paramtype of its `NMOS_1p8V_STD` / `PMOS_1p8V_STD`) always writes all of ad, As, pd, ps, nrd,
nrs, sa, sb, sd, mult, m, with hdl21 defaults that are not the kit's (ad='int((nf+1)/2) * w/nf *
0.29', nrd='0.29 / w'; the combined library defaults nrd = nrs = 0.14/w, ad = as = pd = ps = 0).
Measured with the combined library: hdl21's defaults move an inverter's .op current by ~0.6 %;
setting them all to 0 moves octal-sampler's .op supply current by ~1.5 % (nrd = nrs = 0).
So the devices are made with sky130_hdl21's own transistor factory (`pdk_data.xtor_module`, the
one that builds `NMOS_1p8V_STD`) for the same kit subcircuits, with a paramclass of w, l, nf.
No text post-processing of hdl21's output is done.
"""

import json
import sys
from decimal import Decimal
from pathlib import Path
from typing import Optional, Tuple

# params.py (standard library only) is the one source of validation and the sizing rule
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from dervish.generators.params import OutputBuffer, RingParams, TrimParams  # noqa: E402

import hdl21 as h  # noqa: E402
import sky130_hdl21  # noqa: E402,F401  (registers the PDK)
from sky130_hdl21.pdk_data import xtor_module  # noqa: E402

NFET_MODEL = "sky130_fd_pr__nfet_01v8"
PFET_MODEL = "sky130_fd_pr__pfet_01v8"


@h.paramclass
class CoreMosParams:
    """The instance parameters the Jinja netlist writes; the rest stay at the kit's defaults."""
    w = h.Param(dtype=h.Scalar, desc="total width in microns (kit scale=1u)")
    l = h.Param(dtype=h.Scalar, desc="length in microns (kit scale=1u)")
    nf = h.Param(dtype=int, desc="number of fingers", default=1)


# the kit's 1.8 V core devices (4 terminals d g s b), as sky130_hdl21 builds NMOS_1p8V_STD / PMOS_1p8V_STD
NFET = xtor_module(NFET_MODEL, params=CoreMosParams)
PFET = xtor_module(PFET_MODEL, params=CoreMosParams)


@h.paramclass
class TrimGenParams:
    """Switched trim segments on one feedforward path (see params.TrimParams)."""
    bits = h.Param(dtype=int, desc="number of binary-weighted segments", default=3)
    path = h.Param(dtype=int, desc="feedforward path index k (1-based) the trim adds to", default=6)
    stack_factor = h.Param(dtype=float, desc="drive of a stacked segment finger / unit finger", default=0.5)
    switch_l = h.Param(dtype=Optional[float], desc="switch-device length, um (None = unit l)", default=None)


@h.paramclass
class OutputBufferGenParams:
    """Two-inverter output buffer per phase (see params.OutputBuffer)."""
    inv1 = h.Param(dtype=int, desc="fingers of the first inverter", default=1)
    inv2 = h.Param(dtype=int, desc="fingers of the second inverter", default=2)
    stages = h.Param(dtype=int, desc="1: ph<i> = not r<i+N/2>; 2: two inverters from r<i>", default=2)
    wn = h.Param(dtype=Optional[float], desc="finger nfet width, um (None = unit finger)", default=None)
    wp = h.Param(dtype=Optional[float], desc="finger pfet width, um (None = unit finger)", default=None)
    l = h.Param(dtype=Optional[float], desc="channel length, um (None = the ring's l)", default=None)


@h.paramclass
class RingGenParams:
    """Parameters of one FRO/MFRO block (mirror of params.RingParams)."""
    name = h.Param(dtype=str, desc="block name; subcircuit name with '-' -> '_'")
    stages = h.Param(dtype=int, desc="number of stages N")
    alpha = h.Param(dtype=Tuple[float, ...], desc="requested [a1 .. a_{N-1}], a1 = 1")
    wn = h.Param(dtype=float, desc="unit finger nfet width, um", default=0.84)
    wp = h.Param(dtype=float, desc="unit finger pfet width, um", default=1.68)
    l = h.Param(dtype=float, desc="channel length, um", default=0.15)
    fingers = h.Param(dtype=int, desc="direct-path fingers M", default=4)
    trim = h.Param(dtype=Optional[TrimGenParams], desc="trim segments, or None", default=None)
    output_buffer = h.Param(dtype=Optional[OutputBufferGenParams], desc="output buffers, or None", default=None)



def to_ring(gp: RingGenParams) -> RingParams:
    """Back to params.RingParams, whose sizing rule (path_fingers, segment_fingers) is the one source."""
    t = gp.trim
    trim = (TrimParams(bits=t.bits, path=t.path, stack_factor=t.stack_factor, switch_l=t.switch_l)
            if t is not None else None)
    o = gp.output_buffer
    ob = OutputBuffer(inv1=o.inv1, inv2=o.inv2, stages=o.stages, wn=o.wn, wp=o.wp, l=o.l) if o is not None else None
    return RingParams(name=gp.name, stages=gp.stages, alpha=tuple(gp.alpha), wn=gp.wn, wp=gp.wp,
                      l=gp.l, fingers=gp.fingers, trim=trim, output_buffer=ob)


def from_ring(p: RingParams) -> RingGenParams:
    trim = (TrimGenParams(bits=p.trim.bits, path=p.trim.path, stack_factor=p.trim.stack_factor,
                          switch_l=p.trim.switch_l)
            if p.trim is not None else None)
    o = p.output_buffer
    ob = OutputBufferGenParams(inv1=o.inv1, inv2=o.inv2, stages=o.stages, wn=o.wn, wp=o.wp, l=o.l) if o is not None else None
    return RingGenParams(name=p.name, stages=p.stages, alpha=tuple(p.alpha), wn=p.wn, wp=p.wp, l=p.l,
                         fingers=p.fingers, trim=trim, output_buffer=ob)


def um(x: float) -> h.Prefixed:
    """A size in microns (the kit's scale=1u), rounded like the Jinja backend's fmt()."""
    return h.Prefixed(number=Decimal(f"{x:.4f}").normalize())


def mos(dev: h.ExternalModule, w: float, l: float, nf: int) -> h.Instantiable:
    return dev(CoreMosParams(w=um(w), l=um(l), nf=nf))


@h.generator
def ring(gp: RingGenParams) -> h.Module:
    p = to_ring(gp)
    m = h.Module(name=p.subckt)
    sig = {}

    def port(nm):
        sig[nm] = m.add(h.Port(name=nm))

    def net(nm):
        if nm not in sig:
            sig[nm] = m.add(h.Signal(name=nm))
        return sig[nm]

    for nm in p.ports:
        port(nm)
    vdd, vss = sig["vdd"], sig["vss"]

    def nfet(name, d, g, s, f, l=p.l, w=p.wn):
        m.add(mos(NFET, f * w, l, f)(d=net(d), g=net(g), s=net(s), b=vss), name=name)

    def pfet(name, d, g, s, f, l=p.l, w=p.wp):
        m.add(mos(PFET, f * w, l, f)(d=net(d), g=net(g), s=net(s), b=vdd), name=name)

    for i in range(p.stages):
        out = p.ring_node(i)
        for k, n in p.path_fingers.items():
            src = p.ring_node((i - k) % p.stages)
            nfet(f"mn{i}_a{k}", out, src, "vss", n)
            pfet(f"mp{i}_a{k}", out, src, "vdd", n)
        if p.trim:
            src = p.ring_node((i - p.trim.path) % p.stages)
            for b, f in enumerate(p.trim.segment_fingers):
                nfet(f"tn{i}_b{b}_in", out, src, f"tn{i}_b{b}", f)
                nfet(f"tn{i}_b{b}_sw", f"tn{i}_b{b}", f"trim{b}", "vss", f, p.trim.switch_length(p.l))
                pfet(f"tp{i}_b{b}_in", out, src, f"tp{i}_b{b}", f)
                pfet(f"tp{i}_b{b}_sw", f"tp{i}_b{b}", f"trimb{b}", "vdd", f, p.trim.switch_length(p.l))
    if p.trim:
        for b in range(p.trim.bits):       # trim inverters: trimb<b> = not trim<b>
            nfet(f"bn{b}", f"trimb{b}", f"trim{b}", "vss", 1)
            pfet(f"bp{b}", f"trimb{b}", f"trim{b}", "vdd", 1)
    if p.output_buffer:                    # ph<i> from the ring through one or two inverters
        wn, wp = p.output_buffer.widths(p)
        lb = p.output_buffer.length(p)
        for i in range(p.stages):
            for inv, a, y, f in p.output_buffer.inverters(p, i):
                nfet(f"on{i}_{inv}", y, a, "vss", f, l=lb, w=wn)
                pfet(f"op{i}_{inv}", y, a, "vdd", f, l=lb, w=wp)
    return m


def header(p: RingParams) -> str:
    kind = "MFRO" if len(p.path_fingers) > 2 else "FRO"
    lines = [f"* {p.name}: {p.stages}-stage {kind} alpha(requested) = {list(p.alpha)}",
             f"* realised alpha (trim code 0) = {[round(a, 4) for a in p.realised_alpha(0)]}; "
             f"generated by dervish (hdl21 backend, hdl21 {h.__version__})",
             f"* unit finger: nfet {p.wn}/{p.l} um, pfet {p.wp}/{p.l} um; direct path M = {p.fingers} fingers"]
    if p.trim:
        lines.append(f"* trim: {p.trim.bits} bits on path a{p.trim.path}, segments {p.trim.segment_fingers} "
                     "stacked fingers (trim<b> high = enabled)")
    if p.output_buffer:
        wn, wp = p.output_buffer.widths(p)
        ob = p.output_buffer
        what = (f"one inverter of {ob.inv1} finger(s) from the antiphase node" if ob.stages == 1
                else f"inv1 {ob.inv1} finger(s), inv2 {ob.inv2}")
        lines.append(f"* output buffer: {what}, "
                     f"finger nfet {wn} / pfet {wp} um, l {p.output_buffer.length(p)} um")
    return "\n".join(lines) + "\n"


def main() -> int:
    d = json.load(sys.stdin)
    trim = d.pop("trim", None)
    ob = d.pop("output_buffer", None)
    p = RingParams(**{**d, "alpha": tuple(d["alpha"]), "trim": TrimParams(**trim) if trim else None,
                      "output_buffer": OutputBuffer(**ob) if ob else None})
    module = ring(from_ring(p))
    # h.generator appends a hash of the parameter values to the name ("quad_clock(3d78...)"); the
    # subcircuit is a block's public interface, so it gets the block's plain name back
    module.name = p.subckt
    sys.stdout.write(header(p))
    h.netlist(module, sys.stdout, fmt="spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
