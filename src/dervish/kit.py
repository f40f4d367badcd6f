"""The process kit: the one place that reads $PDK_ROOT and $PDK (the benches' models, Magic's rc file,
the KLayout deck and netgen's setup are all read from $PDK_ROOT/$PDK).

Every entry point calls require() first: without the kit nothing can run, so nothing may print a
result; it stops with one line on stderr and exit status 2."""
from __future__ import annotations

import os
import sys
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
DIR = PDK_ROOT / PDK


def missing() -> str | None:
    """Why the kit cannot be used (one line), or None when $PDK_ROOT/$PDK is a directory."""
    if DIR.is_dir():
        return None
    return f"no process kit {PDK!r} under {PDK_ROOT} (set PDK and PDK_ROOT; {DIR} does not exist)"


def require() -> None:
    """Stop with `dervish: error: no process kit ...` on stderr and exit 2 when the kit is missing."""
    why = missing()
    if why:
        print(f"dervish: error: {why}", file=sys.stderr)
        raise SystemExit(2)
