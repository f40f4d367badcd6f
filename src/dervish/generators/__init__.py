"""Netlist generators: hdl21 (own venv, .venv-hdl21) with a Jinja2 fallback.

`netlist(params, backend)` returns the block subcircuit as SPICE text. backend "auto" is hdl21,
which needs .venv-hdl21 (`make hdl21`): without it "auto" is an error, never a silent fall-back;
the Jinja2 templates are used when asked for by name (backend "jinja")."""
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
        if not hdl21_available():
            raise ParamError("the hdl21 backend is not installed (.venv-hdl21; run `make hdl21`); "
                             "ask for the Jinja2 backend by name (--backend jinja) to use it instead")
        backend = "hdl21"
    if backend == "hdl21":
        from .hdl21_backend import netlist as hdl21_netlist
        return hdl21_netlist(p)
    from .jinja_backend import netlist as jinja_netlist
    return jinja_netlist(p)


__all__ = ["ParamError", "RingParams", "TrimParams", "netlist", "hdl21_available", "BACKENDS"]


def interp_netlist(p, backend: str = "auto") -> str:
    """The phase interpolator's netlist (generators/interp.py) from either backend; "auto" is hdl21, as for the rings."""
    if backend not in BACKENDS:
        raise ParamError(f"unknown backend {backend!r} (choose {', '.join(BACKENDS)})")
    if backend == "auto":
        if not hdl21_available():
            raise ParamError("the hdl21 backend is not installed (.venv-hdl21; run `make hdl21`); "
                             "ask for the Jinja2 backend by name (--backend jinja) to use it instead")
        backend = "hdl21"
    if backend == "hdl21":
        import json
        import subprocess
        proc = subprocess.run([str(HDL21_PYTHON), str(REPO / "src" / "dervish" / "generators" / "interp_hdl21_gen.py")],
                              input=json.dumps(p.to_dict()), capture_output=True, text=True, timeout=600)
        if proc.returncode != 0:
            raise RuntimeError(f"hdl21 interpolator generator failed:\n{proc.stderr[-3000:]}")
        return proc.stdout
    from .jinja_backend import interp_netlist as jinja_interp
    return jinja_interp(p)
