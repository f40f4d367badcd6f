"""`dervish unmet` (issue 12): the one list of everything not met, on fixture checkouts built in
tmp_path (a copy of octal-sampler's spec, block.yaml and netlist; summaries written by the real
summary writer from the real checker's table; JUnit XML; reports) and on this checkout; the
honest verdicts of the sign-off report and the datasheet; the release gate; .ci/run's rules."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from dervish import REPO
from dervish.spec import check, summary, unmet
from dervish.spec.check import Figure
from dervish.spec.table import load

from helpers import run_cli

BLOCK = "octal-sampler"
ROWS = {r.id: r for r in load(BLOCK)}
RC_NET = Path("octal_sampler.pex.rc.0123456789ab.spice")


# ------------------------------------------------------------------ fixture checkouts
def inside(rid: str, rel: float = 1e-3):
    """A figure just inside row rid's limit (built from the limit, whatever it is)."""
    lim = ROWS[rid].limit
    if "equals" in lim:
        return lim["equals"]
    if "min" in lim and "max" in lim:
        return (lim["min"] * (1 + rel), lim["max"] * (1 - rel))
    return lim["min"] * (1 + rel) if "min" in lim else lim["max"] * (1 - rel)


def past(rid: str, rel: float = 0.04):
    lim = ROWS[rid].limit
    return lim["max"] * (1 + rel) if "max" in lim else lim["min"] * (1 - rel)


def write_summary(root: Path, netlist: str, values: dict, estimate=()):
    figs = {rid: Figure(value=v, condition="fixture", estimate=rid in estimate) for rid, v in values.items()}
    rows, _ = check.table(BLOCK, figs)
    path = summary.summary_path(BLOCK, netlist, root)
    return summary.write(path, BLOCK, "full", None if netlist == "schematic" else RC_NET, rows, root=root)


def junit(root: Path, outcomes: dict[str, str], seconds: float = 10.0):
    """build/test-results.xml as pytest writes it: {node id: passed | failed | skipped}."""
    cases = []
    for node, st in outcomes.items():
        f, name = node.split("::")
        cls = f[:-3].replace("/", ".")
        inner = {"passed": "", "failed": "<failure message=\"x\">x</failure>",
                 "skipped": "<skipped type=\"pytest.skip\" message=\"s\">s</skipped>"}[st]
        cases.append(f'<testcase classname="{cls}" name="{name}" time="0.1">{inner}</testcase>')
    fails = sum(v == "failed" for v in outcomes.values())
    skips = sum(v == "skipped" for v in outcomes.values())
    (root / "build").mkdir(exist_ok=True)
    (root / unmet.JUNIT).write_text(
        f'<?xml version="1.0" encoding="utf-8"?><testsuites name="pytest tests"><testsuite name="pytest" errors="0" '
        f'failures="{fails}" skipped="{skips}" tests="{len(outcomes)}" time="{seconds}">{"".join(cases)}'
        "</testsuite></testsuites>")


@pytest.fixture
def repo(tmp_path):
    """A checkout with octal-sampler's spec, block.yaml and netlist, a layout 'generator', two tests, a
    brief of three deliverables and one fault."""
    root = tmp_path / "repo"
    bd = root / "blocks" / BLOCK
    bd.mkdir(parents=True)
    for f in ("spec.yaml", "block.yaml", f"{BLOCK}.spice"):
        shutil.copy(REPO / "blocks" / BLOCK / f, bd / f)
    (root / "src" / "dervish" / "layout").mkdir(parents=True)
    (root / "src" / "dervish" / "layout" / "floorplan.py").write_text("# the generator\n")
    (root / "templates" / "magic").mkdir(parents=True)
    (root / "reports").mkdir()
    (root / "docs").mkdir()
    (root / "tests").mkdir()
    (root / "tests" / "test_a.py").write_text("def test_one():\n    pass\n\n\ndef test_two(x):\n    pass\n")
    (root / unmet.BRIEF).write_text(yaml.safe_dump({
        "deliverables": [
            {"id": "model", "what": "the model", "checks": [{"test": "tests/test_a.py::test_one"}, {"file": "docs/model.md"}]},
            {"id": "spec", "what": "the spec rows", "checks": [{"spec": BLOCK}]},
            {"id": "next", "what": "the next block", "checks": [{"file": "blocks/next/block.yaml"},
                                                               {"spec": {"block": "next", "rows": ["inl"]}}]}],
        "faults": [{"id": "f1", "what": "a fault", "caught_by": "test two", "runner": "the fault",
                    "tests": ["tests/test_a.py::test_two"]}]}))
    return root


