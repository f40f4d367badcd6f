"""Write the Magic Tcl for a block (templates/magic/) and run Magic on it."""
from __future__ import annotations

import subprocess
import time
from pathlib import Path

import jinja2

from .. import BUILD, REPO
from ..kit import PDK, PDK_ROOT
from .geom import Canvas

TEMPLATES = REPO / "templates" / "magic"
MAGICRC = PDK_ROOT / PDK / "libs.tech" / "magic" / f"{PDK}.magicrc"
CUT_LAYERS = {"ndc", "pdc", "psc", "nsc", "pc", "mcon", "via", "via2", "via3"}


def env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=False)


def render(template: str, **kw) -> str:
    return env().get_template(template).render(pieces=TEMPLATES / "pieces.tcl", **kw)


def build_script(cv: Canvas, block: str, cell: str, mag: Path, gds: Path, ports: list[str], summary: str) -> str:
    sections = []
    for s in cv.sections:
        plain = [r for r in s.rects if r.layer not in CUT_LAYERS]
        cuts = [f"rect {r.layer} {r.x1} {r.y1} {r.x2} {r.y2}" for r in s.rects if r.layer in CUT_LAYERS] + s.calls
        if plain or cuts:
            sections.append({"title": s.title, "plain": plain, "cuts": cuts})
    labels = sorted(cv.labels, key=lambda l: (l.port is None, l.port or 0, l.text))
    return render("build.tcl.j2", generator="src/dervish/layout", block=block, cell=cell, sections=sections,
                  labels=labels, mag=mag.stem, gds=gds.name, ports=ports, summary=summary)


def run_magic(script: Path, cwd: Path, log: Path, timeout: float = 1800) -> subprocess.CompletedProcess:
    """magic -dnull -noconsole with the kit's magicrc; output to log. Raises on a non-zero exit, and without
    the magicrc (Magic would start in its `minimum` technology, load nothing and paint nothing)."""
    if not MAGICRC.is_file():
        raise RuntimeError(f"no Magic rc file {MAGICRC} (process kit {PDK!r} under {PDK_ROOT})")
    cwd.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as fh:
        r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)], cwd=cwd,
                           stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=timeout)
    if r.returncode != 0:
        raise RuntimeError(f"magic failed ({r.returncode}) on {script}; see {log}")
    return r


class Timer:
    """Prints a step's start and its run time."""

    def __init__(self, step: str, quiet: bool = False):
        self.step, self.quiet = step, quiet

    def __enter__(self):
        self.t0 = time.monotonic()
        if not self.quiet:
            print(f"[dervish] {self.step} ...", flush=True)
        return self

    def __exit__(self, *exc):
        self.seconds = time.monotonic() - self.t0
        if not self.quiet:
            print(f"[dervish] {self.step}: {self.seconds:.1f} s{' (failed)' if exc[0] else ''}", flush=True)
        return False
