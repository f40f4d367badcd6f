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
    with Timer("ring-node (and port) geometry on the GDS (KLayout)") as t:
        rt = extract.phase_routing(d)
        ports = extract.port_nodes(d.params)
        rt_ports = extract.phase_routing(d, ports) if ports else None
    times["net geometry"] = t.seconds
    ar = extract.area(d)
    brk = extract.phase_breakdown(d)
    with Timer("post-layout simulation: schematic, C and RC netlists (tt, nominal code)") as t:
        sims = simulate_netlists(block, {"schematic": None, "C only": c_out, "RC": rc_out})
    times["post-layout simulation (cached by deck)"] = t.seconds
    with Timer("transient run time: 10 ns, one start, per netlist (uncached)") as t:
        runtimes = transient_runtimes(block, {"C only": c_out, "RC": rc_out})
    times["run-time measurement"] = t.seconds
    import json
    rcstats = json.loads((d.dir / "rc_stats.json").read_text())
    times["total"] = time.monotonic() - t0
    return {"block": block, "fp": lay["floorplan"], "magic": mdrc, "klayout": kdrc, "guardring": gr, "lvs": lv,
            "c": c_out, "rc": rc_out, "phase": pc, "routing": rt, "routing_ports": rt_ports, "area": ar,
            "times": times, "design": d,
            "breakdown": brk, "sims": sims, "runtimes": runtimes, "rcstats": rcstats}


def simulate_netlists(block: str, netlists: dict) -> dict:
    """Start-up transients (operating-point and symmetric starts) of the block at the nominal condition
    and trim code with each netlist (None = the schematic), measured by the same bench as
    `dervish sim <block> --seeds 0 [--netlist ...]`."""
    from ..benches.conditions import NOMINAL
    from ..benches.tran import run_starts
    from ..blocks import load as load_block
    b = load_block(block)
    out = {}
    for name, net in netlists.items():
        out[name] = run_starts(b, NOMINAL, seeds=0, netlist=net, what=f"report {block}: {name}")
    return out


def transient_runtimes(block: str, netlists: dict, tstop_ns: float = 10.0) -> dict:
    """Wall time of one ngspice run (operating-point start, tstop_ns) per netlist, run one after the
    other in fresh directories (no result cache), one thread each."""
    import os
    import shutil
    from ..benches.conditions import NOMINAL
    from ..benches.runner import write_spiceinit
    from ..benches.tran import starts, tran_job
    from ..blocks import load as load_block
    from .. import BUILD
    b = load_block(block)
    st = [s for s in starts(b.params.stages, NOMINAL.vdd, seeds=0) if s.seed == "op"][0]
    out = {}
    for name, net in netlists.items():
        job = tran_job(b, b.params, NOMINAL, st, netlist=net, tstop_ns=tstop_ns)
        wd = BUILD / "sim-timing" / name.replace(" ", "_")
        shutil.rmtree(wd, ignore_errors=True)
        wd.mkdir(parents=True)
        write_spiceinit(wd)
        (wd / "deck.spice").write_text(job.deck)
        t = time.monotonic()
        with open(wd / "ngspice.log", "w") as fh:
            r = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=wd, stdout=fh, stderr=subprocess.STDOUT,
                               env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=3600)
        out[name] = {"seconds": time.monotonic() - t, "ok": r.returncode == 0 and (wd / "out.txt").exists(),
                     "elements": sum(1 for ln in net.read_text().splitlines() if ln[:1] in "RrCcXx")}
    return out


def _net_ranges(nets: list[str]) -> str:
    """['r0', .., 'r7', 'ph0', .., 'ph7'] -> 'r0 .. r7 and ph0 .. ph7'"""
    import re
    groups: dict[str, list[str]] = {}
    for n in nets:
        groups.setdefault(re.sub(r"\d+$", "", n), []).append(n)
    return " and ".join(f"{g[0]} .. {g[-1]}" if len(g) > 1 else g[0] for g in groups.values())


