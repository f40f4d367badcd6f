"""The spec table and the checker: short form on octal-sampler, and the planted mismatch fault."""
import json
import re

import pytest

from dervish import blocks
from dervish.faults import halve_stage_nfet
from dervish.spec.table import Row, load

from helpers import run_cli


def test_every_row_keeps_the_briefs_figure_beside_its_limit():
    rows = load("octal-sampler")
    assert [r.id for r in rows] == ["mode", "model_margin", "frequency", "supply_current", "duty",
                                    "phase_step_error", "period_jitter", "area"]
    for r in rows:
        assert r.brief and r.limit and r.conditions


@pytest.mark.parametrize("limit,value,ok", [
    ({"min": 1.5e9}, 1.6e9, True), ({"min": 1.5e9}, 1.4e9, False),
    ({"max": 3e-3}, 2.9e-3, True), ({"max": 3e-3}, 3.1e-3, False),
    ({"min": 0.45, "max": 0.55}, (0.46, 0.54), True), ({"min": 0.45, "max": 0.55}, (0.44, 0.5), False),
    ({"min": 0.45, "max": 0.55}, (0.5, 0.56), False), ({"equals": 3}, 3, True), ({"equals": 3}, 2, False),
])
def test_row_judgement(limit, value, ok):
    assert Row("x", "x", "b", limit, "", "c").judge(value)[0] is ok


@pytest.mark.sim
def test_check_short_form_passes_and_prints_the_table():
    p = run_cli("check", "octal-sampler", "--form", "short", "--json", timeout=3 * 3600)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    d = json.loads(p.stdout.strip().splitlines()[-1])
    assert d["pass"] is True
    ids = [r["id"] for r in d["rows"]]
    assert ids == ["mode", "model_margin", "frequency", "supply_current", "duty", "phase_step_error",
                   "period_jitter", "area"]
    for r in d["rows"]:
        assert r["pass"] and r["brief"] and r["limit"]


@pytest.mark.sim
def test_planted_fault_one_stage_nfet_halved_fails_phase_step_row(tmp_path):
    octal = blocks.load("octal-sampler")
    text = octal.netlist_path.read_text()
    bad_text = halve_stage_nfet(text, 3)
    q = octal.params
    m = q.fingers // 2
    halved = f"xmn3_a1 {q.ring_node(3)} {q.ring_node(2)} vss vss sky130_fd_pr__nfet_01v8 w={q.wn * m:g} l={q.l:g} nf={m}"
    assert bad_text != text and halved in bad_text, halved
    bad = tmp_path / "octal_nfet_halved.spice"
    bad.write_text(bad_text)
    p = run_cli("check", "octal-sampler", "--rows", "phase_step_error", "--netlist", str(bad), "--json",
                timeout=3600)
    assert p.returncode == 1, p.stdout[-2000:] + p.stderr[-2000:]
    d = json.loads(p.stdout.strip().splitlines()[-1])
    row = d["rows"][0]
    assert row["id"] == "phase_step_error" and row["pass"] is False


def test_check_rejects_bad_input():
    assert run_cli("check", "nope").returncode == 2
    assert run_cli("check", "octal-sampler", "--rows", "bogus").returncode == 2
    assert run_cli("check", "octal-sampler", "--netlist", "/no/such/file").returncode == 2


@pytest.mark.sim
def test_monte_carlo_sample_depends_only_on_its_seed():
    """Justifies running the samples in parallel sessions: sample 3 alone equals sample 3 after 1 and 2."""
    from dervish.benches.montecarlo import run_mc
    octal = blocks.load("octal-sampler")
    together = run_mc(octal, samples=3, session_samples=3)["runs"][2]
    alone = run_mc(octal, samples=3, session_samples=1)["runs"][2]
    assert together["seed"] == alone["seed"] == 3
    assert together["freq_hz"] == pytest.approx(alone["freq_hz"], rel=1e-9)
    assert together["spacing_err_deg"] == pytest.approx(alone["spacing_err_deg"], abs=1e-6)