def ids(items, kind=None):
    return [i.id for i in items if kind is None or i.kind == kind]


# ------------------------------------------------------------------ spec rows
def test_no_summaries_every_row_form_unmet(repo):
    items = unmet.spec_items(repo)
    assert len(items) == 2 * len(ROWS)          # every row in both judged forms
    assert all(summary.NOT_MEASURED in i.status for i in items)


def test_passing_summaries_of_this_design_meet_every_row(repo):
    vals = {rid: inside(rid) for rid in ROWS}
    write_summary(repo, "schematic", vals)
    write_summary(repo, "rc", vals)
    assert unmet.spec_items(repo) == []


def test_a_failing_row_is_listed_with_its_figure(repo):
    vals = {rid: inside(rid) for rid in ROWS}
    write_summary(repo, "schematic", vals)
    write_summary(repo, "rc", vals | {"phase_step_error": past("phase_step_error")})
    items = unmet.spec_items(repo)
    assert ids(items) == [f"{BLOCK}/phase_step_error"]
    it = items[0]
    assert it.status.startswith("FAIL") and "rc" in it.what
    assert it.best.endswith("deg rms")
    assert it.limit == ROWS["phase_step_error"].limit_text()


def test_rows_are_judged_against_the_current_limits(repo):
    """A summary that passed when written fails once spec.yaml's limit is tighter than its figure."""
    vals = {rid: inside(rid) for rid in ROWS}
    write_summary(repo, "schematic", vals)
    write_summary(repo, "rc", vals)
    spec = repo / "blocks" / BLOCK / "spec.yaml"
    data = yaml.safe_load(spec.read_text())
    for r in data["rows"]:
        if r["id"] == "supply_current":
            r["limit"]["max"] = float(inside("supply_current")) * 0.99
    spec.write_text(yaml.safe_dump(data))
    # the summary's own verdict says pass; the list judges it now
    s = json.loads(summary.summary_path(BLOCK, "rc", repo).read_text())
    assert s["rows"]["supply_current"]["pass"] is True
    # spec.yaml is not part of the design key: the summaries still count as this design's
    assert sorted(ids(unmet.spec_items(repo))) == [f"{BLOCK}/supply_current"] * 2


@pytest.mark.parametrize("edit", ["block.yaml", "netlist", "layout generator", "magic template"])
def test_a_summary_of_another_design_is_not_measured(repo, edit):
    vals = {rid: inside(rid) for rid in ROWS}
    write_summary(repo, "schematic", vals)
    write_summary(repo, "rc", vals)
    before = summary.design_key(BLOCK, repo)
    target = {"block.yaml": repo / "blocks" / BLOCK / "block.yaml",
              "netlist": repo / "blocks" / BLOCK / f"{BLOCK}.spice",
              "layout generator": repo / "src" / "dervish" / "layout" / "floorplan.py",
              "magic template": repo / "templates" / "magic" / "new.tcl.j2"}[edit]
    target.write_text((target.read_text() if target.exists() else "") + "\n# changed\n")
    assert summary.design_key(BLOCK, repo) != before
    items = unmet.spec_items(repo)
    assert len(items) == 2 * len(ROWS)
    assert all(summary.NOT_MEASURED in i.status and "is of design" in i.status for i in items)


def test_a_report_change_keeps_the_design_key(repo):
    before = summary.design_key(BLOCK, repo)
    (repo / "reports" / "x.md").write_text("anything\n")
    (repo / "docs" / "y.md").write_text("anything\n")
    assert summary.design_key(BLOCK, repo) == before


