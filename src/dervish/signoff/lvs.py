"""LVS: Magic extracts the layout (`extract all`, `ext2spice lvs`), netgen compares it with the
schematic netlist the Jinja2 backend writes from the same block.yaml
(dervish.generators.jinja_backend.netlist), with the kit's netgen setup. Nothing is waived: the
dummies are poly on field (no devices), so both sides hold the same devices. The verdict also needs the
two top cells' .subckt ports in the same order (netgen.compare_ports: netgen pairs pins by name only, and
every positional instance of the block binds to that order); the layout's port order is the `port make`
index each pin gets from the block's `ports` (layout.floorplan / layout.interp draw_pins, build.tcl.j2),
which is also the order the Jinja2 templates write on the schematic's .subckt line.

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


def compare_with(d: Design, lay: Path, sch: Path, workdir: Path | None = None, quiet: bool = True) -> LvsResult:
    """The LVS comparison alone: the layout's extracted netlist `lay` (top cell d.cell) against the schematic
    netlist `sch` (top cell: the block's subckt), netgen with the kit's setup plus the port order, in workdir
    (default d.dir/lvs)."""
    with Timer(f"netgen LVS of {d.cell} in {d.dir.name}", quiet) as t:
        res = compare(lay, d.cell, sch, d.params.subckt, Path(workdir) if workdir else d.dir / "lvs")
    res.seconds = t.seconds
    return res


def lvs(d: Design, quiet: bool = False) -> LvsResult:
    lay = extract_lvs(d, quiet)
    sch = schematic(d)
    res = compare_with(d, lay, sch, quiet=quiet)
    if not quiet:
        print(f"[dervish] LVS {res.summary()}")
        for ln in res.details[:10]:
            print(f"[dervish]   {ln}")
    return res


def run(block: str = "octal-sampler", quiet: bool = False) -> LvsResult:
    return lvs(ensure_layout(block, quiet=quiet), quiet)
