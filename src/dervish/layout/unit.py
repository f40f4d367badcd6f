"""The smallest pieces of the generator on their own: one inverter (one NMOS and one PMOS finger
with its tap rings and pins), drawn by exactly the row, strap, via and ring code the block uses.
It is the first rung of the ladder transistor -> inverter -> stage -> block, kept as a test."""
from __future__ import annotations

from pathlib import Path

from ..generators.jinja_backend import fmt
from ..generators.params import RingParams
from . import rules as R
from .geom import Canvas, Xform
from .magic import build_script, run_magic
from .rows import Island, RowGeom, draw_ring_band, draw_row, draw_strap

PORTS = ["vdd", "vss", "a", "y"]


def inverter_canvas(p: RingParams) -> Canvas:
    gn = RowGeom(w=R.um(p.wn), l=R.um(p.l), n_gate_tracks=1, n_sd_tracks=1)
    gp = RowGeom(w=R.um(p.wp), l=R.um(p.l), n_gate_tracks=1, n_sd_tracks=1)
    x0 = gn.dummy_off + 135 + 600
    y0n = -gn.ring_gate + gn.ring_w + 200
    ntap_bot = y0n + gn.ring_sd + gn.ring_w + R.PTAP_NWELL_SP + R.NWELL_ENC_NTAP
    y0p = ntap_bot - gp.w + gp.ring_sd + gp.ring_w
    xf_n, xf_p = Xform(1, 1, 0, y0n), Xform(1, -1, 0, y0p + gp.w)
    cv = Canvas()
    xv = {"a": x0 + gn.l + 2000, "y": x0 + gn.l + 2700}
    for kind, g, xf, rail in (("n", gn, xf_n, "vss"), ("p", gp, xf_p, "vdd")):
        cv.xf = xf
        ro = draw_row(cv, g, [Island([rail, "y"], ["a"], x0, [g.l], devs=[f"m{kind}"])], kind, rail,
                      {"a": 0}, {"y": 0}, f"inverter {kind.upper()}MOS")
        draw_strap(cv, g, "gate", 0, ro.gate_pts["a"] + [xv["a"]])
        draw_strap(cv, g, "sd", 0, ro.sd_pts["y"] + [xv["y"]])
        cv.call("via1", "", xv["a"], g.gate_track(0))
        cv.call("via1", "", xv["y"], g.sd_track(0))
    cv.xf = Xform()
    ya = (xf_n.pt(0, gn.gate_track(0))[1], xf_p.pt(0, gp.gate_track(0))[1])
    yy = (xf_n.pt(0, gn.sd_track(0))[1], xf_p.pt(0, gp.sd_track(0))[1])
    cv.section("inverter: met2 joining the NMOS and PMOS straps")
    for net, (y1, y2) in (("a", ya), ("y", yy)):
        cv.rect("metal2", xv[net] - 140, y1 - 165, xv[net] + 140, y2 + 165)
    xr1 = xv["y"] + 700
    xl1 = 0
    pb_top = y0n + gn.ring_sd
    pb_bot = y0n + gn.ring_gate - gn.ring_w
    cv.section("inverter: p-tap ring (vss)")
    draw_ring_band(cv, "psd", "psc", xl1, pb_top, xr1 + 410, pb_top + 410, True, 600)
    draw_ring_band(cv, "psd", "psc", xl1, pb_bot, xr1 + 410, pb_bot + 410, True, 600)
    draw_ring_band(cv, "psd", "psc", xl1, pb_bot, xl1 + 410, pb_top + 410, False, 600)
    draw_ring_band(cv, "psd", "psc", xr1, pb_bot, xr1 + 410, pb_top + 410, False, 600)
    nb = xf_p.pt(0, gp.ring_sd + gp.ring_w)[1]
    nt = xf_p.pt(0, gp.ring_gate)[1]
    cv.section("inverter: n-tap ring (vdd) in the n-well")
    cv.rect("nwell", xl1 - 180, nb - 180, xr1 + 410 + 180, nt + 410 + 180)
    draw_ring_band(cv, "nsd", "nsc", xl1, nb, xr1 + 410, nb + 410, True, 600)
    draw_ring_band(cv, "nsd", "nsc", xl1, nt, xr1 + 410, nt + 410, True, 600)
    draw_ring_band(cv, "nsd", "nsc", xl1, nb, xl1 + 410, nt + 410, False, 600)
    draw_ring_band(cv, "nsd", "nsc", xr1, nb, xr1 + 410, nt + 410, False, 600)
    idx = {n: j + 1 for j, n in enumerate(PORTS)}
    cv.label("vdd", "metal1", 1000, nt + 80, 2000, nt + 330, idx["vdd"])
    cv.label("vss", "metal1", 1000, pb_bot + 80, 2000, pb_bot + 330, idx["vss"])
    ym = (pb_top + nb) // 2
    for net in ("a", "y"):
        cv.label(net, "metal2", xv[net] - 100, ym - 100, xv[net] + 100, ym + 100, idx[net])
    return cv


def inverter_netlist(p: RingParams) -> str:
    return (f".subckt inv {' '.join(PORTS)}\n"
            f"xn y a vss vss sky130_fd_pr__nfet_01v8 w={fmt(p.wn)} l={fmt(p.l)} nf=1\n"
            f"xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={fmt(p.wp)} l={fmt(p.l)} nf=1\n.ends inv\n")


def build_inverter(p: RingParams, out_dir: Path) -> dict:
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    mag, gds = out / "inv.mag", out / "inv.gds"
    for f in (mag, gds):
        f.unlink(missing_ok=True)
    tcl = out / "inv.build.tcl"
    tcl.write_text(build_script(inverter_canvas(p), p.name, "inv", mag, gds, PORTS, "one inverter (unit test)"))
    run_magic(tcl, out, out / "build.log")
    (out / "inv.schematic.spice").write_text(inverter_netlist(p))
    return {"mag": mag, "gds": gds, "dir": out, "cell": "inv", "schematic": out / "inv.schematic.spice"}