def test_an_estimate_or_a_missing_row_is_unmet(repo):
    vals = {rid: inside(rid) for rid in ROWS}
    write_summary(repo, "schematic", vals, estimate=("area",))
    write_summary(repo, "rc", {k: v for k, v in vals.items() if k != "mode"})
    got = {(i.id, "rc" in i.what): i.status for i in unmet.spec_items(repo)}
    assert set(got) == {(f"{BLOCK}/area", False), (f"{BLOCK}/mode", True)}
    assert got[(f"{BLOCK}/area", False)].startswith("FAIL")
    assert summary.NOT_MEASURED in got[(f"{BLOCK}/mode", True)]


def test_a_summary_of_another_netlist_is_not_measured(repo):
    vals = {rid: inside(rid) for rid in ROWS}
    write_summary(repo, "schematic", vals)
    p = summary.summary_path(BLOCK, "rc", repo)
    shutil.copy(summary.summary_path(BLOCK, "schematic", repo), p)      # the schematic's figures under the RC name
    items = unmet.spec_items(repo)
    assert len(items) == len(ROWS) and all("holds the full form on schematic" in i.status for i in items)


def test_check_writes_its_summary_and_merges_a_row_subset(tmp_path):
    vals = {rid: inside(rid) for rid in ROWS}
    rows, _ = check.table(BLOCK, {k: Figure(v, "fixture") for k, v in vals.items()})
    path = tmp_path / f"{BLOCK}-spec.json"
    check.write_summary(path, BLOCK, "full", None, rows, cmd="fixture")
    one, _ = check.table(BLOCK, {"phase_step_error": Figure(past("phase_step_error"), "again")})
    check.write_summary(path, BLOCK, "full", None, one, cmd="fixture --rows phase_step_error")
    d = json.loads(path.read_text())
    assert set(d["rows"]) == set(ROWS) and d["design_key"] == summary.design_key(BLOCK)
    assert d["rows"]["phase_step_error"]["pass"] is False and d["rows"]["frequency"]["pass"] is True
    assert d["netlist"] == "schematic" and d["form"] == "full"


def test_netlist_kinds():
    assert summary.netlist_kind(None) == "schematic"
    assert summary.netlist_kind(RC_NET) == "rc"
    assert summary.netlist_kind(Path("octal_sampler.pex.c.0123.spice")) == "c"
    assert summary.netlist_kind(Path("mine.spice")) == "other"


# ------------------------------------------------------------------ deliverables and faults
def test_deliverables_from_tests_files_and_spec(repo):
    it = {i.id: i for i in unmet.deliverable_items(repo, unmet.junit_results(repo))}
    assert set(it) == {"model", "spec", "next"}
    assert unmet.NOT_RUN in it["model"].status and "missing: docs/model.md" in it["model"].status
    assert "blocks/next/spec.yaml does not exist" in it["next"].status
    junit(repo, {"tests/test_a.py::test_one": "passed"})
    (repo / "docs" / "model.md").write_text("x\n")
    vals = {rid: inside(rid) for rid in ROWS}
    write_summary(repo, "schematic", vals)
    write_summary(repo, "rc", vals)
    assert ids(unmet.deliverable_items(repo, unmet.junit_results(repo))) == ["next"]


def test_a_failed_or_undefined_test_leaves_the_deliverable_unmet(repo):
    junit(repo, {"tests/test_a.py::test_one": "failed"})
    (repo / "docs" / "model.md").write_text("x\n")
    it = {i.id: i for i in unmet.deliverable_items(repo, unmet.junit_results(repo))}
    assert "failed: tests/test_a.py::test_one" in it["model"].status
    assert unmet.node_status("tests/test_a.py::test_three", {}, repo) == (False, "no such test: tests/test_a.py::test_three")


def test_parametrised_tests_count_only_when_every_case_passed(repo):
    res = {"tests/test_a.py::test_two[a]": "passed", "tests/test_a.py::test_two[b]": "skipped"}
    ok, text = unmet.node_status("tests/test_a.py::test_two", res, repo)
    assert not ok and "skipped" in text
    res["tests/test_a.py::test_two[b]"] = "passed"
    assert unmet.node_status("tests/test_a.py::test_two", res, repo) == (True, "passed (2)")
    assert unmet.node_status("tests/test_a.py::test_two[a]", res, repo)[0]


