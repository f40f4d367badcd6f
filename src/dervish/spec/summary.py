"""Full-form spec summaries: small JSON files committed beside their Markdown reports
(reports/<block>-spec.json for the schematic, reports/<block>-spec-post-<netlist>.json for an
extracted netlist), each keyed on the design it was measured on.

The design key is a hash of the block's committed netlist, its block.yaml and the layout
generator's sources (src/dervish/layout, templates/magic): a summary whose key differs from the
checkout's was measured on another design and counts as "not measured on this design".
Which forms a block is judged on is spec.yaml's `judged_on` list (netlist: schematic | rc, form)."""
from __future__ import annotations

import datetime
import hashlib
import json
import math
from pathlib import Path

import yaml

from .. import REPO

# what the layout generator is made of (relative to the repository root)
# the layout generator's sources a block's layout is made from (its design key covers them): a ring block's
# floorplan and its pieces, the interpolator's slot rows and router with the shared pieces
_SHARED = ("__init__.py", "geom.py", "magic.py", "rules.py", "rows.py")
LAYOUT_SOURCES = {
    "ring": tuple(f"src/dervish/layout/{f}" for f in sorted(_SHARED + ("__main__.py", "bank.py", "floorplan.py", "unit.py")))
    + ("templates/magic",),
    "interpolator": tuple(f"src/dervish/layout/{f}" for f in sorted(_SHARED + ("interp.py", "router.py", "slots.py")))
    + ("templates/magic",),
}
# what an extracted netlist is made by (its scope and cleanup): a summary of an extracted netlist is keyed on
# these too, so a post-layout figure measured on another extraction (issue 36: the phase nodes' resistance
# only) counts as "not measured on this design"
EXTRACTION_SOURCES = ("src/dervish/signoff/extract.py", "templates/magic/extract_pex.tcl.j2")
EXTRACTED = ("rc", "c")
NOT_MEASURED = "not measured on this design"
NETLIST_TEXT = {"schematic": "the schematic", "rc": "the RC-extracted netlist", "c": "the C-extracted netlist"}


def form_text(form: dict) -> str:
    """"full form on the RC-extracted netlist" for {netlist: rc, form: full}."""
    return f"{form['form']} form on {NETLIST_TEXT.get(form['netlist'], form['netlist'])}"


def _files(root: Path, rel: str) -> list[Path]:
    p = root / rel
    if p.is_dir():
        return sorted(q for q in p.rglob("*") if q.is_file() and "__pycache__" not in q.parts)
    return [p] if p.is_file() else []


def design_key(block: str, root: Path = REPO) -> str:
    """sha256[:16] over the block's netlist, block.yaml and the layout generator's sources (paths and
    contents, in a fixed order); a missing file enters as its path alone."""
    root = Path(root)
    h = hashlib.sha256()
    for rel in [f"blocks/{block}/{block}.spice", f"blocks/{block}/block.yaml"]:
        f = root / rel
        h.update(rel.encode() + b"\0")
        h.update(f.read_bytes() if f.is_file() else b"<missing>")
        h.update(b"\0")
    from ..blocks import kind
    for src in LAYOUT_SOURCES[kind(block) if (root / "blocks" / block / "block.yaml").exists() else "ring"]:
        for f in _files(root, src):
            h.update(f.relative_to(root).as_posix().encode() + b"\0" + f.read_bytes() + b"\0")
    return h.hexdigest()[:16]


def extraction_key(root: Path = REPO) -> str:
    """sha256[:16] over the extraction's sources (EXTRACTION_SOURCES, paths and contents)."""
    h = hashlib.sha256()
    for rel in EXTRACTION_SOURCES:
        f = Path(root) / rel
        h.update(rel.encode() + b"\0" + (f.read_bytes() if f.is_file() else b"<missing>") + b"\0")
    return h.hexdigest()[:16]


def netlist_kind(netlist: Path | None) -> str:
    """schematic (the generated block), rc / c (an extraction of its layout: build/pex copies are named
    <cell>.pex.rc.<hash>.spice / <cell>.pex.c.<hash>.spice), or other."""
    if netlist is None:
        return "schematic"
    name = Path(netlist).name
    if ".pex.rc." in name or name.endswith(".pex.rc.spice"):
        return "rc"
    if ".pex.c." in name or name.endswith(".pex.c.spice"):
        return "c"
    return "other"


def judged_on(block: str, root: Path = REPO) -> list[dict]:
    """spec.yaml's `judged_on`: [{netlist, form}], the forms every row must pass in."""
    data = yaml.safe_load((Path(root) / "blocks" / block / "spec.yaml").read_text())
    forms = data.get("judged_on")
    if not forms:
        raise ValueError(f"blocks/{block}/spec.yaml names no `judged_on` forms")
    return [{"netlist": f["netlist"], "form": f["form"]} for f in forms]


def summary_path(block: str, netlist: str, root: Path = REPO) -> Path:
    """Where the summary of a full form on `netlist` (schematic, rc, ...) lives."""
    suffix = "" if netlist == "schematic" else f"-post-{netlist}"
    return Path(root) / "reports" / f"{block}-spec{suffix}.json"


