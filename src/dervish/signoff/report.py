"""reports/<block>-layout.md from a fresh run of every layout step; every figure is measured here."""
from __future__ import annotations

import datetime
import platform
import subprocess
import time

from .. import REPO
from ..layout import build
from ..views import rc_scope
from . import drc, extract, guardring, lvs
from .flow import Timer, design


def _tool_version(cmd: list[str]) -> str:
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
        out = (r.stdout + r.stderr).strip().splitlines()
        return out[0].strip() if out else "?"
    except Exception:  # noqa: BLE001 - a version string is informative only
        return "?"


def physical(block: str, build_fn=build) -> dict:
    """The physical steps on a freshly generated layout, each timed: layout, Magic and KLayout DRC, the
    guard-ring rule, LVS, extraction (C and RC). Shared by every block's sign-off."""
    times = {}
    with Timer("layout (generate Tcl, Magic paints, .mag + GDS)") as t:
        lay = build_fn(block)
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
    return {"block": block, "fp": lay["floorplan"], "magic": mdrc, "klayout": kdrc, "guardring": gr, "lvs": lv,
            "c": c_out, "rc": rc_out, "times": times, "design": d}


def run_all(block: str = "octal-sampler") -> dict:
    t0 = time.monotonic()
    ph = physical(block)
    times, d, c_out, rc_out = ph["times"], ph["design"], ph["c"], ph["rc"]
    lay, mdrc, kdrc, gr, lv = {"floorplan": ph["fp"]}, ph["magic"], ph["klayout"], ph["guardring"], ph["lvs"]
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


def _rel(p) -> str:
    try:
        return str(p.relative_to(REPO))
    except ValueError:
        return str(p)


def layout_data(block: str, r: dict) -> dict:
    """Everything reports/<block>-layout.md shows, from a run_all result: plain numbers and text
    (dervish.views.trace publishes it beside the report). The date, host and tool versions are read here."""
    from ..benches.conditions import NOMINAL
    from ..blocks import load as load_block
    fp = r["fp"]
    p = fp.p
    ph, ar, lv, gr = r["phase"], r["area"], r["lvs"], r["guardring"]
    counts = fp.devices_expected()
    with open(r["design"].dir / f"{r['design'].cell}.lvs.spice") as fh:
        lay_text = fh.read()
    ob = p.output_buffer
    buffer = None
    if ob is not None:
        wn_b, wp_b = ob.widths(p)
        buffer = {"inv1": ob.inv1, "wn": wn_b, "wp": wp_b, "l": ob.length(p)}

    def caps(st):
        return {k: st[k] for k in ("caps_ff", "mean_ff", "min_ff", "max_ff", "spread_pct")}

    breakdown = {}
    for k, b in r["breakdown"].items():
        own = f"ph{(fp.node_index(k) + p.stages // 2) % p.stages}" if ob is not None else None
        breakdown[k] = {x: b[x] for x in ("total", "vss", "vdd", "trim", "internal")} | {
            "phases": dict(b["phases"]), "outputs": dict(b["outputs"]), "own": own}
    rt = r["routing"]
    first = next(iter(rt["nets"].values()))
    routing = [{"layer": layer, "area_um2": first[layer]["area_um2"],
                "half_perimeter_um": first[layer]["half_perimeter_um"],
                "spread_pct": max(rt["spread_pct"][(layer, "area_um2")], rt["spread_pct"][(layer, "half_perimeter_um")])}
               for layer in rt["layers"]]
    routing_ports = None
    if r["routing_ports"]:
        rp = r["routing_ports"]
        worst = max(rp["spread_pct"].items(), key=lambda t: t[1]) if rp["spread_pct"] else (("-", "-"), 0.0)
        routing_ports = {"layers": rp["layers"], "worst_layer": worst[0][0], "worst_figure": worst[0][1],
                         "worst_pct": worst[1]}
    rs = r["rcstats"]
    return {
        "block": block, "written": datetime.datetime.now().strftime("%Y-%m-%d %H:%M"), "host": platform.node() or "host",
        "design_dir": _rel(r["design"].dir), "cell": r["design"].cell, "ports": list(p.ports),
        "stages": p.stages, "path_fingers": [[k, v] for k, v in sorted(p.path_fingers.items())],
        "trim_segments": list(p.trim.segment_fingers), "trim_path": p.trim.path, "wn": p.wn, "wp": p.wp, "l": p.l,
        "l_sw_um": fp.l_sw / 1000, "buffer": buffer,
        "fingers": {"nfet": lay_text.count("sky130_fd_pr__nfet_01v8 "), "pfet": lay_text.count("sky130_fd_pr__pfet_01v8 "),
                    "expected_nfet": counts["nfet"], "expected_pfet": counts["pfet"]},
        "magic_errors": r["magic"].count, "klayout_errors": r["klayout"].count,
        "guardring": {"ok": bool(gr.ok), "p_rings": len(gr.data["p"]["rings"]), "p_devices": gr.data["p"]["devices"],
                      "n_rings": len(gr.data["n"]["rings"]), "n_devices": gr.data["n"]["devices"],
                      "messages": list(gr.messages)},
        "lvs": {"final": lv.final, "pins_match": bool(lv.pins_match), "property_errors": bool(lv.property_errors),
                "match": bool(lv.match), "summary": lv.summary()},
        "area": {k: ar[k] for k in ("width_um", "height_um", "um2", "mm2")},
        "rc_netlist": _rel(r["rc"]), "c_netlist": _rel(r["c"]),
        "phase": caps(ph) | {"ports": caps(ph["ports"]) if ph["ports"] else None},
        "breakdown": breakdown,
        "sims_cond": NOMINAL.label, "code": load_block(block).nominal_code,
        "sims": {name: [{k: st[k] for k in ("seed", "mode", "freq_hz", "spacing_err_deg", "duty", "idd_a")}
                        for st in runs] for name, runs in r["sims"].items()},
        "rcstats": {k: rs[k] for k in ("tolerance", "nets", "resistors", "substrate", "floating_caps", "floating_ff",
                                       "substrate_ff")},
        # what the RC netlist holds, read off it (issue 47): the report's words on its scope come from this
        "rc_scope": rc_scope.read(r["rc"], r["design"].cell),
        "runtimes": {name: {k: v[k] for k in ("elements", "seconds", "ok")} for name, v in r["runtimes"].items()},
        "routing": routing, "routing_ports": routing_ports,
        "times": dict(r["times"]),
        "tools": {"magic": _tool_version(["magic", "--version"]),
                  "netgen": " ".join(_tool_version(["netgen", "-batch", "quit"]).split()[:2]),
                  "klayout": _tool_version(["klayout", "-v"])},
    }


