"""`make faults`: plant every fault on a copy in build/ and report whether its named check caught it.

One line per fault: fault, check, caught or MISSED; exit 1 on any MISSED. The same faults are
kept as pytest tests (tests/test_benches.py, tests/test_spec.py, tests/test_layout.py)."""
from __future__ import annotations

import json
import re
import subprocess
import sys
import time
from pathlib import Path

from . import BUILD, blocks
from .kit import require
from .benches.conditions import NOMINAL
from .benches.tran import Case, simulate, starts

OUT = BUILD / "faults"
BLOCK = "octal-sampler"


def shrink_feedforward(text: str) -> str:
    """Every feedforward input device (a4, a6, trim inputs) cut to one 0.42 um finger, 4x longer."""
    return re.sub(r"^(x(?:mn|mp)\d+_a[46]|xt[np]\d+_b\d_in)( .*?) w=\S+ l=(\S+) nf=\d+$",
                  lambda m: f"{m.group(1)}{m.group(2)} w=0.42 l={4 * float(m.group(3)):g} nf=1", text, flags=re.M)


def halve_stage_nfet(text: str, stage: int = 3) -> str:
    """Stage `stage`'s direct-path nfet: half its fingers (half the width)."""
    return re.sub(rf"^(xmn{stage}_a1 .*) w=(\S+) l=(\S+) nf=(\d+)$",
                  lambda m: f"{m.group(1)} w={float(m.group(2)) / 2:g} l={m.group(3)} nf={int(m.group(4)) // 2}",
                  text, flags=re.M)


def strengthen_port_nfet(text: str, port: int = 2, factor: int = 3) -> str:
    """The output buffer of port `port`: its nfet `factor` times wider (more fingers). Its switching
    point drops, so the port falls early and rises late: a short high time that still leaves the edge
    order of mode 3. Measured at tt on the issue-15 block (buffer nfet 0.8 / pfet 0.6 um): 2x 44.6 %,
    3x 42.2 % (the other ports 48.0-48.7 %), 4x 40.1 % with ph2's edge 23 deg late, past the mode
    bench's step tolerance (an irregular run: the mode row's fault, not the duty row's)."""
    return re.sub(rf"^(xon{port}_1 .*?) w=(\S+) l=(\S+) nf=(\d+)$",
                  lambda m: f"{m.group(1)} w={factor * float(m.group(2)):g} l={m.group(3)} nf={factor * int(m.group(4))}",
                  text, flags=re.M)


def halve_interp_leg(text: str, leg: str = "xle1", devices=("na", "ne")) -> str:
    """phase-interp: one weight leg (slice 1's e-side tri-state inverter) with its pull-down at half strength.
    Its nfets are at the kit's minimum width (0.42 um), so each is halved as twice its length; both series
    nfets of the leg, since one alone (measured, xle1_na at 2 x l: DNL 0.443 / 0.470 / 0.432 LSB at
    tt / ss / ff against 0.178 / 0.356 / 0.421) loses only about a third of the stack's current."""
    from .generators.params import W_MIN_UM

    def half(m):
        w, l, nf = float(m.group(2)), float(m.group(3)), int(m.group(4))
        if w / 2 / nf >= W_MIN_UM - 1e-9:
            return f"{m.group(1)} w={w / 2:g} l={l:g} nf={nf}"
        return f"{m.group(1)} w={w:g} l={2 * l:g} nf={nf}"
    for dev in devices:
        text = re.sub(rf"^({leg}_{dev} .*) w=(\S+) l=(\S+) nf=(\d+)$", half, text, flags=re.M)
    return text


def fault_interp_leg() -> bool:
    """The phase-interp DNL row at its short-form conditions on a netlist copy with one leg's device halved."""
    from .benches import interp as I
    from .spec.interp_check import dnl_row_on
    b = I.load("phase-interp")
    OUT.mkdir(parents=True, exist_ok=True)
    net = OUT / "interp-leg-halved.spice"
    net.write_text(halve_interp_leg(b.netlist_path.read_text()))
    row, _ = dnl_row_on(net.resolve())
    return not row["pass"]


def _netlist_copy(name: str, edit) -> Path:
    b = blocks.load(BLOCK)
    text = b.netlist_path.read_text()
    new = edit(text)
    if new == text:
        raise RuntimeError(f"fault {name}: the edit changed nothing")
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{name}.spice"
    path.write_text(new)
    return path


def fault_latch() -> bool:
    from .spec.check import mode_figure
    from .spec.table import load
    b = blocks.load(BLOCK)
    net = _netlist_copy("feedforward-shrunk", shrink_feedforward)
    runs = simulate([Case(b, b.params, NOMINAL, s, netlist=net) for s in starts(8, NOMINAL.vdd, 1)],
                    what="fault feedforward shrunk")
    fig = mode_figure([("tt", str(r["seed"]), r) for r in runs], b.intended_mode)
    row = [r for r in load(BLOCK) if r.id == "mode"][0]
    return not row.judge(fig.value)[0]


def fault_nfet_halved() -> bool:
    net = _netlist_copy("nfet-halved", halve_stage_nfet)
    p = subprocess.run([sys.executable, "-m", "dervish", "check", BLOCK, "--rows", "phase_step_error", "--netlist",
                        str(net), "--json"], capture_output=True, text=True)
    d = json.loads(p.stdout.strip().splitlines()[-1])
    return p.returncode == 1 and d["rows"][0]["pass"] is False