def _plain(v):
    if isinstance(v, (tuple, list)):
        return [_plain(x) for x in v]
    if isinstance(v, bool) or v is None or isinstance(v, (int, str)):
        return v
    return float(v)


def write(path: Path, block: str, form: str, netlist: Path | None, rows: list[dict], config: Path | None = None,
          root: Path = REPO, command: str = "") -> Path:
    """The JSON summary of one checker run (rows from check.table)."""
    d = {"block": block, "form": form, "netlist": netlist_kind(netlist) if config is None else "candidate",
         "netlist_file": Path(netlist).name if netlist else None, "config": Path(config).name if config else None,
         "design_key": design_key(block, root), "command": command,
         "extraction_key": extraction_key(root) if netlist_kind(netlist) in EXTRACTED and config is None else None,
         "written": datetime.datetime.now().strftime("%Y-%m-%d %H:%M"),
         "rows": {r["id"]: {"value": _plain(r["value"]), "measured": r["measured"], "limit": r["limit"],
                            "pass": bool(r["pass"]), "estimate": bool(r.get("estimate")),
                            "condition": r["condition"]} for r in rows}}
    path = Path(path)
    path.write_text(json.dumps(d, indent=1, allow_nan=True) + "\n")
    return path


def read(path: Path) -> dict | None:
    path = Path(path)
    return json.loads(path.read_text()) if path.exists() else None


def row_status(block: str, row, form: dict, root: Path = REPO, key: str | None = None) -> dict:
    """One spec row in one judged form: {status: pass | fail | not measured, measured, why}. A pass needs
    both verdicts: the stored one (the row's "pass" as the full form wrote it: false, missing or not a
    boolean is a fail) and the stored value judged now against the row's current limit."""
    path = summary_path(block, form["netlist"], root)
    where = f"{form['form']} form, {form['netlist']}"
    s = read(path)
    key = key or design_key(block, root)
    rel = path.relative_to(root).as_posix() if path.is_relative_to(root) else str(path)
    if s is None:
        return {"status": "not measured", "measured": "-", "why": f"{NOT_MEASURED} (no {rel})", "where": where}
    if s.get("design_key") != key:
        return {"status": "not measured", "measured": s.get("rows", {}).get(row.id, {}).get("measured", "-"),
                "why": f"{NOT_MEASURED} ({rel} is of design {s.get('design_key')}, the checkout's is {key})",
                "where": where}
    if s.get("form") != form["form"] or s.get("netlist") != form["netlist"]:
        return {"status": "not measured", "measured": "-",
                "why": f"{NOT_MEASURED} ({rel} holds the {s.get('form')} form on {s.get('netlist')})",
                "where": where}
    if form["netlist"] in EXTRACTED and s.get("extraction_key") != extraction_key(root):
        return {"status": "not measured", "measured": s.get("rows", {}).get(row.id, {}).get("measured", "-"),
                "why": f"{NOT_MEASURED} ({rel} was measured on another extraction: extraction key "
                       f"{s.get('extraction_key')}, the checkout's {extraction_key(root)})", "where": where}
    r = s.get("rows", {}).get(row.id)
    if r is None:
        return {"status": "not measured", "measured": "-", "why": f"{NOT_MEASURED} (no row {row.id} in {rel})",
                "where": where}
    if r.get("estimate"):
        return {"status": "fail", "measured": r["measured"] + " (estimate)",
                "why": f"{where}: an estimate, not a measurement", "where": where}
    value = r["value"]
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return {"status": "fail", "measured": r["measured"], "why": f"{where}: {r['condition']}", "where": where}
    ok, _ = row.judge(tuple(value) if isinstance(value, list) else value)
    stored = r.get("pass")
    if ok and stored is not True:
        return {"status": "fail", "measured": r["measured"],
                "why": f"{where}: {r['measured']}, stored verdict "
                       + ("FAIL" if stored is False else f"{'missing' if stored is None else repr(stored)} (not a pass)")
                       + f" in {rel}", "where": where}
    return {"status": "pass" if ok else "fail", "measured": r["measured"],
            "why": f"{where}: {r['measured']} against {row.limit_text()}", "where": where}


def full_form_verdict(block: str, row, short_pass: bool | None = None, root: Path = REPO,
                      key: str | None = None, hand: str = "short form") -> tuple[str, bool]:
    """The verdict a report prints for a row: PASS only where every judged full form passes on the
    current design (and the run in hand, if any, does not fail); a pass of the run in hand alone is
    printed as `hand` ("short form"); a full form that fails or was not measured is named. Returns
    (text, passed)."""
    st = [row_status(block, row, f, root, key) for f in judged_on(block, root)]
    fails = [s for s in st if s["status"] == "fail"]
    missing = [s for s in st if s["status"] == "not measured"]
    if fails:
        return "FAIL (" + "; ".join(f"{s['where']}: {s['measured']}" for s in fails) + ")", False
    if short_pass is False:
        return "FAIL (this run)", False
    if missing:
        what = "; ".join(s["where"] for s in missing)
        if short_pass:
            return f"{hand} (full form {NOT_MEASURED}: {what})", False
        return f"{NOT_MEASURED} ({what})", False
    return "PASS", True
