"""Extraction for simulation, area and phase-node capacitances.

`extracted_netlist(block, rc)` returns a SPICE file whose top subcircuit is the block's subckt
(octal_sampler) with the schematic's port order, so a testbench `.include`s it in place of the
schematic netlist. rc=False: devices and every parasitic capacitance (ext2spice cthresh 0);
rc=True: plus wire resistance (extresist). Device junction and gate capacitance stay in the
device models (ad/as/pd/ps on every transistor); the figures below are the wiring capacitance.

    python -m dervish.signoff pex --block octal-sampler
"""
from __future__ import annotations

import re
from collections import defaultdict
from pathlib import Path

from .flow import Design, Timer, design, ensure_layout, magic_script

_UNIT = {"": 1.0, "f": 1.0, "a": 1e-3, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12}


def pex_paths(d: Design) -> tuple[Path, Path]:
    return d.dir / f"{d.cell}.pex.c.spice", d.dir / f"{d.cell}.pex.rc.spice"


def extract_pex(d: Design, quiet: bool = False) -> tuple[Path, Path]:
    c_out, rc_out = pex_paths(d)
    for p in (c_out, rc_out):
        p.unlink(missing_ok=True)
    with Timer(f"magic extraction for simulation (C: cthresh 0; RC: extresist) of {d.cell}", quiet):
        magic_script(d, "extract_pex", "extract_pex.tcl.j2", c_out=c_out.name, rc_out=rc_out.name)
    for p in (c_out, rc_out):
        if not p.exists():
            raise RuntimeError(f"ext2spice wrote no {p.name}; see {d.dir / 'extract_pex.log'}")
        check_ports(p, d.cell, d.params.ports)
    return c_out, rc_out


def subckt_ports(path: Path, cell: str) -> list[str] | None:
    """Ports of `.subckt cell` (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, flags=re.M | re.I)
    return m.group(1).split() if m else None


def check_ports(path: Path, cell: str, ports: list[str]):
    got = subckt_ports(path, cell)
    if got != ports:
        raise RuntimeError(f"{path.name}: .subckt {cell} ports {got}, schematic has {ports}")


def _stale(out: Path, d: Design) -> bool:
    return not out.exists() or out.stat().st_mtime < d.gds.stat().st_mtime


def extracted_netlist(block_name: str = "octal-sampler", rc: bool = True) -> Path:
    """The block's extracted netlist for simulation; builds the layout and the extraction if missing."""
    d = ensure_layout(block_name)
    c_out, rc_out = pex_paths(d)
    out = rc_out if rc else c_out
    if _stale(out, d):
        extract_pex(d)
    return out


def _value_ff(tok: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", tok)
    if not m:
        raise ValueError(tok)
    suf = m.group(2).lower()
    return float(m.group(1)) * _UNIT[suf[:1] if suf else ""]


def node_caps(spice: Path) -> dict[str, float]:
    """Total capacitance (fF) on every node of a C netlist: to ground and to every other node."""
    caps: dict[str, float] = defaultdict(float)
    for ln in spice.read_text(errors="replace").splitlines():
        if ln[:1] and ln[0] in "Cc":
            t = ln.split()
            v = _value_ff(t[3])
            caps[t[1]] += v
            caps[t[2]] += v
    return dict(caps)


def phase_caps(block_or_design: str | Design = "octal-sampler") -> dict:
    """Extracted wiring capacitance of every phase node (fF) and the spread (max - min) / mean."""
    d = block_or_design if isinstance(block_or_design, Design) else ensure_layout(block_or_design)
    c_out, _ = pex_paths(d)
    if _stale(c_out, d):
        extract_pex(d)
    caps = node_caps(c_out)
    n = d.params.stages
    ph = {f"ph{i}": caps.get(f"ph{i}", 0.0) for i in range(n)}
    vals = list(ph.values())
    mean = sum(vals) / len(vals)
    return {"caps_ff": ph, "mean_ff": mean, "min_ff": min(vals), "max_ff": max(vals),
            "spread_pct": 100.0 * (max(vals) - min(vals)) / mean, "netlist": c_out}


def area(block_or_design: str | Design = "octal-sampler") -> dict:
    """Bounding box of the layout (all drawn layers, from the GDS), um^2 and mm^2."""
    import subprocess
    d = block_or_design if isinstance(block_or_design, Design) else ensure_layout(block_or_design)
    code = ("import pya\nly=pya.Layout(); ly.read(%r)\nb=ly.cell(%r).dbbox()\n"
            "print('BBOX', b.left, b.bottom, b.right, b.top)\n") % (str(d.gds), d.cell)
    script = d.dir / "bbox_kl.py"
    script.write_text(code)
    r = subprocess.run(["klayout", "-b", "-r", str(script)], capture_output=True, text=True, timeout=300)
    m = re.search(r"BBOX (\S+) (\S+) (\S+) (\S+)", r.stdout)
    if not m:
        raise RuntimeError(f"no bounding box from KLayout: {r.stdout} {r.stderr}")
    x1, y1, x2, y2 = map(float, m.groups())
    w, h = x2 - x1, y2 - y1
    return {"width_um": w, "height_um": h, "um2": w * h, "mm2": w * h * 1e-6}


def run(block: str = "octal-sampler", quiet: bool = False) -> dict:
    d = ensure_layout(block, quiet=quiet)
    c_out, rc_out = extract_pex(d, quiet)
    pc = phase_caps(d)
    if not quiet:
        print(f"[dervish] extracted: {rc_out} (RC), {c_out} (C)")
        print("[dervish] phase-node wiring capacitance: " +
              ", ".join(f"{k} {v:.2f} fF" for k, v in pc["caps_ff"].items()) +
              f"; spread {pc['spread_pct']:.2f} %")
    return {"c": c_out, "rc": rc_out, "phase": pc}


def phase_routing(block_or_design: str | Design = "octal-sampler") -> dict:
    """Measured drawn geometry of every phase net on the GDS (KLayout): per layer area (um^2),
    half perimeter (um) and shape count, plus the largest relative difference between nets per layer."""
    import json
    import subprocess
    d = block_or_design if isinstance(block_or_design, Design) else ensure_layout(block_or_design)
    here = Path(__file__).parent
    out = d.dir / "phase_routing.json"
    out.unlink(missing_ok=True)
    nets = ",".join(f"ph{i}" for i in range(d.params.stages))
    r = subprocess.run(["klayout", "-b", "-r", str(here / "netgeom_kl.py"), "-rd", f"gds={d.gds}", "-rd",
                        f"cell={d.cell}", "-rd", f"out={out}", "-rd", f"script={here}", "-rd", f"nets={nets}"],
                       capture_output=True, text=True, timeout=900)
    if r.returncode != 0 or not out.exists():
        raise RuntimeError(f"net geometry failed: {r.stdout[-2000:]} {r.stderr[-2000:]}")
    data = json.loads(out.read_text())
    spread = {}
    layers = sorted({k for v in data.values() if v for k in v})
    for layer in layers:
        for q in ("area_um2", "half_perimeter_um"):
            vals = [(v or {}).get(layer, {}).get(q, 0.0) for v in data.values()]
            mean = sum(vals) / len(vals)
            spread[(layer, q)] = 100.0 * (max(vals) - min(vals)) / mean if mean else 0.0
    return {"nets": data, "layers": layers, "spread_pct": spread}