def _rel(p) -> str:
    try:
        return str(p.relative_to(REPO))
    except ValueError:
        return str(p)


def write(block: str = "octal-sampler") -> str:
    r = run_all(block)
    from ..benches.conditions import NOMINAL
    from ..blocks import load as load_block
    r["sims_cond"] = NOMINAL.label
    r["code"] = load_block(block).nominal_code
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
    ob = p.output_buffer
    buf_text = ""
    if ob is not None:
        wn_b, wp_b = ob.widths(p)
        buf_text = (f" Output buffers: ph<i> = not r<(i + {p.stages // 2}) % {p.stages}>, one inverter of {ob.inv1} "
                    f"fingers (nfet {wn_b} um, pfet {wp_b} um, L = {ob.length(p)} um) per port, in a bank at the left "
                    "end of the channel (docs/layout.md, \"Output buffers\").")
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
        f"(trim switches L = {fp.l_sw / 1000:g} um).{buf_text} Layout fingers: {n_nfet} nfet + {n_pfet} pfet "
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
        "## Ring-node capacitance",
        "",
        "Extracted wiring capacitance (Magic, `ext2spice cthresh 0`): the sum of every capacitor on the "
        "node, to substrate and to every other net. Junction and gate capacitance are in the device models."
        + (" The ring's own nodes are r0 .. r7 (internal nets: the channel tracks); the ports ph<k> are the "
           "output buffers' outputs (next table)." if ob is not None else " The ring nodes are the ports ph<k>."),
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
    ]
    if ph["ports"]:
        pp = ph["ports"]
        lines += [
            "Ports (the buffers' outputs; not in the ring, so a spread here moves no ring node):",
            "",
            "| port | C (fF) | vs. mean |",
            "|---|---|---|",
        ]
        for k, v in pp["caps_ff"].items():
            lines.append(f"| {k} | {v:.3f} | {100 * (v / pp['mean_ff'] - 1):+.2f} % |")
        lines += [
            "",
            f"Mean {pp['mean_ff']:.3f} fF, min {pp['min_ff']:.3f} fF, max {pp['max_ff']:.3f} fF; spread "
            f"{pp['spread_pct']:.2f} %.",
            "",
        ]
    lines += [
        "### Where the capacitance is",
        "",
        "Per ring node, the extracted wiring capacitance split by the other terminal: the substrate and vss "
        "(p-tap ring, rail straps), vdd (n-well rings, rail straps), the static trim lines, the trim "
        "stacks' internal nodes, and the other ring nodes (sum, and the largest single one)"
        + ("; and the ports (the buffer outputs; of which its own buffer's, in antiphase)." if ob is not None else "."),
        "",
        "| node | total (fF) | vss + substrate | vdd | trim lines | stack nodes | other ring nodes | largest |"
        + (" ports | own buffer's output |" if ob is not None else ""),
        "|---|---|---|---|---|---|---|---|" + ("---|---|" if ob is not None else ""),
    ]
    for k, b in r["breakdown"].items():
        big = max(b["phases"].items(), key=lambda t: t[1])
        row = (f"| {k} | {b['total']:.2f} | {b['vss']:.2f} | {b['vdd']:.2f} | {b['trim']:.2f} | "
               f"{b['internal']:.2f} | {sum(b['phases'].values()):.2f} | {big[0]} {big[1]:.2f} |")
        if ob is not None:
            own = f"ph{(fp.node_index(k) + p.stages // 2) % p.stages}"
            row += f" {sum(b['outputs'].values()):.2f} | {own} {b['outputs'].get(own, 0.0):.2f} |"
        lines.append(row)
    mean = {key: sum(b[key] for b in r["breakdown"].values()) / len(r["breakdown"]) for key in ("total", "vss", "vdd")}
    lines += [
        "",
        f"Mean per node: {mean['total']:.2f} fF, of which {mean['vss']:.2f} fF to vss/substrate, "
        f"{mean['vdd']:.2f} fF to vdd. Budget: 15 fF per node "
        f"({'met' if ph['max_ff'] <= 15.0 else 'NOT met: ' + format(ph['max_ff'], '.1f') + ' fF'}).",
        "",
        "## Post-layout simulation",
        "",
        f"`dervish sim {block} --seeds 0 [--netlist ...]` ({r['sims_cond']}, nominal trim code "
        f"{r['code']}), operating-point and symmetric starts; spacing error is the largest deviation of "
        "adjacent rising edges from 360/8 degrees.",
        "",
        "| netlist | start | mode | f (GHz) | f vs schematic | max spacing error (deg) | duty (%) | Idd (mA) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    f0 = {st["seed"]: st["freq_hz"] for st in r["sims"]["schematic"]}
    for name, runs in r["sims"].items():
        for st in runs:
            sp = max(abs(x) for x in st["spacing_err_deg"]) if st["spacing_err_deg"] else float("nan")
            rel = 100 * (st["freq_hz"] / f0[st["seed"]] - 1) if f0.get(st["seed"]) else float("nan")
            lines.append(f"| {name} | {st['seed']} | {st['mode']} | {st['freq_hz'] / 1e9:.3f} | {rel:+.1f} % | "
                         f"{sp:.2f} | {100 * min(st['duty']):.1f}..{100 * max(st['duty']):.1f} | {st['idd_a'] * 1e3:.3f} |")
    fc = {st["seed"]: st["freq_hz"] for st in r["sims"]["C only"]}
    frc = {st["seed"]: st["freq_hz"] for st in r["sims"]["RC"]}
    d_rc = max(abs(frc[k] / fc[k] - 1) for k in fc if fc[k] and k in frc) * 100
    rs = r["rcstats"]
    rt_ = r["runtimes"]
    lines += [
        "",
        f"RC netlist: extresist (tolerance {rs['tolerance']}) on {_net_ranges(rs['nets'])} only, {rs['resistors_raw']} "
        f"resistors; nodes joined by less than {rs['merge_ohm']:g} ohm merged: **{rs['resistors']} resistors**. "
        f"ext2spice's duplicate of the node capacitance on the resistor nodes ({rs['dropped_caps']} capacitors, "
        f"{rs['dropped_ff']:.1f} fF in all) is removed (extract.rc_cleanup). RC frequency vs C only: "
        f"**{d_rc:.1f} %** (largest over the starts).",
        "",
        "| netlist | elements | 10 ns transient, one start (s) | vs C only |",
        "|---|---|---|---|",
    ]
    for name, v in rt_.items():
        lines.append(f"| {name} | {v['elements']} | {v['seconds']:.1f}{'' if v['ok'] else ' (FAILED)'} | "
                     f"{v['seconds'] / rt_['C only']['seconds']:.2f}x |")
    lines += [
        "",
        "## Ring-node routing, measured",
        "",
        "Each ring node's net grown from its label through the contact stack on the GDS (KLayout); per layer the "
        "drawn area and the half perimeter (the centre-line length of thin wires) of the whole net. Equal figures "
        "mean the same layers and lengths for every ring node.",
        "",
        "| layer | area per net (um^2) | half perimeter per net (um) | spread between nets |",
        "|---|---|---|---|",
    ]
    rt = r["routing"]
    first = next(iter(rt["nets"].values()))
    for layer in rt["layers"]:
        sp = max(rt["spread_pct"][(layer, "area_um2")], rt["spread_pct"][(layer, "half_perimeter_um")])
        lines.append(f"| {layer} | {first[layer]['area_um2']:.3f} | {first[layer]['half_perimeter_um']:.2f} | {sp:.3f} % |")
    if r["routing_ports"]:
        rp = r["routing_ports"]
        worst = max(rp["spread_pct"].items(), key=lambda t: t[1]) if rp["spread_pct"] else (("-", "-"), 0.0)
        lines += ["", f"The ports (buffer outputs) measured the same way: layers {', '.join(rp['layers'])}; largest "
                      f"spread between ports {worst[1]:.3f} % ({worst[0][0]} {worst[0][1]})."]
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
