"""Bad input gives one line (`dervish: error: ...`) and exit 2, never a traceback (issue 13 section 3):
a process kit that does not exist (the made-up name `nokit`) for every command, a --config whose
YAML is malformed, whose `based_on` names a missing file, or which is no mapping. And the tests
name no kit: they read $PDK."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from dervish.cli import build_parser

from helpers import run_cli

TESTS = Path(__file__).parent

# one valid call of every command (each would run or print something with a real kit)
CALLS = {
    "mode": ["mode", "--alpha", "1,0,0,0.46,0,1,0"],
    "modemap": ["modemap", "--alpha", "1,0,0,a4,0,a6,0", "--sweep", "a4=0:2:3"],
    "netlist": ["netlist", "quad-clock", "--backend", "jinja"],
    "sim": ["sim", "octal-sampler"],
    "check": ["check", "octal-sampler"],
    "accept": ["accept"],
    "unmet": ["unmet"],
}


def _one_line_exit_2(p):
    assert p.returncode == 2, (p.returncode, p.stdout[-500:], p.stderr[-1500:])
    assert "Traceback" not in p.stderr
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("dervish: error:"), p.stderr
    return lines[0]


def test_calls_cover_every_command():
    cmds = set(build_parser()._subparsers._group_actions[0].choices)
    assert set(CALLS) == cmds


@pytest.mark.parametrize("cmd", sorted(CALLS))
def test_missing_kit_is_one_line_and_exit_2(cmd):
    p = run_cli(*CALLS[cmd], env={"PDK": "nokit"}, timeout=120)
    line = _one_line_exit_2(p)
    assert "nokit" in line
    assert p.stdout == ""


def test_missing_kit_root_is_one_line_and_exit_2(tmp_path):
    p = run_cli("sim", "octal-sampler", env={"PDK_ROOT": str(tmp_path / "nowhere")}, timeout=120)
    assert str(tmp_path / "nowhere") in _one_line_exit_2(p)


@pytest.mark.parametrize("text,words", [
    ("ring: [1, 2\nload: {wn: 1}\n", "malformed YAML"),
    ("based_on: no/such/block.yaml\nring: {wp: 1.0}\n", "does not exist"),
    ("- just\n- a list\n", "not a YAML mapping"),
    ("bench: {nominal_code: 2}\n", "no 'ring' section"),
], ids=["malformed-yaml", "based-on-missing", "not-a-mapping", "no-ring"])
def test_bad_config_is_one_line_and_exit_2(tmp_path, text, words):
    cfg = tmp_path / "cand.yaml"
    cfg.write_text(text)
    p = run_cli("check", "octal-sampler", "--config", str(cfg), "--rows", "model_margin", timeout=120)
    line = _one_line_exit_2(p)
    assert words in line and "cand.yaml" in line, line


def test_good_config_is_read(tmp_path):
    """Control for the cases above: a candidate that only overrides one size loads."""
    from dervish import blocks
    base = blocks.load("octal-sampler")
    cfg = tmp_path / "cand.yaml"
    cfg.write_text(f"based_on: {base.dir / 'block.yaml'}\nring: {{wp: 1.0}}\n")
    cand = blocks.load("octal-sampler", cfg)
    assert cand.params.wp == 1.0 and cand.params.wn == base.params.wn


def test_tests_name_no_kit():
    """Tests read $PDK / $PDK_ROOT (dervish.benches.runner); none spells a kit's name."""
    kit = "sky130" + "A"
    offenders = [p.name for p in sorted(TESTS.rglob("*")) if p.is_file() and p.suffix in (".py", ".yaml", ".spice")
                 and re.search(kit, p.read_text(errors="replace"))]
    assert offenders == []
