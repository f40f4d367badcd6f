"""Shared plumbing of the layout sign-off steps: where a design's files live, building what is
missing, Magic runs, timing, and edited copies (planted faults) of a layout."""
from __future__ import annotations

import shutil
from dataclasses import dataclass
from pathlib import Path

from ..generators.params import RingParams

from .. import BUILD, REPO
from ..blocks import BLOCKS_DIR, kind, load
from ..layout import NothingToJudge, build, layout_dir, nothing_in
from ..layout.magic import MAGICRC, TEMPLATES, Timer, render, run_magic

__all__ = ["Design", "design", "ensure_layout", "edited_copy", "Timer", "magic_script", "NothingToJudge"]

# files whose change makes a generated layout stale
_GEN_SOURCES = [REPO / "src" / "dervish" / "layout", TEMPLATES]


@dataclass(frozen=True)
class Design:
    """A Magic cell and its GDS in one directory (the generated block, or an edited copy)."""
    cell: str
    dir: Path
    block: str
    p: RingParams | None = None        # parameters when not the block's own (generator tests)

    @property
    def mag(self) -> Path:
        return self.dir / f"{self.cell}.mag"

    @property
    def gds(self) -> Path:
        return self.dir / f"{self.cell}.gds"

    @property
    def params(self) -> RingParams:
        return self.p or block_params(self.block)

    @property
    def schematic_text(self) -> str:
        """The schematic netlist LVS compares with (the Jinja2 backend, from block.yaml)."""
        from ..generators.jinja_backend import interp_netlist, netlist
        p = self.params
        return netlist(p) if isinstance(p, RingParams) else interp_netlist(p)


def block_params(block: str):
    """A block's parameters: RingParams for a ring, InterpParams for the interpolator."""
    if kind(block) == "interpolator":
        from ..benches.interp import load as load_interp
        return load_interp(block).params
    return load(block).params


def design(block: str = "octal-sampler") -> Design:
    return Design(cell=block_params(block).subckt, dir=layout_dir(block), block=block)


def _newest(paths) -> float:
    t = 0.0
    for p in paths:
        p = Path(p)
        if p.is_dir():
            t = max([t] + [q.stat().st_mtime for q in p.rglob("*") if q.is_file() and q.suffix in (".py", ".tcl", ".j2")])
        elif p.exists():
            t = max(t, p.stat().st_mtime)
    return t


def build_block(block: str, quiet: bool = False) -> dict:
    """Generate a block's layout: a ring's floorplan (layout.build) or the interpolator's (layout.interp.build)."""
    if kind(block) == "interpolator":
        from ..layout.interp import build as build_interp
        return build_interp(block, quiet=quiet)
    return build(block, quiet=quiet)


def ensure_layout(block: str = "octal-sampler", force: bool = False, quiet: bool = False) -> Design:
    """The block's generated layout; (re)built when its .mag or GDS is missing or older than block.yaml or the
    generator (the build fails rather than leave a layout with nothing to judge). A layout in build/ that is
    newer yet holds nothing to judge (layout.nothing_in: no transistor, another kit's technology, an empty
    GDS, a GDS older than its .mag) is never used: NothingToJudge, naming the command that rebuilds it."""
    d = design(block)
    src_t = _newest(_GEN_SOURCES + [BLOCKS_DIR / block / "block.yaml"])
    if force or not d.mag.exists() or not d.gds.exists() or min(d.mag.stat().st_mtime, d.gds.stat().st_mtime) < src_t:
        build_block(block, quiet=quiet)
    why = nothing_in(d.cell, d.mag, d.gds)
    if why:
        raise NothingToJudge(f"the layout in {d.dir} holds nothing to judge ({why}); "
                             f"`make layout BLOCK={block}` rebuilds it")
    return d


def magic_script(d: Design, name: str, template: str, quiet: bool = False, **kw) -> Path:
    """Render templates/magic/<template> for design d, run Magic in d.dir; returns the log path."""
    tcl = d.dir / f"{name}.tcl"
    tcl.write_text(render(template, cell=d.cell, **kw))
    log = d.dir / f"{name}.log"
    run_magic(tcl, d.dir, log)
    return log


def edited_copy(d: Design, dest: Path, tcl_edit: str, why: str) -> Design:
    """Copy d's .mag into dest (a directory under build/), apply Magic Tcl `tcl_edit` to the copy,
    save it and write its GDS. The source layout is never touched."""
    dest = Path(dest)
    if not dest.resolve().is_relative_to(BUILD.resolve()):
        raise ValueError(f"edited copies go under {BUILD}, not {dest}")
    if dest.resolve() == d.dir.resolve():
        raise ValueError("an edited copy needs its own directory")
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    shutil.copy(d.mag, dest / d.mag.name)
    e = Design(cell=d.cell, dir=dest, block=d.block, p=d.p)
    magic_script(e, "edit", "edit.tcl.j2", edit=tcl_edit, why=why)
    if not e.gds.exists():
        raise RuntimeError(f"the edit wrote no GDS; see {dest / 'edit.log'}")
    return e


def magicrc() -> Path:
    return MAGICRC
