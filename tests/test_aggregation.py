"""The spec rows' aggregation over runs, on a hand-written fixture (tests/cases/aggregation.yaml):
supply current is the maximum over the conditions at their picked codes, duty both its minimum and
its maximum over every port of every oscillating run, the phase-step error the rms over all samples
and steps, the mode row the first offending run."""
from pathlib import Path

import pytest
import yaml

from dervish import blocks
from dervish.benches.montecarlo import phase_step_stats
from dervish.spec.check import duty_figure, mode_figure, phase_step_figure, supply_figure

CASE = yaml.safe_load((Path(__file__).parent / "cases" / "aggregation.yaml").read_text())


def _trim():
    tr = CASE["trim"]
    return {"picked": tr["picked"], "table": {lab: {int(k): r for k, r in row.items()} for lab, row in tr["table"].items()}}


def _mc():
    mc = dict(CASE["mc"])
    return mc | phase_step_stats(mc["runs"])


def _block():
    """octal-sampler with the fixture's nominal code (4), whatever block.yaml's is."""
    from dataclasses import replace
    b = blocks.load("octal-sampler")
    return replace(b, bench={**b.bench, "nominal_code": 4})


def test_supply_current_is_the_maximum_at_the_picked_codes():
    f = supply_figure(_block(), _trim())
    assert f.value == pytest.approx(2.70e-3)                  # not 1.40e-3 (min), not 3.30e-3 (code 4 at ff)
    assert "ff/-40C/1.98V code 1" in f.condition


def test_duty_is_both_the_minimum_and_the_maximum():
    f = duty_figure(CASE["startup"], _trim(), _mc())
    assert f.value == pytest.approx((0.44, 0.555))
    assert "min at tt/27C/1.80V start op" in f.condition and "max at ff/-40C/1.98V code 1" in f.condition


def test_phase_step_is_the_rms_over_all_samples_and_steps():
    f = phase_step_figure(_mc(), 4)
    assert f.value == pytest.approx(12.5 ** 0.5)              # not 3.5 (mean |e|), not 4 (max)
    assert _mc()["phase_step_max_deg"] == 4.0


def test_a_sample_that_does_not_oscillate_makes_the_phase_step_infinite():
    runs = CASE["mc"]["runs"] + [{"seed": 3, "status": "latched", "mode": 0, "spacing_err_deg": []}]
    assert phase_step_stats(runs)["phase_step_rms_deg"] == float("inf")


def test_mode_row_names_the_first_offending_run():
    runs = [("tt", "op", {"status": "oscillating", "mode": 3, "notes": []}),
            ("tt", "1", {"status": "oscillating", "mode": 2, "notes": []}),
            ("ss", "2", {"status": "latched", "mode": 0, "notes": ["x"]})]
    f = mode_figure(runs, 3)
    assert f.value == 2 and f.detail[0].startswith("tt start 1")
    assert mode_figure(runs[:1], 3).value == 3
    assert mode_figure([runs[0], runs[2]], 3).value == 0
