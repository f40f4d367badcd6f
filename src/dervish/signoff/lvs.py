"""LVS: Magic extracts the layout (`extract all`, `ext2spice lvs`), netgen compares it with the
schematic netlist the Jinja2 backend writes from the same block.yaml
(dervish.generators.jinja_backend.netlist), with the kit's netgen setup. Nothing is waived: the
dummies are poly on field (no devices), so both sides hold the same devices.

    python -m dervish.signoff lvs --block octal-sampler
"""
from __future__ import annotations

from pathlib import Path

from .flow import Design, Timer, ensure_layout, magic_script
from .netgen import LvsResult, compare


def extract_lvs(d: Design, quiet: bool = False) -> Path:
    out = d.dir / f"{d.cell}.lvs.spice"
    out.unlink(missing_ok=True)
    with Timer(f"magic extraction for LVS of {d.cell} in {d.dir.name}", quiet):
        magic_script(d, "extract_lvs", "extract_lvs.tcl.j2", out=out.name)
    if not out.exists():
        raise RuntimeError(f"ext2spice wrote no netlist; see {d.dir / 'extract_lvs.log'}")
    return out


def schematic(d: Design) -> Path:
    path = d.dir / f"{d.cell}.schematic.spice"
    path.write_text(d.schematic_text)
    return path


def lvs(d: Design, quiet: bool = False) -> LvsResult:
    lay = extract_lvs(d, quiet)
    sch = schematic(d)
    with Timer(f"netgen LVS of {d.cell} in {d.dir.name}", quiet) as t:
        res = compare(lay, d.cell, sch, d.params.subckt, d.dir / "lvs")
    res.seconds = t.seconds
    if not quiet:
        print(f"[dervish] LVS {res.summary()}")
        for ln in res.details[:10]:
            print(f"[dervish]   {ln}")
    return res


def run(block: str = "octal-sampler", quiet: bool = False) -> LvsResult:
    return lvs(ensure_layout(block, quiet=quiet), quiet)