def test_fault_caught_by_tests_or_by_the_faults_runner(repo):
    assert ids(unmet.fault_items(repo, None)) == ["f1"]
    junit(repo, {"tests/test_a.py::test_two[x]": "failed"})
    assert ids(unmet.fault_items(repo, unmet.junit_results(repo))) == ["f1"]
    rec = repo / unmet.FAULTS_RECORD
    rec.parent.mkdir(parents=True)
    rec.write_text(json.dumps({"design_keys": {BLOCK: summary.design_key(BLOCK, repo)}, "faults": {"the fault": True}}))
    assert unmet.fault_items(repo, unmet.junit_results(repo)) == []
    rec.write_text(json.dumps({"design_keys": {BLOCK: "another"}, "faults": {"the fault": True}}))
    assert ids(unmet.fault_items(repo, unmet.junit_results(repo))) == ["f1"]       # another design's record
    rec.write_text(json.dumps({"design_keys": {BLOCK: summary.design_key(BLOCK, repo)}, "faults": {"the fault": False}}))
    assert ids(unmet.fault_items(repo, unmet.junit_results(repo))) == ["f1"]       # recorded MISSED
    junit(repo, {"tests/test_a.py::test_two[x]": "passed"})
    assert unmet.fault_items(repo, unmet.junit_results(repo)) == []


def test_report_table_check(tmp_path):
    (tmp_path / "r.md").write_text("# t\n\n| a | agrees |\n|---|---|\n| 1 | yes / yes |\n| 2 | NO / NO |\n\ntext\n")
    c = {"file": "r.md", "column": "agrees", "expect": ".*/ *yes", "what": "agree"}
    assert unmet.report_table_status(c, tmp_path) == (False, "agree: 1/2 (r.md)")
    (tmp_path / "r.md").write_text("| a | agrees |\n|---|---|\n| 1 | yes / yes |\n| 2 | NO / yes |\n")
    assert unmet.report_table_status(c, tmp_path)[0] is True


# ------------------------------------------------------------------ out of reach, release
ATTEMPTS = """# {block}: attempts on rows out of reach

## {item}
Analysis: the ring's falling edges carry most of the mismatch (hand analysis).
Best: {best}

### Attempt 1
Change: first change
Figure: from its run

### Attempt 2
Change: second change
Figure: from its run

### Attempt 3
Change: third change
Figure: from its run
"""


def _one_failing_row(repo):
    vals = {rid: inside(rid) for rid in ROWS}
    write_summary(repo, "schematic", vals)
    write_summary(repo, "rc", vals | {"phase_step_error": past("phase_step_error")})
    (repo / unmet.BRIEF).write_text(yaml.safe_dump({"deliverables": [], "faults": []}))


def test_release_refuses_while_a_row_stands(repo, capsys):
    _one_failing_row(repo)
    assert unmet.run(repo, release=True) == 1
    out = capsys.readouterr()
    assert "phase_step_error" in out.out and "release refused" in out.err
    assert unmet.run(repo, release=False) == 0          # the listing itself always exits 0


def test_three_recorded_attempts_put_a_row_out_of_reach(repo, capsys):
    _one_failing_row(repo)
    best = summary.read(summary.summary_path(BLOCK, "rc", repo))["rows"]["phase_step_error"]["measured"]
    text = ATTEMPTS.format(block=BLOCK, item=f"{BLOCK}/phase_step_error", best=best)
    (repo / "reports" / f"{BLOCK}-attempts.md").write_text(text)
    items = unmet.collect(repo)
    assert [(i.id, i.out_of_reach, i.best) for i in items] == [(f"{BLOCK}/phase_step_error", True, best)]
    assert unmet.run(repo, release=True) == 0
    assert "out of reach" in capsys.readouterr().out      # still printed, with its best figure
    # two attempts, or no analysis, are not enough
    two = text.split("### Attempt 3")[0]
    (repo / "reports" / f"{BLOCK}-attempts.md").write_text(two)
    assert unmet.run(repo, release=True) == 1
    no_analysis = text.replace("Analysis: the ring's falling edges carry most of the mismatch (hand analysis).", "")
    (repo / "reports" / f"{BLOCK}-attempts.md").write_text(no_analysis)
    assert unmet.run(repo, release=True) == 1


