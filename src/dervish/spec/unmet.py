"""`dervish unmet` / `make unmet`: one table of everything not met yet.

- every spec row of every block with a spec.yaml, in every form spec.yaml's `judged_on` names, read
  from the full forms' JSON summaries (reports/<block>-spec*.json, dervish.spec.summary) and judged
  now against the current limits; a summary of another design is "not measured on this design";
- every deliverable of docs/brief.yaml whose checks are not all met (a pytest node id, read from
  the last `make test` run's JUnit XML, build/test-results.xml; a file; spec rows; a report table;
  the test run's time);
- every planted fault of docs/brief.yaml that no check is recorded catching (its pytest tests in the
  JUnit XML, or `make faults`'s record build/faults/result.json of this design).

Only files are read: nothing is simulated. `--release` exits 1 while a row stands that is not out
of reach; a row is out of reach when reports/*-attempts.md holds its section with the hand analysis,
the best figure and three attempts (what changed, the figure it gave). Such rows stay printed."""
from __future__ import annotations

import argparse
import json
import re
import sys
import xml.etree.ElementTree as ET
from dataclasses import asdict, dataclass
from pathlib import Path

import yaml

from .. import REPO
from . import summary

JUNIT = "build/test-results.xml"
FAULTS_RECORD = "build/faults/result.json"
BRIEF = "docs/brief.yaml"
NOT_RUN = "not run in this checkout"


@dataclass
class Item:
    kind: str                 # spec | deliverable | fault
    id: str
    what: str
    status: str
    best: str = "-"
    limit: str = "-"
    brief: str = "-"
    out_of_reach: bool = False


# ------------------------------------------------------------------ test results (JUnit XML)
def junit_results(root: Path = REPO, path: str = JUNIT) -> dict[str, str] | None:
    """{pytest node id: passed | failed | error | skipped} of the last `make test`, None when absent."""
    f = Path(root) / path
    if not f.exists():
        return None
    out = {}
    for tc in ET.parse(f).getroot().iter("testcase"):
        cls, name = tc.get("classname", ""), tc.get("name", "")
        node = cls.replace(".", "/") + ".py::" + name
        if tc.find("failure") is not None:
            st = "failed"
        elif tc.find("error") is not None:
            st = "error"
        elif tc.find("skipped") is not None:
            st = "skipped"
        else:
            st = "passed"
        # a test reported twice (e.g. a failure in teardown after a pass) keeps its worst outcome
        if out.get(node) in (None, "passed"):
            out[node] = st
    return out


def junit_totals(root: Path = REPO, path: str = JUNIT) -> dict | None:
    """{tests, failures, errors, skipped, time} summed over the XML's test suites; None when absent."""
    f = Path(root) / path
    if not f.exists():
        return None
    tot = {"tests": 0, "failures": 0, "errors": 0, "skipped": 0, "time": 0.0}
    for s in ET.parse(f).getroot().iter("testsuite"):
        for k in tot:
            tot[k] += type(tot[k])(float(s.get(k, 0)))
    return tot


def no_skips(path: str | Path) -> int:
    """CI's rule: no test skipped or xfailed (JUnit reports both as <skipped>). Prints the offenders;
    returns 1 when there is one, else 0."""
    p = Path(path)
    res = junit_results(p.parent, p.name) if p.is_absolute() else junit_results(Path.cwd(), str(p))
    if res is None:
        print(f"no JUnit XML at {p}", file=sys.stderr)
        return 1
    bad = sorted(k for k, v in res.items() if v == "skipped")
    for k in bad:
        print(f"CI: skipped or xfailed (not allowed): {k}", file=sys.stderr)
    return 1 if bad else 0


def counts_line(path: str | Path) -> str:
    """The closing line CI prints: "tests: N passed, N failed, N skipped" from the JUnit XML."""
    p = Path(path)
    tot = junit_totals(p.parent, p.name) if p.is_absolute() else junit_totals(Path.cwd(), str(p))
    if tot is None:
        return "tests: no results"
    failed = tot["failures"] + tot["errors"]
    return f"tests: {tot['tests'] - failed - tot['skipped']} passed, {failed} failed, {tot['skipped']} skipped"


