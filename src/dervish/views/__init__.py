"""Hand-over views of a block: LEF (Magic), a behavioural Verilog-A model (OpenVAF), a datasheet.

    python -m dervish.views lef --block octal-sampler
    python -m dervish.views va --block octal-sampler
    python -m dervish.views datasheet --block octal-sampler

Generated intermediates (OSDI library, bench runs, Magic logs) go to build/views/<block>/; the
committed views are blocks/<block>/<cell>.lef, blocks/<block>/<cell>.va, blocks/<block>/datasheet.md
and blocks/<block>/datasheet/*.png."""
from __future__ import annotations

from pathlib import Path

from .. import BUILD, REPO

VIEWS_BUILD = BUILD / "views"
TEMPLATES = REPO / "templates" / "views"


def build_dir(block: str) -> Path:
    d = VIEWS_BUILD / block
    d.mkdir(parents=True, exist_ok=True)
    return d


def env():
    import jinja2
    return jinja2.Environment(loader=jinja2.FileSystemLoader([str(TEMPLATES), str(TEMPLATES.parent)]), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)