def test_empty_list_releases(repo):
    vals = {rid: inside(rid) for rid in ROWS}
    write_summary(repo, "schematic", vals)
    write_summary(repo, "rc", vals)
    (repo / unmet.BRIEF).write_text(yaml.safe_dump({"deliverables": [], "faults": []}))
    assert unmet.collect(repo) == []
    assert unmet.run(repo, release=True) == 0


def test_make_release_runs_the_gate_before_the_tag():
    p = subprocess.run(["make", "-n", "release"], cwd=REPO, capture_output=True, text=True, timeout=60)
    lines = [ln for ln in p.stdout.splitlines() if "unmet --release" in ln or ln.startswith("git tag")]
    assert len(lines) == 2 and "unmet --release" in lines[0] and lines[1].startswith("git tag -a"), p.stdout


# ------------------------------------------------------------------ this checkout
def _every_brief_test(outcome: str) -> dict[str, str]:
    """{node id: outcome} for every test docs/brief.yaml names (deliverables and faults), as a test run
    that ran them all would record."""
    brief = unmet.load_brief(REPO)
    nodes = [c["test"] for d in brief["deliverables"] for c in d["checks"] if "test" in c]
    nodes += [t for f in brief["faults"] for t in f["tests"]]
    return {n: outcome for n in nodes}


@pytest.mark.parametrize("run", ["no test run", "every test passed", "every test failed"])
def test_this_checkout_lists_what_is_not_met(monkeypatch, run):
    """Reads files only (no simulation, no subprocess) and judges by the test outcomes it is given, never by
    what an earlier `make test` left in build/ (issue 41): whatever the tests did, the phase interpolator is
    listed (a report missing, a test that does not exist) and every spec row-form that its summary does not
    show passing; the acceptance deliverable, which tests alone decide, is listed unless its tests passed."""
    from dervish.benches import runner

    def no(*a, **k):
        raise AssertionError("dervish unmet must only read files")
    monkeypatch.setattr(runner, "run_jobs", no)
    monkeypatch.setattr(subprocess, "run", no)
    monkeypatch.setattr(subprocess, "Popen", no)
    results = {"no test run": None, "every test passed": _every_brief_test("passed"),
               "every test failed": _every_brief_test("failed")}[run]
    items = unmet.collect(REPO, results=results)
    got = {i.id: i for i in items}
    assert "phase-interpolator" in got and "missing: reports/phase-interp-spec-post-rc.md" in got["phase-interpolator"].status
    st = got["phase-interpolator"].status          # laid out and clean: only what is not met is named
    assert "physical verification" not in st and "test_post_layout_short_form_in_ci" in st
    assert ("acceptance" in got) is (run != "every test passed")
    for row, form, st in unmet.spec_status(BLOCK):
        listed = [i for i in items if i.id == f"{BLOCK}/{row.id}" and form["netlist"] in i.what]
        assert (st["status"] != "pass") == bool(listed), (row.id, form, st)


def test_unmet_reads_the_junit_file_of_the_checkout_it_is_given(tmp_path):
    """By default collect() reads <root>/build/test-results.xml, and only that: two checkouts, two outcomes."""
    for outcome in ("passed", "failed"):
        root = tmp_path / outcome
        shutil.copytree(REPO / "docs", root / "docs")
        shutil.copytree(REPO / "blocks", root / "blocks")
        shutil.copytree(REPO / "reports", root / "reports")
        shutil.copytree(REPO / "tests", root / "tests", ignore=shutil.ignore_patterns("__pycache__"))
        junit(root, {n: outcome for n in _every_brief_test(outcome)})
        got = {i.id for i in unmet.collect(root)}
        assert ("acceptance" in got) is (outcome == "failed")


def test_cli_unmet_prints_the_table_and_release_refuses():
    p = run_cli("unmet", timeout=120)
    assert p.returncode == 0, p.stderr
    assert "| kind | item |" in p.stdout and "phase-interpolator" in p.stdout
    assert run_cli("unmet", "--release", timeout=120).returncode == 1