def node_status(node: str, results: dict | None, root: Path = REPO) -> tuple[bool, str]:
    """A node id (every parametrisation of it when given without brackets) passed in the last run."""
    file, _, name = node.partition("::")
    src = Path(root) / file
    base = name.split("[")[0]
    if not src.exists() or not re.search(rf"^\s*def {re.escape(base)}\(", src.read_text(), flags=re.M):
        return False, f"no such test: {node}"
    if results is None:
        return False, f"{NOT_RUN} ({node}; `make test` writes {JUNIT})"
    got = {k: v for k, v in results.items() if k == node or ("[" not in name and k.startswith(node + "["))}
    if not got:
        return False, f"{NOT_RUN} ({node} is not in {JUNIT})"
    bad = {k: v for k, v in got.items() if v != "passed"}
    if bad:
        k, v = next(iter(bad.items()))
        return False, f"{v}: {k}" + (f" (+{len(bad) - 1} more)" if len(bad) > 1 else "")
    return True, f"passed ({len(got)})"


# ------------------------------------------------------------------ spec rows
def spec_blocks(root: Path = REPO) -> list[str]:
    return sorted(p.parent.name for p in (Path(root) / "blocks").glob("*/spec.yaml"))


def spec_status(block: str, root: Path = REPO, rows: list[str] | None = None) -> list[tuple[object, dict, dict]]:
    """[(row, form, status)] for every row (or `rows`) in every judged form."""
    from .table import load
    key = summary.design_key(block, root)
    out = []
    for row in load(block, root):
        if rows and row.id not in rows:
            continue
        for form in summary.judged_on(block, root):
            out.append((row, form, summary.row_status(block, row, form, root, key)))
    return out


def spec_items(root: Path = REPO) -> list[Item]:
    items = []
    for block in spec_blocks(root):
        for row, form, st in spec_status(block, root):
            if st["status"] == "pass":
                continue
            status = f"FAIL ({st['why']})" if st["status"] == "fail" else st["why"]
            items.append(Item("spec", f"{block}/{row.id}", f"{row.name} [{st['where']}]", status,
                              best=st["measured"], limit=row.limit_text(), brief=row.brief))
    return items


# ------------------------------------------------------------------ deliverables and faults
def load_brief(root: Path = REPO) -> dict:
    return yaml.safe_load((Path(root) / BRIEF).read_text())


def faults_record(root: Path = REPO) -> dict | None:
    """`make faults`'s record of this design (None when absent or of another design)."""
    f = Path(root) / FAULTS_RECORD
    if not f.exists():
        return None
    d = json.loads(f.read_text())
    keys = d.get("design_keys", {})
    if not keys or any(summary.design_key(b, root) != k for b, k in keys.items()):
        return None
    return d


def fault_status(f: dict, results: dict | None, record: dict | None, root: Path = REPO) -> tuple[bool, str]:
    """Caught when every test of the fault passed in the last run, or `make faults` recorded it caught."""
    if record is not None and f.get("runner") in record.get("faults", {}):
        if record["faults"][f["runner"]]:
            return True, "caught (make faults)"
    tests = f.get("tests", [])
    if not tests:
        return False, "no check named"
    texts = []
    for t in tests:
        ok, text = node_status(t, results, root)
        if not ok:
            texts.append(text)
    if texts:
        return False, "no check recorded catching it: " + "; ".join(texts)
    return True, "caught (tests passed)"


