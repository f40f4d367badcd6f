"""Every committed report is *published* with its data: `<name>.data.json` beside `<name>.md` holds
{"render": "module:function", "data": ...}, and the Markdown is exactly that function applied to
that data as read back from JSON. So every figure in a report traces to a file, and a figure edited
by hand (in the text or in the data) no longer re-renders: `check` finds it.

Renderers are pure functions of the data: they read no file and no clock (run times and
timestamps are part of the data). `publish` and `check` render with file opening blocked, so a
renderer that reads a file fails loudly instead of letting something the data does not hold reach
the text.

    python -m dervish.views.trace            # check every published report (make trace); exit 1 if any differs
"""
from __future__ import annotations

import builtins
import contextlib
import dataclasses
import difflib
import importlib
import io
import json
import os
import sys
from pathlib import Path, PurePath
from typing import Callable

from .. import REPO

DATA_SUFFIX = ".data.json"


class ImpureRender(RuntimeError):
    """A renderer tried to read something other than its data."""


def data_path(md: Path) -> Path:
    """reports/x.md -> reports/x.data.json"""
    md = Path(md)
    return md.with_name(md.stem + DATA_SUFFIX)


def plain(v, where: str = "data"):
    """`v` as plain JSON values: numpy scalars to float/int/bool, arrays and tuples to lists, paths to
    text, dict keys to text (as JSON would). Anything else (a dataclass, an object) is an error naming
    where it sits: a report's data is built on purpose, never dumped."""
    if v is None or isinstance(v, (bool, str)):
        return v
    if isinstance(v, int):
        return int(v)
    if isinstance(v, float):
        return float(v)
    if isinstance(v, PurePath):
        return v.as_posix()
    if isinstance(v, dict):
        out = {}
        for k, x in v.items():
            if isinstance(k, bool) or not isinstance(k, (str, int, float)):
                raise TypeError(f"{where}: key {k!r} ({type(k).__name__}) is not text or a number")
            out[str(k) if not isinstance(k, str) else k] = plain(x, f"{where}[{k!r}]")
        return out
    if isinstance(v, (list, tuple)):
        return [plain(x, f"{where}[{i}]") for i, x in enumerate(v)]
    mod = type(v).__module__
    if mod == "numpy":
        import numpy as np
        if isinstance(v, np.ndarray):
            return plain(v.tolist(), where)
        if isinstance(v, np.bool_):
            return bool(v)
        if isinstance(v, np.integer):
            return int(v)
        if isinstance(v, np.floating):
            return float(v)
    if dataclasses.is_dataclass(v):
        raise TypeError(f"{where}: a {type(v).__name__} object; put its fields in the data explicitly")
    raise TypeError(f"{where}: {type(v).__name__} is not plain data")


def render_name(fn: Callable) -> str:
    """"module:function" of a module-level function (what check imports again)."""
    module = fn.__module__
    if module == "__main__":        # `python -m dervish.x.y`: the module's importable name
        spec = getattr(sys.modules["__main__"], "__spec__", None)
        module = spec.name if spec is not None else module
    name = f"{module}:{fn.__qualname__}"
    if "<" in fn.__qualname__ or "." in fn.__qualname__ or module == "__main__":
        raise ValueError(f"render must be a module-level function of an importable module, not {name}")
    return name


def load_render(name: str) -> Callable:
    mod, _, fn = name.partition(":")
    if not mod or not fn:
        raise ValueError(f"render {name!r} is not module:function")
    return getattr(importlib.import_module(mod), fn)


@contextlib.contextmanager
def _files_blocked():
    """No file opens by name while a renderer runs (open, io.open, os.open; pathlib and yaml go
    through these). Module imports are unaffected (they use io.open_code)."""
    saved = builtins.open, io.open, os.open

    def refuse(path, *a, **kw):
        raise ImpureRender(f"a renderer opened {path!r}: every figure must come from the data")

    builtins.open = io.open = os.open = refuse
    try:
        yield
    finally:
        builtins.open, io.open, os.open = saved


def render_pure(fn: Callable, data) -> str:
    """fn(data) with file opening blocked; the result must be text."""
    if isinstance(fn, str):
        fn = load_render(fn)
    with _files_blocked():
        text = fn(data)
    if not isinstance(text, str):
        raise TypeError(f"{render_name(fn)} returned {type(text).__name__}, not text")
    return text


def _dumps(blob: dict) -> str:
    return json.dumps(blob, indent=1, allow_nan=True) + "\n"


def roundtrip(data):
    """The data as a renderer sees it: plain, written to JSON and read back."""
    return json.loads(_dumps({"data": plain(data)}))["data"]


def publish(md_path: Path, render: Callable, data) -> str:
    """Write `<name>.data.json` = {"render": "module:function", "data": data} and `<name>.md` =
    render(data as read back from that JSON). Returns the Markdown."""
    md_path = Path(md_path)
    text_json = _dumps({"render": render_name(render), "data": plain(data)})
    back = json.loads(text_json)["data"]
    md = render_pure(render, back)
    md_path.parent.mkdir(parents=True, exist_ok=True)
    data_path(md_path).write_text(text_json)
    md_path.write_text(md)
    return md


def rerender(md: Path) -> str:
    """The report's text as its data file renders it."""
    blob = json.loads(data_path(md).read_text())
    return render_pure(blob["render"], blob["data"])


def check(md: Path, context: int = 0, limit: int = 40) -> list[str]:
    """Differences between a published report and what its data renders (empty: traceable).
    A missing data file, an unreadable one or a renderer that fails is a difference too."""
    md = Path(md)
    dp = data_path(md)
    name = _show(md)
    if not md.exists():
        return [f"{name}: no such report"]
    if not dp.exists():
        return [f"{name}: no data file {dp.name} (not published with its data)"]
    try:
        blob = json.loads(dp.read_text())
        want = render_pure(blob["render"], blob["data"])
    except Exception as e:  # noqa: BLE001 - the failure is the finding, reported as a difference
        return [f"{name}: its data does not render: {type(e).__name__}: {e}"]
    have = md.read_text()
    if have == want:
        return []
    out = [f"{name}: the text differs from what {dp.name} renders ({blob['render']})"]
    for ln in difflib.unified_diff(want.splitlines(), have.splitlines(), "rendered from data", "report", n=context,
                                   lineterm=""):
        if ln.startswith(("---", "+++")):
            continue
        out.append("  " + ln)
    if len(out) > limit:
        out = out[:limit] + [f"  ... {len(out) - limit} more lines"]
    return out


def _show(p: Path) -> str:
    try:
        return Path(p).resolve().relative_to(Path(REPO).resolve()).as_posix()
    except ValueError:
        return str(p)


def published(root: Path = REPO) -> list[Path]:
    """Every committed report: reports/*.md and blocks/*/datasheet.md."""
    root = Path(root)
    return sorted((root / "reports").glob("*.md")) + sorted((root / "blocks").glob("*/datasheet.md"))


def check_all(root: Path = REPO) -> dict[Path, list[str]]:
    return {md: check(md) for md in published(root)}


def main(argv=None) -> int:
    res = check_all()
    bad = 0
    for md, diffs in res.items():
        if diffs:
            bad += 1
            print(f"NOT TRACEABLE {diffs[0]}")
            for d in diffs[1:]:
                print(d)
        else:
            print(f"traceable     {_show(md)}")
    print(f"{len(res) - bad} of {len(res)} published reports re-render exactly from their data")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