def fault_duty() -> bool:
    """The duty row on one OP-start run at tt with one port's buffer nfet made 3x wider."""
    from .spec.table import load
    b = blocks.load(BLOCK)
    net = _netlist_copy("port-nfet-strong", strengthen_port_nfet)
    r = simulate([Case(b, b.params, NOMINAL, starts(8, NOMINAL.vdd, 0, symmetric=False)[0], netlist=net)],
                 what="fault port nfet strengthened")[0]
    row = [x for x in load(BLOCK) if x.id == "duty"][0]
    return r["status"] == "oscillating" and not row.judge((min(r["duty"]), max(r["duty"])))[0]


def _layout_faults():
    from .signoff import drc, faults, guardring, lvs
    from .signoff.flow import edited_copy, ensure_layout
    d = ensure_layout(BLOCK)
    fp = faults.floorplan(BLOCK)
    root = BUILD / "layout-faults"

    def copy(name, tcl):
        return edited_copy(d, root / name, tcl, why=name)

    def short():
        r = lvs.lvs(copy("short-r0-r1", faults.short_phases(fp, 0, 1)))
        return not r.match

    def poly():
        m = drc.magic_drc(copy("poly-spacing", faults.poly_spacing(fp, 100)))
        return m.count > 0

    def ring():
        return not guardring.check(copy("ring-p-deleted", faults.ring_deleted(fp, "p"))).ok

    def missize():
        tcl, _ = faults.missize(fp, 0, "na1", 100)
        r = lvs.lvs(copy("missized-a1", tcl))
        return (not r.match) and r.property_errors

    def opened():
        r = lvs.lvs(copy("open-r0", faults.open_net(fp, 0, "out")))
        return not r.match

    def buffer():
        tcl, _ = faults.buffer_on_wrong_track(fp, 0)
        r = lvs.lvs(copy("buffer-wrong-track", tcl))
        return not r.match

    return [("two ring nodes shorted in the layout", "LVS", short),
            ("a poly spacing cut", "DRC", poly),
            ("guard ring deleted", "guard-ring rule", ring),
            ("a key device mis-sized in the layout", "LVS (property error)", missize),
            ("a net opened in the layout", "LVS", opened),
            ("an output buffer fed from the wrong ring node", "LVS", buffer)]


def _interp_layout_faults():
    """phase-interp's planted layout faults (issue 19; signoff/interp_faults.py)."""
    from .signoff import drc, guardring, lvs
    from .signoff import interp_faults as F
    from .signoff.flow import edited_copy, ensure_layout
    d = ensure_layout("phase-interp")
    fp = F.floorplan("phase-interp")
    root = BUILD / "layout-faults"

    def copy(name, tcl):
        return edited_copy(d, root / f"interp-{name}", tcl, why=name)

    def swapped():
        r = lvs.lvs(copy("swap-ph0-ph2", F.swap_inputs(fp, "ph0", "ph2")[0]))
        return not r.match and not r.pins_match

    def opened():
        r = lvs.lvs(copy("open-le1", F.open_leg(fp, "le1")[0]))
        return not r.match

    def spacing():
        e = copy("poly-spacing", F.spacing_cut(fp, 100)[0])
        return drc.magic_drc(e).count > 0 and drc.klayout_drc(e).count > 0

    def ring():
        return not guardring.check(copy("ring-deleted", F.ring_deleted(fp, 0)[0])).ok

    def missized():
        r = lvs.lvs(copy("missized-le1", F.missize_leg(fp, "le1", "na", 100)[0]))
        return (not r.match) and r.property_errors

    return [("phase-interp: two input phases swapped in the layout", "LVS", swapped),
            ("phase-interp: a leg opened in the layout", "LVS", opened),
            ("phase-interp: a spacing cut", "DRC", spacing),
            ("phase-interp: guard ring deleted", "guard-ring rule", ring),
            ("phase-interp: a leg mis-sized in the layout", "LVS (property error)", missized)]


def main() -> int:
    require()          # no process kit: one line on stderr, exit 2
    t0 = time.time()
    plan = [("feedforward inverters shrunk until the ring latches", "mode row", fault_latch),
            ("one stage's nfet width halved", "phase-step error row", fault_nfet_halved),
            ("one port's buffer nfet made 3x wider", "duty row", fault_duty),
            ("one phase-interp weight leg's device halved", "phase-interp DNL row", fault_interp_leg)]
    plan += _layout_faults() + _interp_layout_faults()
    lines, missed, results = [], 0, {}
    for name, check, fn in plan:
        t = time.time()
        key = name
        try:
            caught = bool(fn())
        except Exception as e:  # a crash is not a catch
            caught = False
            name += f" ({type(e).__name__}: {e})"
        results[key] = caught
        missed += not caught
        line = f"{name:55s} {check:24s} {'caught' if caught else 'MISSED'}  ({time.time() - t:.0f} s)"
        lines.append(line)
        print(line, flush=True)
    print(f"faults: {len(plan) - missed} caught, {missed} MISSED ({time.time() - t0:.0f} s)")
    record(results)
    return 1 if missed else 0


def record(results: dict[str, bool]) -> Path:
    """build/faults/result.json: what this run caught, keyed on the design (read by `dervish unmet`)."""
    from .spec.summary import design_key
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "result.json"
    keys = {b: design_key(b) for b in (BLOCK, "phase-interp")}
    path.write_text(json.dumps({"design_keys": keys, "faults": results}, indent=1))
    return path


if __name__ == "__main__":
    sys.exit(main())