def check_status(check: dict, results: dict | None, root: Path = REPO, brief: dict | None = None) -> tuple[bool, str]:
    """One check of a deliverable: (met, what it found)."""
    root = Path(root)
    if "test" in check:
        return node_status(check["test"], results, root)
    if "file" in check:
        ok = (root / check["file"]).is_file()
        return ok, ("exists: " if ok else "missing: ") + check["file"]
    if "spec" in check:
        c = check["spec"]
        block = c["block"] if isinstance(c, dict) else c
        rows = c.get("rows") if isinstance(c, dict) else None
        if not (root / "blocks" / block / "spec.yaml").exists():
            return False, f"blocks/{block}/spec.yaml does not exist" + (f" (rows {', '.join(rows)})" if rows else "")
        st = spec_status(block, root, rows)
        bad = [(r, s) for r, _, s in st if s["status"] != "pass"]
        if not st:
            return False, f"no such rows in blocks/{block}/spec.yaml: {rows}"
        if bad:
            return False, f"{len(bad)} of {len(st)} spec row-forms of {block} unmet (" + ", ".join(
                dict.fromkeys(r.id for r, _ in bad)) + ")"
        return True, f"{len(st)} spec row-forms of {block} pass"
    if "report_table" in check:
        return report_table_status(check["report_table"], root)
    if "junit_time" in check:
        tot = junit_totals(root)
        if tot is None:
            return False, f"{NOT_RUN} (`make test` writes {JUNIT})"
        lim = float(check["junit_time"]["max_s"])
        ok = tot["time"] <= lim
        return ok, f"last test run {tot['time']:.0f} s ({'within' if ok else 'over'} {lim:.0f} s)"
    if "faults" in check:
        brief = brief or load_brief(root)
        rec = faults_record(root)
        missed = [f["id"] for f in brief.get("faults", []) if not fault_status(f, results, rec, root)[0]]
        return not missed, (f"{len(missed)} planted fault(s) not shown caught: {', '.join(missed)}" if missed
                            else "every planted fault caught")
    raise ValueError(f"unknown check {check!r} in {BRIEF}")


def report_table_status(c: dict, root: Path) -> tuple[bool, str]:
    """Every row of a Markdown table in a report has `column` matching `expect` (a regex)."""
    f = Path(root) / c["file"]
    if not f.exists():
        return False, f"missing: {c['file']}"
    header, rows = None, []
    for ln in f.read_text().splitlines():
        if not ln.startswith("|"):
            if header is not None and rows:
                break
            continue
        cells = [x.strip() for x in ln.strip().strip("|").split("|")]
        if header is None:
            if c["column"] in cells:
                header = cells
            continue
        if set("".join(cells)) <= set("-: "):
            continue
        rows.append(dict(zip(header, cells)))
    if header is None:
        return False, f"no column {c['column']!r} in {c['file']}"
    good = sum(bool(re.fullmatch(c["expect"], r.get(c["column"], ""))) for r in rows)
    what = c.get("what", c["column"])
    ok = bool(rows) and good == len(rows)
    return ok, f"{what}: {good}/{len(rows)} ({c['file']})"


def deliverable_items(root: Path = REPO, results: dict | None = None, brief: dict | None = None) -> list[Item]:
    brief = brief or load_brief(root)
    items = []
    for d in brief.get("deliverables", []):
        checks = d.get("checks") or []
        if not checks:
            items.append(Item("deliverable", d["id"], d["what"].strip(), "no check decides it"))
            continue
        bad, not_run = [], []
        for c in checks:
            ok, text = check_status(c, results, root, brief)
            if not ok:
                (not_run if "test" in c and text.startswith(NOT_RUN) else bad).append(text)
        if not_run:
            bad.insert(0, f"{len(not_run)} test(s) {NOT_RUN}" + (f" (no {JUNIT}: `make test` writes it)"
                                                               if results is None else ""))
        if bad:
            items.append(Item("deliverable", d["id"], _short(d["what"]),
                              f"{len(bad) + len(not_run) - bool(not_run)} of {len(checks)} checks unmet: "
                              + "; ".join(bad)))
    return items


def fault_items(root: Path = REPO, results: dict | None = None, brief: dict | None = None) -> list[Item]:
    brief = brief or load_brief(root)
    rec = faults_record(root)
    items = []
    for f in brief.get("faults", []):
        ok, text = fault_status(f, results, rec, root)
        if not ok:
            items.append(Item("fault", f["id"], f"{f['what']} -> {f['caught_by']}", text))
    return items


def _short(text: str, n: int = 90) -> str:
    t = " ".join(str(text).split())
    return t if len(t) <= n else t[:n - 3] + "..."


