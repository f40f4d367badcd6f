"""reports/<block>-layout.md from a fresh run of every layout step; every figure is measured here."""
from __future__ import annotations

import datetime
import platform
import subprocess
import time

from .. import REPO
from ..layout import build
from . import drc, extract, guardring, lvs
from .flow import Timer, design


def _tool_version(cmd: list[str]) -> str:
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
        out = (r.stdout + r.stderr).strip().splitlines()
        return out[0].strip() if out else "?"
    except Exception:  # noqa: BLE001 - a version string is informative only
        return "?"


def run_all(block: str = "octal-sampler") -> dict:
    times = {}
    t0 = time.monotonic()
    with Timer("layout (generate Tcl, Magic paints, .mag + GDS)") as t:
        lay = build(block)
    times["layout"] = t.seconds
    d = design(block)
    mdrc = drc.magic_drc(d)
    times["Magic DRC"] = mdrc.seconds
    kdrc = drc.klayout_drc(d)
    times["KLayout DRC"] = kdrc.seconds
    gr = guardring.check(d)
    times["guard-ring rule"] = gr.seconds
    with Timer("LVS (extract + netgen)") as t:
        lv = lvs.lvs(d)
    times["LVS (extraction + netgen)"] = t.seconds
    with Timer("extraction for simulation (C and RC)") as t:
        c_out, rc_out = extract.extract_pex(d)
    times["extraction (C, RC)"] = t.seconds
    pc = extract.phase_caps(d)
    with Timer("phase-net geometry on the GDS (KLayout)") as t:
        rt = extract.phase_routing(d)
    times["phase-net geometry"] = t.seconds
    ar = extract.area(d)
    times["total"] = time.monotonic() - t0
    return {"block": block, "fp": lay["floorplan"], "magic": mdrc, "klayout": kdrc, "guardring": gr, "lvs": lv,
            "c": c_out, "rc": rc_out, "phase": pc, "routing": rt, "area": ar, "times": times, "design": d}


def _rel(p) -> str:
    try:
        return str(p.relative_to(REPO))
    except ValueError:
        return str(p)


def write(block: str = "octal-sampler") -> str:
    r = run_all(block)
    fp = r["fp"]
    p = fp.p
    ph = r["phase"]
    ar = r["area"]
    lv = r["lvs"]
    gr = r["guardring"]
    counts = fp.devices_expected()
    with open(r["design"].dir / f"{r['design'].cell}.lvs.spice") as fh:
        lay_text = fh.read()
    n_nfet = lay_text.count("sky130_fd_pr__nfet_01v8 ")
    n_pfet = lay_text.count("sky130_fd_pr__pfet_01v8 ")
    lines = [
        f"# {block}: layout and sign-off",
        "",
        f"Written by `python -m dervish.signoff report --block {block}` (`make layout-report BLOCK={block}`) "
        f"on {datetime.datetime.now().strftime('%Y-%m-%d %H:%M')} ({platform.node() or 'host'}); every figure below "
        "is measured by that run. Generated files live in "
        f"`{_rel(r['design'].dir)}/` (not committed).",
        "",
        f"Block: {p.stages} stages, paths {dict(sorted(p.path_fingers.items()))} unit fingers, trim segments "
        f"{p.trim.segment_fingers} on a{p.trim.path}; nfet {p.wn} um, pfet {p.wp} um per finger, L = {p.l} um "
        f"(trim switches L = {fp.l_sw / 1000:g} um). Layout fingers: {n_nfet} nfet + {n_pfet} pfet "
        f"(expected {counts['nfet']} + {counts['pfet']}).",
        "",
        "## Results",
        "",
        "| check | result |",
        "|---|---|",
        f"| Magic DRC, `drc style drc(full)`, `drc list count total` | {r['magic'].count} errors |",
        f"| KLayout DRC, `sky130A_mr.drc` feol + beol + offgrid, `<item>` count | {r['klayout'].count} errors |",
        "| density / fill rules | not run: the block is not a finished tile |",
        f"| guard rings (project rule) | {'OK' if gr.ok else 'FAIL'}: "
        f"p-tap ring(s) {len(gr.data['p']['rings'])} around {gr.data['p']['devices']} NMOS gates, "
        f"n-tap ring(s) {len(gr.data['n']['rings'])} around {gr.data['n']['devices']} PMOS gates, "
        f"{'all closed (tap, li, met1) and tied' if gr.ok else '; '.join(gr.messages)} |",
        f"| LVS (netgen, kit setup, vs. the Jinja2 schematic) | {lv.final} "
        f"{'pins match' if lv.pins_match else 'PINS DIFFER'}, "
        f"{'no property errors' if not lv.property_errors else 'PROPERTY ERRORS'} |",
        f"| area (bounding box) | {ar['width_um']:.2f} um x {ar['height_um']:.2f} um = {ar['um2']:.0f} um^2 = "
        f"{ar['mm2']:.5f} mm^2 |",
        f"| extracted netlist (RC) | `{_rel(r['rc'])}`: `.subckt {r['design'].cell} {' '.join(p.ports)}` |",
        f"| extracted netlist (C only) | `{_rel(r['c'])}` |",
        "",
        "## Phase-node capacitance",
        "",
        "Extracted wiring capacitance (Magic, `ext2spice cthresh 0`): the sum of every capacitor on the "
        "node, to substrate and to every other net. Junction and gate capacitance are in the device models.",
        "",
        "| node | C (fF) | vs. mean |",
        "|---|---|---|",
    ]
    for k, v in ph["caps_ff"].items():
        lines.append(f"| {k} | {v:.3f} | {100 * (v / ph['mean_ff'] - 1):+.2f} % |")
    lines += [
        "",
        f"Mean {ph['mean_ff']:.3f} fF, min {ph['min_ff']:.3f} fF, max {ph['max_ff']:.3f} fF; "
        f"spread (max - min) / mean = **{ph['spread_pct']:.2f} %** (target within 2 %: "
        f"{'met' if ph['spread_pct'] <= 2.0 else 'NOT met'}).",
        "",
        "## Phase-node routing, measured",
        "",
        "Each phase net grown from its pin through the contact stack on the GDS (KLayout); per layer the drawn "
        "area and the half perimeter (the centre-line length of thin wires) of the whole net. Equal figures "
        "mean the same layers and lengths for every phase node.",
        "",
        "| layer | area per net (um^2) | half perimeter per net (um) | spread between nets |",
        "|---|---|---|---|",
    ]
    rt = r["routing"]
    first = next(iter(rt["nets"].values()))
    for layer in rt["layers"]:
        sp = max(rt["spread_pct"][(layer, "area_um2")], rt["spread_pct"][(layer, "half_perimeter_um")])
        lines.append(f"| {layer} | {first[layer]['area_um2']:.3f} | {first[layer]['half_perimeter_um']:.2f} | {sp:.3f} % |")
    lines += [
        "",
        "## Run times",
        "",
        "| step | seconds |",
        "|---|---|",
    ]
    for k, v in r["times"].items():
        lines.append(f"| {k} | {v:.1f} |")
    lines += [
        "",
        f"Tools: {_tool_version(['magic', '--version'])} (Magic), {' '.join(_tool_version(['netgen', '-batch', 'quit']).split()[:2])}, "
        f"{_tool_version(['klayout', '-v'])}.",
        "",
        "Pattern and rules of the layout: docs/layout.md.",
        "",
    ]
    text = "\n".join(lines)
    out = REPO / "reports" / f"{block}-layout.md"
    out.write_text(text)
    print(f"[dervish] wrote {_rel(out)}")
    return text
