"""Issue 37: a check that cannot run, or has nothing to judge, fails; it never says PASS or 0.

The case handed over with the issue (tests/fixtures/c-cannot-run/, ORIGIN.md there), line by line:
  - a process kit that does not exist (the made-up name `nokit`): every `make` goal and every module main
    that reads the kit stops with one line and a non-zero exit, never PASS, "0 error(s)" or a traceback;
  - the empty GDS (cell octal_sampler, no shapes) through the guard-ring rule, Magic DRC, KLayout DRC and
    the sign-off: each fails, "nothing to judge";
  - the post-RC summary whose mode row's stored verdict is false: `dervish unmet` lists that row.
Besides: an empty or foreign layout left in build/ is never judged (make drc / lvs / pex fail on it), and
garbled tool output (a Magic log without its lines, a guard-ring JSON without verdicts) is not a pass.
Layouts and copies of the project (where a test plants a bug or an empty layout) go under build/cannotrun/,
checkouts for `dervish unmet` under pytest's tmp_path; build/layout/ of this checkout is never touched."""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from dervish import BUILD, REPO
from dervish.layout import NothingToJudge, gds_elements, nothing_in
from dervish.signoff import drc, guardring
from dervish.signoff.flow import Design

from helpers import project_copy

CASE = Path(__file__).parent / "fixtures" / "c-cannot-run"
# the case's GDS (116 bytes) is committed as a hex dump (GDS files are not committed); written out here
EMPTY_GDS_HEX = CASE / "empty-octal_sampler.gds.hex"
EMPTY_GDS_SHA256 = "c2446fc04485ed61015b57ac60b90233cea88e6a59570e648fbb511a3b2448df"
STORED_FAIL = CASE / "octal-sampler-spec-post-rc.stored-fail.json"
BLOCK, CELL = "octal-sampler", "octal_sampler"
SCRATCH = BUILD / "cannotrun"


def _case_gds() -> Path:
    """The case's empty-octal_sampler.gds, byte for byte (its sha256 as handed over), under SCRATCH."""
    data = bytes.fromhex(EMPTY_GDS_HEX.read_text())
    assert hashlib.sha256(data).hexdigest() == EMPTY_GDS_SHA256, f"{EMPTY_GDS_HEX}: not the case's file"
    out = SCRATCH / "case" / "empty-octal_sampler.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_bytes(data)
    return out


EMPTY_GDS = _case_gds()
# what `PDK=nokit make layout` wrote before issue 37: Magic without the kit's rc file, in its minimum technology
TECH_MINIMUM_MAG = "magic\ntech minimum\ntimestamp 0\n<< end >>\n"
KIT_GOALS = ["layout", "drc", "lvs", "pex", "signoff", "check", "check-post-rc", "layout-report", "lef", "va",
             "datasheet", "pair", "studies", "faults", "bench-sim", "release"]
# every module main that reads the kit, with arguments that would run it
MAINS = [["dervish", "check", BLOCK], ["dervish.signoff", "layout"], ["dervish.signoff", "drc"],
         ["dervish.signoff", "lvs"], ["dervish.signoff", "pex"], ["dervish.signoff", "report"],
         ["dervish.spec.signoff", BLOCK], ["dervish.views", "lef"], ["dervish.views", "datasheet"],
         ["dervish.faults"], ["dervish.studies.sizing"], ["dervish.studies.duty"], ["dervish.studies.wiring"],
         ["dervish.studies.mismatch"], ["dervish.studies.phase_step"], ["dervish.spec.pair", "--form", "short"],
         ["dervish.spec.interp_check", "mc", "2"], ["dervish.benches.throughput"], ["dervish.layout", BLOCK]]