def test_brief_yaml_is_well_formed():
    """Every deliverable has checks of a known kind; every fault names its tests and its `make faults` line."""
    brief = unmet.load_brief(REPO)
    faults_src = (REPO / "src" / "dervish" / "faults.py").read_text()
    known = {"test", "file", "spec", "report_table", "junit_time", "faults"}
    assert len(brief["deliverables"]) == 10         # issue 20 added phase-interp's views and the pair
    for d in brief["deliverables"]:
        assert d["checks"] and all(len(c) == 1 and set(c) <= known for c in d["checks"]), d["id"]
    assert len(brief["faults"]) == 13          # issue 19 added the interpolator's five layout faults
    for f in brief["faults"]:
        assert f["tests"] and f'"{f["runner"]}"' in faults_src, f["id"]
        for t in f["tests"]:
            assert unmet.node_status(t, {t: "passed"}, REPO)[1] != f"no such test: {t}", t


# ------------------------------------------------------------------ honest verdicts
def _lay():
    from dervish.signoff.drc import DrcResult
    from dervish.signoff.guardring import GuardRingResult
    from dervish.signoff.netgen import LvsResult
    ring = {"kind": "x", "devices": 1, "rings": [], "messages": [], "supply": "vss"}
    return {"magic": DrcResult("magic", 0), "klayout": DrcResult("klayout", 0),
            "guardring": GuardRingResult(True, {"p": ring, "n": ring}, Path("g.json"), 0.0),
            "lvs": LvsResult(True, True, False, True, "Circuits match uniquely.", Path("comp.out")),
            "area": {"width_um": 40.0, "height_um": 30.0, "um2": 1200.0, "mm2": 0.0012}}


def _signoff(repo):
    from dervish.spec.signoff import POST_ROWS, render
    vals = {rid: inside(rid) for rid in ROWS}
    pre, _ = check.table(BLOCK, {k: Figure(v, "short form run") for k, v in vals.items()})
    post, _ = check.table(BLOCK, {k: Figure(v, "post form run") for k, v in vals.items() if k in POST_ROWS})
    lines, ok = render(BLOCK, _lay(), pre, post, {"x": 1.0}, "short", RC_NET.name, root=repo)
    table = {ln.split("|")[1].strip(): ln.split("|")[-2].strip() for ln in lines if ln.startswith("| ")}
    return table, lines, ok


def test_signoff_says_short_form_without_full_form_summaries(repo):
    table, lines, ok = _signoff(repo)
    assert not ok and lines[-1].startswith("Overall: FAIL")
    for r in ROWS.values():
        assert table[r.name].startswith("short form"), table[r.name]


def test_signoff_names_a_failing_full_form_row(repo):
    vals = {rid: inside(rid) for rid in ROWS}
    write_summary(repo, "schematic", vals)
    write_summary(repo, "rc", vals | {"phase_step_error": past("phase_step_error")})
    table, lines, ok = _signoff(repo)
    assert not ok and lines[-1].startswith("Overall: FAIL")
    v = table[ROWS["phase_step_error"].name]
    assert v.startswith("FAIL (full form, rc:") and "deg rms" in v
    assert all(table[r.name] == "PASS" for r in ROWS.values() if r.id != "phase_step_error")


def test_signoff_passes_only_on_passing_full_forms(repo):
    vals = {rid: inside(rid) for rid in ROWS}
    write_summary(repo, "schematic", vals)
    write_summary(repo, "rc", vals)
    table, lines, ok = _signoff(repo)
    assert ok and lines[-1] == "Overall: PASS"
    # one Magic DRC error fails the sign-off whatever the rows say
    from dervish.signoff.drc import DrcResult
    from dervish.spec.signoff import render
    lay = _lay() | {"magic": DrcResult("magic", 1, {"poly.2": 1})}
    pre, _ = check.table(BLOCK, {k: Figure(v, "run") for k, v in vals.items()})
    assert render(BLOCK, lay, pre, [], {}, "short", RC_NET.name, root=repo)[1] is False


