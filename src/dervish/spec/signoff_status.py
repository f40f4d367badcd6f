"""What a block's sign-off report says of it, in words for the datasheets and the README (issue 38).

The one source is the report `make signoff BLOCK=<block>` publishes (reports/<block>-signoff.md and its
data file reports/<block>-signoff.data.json): its physical gates (DRC, guard rings, LVS) and its rows'
verdicts. A block is called signed off only where that report's overall verdict is PASS; otherwise the
words name what failed. A missing or unreadable report is "no sign-off report", never a pass."""
from __future__ import annotations

import json
from pathlib import Path

from .. import REPO


def status(block: str, root: Path = REPO) -> dict:
    """{report, found, physical_ok, gates_failed, rows_failed: [(row, verdict)], signed_off} from the
    sign-off report's data file."""
    rel = f"reports/{block}-signoff.md"
    path = Path(root) / "reports" / f"{block}-signoff.data.json"
    try:
        d = json.loads(path.read_text())["data"]
        gates, rows = d["gates"], d["rows"]
    except (OSError, ValueError, KeyError, TypeError):
        return {"report": rel, "found": False, "physical_ok": False, "gates_failed": [], "rows_failed": [],
                "signed_off": False}
    from .signoff import report_lines
    ok = report_lines(d)[1]
    failed = [g["check"] for g in gates if not g["pass"]]
    rows_failed = [(r["row"], r["verdict"]) for r in rows if not r["ok"]]
    return {"report": rel, "found": True, "physical_ok": not failed, "gates_failed": failed,
            "rows_failed": rows_failed, "signed_off": bool(ok and not failed and not rows_failed)}


def words(block: str, root: Path = REPO) -> str:
    """One sentence: what the sign-off report shows (laid out, DRC/LVS) and whether the block is signed off."""
    s = status(block, root)
    if not s["found"]:
        return f"not signed off: no sign-off report ({s['report']} and its data file missing or unreadable)"
    phys = ("DRC clean (Magic and KLayout), guard rings OK, LVS unique match" if s["physical_ok"] else
            "physical verification FAILS (" + ", ".join(s["gates_failed"]) + ")")
    if s["signed_off"]:
        return f"{phys}; signed off ({s['report']}: Overall PASS)"
    rows = "; ".join(f"{r}: {v}" for r, v in s["rows_failed"])
    return f"{phys}; not signed off ({s['report']}: Overall FAIL" + (f"; rows not met: {rows}" if rows else "") + ")"
