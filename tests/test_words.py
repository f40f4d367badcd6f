"""Words that say what the files cited show (issue 38): a block is called signed off only where its
sign-off report's overall verdict is PASS. The README's blocks table, the datasheets and every other
committed text are held to reports/<block>-signoff.md (through its data file), never to a hand-kept word."""
from __future__ import annotations

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from dervish import REPO
from dervish.spec import signoff_status

# the requirement's own words (what is asked for, not a claim about what was done)
REQUIREMENT_TEXT = {"docs/brief.yaml"}
# the one writer of the words: it says "signed off" only when the report's verdict is PASS
# (test_signoff_words_follow_the_report holds it to that), so its text is not a claim
WORDS_SOURCE = {"src/dervish/spec/signoff_status.py"}
SIGNED = re.compile(r"signed[- ]off", re.I)
NEGATED = re.compile(r"\b(not|no|never|neither|nor|until)\b[^.;|]{0,40}$", re.I)


def _laid_out() -> list[str]:
    return sorted(p.name.removesuffix("-signoff.data.json") for p in (REPO / "reports").glob("*-signoff.data.json"))


def _report(root: Path, block: str, gates_ok=True, rows_ok=True):
    """A sign-off report's data file in a fixture checkout (the layout of spec.signoff.report_data)."""
    gates = [{"check": "Magic DRC", "pass": True, "result": "0"}, {"check": "LVS (netgen)", "pass": gates_ok,
                                                                   "result": "MATCH" if gates_ok else "MISMATCH"}]
    rows = [{"id": "frequency", "row": "oscillation frequency", "limit": ">= 1.5 GHz", "brief": "", "schematic": None,
             "post": None, "post_condition": None, "verdict": "PASS" if rows_ok else "FAIL (full form, rc: 1.390 GHz)",
             "ok": rows_ok}]
    d = {"block": block, "form": "short", "rc": True, "netlist": "x.spice", "gates": gates,
         "area": {"width_um": 1.0, "height_um": 1.0, "um2": 1.0, "mm2": 1e-6}, "forms": [], "summaries": [],
         "rows": rows, "times": {}}
    (root / "reports").mkdir(parents=True, exist_ok=True)
    (root / "reports" / f"{block}-signoff.data.json").write_text(json.dumps({"render": "x", "data": d}))


@pytest.mark.parametrize("gates_ok,rows_ok", [(True, True), (True, False), (False, True), (False, False)])
def test_signoff_words_follow_the_report(tmp_path, gates_ok, rows_ok):
    _report(tmp_path, "blk", gates_ok, rows_ok)
    s = signoff_status.status("blk", tmp_path)
    w = signoff_status.words("blk", tmp_path)
    assert s["signed_off"] is (gates_ok and rows_ok)
    assert ("not signed off" in w) is not (gates_ok and rows_ok)
    assert ("DRC clean" in w) is gates_ok and (("FAILS (LVS (netgen))" in w) is not gates_ok)
    assert ("oscillation frequency: FAIL (full form, rc: 1.390 GHz)" in w) is not rows_ok


@pytest.mark.parametrize("garble", ["missing", "not json", "no data", "no gates"])
def test_a_missing_or_garbled_signoff_report_is_not_a_sign_off(tmp_path, garble):
    _report(tmp_path, "blk")
    f = tmp_path / "reports" / "blk-signoff.data.json"
    if garble == "missing":
        f.unlink()
    elif garble == "not json":
        f.write_text("{")
    elif garble == "no data":
        f.write_text(json.dumps({"render": "x"}))
    else:
        d = json.loads(f.read_text())
        del d["data"]["gates"]
        f.write_text(json.dumps(d))
    assert not signoff_status.status("blk", tmp_path)["signed_off"]
    assert signoff_status.words("blk", tmp_path).startswith("not signed off: no sign-off report")


def _tracked_text() -> dict[str, str]:
    files = subprocess.run(["git", "ls-files"], cwd=REPO, capture_output=True, text=True, check=True).stdout.split()
    out = {}
    for f in files:
        if f.startswith("tests/") or f in REQUIREMENT_TEXT | WORDS_SOURCE or Path(f).suffix not in (
                ".md", ".py", ".j2", ".yaml", ".json", ".va", ".lef", ".tcl", "") or not (REPO / f).is_file():
            continue
        try:
            out[f] = (REPO / f).read_text()
        except UnicodeDecodeError:
            continue
    return out


def claims(text: str) -> list[str]:
    """Every "signed off" / "signed-off" in text that is not negated just before it (not, no, never, ...)."""
    return [text[max(0, m.start() - 60):m.end() + 20] for m in SIGNED.finditer(text)
            if not NEGATED.search(text[max(0, m.start() - 45):m.start()])]


def test_claims_finds_a_claim_and_passes_a_negation():
    assert claims("the signed-off layout") and claims("laid out and signed off (reports/x.md)")
    assert not claims("DRC clean; not signed off (reports/x.md)") and not claims("neither block is signed off")


def test_nothing_calls_a_block_signed_off_while_a_sign_off_fails():
    """While any laid-out block's sign-off says FAIL, no committed text (README, docs, datasheets, views,
    sources, reports) says "signed off" except negated."""
    blocks = _laid_out()
    assert blocks, "no sign-off report found"
    if all(signoff_status.status(b)["signed_off"] for b in blocks):
        return
    found = {f: c for f, t in _tracked_text().items() if (c := claims(t))}
    assert not found, found


def test_readme_blocks_table_says_what_each_signoff_shows():
    """The README's row of every laid-out block says what its sign-off report shows: DRC clean and LVS
    matched where those gates pass, and "not signed off" exactly where the report's overall verdict fails."""
    readme = (REPO / "README.md").read_text()
    for block in _laid_out():
        row = next((ln for ln in readme.splitlines() if ln.startswith(f"| {block} |")), None)
        assert row is not None, f"no README row for {block}"
        s = signoff_status.status(block)
        assert ("not signed off" in row) is not s["signed_off"], (block, row)
        if s["physical_ok"]:
            assert "DRC clean" in row and "LVS" in row, (block, row)
        assert s["report"] in row, (block, row)


def test_datasheets_carry_the_signoff_words_of_today():
    """Each laid-out block's datasheet states its sign-off in the words the report gives now."""
    for block in _laid_out():
        f = REPO / "blocks" / block / "datasheet.data.json"
        d = json.loads(f.read_text())["data"]
        assert d.get("signoff") == signoff_status.words(block), block
        assert f"- Sign-off: {signoff_status.words(block)}." in (REPO / "blocks" / block / "datasheet.md").read_text()


def test_a_planted_claim_is_caught(tmp_path):
    """Control: the README row of a failing block rewritten to 'signed off' is a claim the scan finds."""
    readme = (REPO / "README.md").read_text()
    planted = readme.replace("not signed off", "signed off")
    assert planted != readme
    assert claims(planted)