def _make_env(**extra) -> dict:
    """This environment without an enclosing make's variables (`make test` runs pytest), plus extra."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES")}
    return env | extra


def _one_line_refusal(p: subprocess.CompletedProcess, words: str) -> str:
    out = (p.stdout + p.stderr).strip()
    assert p.returncode != 0, out[-2000:]
    assert "Traceback" not in out and "PASS" not in out and "error(s)" not in out, out[-2000:]
    lines = out.splitlines()
    assert len(lines) == 1 and words in lines[0], out[-2000:]
    return lines[0]


# ------------------------------------------------------------------ no process kit
@pytest.mark.parametrize("goal", KIT_GOALS)
def test_make_goal_without_kit_is_one_line(goal):
    p = subprocess.run(["make", "--no-print-directory", goal, f"BLOCK={BLOCK}"], cwd=REPO, capture_output=True,
                       text=True, timeout=60, env=_make_env(PDK="nokit"))
    line = _one_line_refusal(p, "no process kit 'nokit'")
    assert p.returncode == 2 and str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "nokit") in line


def test_make_test_without_kit_is_refused():
    """`make test` refuses too (dry run: a regression here must not start the suite inside itself)."""
    p = subprocess.run(["make", "--no-print-directory", "-n", "test"], cwd=REPO, capture_output=True, text=True,
                       timeout=60, env=_make_env(PDK="nokit"))
    assert p.returncode == 2 and _one_line_refusal(p, "no process kit 'nokit'")


def test_make_without_kit_root_is_one_line(tmp_path):
    p = subprocess.run(["make", "--no-print-directory", "drc", f"BLOCK={BLOCK}"], cwd=REPO, capture_output=True,
                       text=True, timeout=60, env=_make_env(PDK_ROOT=str(tmp_path / "nowhere")))
    assert str(tmp_path / "nowhere") in _one_line_refusal(p, "no process kit")


@pytest.mark.parametrize("goal", ["trace", "clean"])
def test_goals_that_do_not_read_the_kit_are_not_refused(goal):
    p = subprocess.run(["make", "--no-print-directory", "-n", goal], cwd=REPO, capture_output=True, text=True,
                       timeout=60, env=_make_env(PDK="nokit"))
    assert p.returncode == 0 and "no process kit" not in p.stderr, p.stderr


@pytest.mark.parametrize("argv", MAINS, ids=[" ".join(a) for a in MAINS])
def test_module_main_without_kit_is_one_line(argv):
    p = subprocess.run([sys.executable, "-m", *argv], cwd=REPO, capture_output=True, text=True, timeout=60,
                       env=os.environ | {"PDK": "nokit"})
    assert p.returncode == 2 and p.stdout == ""
    assert _one_line_refusal(p, "nokit").startswith("dervish: error: no process kit 'nokit' under ")


# ------------------------------------------------------------------ the empty GDS through each gate
def _mag_from_gds(gds: Path, dest: Path, cell: str = CELL) -> Design:
    """dest/<cell>.gds (a copy of gds) and dest/<cell>.mag that Magic reads from it, as a Design."""
    from dervish.layout.magic import run_magic
    shutil.rmtree(dest, ignore_errors=True)
    dest.mkdir(parents=True)
    shutil.copy(gds, dest / f"{cell}.gds")
    tcl = dest / "from_gds.tcl"
    tcl.write_text(f"drc off\ngds read {cell}.gds\nload {cell}\nsave {cell}\nquit -noprompt\n")
    run_magic(tcl, dest, dest / "from_gds.log")
    assert (dest / f"{cell}.mag").is_file(), (dest / "from_gds.log").read_text()[-1000:]
    return Design(cell=cell, dir=dest, block=BLOCK)


@pytest.fixture(scope="module")
def empty() -> Design:
    return _mag_from_gds(EMPTY_GDS, SCRATCH / "empty")


@pytest.fixture(scope="module")
def nokit_layout() -> Design:
    """What `PDK=nokit make layout` left before issue 37: a 0-byte GDS and a .mag of Magic's minimum technology."""
    d = SCRATCH / "nokit-layout"
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    (d / f"{CELL}.mag").write_text(TECH_MINIMUM_MAG)
    (d / f"{CELL}.gds").write_bytes(b"")
    return Design(cell=CELL, dir=d, block=BLOCK)


@pytest.fixture(scope="module")
def inverter() -> Design:
    """Control: one inverter of the block's row code (two transistors in their rings), built here."""
    from dervish.blocks import load
    from dervish.layout.unit import build_inverter
    r = build_inverter(load(BLOCK).params, SCRATCH / "inverter")
    return Design(cell="inv", dir=r["dir"], block=BLOCK)


def test_the_case_gds_is_the_cell_without_shapes():
    assert gds_elements(EMPTY_GDS, CELL) == 0


def test_magic_drc_of_the_empty_layout_fails(empty):
    with pytest.raises(NothingToJudge, match="nothing to judge.*no transistor"):
        drc.magic_drc(empty, quiet=True)


def test_klayout_drc_of_the_empty_gds_fails(empty):
    with pytest.raises(NothingToJudge, match="no transistor gate in octal_sampler; 0 shapes"):
        drc.klayout_drc(empty, quiet=True)


