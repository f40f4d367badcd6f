"""Layout generator: Python computes the geometry from a block's RingParams and writes readable
Magic Tcl (pieces from templates/magic/); Magic paints it into build/layout/<block>/.

    from dervish.layout import build
    out = build("octal-sampler")        # {'tcl', 'mag', 'gds', 'log', 'dir', 'cell'}
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import BUILD
from ..blocks import load
from ..kit import PDK, require
from ..generators.params import RingParams
from .floorplan import Floorplan
from .magic import Timer, build_script, run_magic


def layout_dir(block: str) -> Path:
    return BUILD / "layout" / block


class NothingToJudge(RuntimeError):
    """A layout that holds no transistor (or no cell): no check may pass it, and no build may leave it."""


# GDSII record types: STRNAME opens a cell, BOUNDARY, PATH, SREF, AREF and BOX are its elements, ENDLIB ends the file
_STRNAME, _ENDLIB, _ELEMENTS = 0x06, 0x04, {0x08, 0x09, 0x0A, 0x0B, 0x2D}


def gds_elements(gds: Path, cell: str) -> int | None:
    """The number of elements (boundaries, paths, boxes, cell references) of `cell` in a GDS file; None
    when the file holds no such cell (or is not a GDS stream that reaches it)."""
    data, i, name, count = Path(gds).read_bytes(), 0, None, {}
    while i + 4 <= len(data):
        size, rtype = int.from_bytes(data[i:i + 2], "big"), data[i + 2]
        if size < 4 or rtype == _ENDLIB:
            break
        if rtype == _STRNAME:
            name = data[i + 4:i + size].rstrip(b"\0").decode("ascii", errors="replace")
            count.setdefault(name, 0)
        elif rtype in _ELEMENTS and name is not None:
            count[name] += 1
        i += size
    return count.get(cell)


def nothing_in(cell: str, mag: Path, gds: Path) -> str | None:
    """Why a layout (a cell's .mag and GDS, as Magic writes them) holds nothing to judge, or None when it
    holds something: the .mag is of this kit's technology and paints a transistor (a `<< ...mos... >>`
    layer), and the GDS holds the cell with elements in it and is not older than the .mag (Magic saves the
    .mag, then writes the GDS: an older GDS is another build's)."""
    def unreadable(f: Path) -> str | None:
        if f.is_file() and f.stat().st_size > 0:
            return None
        return f"{f} {'is empty (0 bytes)' if f.is_file() else 'is not a file' if f.exists() else 'does not exist'}"

    mag, gds = Path(mag), Path(gds)
    if unreadable(mag):
        return unreadable(mag)
    text = mag.read_text(errors="replace")
    tech = re.search(r"^tech (\S+)", text, flags=re.M)
    if tech is None or tech.group(1) != PDK:
        return f"{mag} is of technology {tech.group(1) if tech else '(none)'}, not {PDK}"
    if not re.search(r"^<< \w*mos\w* >>\nrect ", text, flags=re.M):
        return f"{mag} paints no transistor"
    if unreadable(gds):
        return unreadable(gds)
    n = gds_elements(gds, cell)
    if not n:
        return f"{gds} holds {'no cell ' + cell if n is None else 'nothing in cell ' + cell}"
    if gds.stat().st_mtime < mag.stat().st_mtime:
        return f"{gds} is older than {mag.name} (another build's)"
    return None


def build(block: str = "octal-sampler", params: RingParams | None = None, out_dir: Path | None = None,
          quiet: bool = False) -> dict:
    p = params or load(block).params
    out = Path(out_dir or layout_dir(block))
    out.mkdir(parents=True, exist_ok=True)
    cell = p.subckt
    with Timer(f"layout {block}: geometry", quiet):
        fp = Floorplan(p)
        cv = fp.draw()
    summary = (f"{p.stages} stages, paths {dict(sorted(p.path_fingers.items()))} fingers, trim segments "
               f"{p.trim.segment_fingers} on a{p.trim.path}; nfet {p.wn}/{p.l} um, pfet {p.wp}/{p.l} um per finger" +
               (f"; output buffers of {p.output_buffer.inv1} fingers (nfet/pfet {'/'.join(map(str, p.output_buffer.widths(p)))} "
                f"um, l {p.output_buffer.length(p)} um)" if p.output_buffer else ""))
    tcl = out / f"{cell}.build.tcl"
    mag, gds = out / f"{cell}.mag", out / f"{cell}.gds"
    for old in (mag, gds):          # `load` would otherwise open the previous layout and paint over it
        old.unlink(missing_ok=True)
    tcl.write_text(build_script(cv, block, cell, mag, gds, p.ports, summary))
    with Timer(f"layout {block}: magic paints {sum(len(s.rects) + len(s.calls) for s in cv.sections)} pieces", quiet):
        run_magic(tcl, out, out / "build.log")
    why = nothing_in(cell, mag, gds)
    if why:
        raise NothingToJudge(f"layout {block}: Magic left nothing to judge ({why}); see {out / 'build.log'}")
    return {"tcl": tcl, "mag": mag, "gds": gds, "log": out / "build.log", "dir": out, "cell": cell, "floorplan": fp}


def main(argv=None) -> int:
    require()          # no process kit: one line on stderr, exit 2
    import argparse
    ap = argparse.ArgumentParser(prog="python -m dervish.layout", description="generate a block's layout")
    ap.add_argument("block", nargs="?", default="octal-sampler")
    a = ap.parse_args(argv)
    r = build(a.block)
    print(f"[dervish] layout: {r['gds']}")
    return 0
