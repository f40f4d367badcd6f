"""hdl21 backend: runs the hdl21 generator (hdl21_gen.py) inside .venv-hdl21 and returns its netlist."""
from __future__ import annotations

import json
import subprocess

from .. import REPO
from .params import ParamError, RingParams


def netlist(p: RingParams) -> str:
    from . import HDL21_PYTHON
    if not HDL21_PYTHON.exists():
        raise ParamError("the hdl21 backend needs .venv-hdl21 (run `make hdl21`)")
    proc = subprocess.run([str(HDL21_PYTHON), str(REPO / "src" / "dervish" / "generators" / "hdl21_gen.py")],
                          input=json.dumps(p.to_dict()), capture_output=True, text=True, timeout=600)
    if proc.returncode != 0:
        raise RuntimeError(f"hdl21 generator failed:\n{proc.stderr[-3000:]}")
    return proc.stdout
