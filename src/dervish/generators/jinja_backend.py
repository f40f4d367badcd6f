"""Plain-ngspice netlist from readable Jinja2 templates (templates/netlist/)."""
from __future__ import annotations

import jinja2

from .. import REPO
from .params import RingParams

TEMPLATES = REPO / "templates"


def fmt(x: float) -> str:
    """Microns, trimmed: the kit sets `.option scale=1u`, so sizes are plain numbers."""
    return f"{x:.4f}".rstrip("0").rstrip(".")


def env() -> jinja2.Environment:
    e = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                           keep_trailing_newline=True)
    e.globals["fmt"] = fmt
    return e


def netlist(p: RingParams, separate_fingers: bool = False) -> str:
    """The block netlist; `separate_fingers`: the Monte Carlo view, a finger per instance (templates/netlist/stage.j2)."""
    return env().get_template("netlist/ring.spice.j2").render(p=p, separate=separate_fingers)


def interp_netlist(p) -> str:
    """The phase interpolator's netlist (generators/interp.py's gate list, drawn by templates/netlist/interp.spice.j2)."""
    return env().get_template("netlist/interp.spice.j2").render(p_=p)