def render(d: dict) -> str:
    """reports/<block>-layout.md from layout_data's dict alone (pure)."""
    block = d["block"]
    ob = d["buffer"]
    stages = d["stages"]
    buf_text = ""
    if ob is not None:
        buf_text = (f" Output buffers: ph<i> = not r<(i + {stages // 2}) % {stages}>, one inverter of {ob['inv1']} "
                    f"fingers (nfet {ob['wn']} um, pfet {ob['wp']} um, L = {ob['l']} um) per port, in a bank at the left "
                    "end of the channel (docs/layout.md, \"Output buffers\").")
    paths = "{" + ", ".join(f"{k}: {v}" for k, v in d["path_fingers"]) + "}"
    fg, gr, lv, ar = d["fingers"], d["guardring"], d["lvs"], d["area"]
    ph = d["phase"]
    lines = [
        f"# {block}: layout and sign-off",
        "",
        f"Written by `python -m dervish.signoff report --block {block}` (`make layout-report BLOCK={block}`) "
        f"on {d['written']} ({d['host']}); every figure below "
        "is measured by that run. Generated files live in "
        f"`{d['design_dir']}/` (not committed).",
        "",
        f"Block: {stages} stages, paths {paths} unit fingers, trim segments "
        f"{d['trim_segments']} on a{d['trim_path']}; nfet {d['wn']} um, pfet {d['wp']} um per finger, L = {d['l']} um "
        f"(trim switches L = {d['l_sw_um']:g} um).{buf_text} Layout fingers: {fg['nfet']} nfet + {fg['pfet']} pfet "
        f"(expected {fg['expected_nfet']} + {fg['expected_pfet']}).",
        "",
        "## Results",
        "",
        "| check | result |",
        "|---|---|",
        f"| Magic DRC, `drc style drc(full)`, `drc list count total` | {d['magic_errors']} errors |",
        f"| KLayout DRC, `sky130A_mr.drc` feol + beol + offgrid, `<item>` count | {d['klayout_errors']} errors |",
        "| density / fill rules | not run: the block is not a finished tile |",
        f"| guard rings (project rule) | {'OK' if gr['ok'] else 'FAIL'}: "
        f"p-tap ring(s) {gr['p_rings']} around {gr['p_devices']} NMOS gates, "
        f"n-tap ring(s) {gr['n_rings']} around {gr['n_devices']} PMOS gates, "
        f"{'all closed (tap, li, met1) and tied' if gr['ok'] else '; '.join(gr['messages'])} |",
        f"| LVS (netgen, kit setup, vs. the Jinja2 schematic, and the .subckt port order) | {lv['summary']} |",
        f"| area (bounding box) | {ar['width_um']:.2f} um x {ar['height_um']:.2f} um = {ar['um2']:.0f} um^2 = "
        f"{ar['mm2']:.5f} mm^2 |",
        f"| extracted netlist (RC) | `{d['rc_netlist']}`: `.subckt {d['cell']} {' '.join(d['ports'])}` |",
        f"| extracted netlist (C only) | `{d['c_netlist']}` |",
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
    for k, b in d["breakdown"].items():
        big = max(b["phases"].items(), key=lambda t: t[1])
        row = (f"| {k} | {b['total']:.2f} | {b['vss']:.2f} | {b['vdd']:.2f} | {b['trim']:.2f} | "
               f"{b['internal']:.2f} | {sum(b['phases'].values()):.2f} | {big[0]} {big[1]:.2f} |")
        if ob is not None:
            own = b["own"]
            row += f" {sum(b['outputs'].values()):.2f} | {own} {b['outputs'].get(own, 0.0):.2f} |"
        lines.append(row)
    mean = {key: sum(b[key] for b in d["breakdown"].values()) / len(d["breakdown"]) for key in ("total", "vss", "vdd")}
    lines += [
        "",
        f"Mean per node: {mean['total']:.2f} fF, of which {mean['vss']:.2f} fF to vss/substrate, "
        f"{mean['vdd']:.2f} fF to vdd. Budget: 15 fF per node "
        f"({'met' if ph['max_ff'] <= 15.0 else 'NOT met: ' + format(ph['max_ff'], '.1f') + ' fF'}).",
        "",
        "## Post-layout simulation",
        "",
        f"`dervish sim {block} --seeds 0 [--netlist ...]` ({d['sims_cond']}, nominal trim code "
        f"{d['code']}), operating-point and symmetric starts; spacing error is the largest deviation of "
        "adjacent rising edges from 360/8 degrees.",
        "",
        "| netlist | start | mode | f (GHz) | f vs schematic | max spacing error (deg) | duty (%) | Idd (mA) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    sims = d["sims"]
    f0 = {st["seed"]: st["freq_hz"] for st in sims["schematic"]}
    for name, runs in sims.items():
        for st in runs:
            sp = max(abs(x) for x in st["spacing_err_deg"]) if st["spacing_err_deg"] else float("nan")
            rel = 100 * (st["freq_hz"] / f0[st["seed"]] - 1) if f0.get(st["seed"]) else float("nan")
            lines.append(f"| {name} | {st['seed']} | {st['mode']} | {st['freq_hz'] / 1e9:.3f} | {rel:+.1f} % | "
                         f"{sp:.2f} | {100 * min(st['duty']):.1f}..{100 * max(st['duty']):.1f} | {st['idd_a'] * 1e3:.3f} |")
    fc = {st["seed"]: st["freq_hz"] for st in sims["C only"]}
    frc = {st["seed"]: st["freq_hz"] for st in sims["RC"]}
    d_rc = max(abs(frc[k] / fc[k] - 1) for k in fc if fc[k] and k in frc) * 100
    rs = d["rcstats"]
    rt_ = d["runtimes"]
    lines += [
        "",
        f"RC netlist: extresist (tolerance {rs['tolerance']}), nothing merged: **{rs['resistors']} resistors**; "
        f"{rc_scope.read_off(d.get('rc_scope'), d['rc_netlist'])}: {rc_scope.words(d.get('rc_scope'))}."
        f"{rc_scope.note(d.get('rc_scope'), d['rc_netlist'])} Every capacitor is the C netlist's: ext2spice's "
        f"second copy of the node capacitance on the resistor nodes ({rs['floating_caps']} capacitors, "
        f"{rs['floating_ff']:.1f} fF in all) is replaced by each net's capacitance to the substrate "
        f"({rs['substrate']}, {rs['substrate_ff']:.1f} fF in all) spread in its proportion (extract.rc_cleanup). "
        f"RC frequency vs C only: "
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
    for x in d["routing"]:
        lines.append(f"| {x['layer']} | {x['area_um2']:.3f} | {x['half_perimeter_um']:.2f} | {x['spread_pct']:.3f} % |")
    if d["routing_ports"]:
        rp = d["routing_ports"]
        lines += ["", f"The ports (buffer outputs) measured the same way: layers {', '.join(rp['layers'])}; largest "
                      f"spread between ports {rp['worst_pct']:.3f} % ({rp['worst_layer']} {rp['worst_figure']})."]
    lines += [
        "",
        "## Run times",
        "",
        "| step | seconds |",
        "|---|---|",
    ]
    for k, v in d["times"].items():
        lines.append(f"| {k} | {v:.1f} |")
    tl = d["tools"]
    lines += [
        "",
        f"Tools: {tl['magic']} (Magic), {tl['netgen']}, {tl['klayout']}.",
        "",
        "Pattern and rules of the layout: docs/layout.md.",
        "",
    ]
    return "\n".join(lines)


def verdict(d: dict) -> bool:
    """The layout report's gates from its data: zero Magic and KLayout DRC errors, the guard-ring rule, and an
    LVS match (unique, pins and their order equal, no property error)."""
    return d["magic_errors"] == 0 and d["klayout_errors"] == 0 and bool(d["guardring"]["ok"]) and \
        bool(d["lvs"]["match"])


def write(block: str = "octal-sampler") -> tuple[str, bool]:
    """reports/<block>-layout.md from a fresh run; its text and verdict."""
    from ..views.trace import publish
    out = REPO / "reports" / f"{block}-layout.md"
    data = layout_data(block, run_all(block))
    text = publish(out, render, data)
    print(f"[dervish] wrote {_rel(out)}")
    return text, verdict(data)
