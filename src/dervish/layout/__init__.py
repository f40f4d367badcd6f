"""Layout generator: Python computes the geometry from a block's RingParams and writes readable
Magic Tcl (pieces from templates/magic/); Magic paints it into build/layout/<block>/.

    from dervish.layout import build
    out = build("octal-sampler")        # {'tcl', 'mag', 'gds', 'log', 'dir', 'cell'}
"""
from __future__ import annotations

from pathlib import Path

from .. import BUILD
from ..blocks import load
from ..generators.params import RingParams
from .floorplan import Floorplan
from .magic import Timer, build_script, run_magic


def layout_dir(block: str) -> Path:
    return BUILD / "layout" / block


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
    if not gds.exists() or not mag.exists():
        raise RuntimeError(f"magic wrote no layout; see {out / 'build.log'}")
    return {"tcl": tcl, "mag": mag, "gds": gds, "log": out / "build.log", "dir": out, "cell": cell, "floorplan": fp}


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m dervish.layout", description="generate a block's layout")
    ap.add_argument("block", nargs="?", default="octal-sampler")
    a = ap.parse_args(argv)
    r = build(a.block)
    print(f"[dervish] layout: {r['gds']}")
    return 0