def test_guard_ring_rule_on_the_empty_gds_fails(empty):
    g = guardring.check(empty, quiet=True)
    assert not g.ok and not g.data["ok"], g.summary()
    assert "no nmos gates: nothing to judge" in g.messages and "no pmos gates: nothing to judge" in g.messages
    assert g.summary().startswith("guard rings FAIL")


def test_gates_on_a_gds_without_the_cell_fail():
    """octal_sampler.gds whose one cell is called `inv` (and no .mag): the cell to judge is not there."""
    d = SCRATCH / "wrong-cell"
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    other = Design(cell=CELL, dir=d, block=BLOCK)
    _renamed_gds(other.gds, "inv")
    with pytest.raises(NothingToJudge, match="no cell octal_sampler"):
        drc.klayout_drc(other, quiet=True)
    g = guardring.check(other, quiet=True)
    assert not g.ok and any("no cell octal_sampler" in m for m in g.messages), g.summary()
    with pytest.raises(NothingToJudge):
        drc.magic_drc(other, quiet=True)


def test_gates_on_what_the_kitless_build_wrote_fail(nokit_layout):
    """A .mag of another technology and a 0-byte GDS: no gate passes, each fails in its own words."""
    with pytest.raises(NothingToJudge):
        drc.magic_drc(nokit_layout, quiet=True)
    with pytest.raises(RuntimeError, match="KLayout did not report what octal_sampler holds"):
        drc.klayout_drc(nokit_layout, quiet=True)
    with pytest.raises(RuntimeError, match="guard-ring check did not finish"):
        guardring.check(nokit_layout, quiet=True)


def test_gates_pass_on_a_layout_with_transistors(inverter):
    """Control for the cases above: the same gates on one laid-out inverter judge it and pass."""
    m, k, g = drc.magic_drc(inverter, quiet=True), drc.klayout_drc(inverter, quiet=True), guardring.check(inverter, quiet=True)
    assert m.count == 0 and k.count == 0 and g.ok, (m.summary(), k.summary(), g.summary())
    assert g.data["p"]["devices"] > 0 and g.data["n"]["devices"] > 0
    assert nothing_in("inv", inverter.mag, inverter.gds) is None


def test_nothing_in_names_what_is_missing(empty, nokit_layout, inverter):
    assert "paints no transistor" in nothing_in(CELL, empty.mag, empty.gds)
    assert "technology minimum" in nothing_in(CELL, nokit_layout.mag, nokit_layout.gds)
    assert "is empty (0 bytes)" in nothing_in(CELL, inverter.mag, nokit_layout.gds)
    assert "nothing in cell inv" in nothing_in("inv", inverter.mag, _renamed_gds(SCRATCH / "empty-inv.gds", "inv"))
    assert "no cell nand" in nothing_in("nand", inverter.mag, inverter.gds)
    assert "does not exist" in nothing_in("inv", inverter.mag, inverter.dir / "none.gds")


def _renamed_gds(dest: Path, cell: str) -> Path:
    """The case's empty GDS with its one cell renamed (same length names only)."""
    data = EMPTY_GDS.read_bytes()
    old = CELL.encode()
    name = cell.encode().ljust(len(old), b"\0") if len(cell) <= len(old) else None
    assert name is not None and data.count(old) == 1
    dest.write_bytes(data.replace(old, name))
    return dest


# ------------------------------------------------------------------ garbled tool output
def test_magic_drc_log_without_its_lines_fails(inverter, monkeypatch):
    log = SCRATCH / "garbled-magic-drc.log"
    for text in ("", "DERVISH_DRC_TOTAL <0>\n", "DERVISH_DRC_BBOX <0 0 10 10>\nDERVISH_DRC_TOTAL <0>\n",
                 "DERVISH_DRC_BBOX <0 0 10 10>\nDERVISH_DRC_PAINT <nmos pmos>\nDERVISH_DRC_TOTAL <>\n"):
        log.write_text(text)
        monkeypatch.setattr(drc, "magic_script", lambda *a, **k: log)
        with pytest.raises(RuntimeError):
            drc.magic_drc(inverter, quiet=True)