def test_datasheet_verdict_follows_the_full_forms(repo):
    from dervish.views.datasheet import row_verdict
    vals = {rid: inside(rid) for rid in ROWS}
    s = {"pass": True}
    row = ROWS["phase_step_error"]
    assert row_verdict(BLOCK, row, s, s, "short", root=repo).startswith("short form")
    assert row_verdict(BLOCK, row, s, s, "full", root=repo).startswith("full form in build/results only")
    write_summary(repo, "schematic", vals)
    write_summary(repo, "rc", vals | {"phase_step_error": past("phase_step_error")})
    assert row_verdict(BLOCK, row, s, s, "full", root=repo).startswith("FAIL (full form, rc:")
    assert row_verdict(BLOCK, ROWS["frequency"], s, s, "full", root=repo) == "PASS"
    assert row_verdict(BLOCK, ROWS["frequency"], s, {"pass": False}, "full", root=repo).startswith("FAIL")


# ------------------------------------------------------------------ CI rules
def test_no_skips_rule(tmp_path):
    junit(tmp_path, {"tests/test_a.py::test_one": "passed"})
    assert unmet.no_skips(tmp_path / unmet.JUNIT) == 0
    junit(tmp_path, {"tests/test_a.py::test_one": "passed", "tests/test_a.py::test_two": "skipped"})
    assert unmet.no_skips(tmp_path / unmet.JUNIT) == 1
    assert unmet.no_skips(tmp_path / "none.xml") == 1


def test_no_test_in_this_suite_skips():
    """No skip, skipif, importorskip or xfail anywhere in tests/ (CI also fails on a reported skip)."""
    words = ["pytest." + w for w in ("skip(", "skipif", "importorskip", "xfail")] + ["mark." + "skip"]
    found = [(p.name, w) for p in sorted(Path(__file__).parent.glob("*.py")) for w in words
             if w in p.read_text()]
    assert found == []


def _ci(tmp_path, test_recipe: str):
    """.ci/run in a scratch checkout whose `make test` runs test_recipe and whose `make unmet` prints UNMET."""
    root = tmp_path / "ci"
    (root / ".ci").mkdir(parents=True)
    shutil.copy(REPO / ".ci" / "run", root / ".ci" / "run")
    (root / ".venv").symlink_to(REPO / ".venv")
    (root / "Makefile").write_text(f"test:\n\t{test_recipe}\nunmet:\n\t@echo UNMET-LIST\n")
    env = {k: v for k, v in os.environ.items() if not k.startswith("MAKE")}
    return subprocess.run(["bash", ".ci/run"], cwd=root, capture_output=True, text=True, timeout=120, env=env)


def _xml_recipe(status: str, code: int = 0) -> str:
    inner = {"passed": "", "skipped": "<skipped message='s'/>", "failed": "<failure message='f'/>"}[status]
    xml = (f"<testsuites><testsuite tests='1' failures='{int(status == 'failed')}' errors='0' "
           f"skipped='{int(status == 'skipped')}' time='1.0'><testcase classname='tests.test_a' name='test_one'>{inner}"
           "</testcase></testsuite></testsuites>")
    return f"mkdir -p build && echo \"{xml}\" > build/test-results.xml && exit {code}"


@pytest.mark.parametrize("status,code,want", [("passed", 0, 0), ("skipped", 0, 1), ("failed", 1, 1)])
def test_ci_run_status_and_unmet_at_the_end(tmp_path, status, code, want):
    p = _ci(tmp_path, _xml_recipe(status, code))
    assert (p.returncode == 0) is (want == 0), p.stdout + p.stderr
    last = p.stdout.rstrip().splitlines()
    assert last[-2] == "UNMET-LIST", p.stdout      # printed after the tests, whatever they gave
    assert last[-1] == {"passed": "tests: 1 passed, 0 failed, 0 skipped", "failed": "tests: 0 passed, 1 failed, 0 skipped",
                        "skipped": "tests: 0 passed, 0 failed, 1 skipped"}[status]
    if status == "skipped":
        assert "skipped or xfailed" in p.stderr


def test_ci_run_fails_without_test_results(tmp_path):
    p = _ci(tmp_path, "true")
    assert p.returncode != 0 and "UNMET-LIST" in p.stdout