# ------------------------------------------------------------------ out of reach
def attempts(root: Path = REPO) -> dict[str, dict]:
    """Sections of reports/*-attempts.md, one per row:

        ## <item id>
        Analysis: <the hand analysis>
        Best: <the best figure measured>
        ### Attempt 1
        Change: <what changed>
        Figure: <the figure it gave>
        (... attempts 2 and 3)

    Returns {item id: {analysis, best, attempts: [{change, figure}], file, complete}}."""
    out = {}
    for f in sorted((Path(root) / "reports").glob("*-attempts.md")):
        cur, att = None, None
        for ln in f.read_text().splitlines():
            m = re.match(r"^##\s+(?!#)(\S+)\s*$", ln)
            if m:
                cur = out[m.group(1)] = {"analysis": "", "best": "", "attempts": [], "file": f.name}
                att = None
                continue
            if cur is None:
                continue
            if re.match(r"^###\s+Attempt\b", ln, flags=re.I):
                att = {"change": "", "figure": ""}
                cur["attempts"].append(att)
                continue
            m = re.match(r"^(Analysis|Best|Change|Figure):\s*(.*)$", ln.strip(), flags=re.I)
            if m:
                k, v = m.group(1).lower(), m.group(2).strip()
                (att if k in ("change", "figure") and att is not None else cur)[k] = v
    for d in out.values():
        done = [a for a in d["attempts"] if a["change"] and a["figure"]]
        d["complete"] = bool(d["analysis"] and d["best"] and len(done) >= 3)
    return out


_READ = object()


def collect(root: Path = REPO, results=_READ) -> list[Item]:
    """Every unmet item of the checkout at root. `results`: the test outcomes to judge by ({node id:
    outcome}, or None for no test run); by default the last `make test` run's JUnit XML."""
    root = Path(root)
    results = junit_results(root) if results is _READ else results
    brief = load_brief(root)
    items = spec_items(root) + deliverable_items(root, results, brief) + fault_items(root, results, brief)
    att = attempts(root)
    for it in items:
        a = att.get(it.id)
        if a and a["complete"]:
            it.out_of_reach = True
            it.best = a["best"]
    return items


def render(items: list[Item]) -> str:
    if not items:
        return "unmet: nothing - every spec row, deliverable and planted fault is met\n"
    lines = ["| kind | item | what | status | best figure | limit | brief's figure |", "|---|---|---|---|---|---|---|"]
    for it in items:
        st = it.status + (" [out of reach: reports/*-attempts.md]" if it.out_of_reach else "")
        lines.append(f"| {it.kind} | {it.id} | {it.what} | {st} | {it.best} | {it.limit} | {_short(it.brief, 60)} |")
    n = {k: sum(i.kind == k for i in items) for k in ("spec", "deliverable", "fault")}
    reach = sum(i.out_of_reach for i in items)
    lines += ["", f"unmet: {len(items)} rows ({n['spec']} spec row-forms, {n['deliverable']} deliverables, "
                  f"{n['fault']} planted faults); {reach} out of reach by recorded analysis and three attempts"]
    return "\n".join(lines) + "\n"


def release_blockers(items: list[Item]) -> list[Item]:
    return [i for i in items if not i.out_of_reach]


def main(argv=None, root: Path = REPO) -> int:
    ap = argparse.ArgumentParser(prog="dervish unmet")
    ap.add_argument("--release", action="store_true", help="exit 1 while a row stands that is not out of reach")
    ap.add_argument("--json", action="store_true")
    ap.add_argument("--root", type=Path, default=root, help=argparse.SUPPRESS)
    a = ap.parse_args(argv)
    return run(a.root, release=a.release, as_json=a.json)


def run(root: Path = REPO, release: bool = False, as_json: bool = False) -> int:
    items = collect(root)
    if as_json:
        print(json.dumps([asdict(i) for i in items], indent=1))
    else:
        sys.stdout.write(render(items))
    if release:
        block = release_blockers(items)
        if block:
            print(f"release refused: {len(block)} unmet rows are not out of reach", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