@pytest.mark.parametrize("data", [
    {"ok": True},
    {"ok": True, "p": {"ok": True, "devices": 0}, "n": {"ok": True, "devices": 4}},
    {"ok": "yes", "p": {"ok": True, "devices": 2}, "n": {"ok": True, "devices": 2}},
    {"p": {"ok": True, "devices": 2}, "n": {"ok": True, "devices": 2}},
], ids=["no-parts", "no-nmos-gates", "verdict-not-boolean", "no-verdict"])
def test_guard_ring_json_without_a_verdict_for_both_kinds_is_not_ok(inverter, monkeypatch, data):
    def fake_run(cmd, **kw):
        out = next(a.split("=", 1)[1] for a in cmd if a.startswith("out="))
        Path(out).write_text(json.dumps(data))
        return subprocess.CompletedProcess(cmd, 0)
    monkeypatch.setattr(guardring.subprocess, "run", fake_run)
    assert guardring.check(inverter, quiet=True).ok is False


# ------------------------------------------------------------------ copies of the project
def _project_copy(name: str) -> Path:
    """The project's sources, templates, blocks and Makefile under build/cannotrun/<name>, with this
    checkout's venvs linked in (the copy's own build/ holds its layouts): helpers.project_copy."""
    return project_copy(SCRATCH / name)


def _run_in(root: Path, argv: list[str], timeout: float = 60) -> tuple[subprocess.CompletedProcess, float]:
    t0 = time.monotonic()
    p = subprocess.run(argv, cwd=root, capture_output=True, text=True, timeout=timeout,
                       env=_make_env(PYTHONPATH=str(root / "src")))
    return p, time.monotonic() - t0


