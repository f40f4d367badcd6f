"""Netlist generators: hdl21 (own venv, .venv-hdl21) with a Jinja2 fallback.

`netlist(params, backend)` returns the block subcircuit as SPICE text. backend "auto" uses
hdl21 when .venv-hdl21 exists and falls back to the Jinja2 templates otherwise."""
from __future__ import annotations

from .. import REPO
from .params import ParamError, RingParams, TrimParams

HDL21_PYTHON = REPO / ".venv-hdl21" / "bin" / "python"
BACKENDS = ("auto", "hdl21", "jinja")


def hdl21_available() -> bool:
    return HDL21_PYTHON.exists()


def netlist(p: RingParams, backend: str = "auto") -> str:
    if backend not in BACKENDS:
        raise ParamError(f"unknown backend {backend!r} (choose {', '.join(BACKENDS)})")
    if backend == "auto":
        backend = "hdl21" if hdl21_available() else "jinja"
    if backend == "hdl21":
        from .hdl21_backend import netlist as hdl21_netlist
        return hdl21_netlist(p)
    from .jinja_backend import netlist as jinja_netlist
    return jinja_netlist(p)


__all__ = ["ParamError", "RingParams", "TrimParams", "netlist", "hdl21_available", "BACKENDS"]
