"""`make signoff BLOCK=phase-interp`: the interpolator's layout, DRC (Magic, KLayout), guard-ring rule, LVS,
extraction (C and RC), the matched routes' capacitances, then the spec's benches on the schematic and on the
RC-extracted netlist driven by octal-sampler's RC-extracted netlist, side by side in
reports/phase-interp-signoff.md (the table and verdicts of dervish.spec.signoff, whose full-form rule holds:
a row reads PASS only where every judged full form passes on this design)."""
from __future__ import annotations

import time
from pathlib import Path

from .. import REPO
from . import interp_check
from .check import table
from .signoff import report_data, report_lines, report_md

SIGNAL_NETS = ("eb", "ob", "e", "o", "m", "out")


def layout_all(block: str = "phase-interp") -> dict:
    """The physical steps (signoff.report.physical) on a freshly generated layout, with the matched routes'
    capacitances and the area."""
    from ..signoff import extract
    from ..signoff.flow import build_block
    from ..signoff.report import physical
    ph = physical(block, build_block)
    caps = extract.node_caps(ph["c"])
    return ph | {"inputs": extract.input_caps(ph["design"]), "area": extract.area(ph["design"]),
                 "signal_ff": {n: caps.get(n, 0.0) for n in SIGNAL_NETS}}


def layout_section(lay: dict) -> dict:
    """The matched routes and the signal path, measured on the C-extracted netlist."""
    ic, fp = lay["inputs"], lay["fp"]
    r = fp.routing
    lines = [f"Placement and routing: {fp.summary()}.", "",
             "Port inputs (each port's column on its mux inverter's two gates, a vss shield column either side; wiring "
             "capacitance to everything, from the C-extracted netlist):", "",
             "| port | " + " | ".join(ic["caps_ff"]) + " | mean | spread |",
             "|---|" + "---|" * (len(ic["caps_ff"]) + 2),
             "| fF | " + " | ".join(f"{v:.3f}" for v in ic["caps_ff"].values())
             + f" | {ic['mean_ff']:.3f} | {ic['spread_pct']:.2f} % |", "",
             "Signal path (mux outputs, drivers' outputs, the mixing node, the output), wiring capacitance:", "",
             "| net | " + " | ".join(lay["signal_ff"]) + " |", "|---|" + "---|" * len(lay["signal_ff"]),
             "| fF | " + " | ".join(f"{v:.2f}" for v in lay["signal_ff"].values()) + " |", "",
             f"m, e and o lie on tracks of their own between shield straps, their columns between shield columns; "
             f"{len(r.shields)} shield columns in all."]
    return {"title": "Layout: matched routes and the signal path", "lines": lines}


def run(block: str = "phase-interp", form: str = "short", netlist=None) -> int:
    """netlist: a frozen RC-extracted copy of this block's layout to simulate (default: the copy of this run's
    extraction). Magic writes a capacitor's two nodes in either order from one extraction to the next, and the
    frozen copy is keyed on the text, so an identical circuit can come back under a new name."""
    from ..signoff.extract import frozen_netlist
    from ..views.trace import publish
    t0 = time.time()
    print(f"[signoff] {block}: layout, DRC, guard ring, LVS, extraction", flush=True)
    lay = layout_all(block)
    times = {"layout + DRC + LVS + extraction": time.time() - t0}
    net = frozen_netlist(block, rc=True)[0] if netlist is None else Path(netlist)
    ring_net = interp_check.ring_netlist_for(block, net)
    print(f"[signoff] schematic benches ({form} form)", flush=True)
    t1 = time.time()
    pre = interp_check.figures(interp_check.measure(block, form), block)
    times[f"schematic benches ({form})"] = time.time() - t1
    print(f"[signoff] post-layout benches on {net.name}, driven by {ring_net.name}", flush=True)
    t1 = time.time()
    post = interp_check.figures(interp_check.measure(block, form, netlist=net, ring_netlist=ring_net), block)
    times["post-layout benches"] = time.time() - t1
    pre_rows, _ = table(block, pre)
    post_rows, _ = table(block, post)
    notes = [f"Post-layout: the interpolator's RC-extracted netlist `{net.name}` driven by octal-sampler's RC-extracted "
             f"netlist `{ring_net.name}` at the trim codes octal-sampler's trim bench picks on it; the Monte Carlo "
             "replays that tt run's port waveforms into the extracted interpolator (its own mismatch)."]
    data = report_data(block, lay, pre_rows, post_rows, times, form, net.name, rc=True, notes=notes,
                       sections=[layout_section(lay)])
    text = publish(REPO / "reports" / f"{block}-signoff.md", report_md, data)
    ok = report_lines(data)[1]
    print(text, end="")
    print(f"[signoff] {block}: {'PASS' if ok else 'FAIL'} in {time.time() - t0:.0f} s", flush=True)
    return 0 if ok else 1