def _plant(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert text.count(old) == 1, f"the planted bug's anchor is not in {path}: {old!r}"
    path.write_text(text.replace(old, new))


@pytest.fixture(scope="module")
def stale_copy() -> Path:
    """A copy whose build/layout/octal-sampler holds, newer than every source, what the kitless build left."""
    root = _project_copy("stale-layout")
    lay = root / "build" / "layout" / BLOCK
    lay.mkdir(parents=True)
    (lay / f"{CELL}.mag").write_text(TECH_MINIMUM_MAG)
    (lay / f"{CELL}.gds").write_bytes(b"")
    return root


@pytest.mark.parametrize("goal", ["drc", "lvs", "pex"])
def test_make_step_on_an_empty_layout_in_build_fails(stale_copy, goal):
    """Issue 37 line 3: with the kit, `make drc` on the layout the kitless build left (newer than the sources,
    so nothing rebuilds it): one FAIL line naming why and the command that rebuilds it; no "0 error(s)"."""
    p, s = _run_in(stale_copy, ["make", "--no-print-directory", "-o", ".venv/.stamp", goal, f"BLOCK={BLOCK}"])
    out = p.stdout + p.stderr
    assert p.returncode != 0 and "Traceback" not in out and "error(s)" not in out and "PASS" not in out, out[-2000:]
    fail = [ln for ln in p.stdout.splitlines() if ln.startswith(f"[dervish] {goal} {BLOCK}: FAIL")]
    assert len(fail) == 1 and "nothing to judge" in fail[0] and "technology minimum" in fail[0], out[-2000:]
    assert f"make layout BLOCK={BLOCK}" in fail[0] and s < 60


@pytest.mark.parametrize("check_too", [True, False], ids=["build-checks-its-output", "build-check-removed"])
def test_signoff_of_an_empty_layout_fails_before_simulating(check_too):
    """The sign-off on a copy whose layout build paints nothing (Magic replaced by the case's empty GDS and
    an empty .mag; the second copy also without the build's own check): it fails, naming nothing to judge,
    within seconds and before any bench."""
    root = _project_copy("signoff-empty-" + ("checked" if check_too else "unchecked"))
    init = root / "src" / "dervish" / "layout" / "__init__.py"
    shutil.copy(EMPTY_GDS, root / "empty.gds")
    _plant(init, '        run_magic(tcl, out, out / "build.log")\n',
           f'        import shutil  # planted by tests/test_cannot_run.py: Magic painted nothing\n'
           f'        shutil.copy({str(root / "empty.gds")!r}, gds)\n'
           f'        mag.write_text("magic\\ntech " + __import__("dervish.kit").kit.PDK + "\\n<< end >>\\n")\n'
           f'        (out / "build.log").write_text("planted: nothing painted\\n")\n')
    if not check_too:
        _plant(init, "    why = nothing_in(cell, mag, gds)\n", "    why = None  # planted: the build's check removed\n")
    p, s = _run_in(root, [str(REPO / ".venv" / "bin" / "python"), "-m", "dervish.spec.signoff", BLOCK])
    out = p.stdout + p.stderr
    assert p.returncode != 0 and "PASS" not in out and "error(s)" not in out, out[-3000:]
    assert "Traceback" not in out, out[-3000:]
    last = out.strip().splitlines()[-1]
    assert last.startswith(f"[signoff] {BLOCK}: FAIL") and "nothing to judge" in last, out[-3000:]
    assert ("Magic left nothing to judge" in out) is check_too and ("Magic DRC of octal_sampler" in out) is not check_too
    assert "[signoff] schematic benches" not in out and s < 60


# ------------------------------------------------------------------ the stored verdict (make unmet)
@pytest.fixture
def unmet_root(tmp_path) -> Path:
    """A checkout of this one's blocks, reports, docs and sources, where octal-sampler's summaries (the case's
    stored-fail one in the RC form) carry the keys the summary writer gives this checkout (as in the case: the
    same keys, only the stored verdict differs)."""
    from dervish.spec import summary
    root = tmp_path / "repo"
    for d in ("blocks", "reports", "docs", "templates", "src"):
        shutil.copytree(REPO / d, root / d, ignore=shutil.ignore_patterns("__pycache__"))
    for netlist, net in (("schematic", None), ("rc", Path(f"{CELL}.pex.rc.0123456789ab.spice"))):
        probe = summary.write(tmp_path / f"keys-{netlist}.json", BLOCK, "full", net, [], root=root)
        keys = {k: v for k, v in json.loads(probe.read_text()).items() if k.endswith("_key")}
        p = summary.summary_path(BLOCK, netlist, root)
        s = json.loads((STORED_FAIL if netlist == "rc" else p).read_text())
        p.write_text(json.dumps(s | keys, indent=1) + "\n")
    return root


def _unmet_lines(root: Path) -> list[str]:
    """The spec rows `make unmet` prints (its `dervish unmet` is dervish.spec.unmet.run), for the checkout root."""
    p = subprocess.run([sys.executable, "-m", "dervish.spec.unmet", "--root", str(root)], capture_output=True,
                       text=True, timeout=120)
    assert p.returncode == 0, p.stderr[-2000:]
    return [ln for ln in p.stdout.splitlines() if ln.startswith("| spec |")]


def _set_mode_verdict(root: Path, stored) -> None:
    from dervish.spec import summary
    p = summary.summary_path(BLOCK, "rc", root)
    s = json.loads(p.read_text())
    if stored is None:
        del s["rows"]["mode"]["pass"]
    else:
        s["rows"]["mode"]["pass"] = stored
    p.write_text(json.dumps(s, indent=1) + "\n")


def test_unmet_lists_a_row_whose_stored_verdict_is_fail(unmet_root):
    """Issue 37 line 5: the stored `"pass": false` of the mode row in the RC form is listed, although its
    stored value (3) would pass; with `"pass": true` (the summary as committed) the row is not listed."""
    failing = _unmet_lines(unmet_root)
    mode = [ln for ln in failing if f"| {BLOCK}/mode |" in ln]
    assert len(mode) == 1 and "[full form, rc]" in mode[0] and "stored verdict FAIL" in mode[0], mode
    _set_mode_verdict(unmet_root, True)
    passing = _unmet_lines(unmet_root)
    assert [ln for ln in failing if ln not in passing] == mode and all(ln in failing for ln in passing)


@pytest.mark.parametrize("stored", [None, "true", 1], ids=["missing", "a-string", "a-number"])
def test_unmet_lists_a_row_whose_stored_verdict_is_missing_or_garbled(unmet_root, stored):
    from dervish.spec import summary
    from dervish.spec.table import load
    _set_mode_verdict(unmet_root, stored)
    row = next(r for r in load(BLOCK, unmet_root) if r.id == "mode")
    st = summary.row_status(BLOCK, row, {"netlist": "rc", "form": "full"}, unmet_root)
    assert st["status"] == "fail" and "not a pass" in st["why"], st


def test_a_stored_pass_does_not_save_a_value_that_fails_now(unmet_root):
    from dervish.spec import summary
    from dervish.spec.table import load
    _set_mode_verdict(unmet_root, True)
    p = summary.summary_path(BLOCK, "rc", unmet_root)
    s = json.loads(p.read_text())
    s["rows"]["mode"] |= {"value": 2, "measured": "2"}
    p.write_text(json.dumps(s))
    row = next(r for r in load(BLOCK, unmet_root) if r.id == "mode")
    assert summary.row_status(BLOCK, row, {"netlist": "rc", "form": "full"}, unmet_root)["status"] == "fail"
    assert re.search(r"full form, rc: 2 against", summary.row_status(BLOCK, row, {"netlist": "rc", "form": "full"},
                                                                     unmet_root)["why"])
