"""The spec rows' aggregation over runs, on hand-written numbers.

tests/cases/aggregation.yaml (the project's fixture) and tests/fixtures/c-worst-order/ (issue 40: the same
layout with the largest current first and in the middle): supply current is the maximum over the conditions at
their picked codes, duty both its minimum and its maximum over every port of every oscillating run, the
phase-step error the rms over all samples and steps, the mode row the first offending run.

Issue 40: every worst, least or greatest value that is judged or reported is tested on unequal numbers with
the extreme first, in the middle and last (or in every order), on the value AND where it was found, so that
taking the first, the last, the minimum for the maximum or the maximum for the minimum fails a test: octal-
sampler's supply current, both ends of its duty, the phase-step rms and largest step, the model margin's
worst (code, stack, rule), the jitter's worst condition; phase-interp's worst DNL, INL, smallest step, duty
and current (over the runs, and over the 64 codes of one run); the pair's worst DNL and INL and each run's duty
and current. Of equal values the first in the order given is taken (tested). Missing or garbled inputs fail
the row (value None and an error, FAIL in the table) or raise, never a number from part of the inputs."""
import itertools
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import yaml

from dervish import blocks
from dervish.benches import interp as I
from dervish.benches.montecarlo import phase_step_stats
from dervish.spec import check, interp_check, pair
from dervish.spec.check import (Figure, duty_figure, extreme, jitter_figure, margin_figure, margin_rows, mode_figure,
                                phase_step_figure, supply_figure)

HERE = Path(__file__).parent
CASE = yaml.safe_load((HERE / "cases" / "aggregation.yaml").read_text())
WORST_ORDER = HERE / "fixtures" / "c-worst-order"
TT, SS, FF = "tt/27C/1.80V", "ss/125C/1.62V", "ff/-40C/1.98V"


def _trim(case=CASE):
    tr = case["trim"]
    return {"picked": tr["picked"], "table": {lab: {int(k): r for k, r in row.items()} for lab, row in tr["table"].items()}}


def _mc(case=CASE):
    mc = dict(case["mc"])
    return mc | phase_step_stats(mc["runs"])


def _block(nominal_code=4, name="octal-sampler"):
    """A block with the fixture's nominal code, whatever block.yaml's is."""
    b = blocks.load(name)
    return replace(b, bench={**b.bench, "nominal_code": nominal_code})


def _fails_the_row(rid, fig, block="octal-sampler"):
    """The figure is a FAIL in the spec table, with its reason, and never a number."""
    rows, ok = check.table(block, {rid: fig})
    assert fig.value is None and fig.error, fig
    assert not ok and not rows[0]["pass"] and rows[0]["measured"].startswith("not measured")


def _rotations(seq):
    """seq turned round once per position: each element comes first, in the middle and last."""
    seq = list(seq)
    return [seq[i:] + seq[:i] for i in range(len(seq))]


# ------------------------------------------------------------------ the project's fixture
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


def test_texts_are_the_ones_before_issue_40():
    """The rows' texts on the project's fixture, word for word as the code before issue 40 printed them
    (run on this fixture before the change): the refactoring changed no figure and no text."""
    s = supply_figure(_block(), _trim())
    assert s.condition == ("worst of 3 conditions at picked code: ff/-40C/1.98V code 1 (block's vdd pin only; the "
                           "sampler buffers on their own rail)")
    assert s.detail == ["for information, at the nominal code 4 (untrimmed) the worst is 3.300 mA at ff/-40C/1.98V",
                        "for information, the eight sampler buffers (not this block) draw 0.400 mA there"]
    d = duty_figure(CASE["startup"], _trim(), _mc())
    assert d.condition == "12 phase duties; min at tt/27C/1.80V start op, max at ff/-40C/1.98V code 1"
    p = phase_step_figure(_mc(), 4)
    assert p.condition == "2 MC samples x 8 steps, tt_mm/27C/1.80V, code 4"
    assert p.detail == ["largest single step error 4.00 deg"]
    assert (s.error, d.error, p.error) == (None, None, None)


# ------------------------------------------------------------------ issue 40's case: c-worst-order
def _header(path):
    return "\n".join(ln for ln in path.read_text().splitlines() if ln.startswith("#"))


def _worst_order(name):
    case = yaml.safe_load((WORST_ORDER / name).read_text())
    b, tr, mc = _block(3), _trim(case), _mc(case)
    return case, supply_figure(b, tr), duty_figure(case["startup"], tr, mc), phase_step_figure(mc, 3), mc


def test_worst_order_fixture_is_the_handed_over_one():
    assert "handed over with issue 40 as shared/cases/c-worst-order" in (WORST_ORDER / "ORIGIN.md").read_text()
    assert {p.name for p in WORST_ORDER.glob("*.yaml")} == {"max-first.yaml", "max-middle.yaml"}


def test_worst_order_max_first():
    """The largest current is the FIRST picked condition; the header's figures."""
    h = _header(WORST_ORDER / "max-first.yaml")
    for stated in ("supply current = 3.10e-3 A at ff/125C/1.98V code 1",
                   "duty = (0.430, 0.570): min at ss/125C/1.62V start 2, max at ff/125C/1.98V code 1",
                   "sqrt(10) = 3.1623 deg; largest step 5.0 deg"):
        assert stated in h, stated
    case, s, d, p, mc = _worst_order("max-first.yaml")
    assert list(case["trim"]["picked"])[0] == "ff/125C/1.98V"
    assert s.value == pytest.approx(3.10e-3) and s.error is None
    assert "at picked code: ff/125C/1.98V code 1 (" in s.condition
    assert d.value == pytest.approx((0.430, 0.570)) and d.error is None
    assert "min at ss/125C/1.62V start 2, max at ff/125C/1.98V code 1" in d.condition
    assert p.value == pytest.approx(math.sqrt(10)) and mc["phase_step_max_deg"] == pytest.approx(5.0)
    assert p.detail == ["largest single step error 5.00 deg"]


def test_worst_order_max_middle():
    """The largest current is the MIDDLE picked condition, the smallest first; the header's figures. Its
    header states no phase-step figure: read off its one sample's errors (1, -1), rms 1.0 and largest 1.0."""
    h = _header(WORST_ORDER / "max-middle.yaml")
    for stated in ("supply current = 2.95e-3 A at fs/125C/1.98V code 2",
                   "duty = (0.440, 0.560): min at ff/-40C/1.98V code 0, max at fs/125C/1.98V code 2"):
        assert stated in h, stated
    case, s, d, p, mc = _worst_order("max-middle.yaml")
    assert list(case["trim"]["picked"])[1] == "fs/125C/1.98V"
    assert s.value == pytest.approx(2.95e-3) and s.error is None
    assert "at picked code: fs/125C/1.98V code 2 (" in s.condition
    assert d.value == pytest.approx((0.440, 0.560)) and d.error is None
    assert "min at ff/-40C/1.98V code 0, max at fs/125C/1.98V code 2" in d.condition
    assert p.value == pytest.approx(1.0) and mc["phase_step_max_deg"] == pytest.approx(1.0)


# ------------------------------------------------------------------ the shared helper
@pytest.mark.parametrize("order", list(itertools.permutations([("a", 2.0), ("b", 5.0), ("c", -1.0)])))
def test_extreme_in_every_order(order):
    assert extreme(order, lambda x: x[1], largest=True, what="t") == ("b", 5.0)
    assert extreme(order, lambda x: x[1], largest=False, what="t") == ("c", -1.0)


def test_extreme_ties_take_the_first_and_garbage_raises():
    items = [("a", 1.0), ("b", 3.0), ("c", 3.0), ("d", 1.0)]
    assert extreme(items, lambda x: x[1], largest=True, what="t")[0] == "b"
    assert extreme(items, lambda x: x[1], largest=False, what="t")[0] == "a"
    assert extreme([("a", float("inf")), ("b", 1.0)], lambda x: x[1], largest=True, what="t")[0] == "a"
    for bad in ([], [("a", 1.0), ("b", None)], [("a", float("nan")), ("b", 1.0)], [("a", 1.0), ("b", float("nan"))],
                [("a", "2"), ("b", 1.0)], [("a", True)]):
        with pytest.raises(ValueError, match="t: "):
            extreme(bad, lambda x: x[1], largest=True, what="t")


# ------------------------------------------------------------------ supply current (octal-sampler)
SUPPLY = {TT: (4, 1.90e-3), SS: (6, 1.15e-3), FF: (1, 2.95e-3)}      # picked code, current there


def _supply_trim(order, currents=SUPPLY):
    """Three conditions in `order`; the nominal code 3 draws more everywhere but is never picked."""
    table = {lab: {k: {"idd_a": i, "idd_load_a": 0.4e-3, "duty": [0.5, 0.5]}, 3: {"idd_a": 4.0e-3 + n * 1e-4}}
             for n, (lab, (k, i)) in enumerate(currents.items())}
    return {"picked": {lab: currents[lab][0] for lab in order}, "table": {lab: table[lab] for lab in order}}


@pytest.mark.parametrize("order", list(itertools.permutations(SUPPLY)))
def test_supply_current_in_every_order(order):
    """The largest of the picked currents, wherever it stands (not the first, the last, the least, nor the
    nominal code's 4 mA), and where: ff code 1."""
    f = supply_figure(_block(3), _supply_trim(order))
    assert f.value == pytest.approx(2.95e-3) and f.error is None
    assert f"worst of 3 conditions at picked code: {FF} code 1 (" in f.condition


def test_supply_current_of_a_shared_rail_block():
    f = supply_figure(_block(0, "octal-fourphase"), _supply_trim([FF, SS, TT], {TT: (0, 1.9e-3), SS: (0, 1.15e-3),
                                                                              FF: (0, 2.95e-3)}))
    assert f.value == pytest.approx(2.95e-3)
    assert f.condition == f"worst of 3 conditions at picked code: {FF} code 0 (block and sampler buffers on one vdd)"


def test_supply_current_tie_takes_the_first_picked_condition():
    currents = {TT: (4, 2.0e-3), SS: (6, 2.5e-3), FF: (1, 2.5e-3)}
    for order, first in (([TT, SS, FF], SS), ([FF, TT, SS], FF)):
        f = supply_figure(_block(3), _supply_trim(order, currents))
        assert f.value == pytest.approx(2.5e-3) and f"picked code: {first} code" in f.condition


def test_supply_current_nominal_code_line_is_its_own_maximum():
    """The information line at the nominal code: the largest there (4.2 mA at the last condition), not the
    picked codes' figure."""
    f = supply_figure(_block(3), _supply_trim([TT, SS, FF]))
    assert f.detail[0] == f"for information, at the nominal code 3 (untrimmed) the worst is 4.200 mA at {FF}"
    f = supply_figure(_block(3), _supply_trim([FF, TT, SS]))
    assert f.detail[0].endswith(f"4.200 mA at {FF}")


@pytest.mark.parametrize("garble", ["no conditions", "no picked code", "None current", "NaN current",
                                    "no current"])
def test_supply_current_missing_input_fails_the_row(garble):
    tr = _supply_trim([TT, SS, FF])
    if garble == "no conditions":
        tr = {"picked": {}, "table": {}}
    elif garble == "no picked code":
        tr["picked"][SS] = None
    elif garble == "None current":
        tr["table"][SS][6]["idd_a"] = None
    elif garble == "NaN current":
        tr["table"][TT][4]["idd_a"] = float("nan")
    else:
        del tr["table"][FF][1]["idd_a"]
    _fails_the_row("supply_current", supply_figure(_block(3), tr))


# ------------------------------------------------------------------ duty (octal-sampler): both ends
DUTY_SLOTS = 6          # two ports each of: a start-up run, the picked code's run, a Monte Carlo sample
DUTY_WHERE = [f"{TT} start op"] * 2 + [f"{SS} code 6"] * 2 + ["MC sample 7"] * 2


def _duty_inputs(values):
    st = {TT: [{"seed": "op", "status": "oscillating", "duty": values[0:2]},
               {"seed": 1, "status": "latched", "duty": [0.0, 1.0]}]}                    # not oscillating: left out
    tr = {"picked": {SS: 6}, "table": {SS: {6: {"duty": values[2:4]}, 3: {"duty": [0.0, 1.0]}}}}   # code 3 not picked
    mc = {"runs": [{"seed": 7, "status": "oscillating", "duty": values[4:6]},
                   {"seed": 8, "status": "latched", "duty": [0.0, 1.0]}]}
    return st, tr, mc


def _duty_cases():
    """The least duty (0.440) and the greatest (0.560) in every pair of the six places; the rest unequal."""
    rest = [0.490, 0.505, 0.470, 0.520]
    out = []
    for lo, hi in itertools.permutations(range(DUTY_SLOTS), 2):
        v, it = [None] * DUTY_SLOTS, iter(rest)
        v[lo], v[hi] = 0.440, 0.560
        out.append(([x if x is not None else next(it) for x in v], lo, hi))
    return out


@pytest.mark.parametrize("values,lo,hi", _duty_cases())
def test_duty_both_ends_wherever_they_stand(values, lo, hi):
    f = duty_figure(*_duty_inputs(values))
    assert f.value == pytest.approx((0.440, 0.560)) and f.error is None
    assert f.condition == f"6 phase duties; min at {DUTY_WHERE[lo]}, max at {DUTY_WHERE[hi]}"


def test_duty_ties_take_the_first_in_order():
    """Equal extremes at a start-up run, the picked code and an MC sample: the first in that order."""
    f = duty_figure(*_duty_inputs([0.50, 0.46, 0.54, 0.46, 0.54, 0.50]))
    assert f.condition == f"6 phase duties; min at {TT} start op, max at {SS} code 6"
    f = duty_figure(*_duty_inputs([0.50, 0.50, 0.50, 0.46, 0.46, 0.54]))
    assert f.condition == f"6 phase duties; min at {SS} code 6, max at MC sample 7"


@pytest.mark.parametrize("garble", ["no duty in a start-up run", "no duty at the picked code", "no duty in MC",
                                    "None duty", "NaN duty", "no picked code", "nothing oscillates"])
def test_duty_missing_input_fails_the_row(garble):
    st, tr, mc = _duty_inputs([0.50, 0.49, 0.48, 0.52, 0.51, 0.50])
    if garble == "no duty in a start-up run":
        st[TT][0]["duty"] = []
    elif garble == "no duty at the picked code":
        del tr["table"][SS][6]["duty"]
    elif garble == "no duty in MC":
        mc["runs"][0]["duty"] = []
    elif garble == "None duty":
        mc["runs"][0]["duty"] = [0.5, None]
    elif garble == "NaN duty":
        tr["table"][SS][6]["duty"] = [float("nan"), 0.5]
    elif garble == "no picked code":
        tr["picked"][SS] = None
    else:
        st, tr, mc = {TT: [{"seed": "op", "status": "latched", "duty": [0.0, 1.0]}]}, {"picked": {}, "table": {}}, {"runs": []}
    _fails_the_row("duty", duty_figure(st, tr, mc))


# ------------------------------------------------------------------ phase-step error and the largest step
def _ps_runs(errs_per_sample):
    return [{"seed": i + 1, "status": "oscillating", "spacing_err_deg": e} for i, e in enumerate(errs_per_sample)]


@pytest.mark.parametrize("samples", _rotations([[1.0, -1.0], [-5.0, 2.0], [2.0, 3.0]]))
def test_phase_step_rms_and_largest_step_in_every_place(samples):
    """The largest step (|-5|, a negative error: the magnitude counts) in the first, middle and last sample;
    the rms over every sample and step: sqrt((1 + 1 + 25 + 4 + 4 + 9) / 6)."""
    s = phase_step_stats(_ps_runs(samples))
    assert s["phase_step_max_deg"] == pytest.approx(5.0)
    assert s["phase_step_rms_deg"] == pytest.approx(math.sqrt(44 / 6))


@pytest.mark.parametrize("pos", [0, 3, 7])
def test_largest_step_first_middle_last_inside_a_sample(pos):
    e = [0.5, -0.25, 1.0, 0.75, -1.5, 0.125, 1.25, -0.625]
    e.insert(pos, -4.0)
    s = phase_step_stats(_ps_runs([e[:4], e[4:]]))
    assert s["phase_step_max_deg"] == pytest.approx(4.0)
    assert s["phase_step_rms_deg"] == pytest.approx(math.sqrt(sum(x * x for x in e) / len(e)))


def test_largest_step_tie_of_both_signs():
    assert phase_step_stats(_ps_runs([[3.0, -3.0], [-3.0, 1.0]]))["phase_step_max_deg"] == pytest.approx(3.0)


@pytest.mark.parametrize("garble", ["no samples", "no spacing in a sample", "None spacing", "NaN spacing",
                                    "a latched sample"])
def test_phase_step_missing_input_fails_the_row(garble):
    runs = _ps_runs([[1.0, -1.0], [2.0, -2.0]])
    if garble == "no samples":
        runs = []
    elif garble == "no spacing in a sample":
        runs[1]["spacing_err_deg"] = []
    elif garble == "None spacing":
        runs[0]["spacing_err_deg"] = [1.0, None]
    elif garble == "NaN spacing":
        runs[1]["spacing_err_deg"] = [float("nan"), 1.0]
    else:
        runs[0]["status"] = "latched"
    s = phase_step_stats(runs)
    assert s == {"phase_step_rms_deg": float("inf"), "phase_step_max_deg": float("inf")}
    f = phase_step_figure({"samples": len(runs), "cond": "tt_mm/27C/1.80V", **s}, 3)
    rows, ok = check.table("octal-sampler", {"phase_step_error": f})
    assert not ok and not rows[0]["pass"]


# ------------------------------------------------------------------ the model margin's worst (code, stack, rule)
MARGIN_ROWS = [(0, "nominal stack", "mfile", 2.40, 3), (3, "measured stack", "physical", 1.10, 3),
               (5, "nominal stack", "physical", 3.10, 3), (7, "measured stack", "mfile", 1.90, 3)]


@pytest.mark.parametrize("rows", _rotations(MARGIN_ROWS))
def test_model_margin_is_the_smallest_wherever_it_stands(rows):
    f = margin_figure(rows, 13.2, 0.5, 0.449)
    assert f.value == pytest.approx(1.10) and f.error is None
    assert f.condition == ("A = 13.2 measured; stack factor nominal 0.5 / measured 0.449; worst at code 3, measured "
                           "stack, physical rule (mode 3)")


def test_model_margin_a_wrong_mode_is_zero_and_ties_take_the_first():
    rows = MARGIN_ROWS + [(6, "nominal stack", "mfile", 0.0, 2), (2, "measured stack", "mfile", 0.0, 4)]
    f = margin_figure(rows, 13.2, 0.5, 0.449)
    assert f.value == 0.0 and f.condition.endswith("worst at code 6, nominal stack, mfile rule (mode 2)")


@pytest.mark.parametrize("garble", ["no rows", "None margin", "NaN margin"])
def test_model_margin_missing_input_fails_the_row(garble):
    rows = [list(r) for r in MARGIN_ROWS]
    if garble == "no rows":
        rows = []
    elif garble == "None margin":
        rows[2][3] = None
    else:
        rows[0][3] = float("nan")
    _fails_the_row("model_margin", margin_figure([tuple(r) for r in rows], 13.2, 0.5, 0.449))


# ------------------------------------------------------------------ the jitter's worst condition
JITTER = [(TT, 0.090e-12), ("ss/125C/1.62V", 0.159e-12), (FF, 0.060e-12)]


@pytest.mark.parametrize("per", list(itertools.permutations(JITTER)))
def test_jitter_is_the_largest_in_every_order(per):
    f = jitter_figure(list(per), ["d"], [])
    assert f.value == pytest.approx(0.159e-12) and f.condition == "worst at ss/125C/1.62V" and f.error is None
    assert f.detail == ["d"] and f.invalid == []


def test_jitter_tie_takes_the_first_and_a_failed_gate_fails_the_row():
    per = [(TT, 0.1e-12), (SS, 0.2e-12), (FF, 0.2e-12)]
    f = jitter_figure(per, ["a", "b", "c"], [f"{FF}: floor"])
    assert f.condition == f"worst at {SS}" and f.value == pytest.approx(0.2e-12)
    assert f.detail == ["a", "b", "c", f"BENCH GATE FAILED, figure not trusted: {FF}: floor"]
    assert f.invalid == [f"{FF}: floor"]
    rows, ok = check.table("octal-sampler", {"period_jitter": f})
    assert not ok and not rows[0]["pass"]


@pytest.mark.parametrize("garble", ["no conditions", "None jitter", "NaN jitter"])
def test_jitter_missing_input_fails_the_row(garble):
    per = list(JITTER)
    if garble == "no conditions":
        per = []
    elif garble == "None jitter":
        per[1] = (SS, None)
    else:
        per[2] = (FF, float("nan"))
    _fails_the_row("period_jitter", jitter_figure(per, [], []))


# ------------------------------------------------------------------ phase-interp: the worst of the runs
IP_RING = [(TT, 3), (SS, 7), (FF, 0)]
IP_WHERE = [f"{lab} (trim {k})" for lab, k in IP_RING] + [f"tt_mm/27C/1.80V sample {s}" for s in (1, 2)]
# per run (3 conditions, 2 MC samples), each list with its extreme in another place; rotated in the tests
IP = {"dnl": [0.20, 0.45, 0.10, 0.30, 0.25], "inl": [0.60, 0.35, 0.80, 0.95, 0.40],
      "fdnl": [0.33, 0.21, 0.52, 0.18, 0.27], "finl": [0.70, 0.91, 0.55, 0.62, 0.48],
      "step": [0.80, 0.55, 0.72, 0.91, 0.35], "dmin": [0.47, 0.46, 0.475, 0.44, 0.465],
      "dmax": [0.53, 0.545, 0.56, 0.535, 0.54]}
IP_IDD = [0.80e-3, 0.95e-3, 0.70e-3]            # the conditions only: the MC samples draw more, never counted
IP_EXTREMES = {"dnl": 0.45, "inl": 0.95, "fdnl": 0.52, "finl": 0.91, "step": 0.35, "dmin": 0.44, "dmax": 0.56}


def _ip_run(dnl, inl, fdnl, finl, step, dmin, dmax, idd, code):
    py = {"period_s": 650e-12, "lsb_s": 650e-12 / 64,
          "rise": {"dnl_max": dnl, "inl_max": inl, "min_step": step, "steps": [step, 1.0, 1.2]},
          "fall": {"dnl_max": fdnl, "inl_max": finl}, "duty_min": dmin, "duty_max": dmax,
          "idd_max_a": idd, "idd_mean_a": 0.9 * idd, "idd_max_code": code}
    return {"py": py, "meas": {"rise": {"dnl_max": dnl + 0.01, "inl_max": inl - 0.01}, "idd_max_a": 1.01 * idd}}


def _ip_data(r, ri):
    """The rotation r of every per-run list, ri of the conditions' currents."""
    cols = {k: _rotations(v)[r] for k, v in IP.items()}
    idd = _rotations(IP_IDD)[ri] + [5e-3, 6e-3]
    runs = [_ip_run(*(cols[k][i] for k in IP), idd[i], 10 + i) for i in range(5)]
    ring = {lab: runs[i] | {"trim_code": k} for i, (lab, k) in enumerate(IP_RING)}
    mc = {"cond": "tt_mm/27C/1.80V", "runs": [runs[3] | {"seed": 1}, runs[4] | {"seed": 2}]}
    return {"ring": ring, "mc": mc}, cols, idd


@pytest.fixture
def no_layout(monkeypatch):
    """figures() reads the area row off the layout: a fixed figure here (the rows under test are the others)."""
    monkeypatch.setattr(interp_check, "layout_area", lambda block_name="phase-interp": Figure(0.01, "test area"))


@pytest.mark.parametrize("r", range(5))
@pytest.mark.parametrize("ri", range(3))
def test_phase_interp_rows_are_the_worst_wherever_it_stands(no_layout, r, ri):
    data, cols, idd = _ip_data(r, ri)
    f = interp_check.figures(data)
    at = {k: IP_WHERE[cols[k].index(v)] for k, v in IP_EXTREMES.items()}
    where = "3 conditions + 2 MC samples"
    assert f["dnl"].value == pytest.approx(0.45) and f["dnl"].condition == f"worst of {where}: {at['dnl']}"
    assert f["dnl"].detail == ["second path (.meas) there: 0.460 LSB",
                               f"falling edge (reported, not judged): worst 0.520 LSB at {at['fdnl']}"]
    assert f["inl"].value == pytest.approx(0.95) and f["inl"].condition == f"worst of {where}: {at['inl']}"
    assert f["inl"].detail == ["second path (.meas) there: 0.940 LSB",
                               f"falling edge (reported, not judged): worst 0.910 LSB at {at['finl']}"]
    assert f["monotonic"].value == 0
    assert f["monotonic"].condition == f"{where} x 64 steps; smallest step 0.350 LSB at {at['step']}"
    assert f["duty"].value == pytest.approx((0.44, 0.56))
    assert f["duty"].condition == f"64 codes x ({where}); min at {at['dmin']}, max at {at['dmax']}"
    i = idd.index(0.95e-3)
    assert f["supply_current"].value == pytest.approx(0.95e-3)
    assert f["supply_current"].condition == (f"worst code window of 3 conditions: {IP_WHERE[i]}, code {10 + i} "
                                             "(the interpolator's own pin)")
    assert all(f[k].error is None for k in ("dnl", "inl", "monotonic", "duty", "supply_current"))


def test_phase_interp_ties_take_the_first_run(no_layout):
    data, _, _ = _ip_data(0, 0)
    runs = [data["ring"][lab] for lab, _ in IP_RING] + data["mc"]["runs"]
    for k in (1, 3):
        runs[k]["py"]["rise"]["dnl_max"] = 0.9
        runs[k]["py"]["duty_min"] = 0.40
        runs[k]["py"]["duty_max"] = 0.60
    data["ring"][FF]["py"]["idd_max_a"] = data["ring"][SS]["py"]["idd_max_a"]
    f = interp_check.figures(data)
    assert f["dnl"].condition.endswith(IP_WHERE[1])
    assert f["duty"].condition.endswith(f"min at {IP_WHERE[1]}, max at {IP_WHERE[1]}")
    assert f["supply_current"].condition.startswith(f"worst code window of 3 conditions: {IP_WHERE[1]}")


@pytest.mark.parametrize("garble", ["None DNL", "NaN duty", "NaN current"])
def test_phase_interp_garbled_value_raises(no_layout, garble):
    data, _, _ = _ip_data(0, 0)
    run = data["mc"]["runs"][1] if garble != "NaN current" else data["ring"][SS]
    if garble == "None DNL":
        run["py"]["rise"]["dnl_max"] = None
    elif garble == "NaN duty":
        run["py"]["duty_min"] = float("nan")
    else:
        run["py"]["idd_max_a"] = float("nan")
    with pytest.raises(ValueError, match="has no number"):
        interp_check.figures(data)


def test_phase_interp_no_measured_run_fails_every_row(no_layout):
    data, _, _ = _ip_data(0, 0)
    data["ring"] = {lab: {"failed": "no out edge", "trim_code": k} for lab, k in IP_RING}
    data["mc"]["runs"] = [{"failed": "no out edge", "seed": 1}]
    f = interp_check.figures(data)
    for rid in ("dnl", "inl", "monotonic", "duty", "supply_current"):
        _fails_the_row(rid, f[rid], "phase-interp")


@pytest.mark.parametrize("per", list(itertools.permutations([(TT, 0.18), (SS, 0.61), (FF, 0.42)])))
def test_phase_interp_dnl_row_on_a_netlist_is_the_worst_condition(per):
    f = interp_check.dnl_row_figure(dict(per))
    assert f.value == pytest.approx(0.61) and f.condition == f"worst of 3 conditions: {SS}"
    assert interp_check.dnl_row_figure({TT: 0.2, SS: float("inf"), FF: 0.3}).condition.endswith(SS)   # no edge
    assert interp_check.dnl_row_figure({TT: 0.5, SS: 0.3, FF: 0.5}).condition.endswith(TT)            # a tie


@pytest.mark.parametrize("per", [{}, {TT: 0.2, SS: None}, {TT: float("nan"), SS: 0.2}])
def test_phase_interp_dnl_row_on_a_netlist_missing_input_fails(per):
    _fails_the_row("dnl", interp_check.dnl_row_figure(per), "phase-interp")


# ------------------------------------------------------------------ phase-interp: the worst of one run's 64 codes
PLACES = (0, 31, 63)


def _windows(duty, idd, T=650e-12):
    return [{"period_s": T, "rise_lag_s": c * T / 64, "fall_lag_s": (c + 0.5) * T / 64, "duty": d, "idd_a": i}
            for c, (d, i) in enumerate(zip(duty, idd))]


def _code_values(base, span, planted):
    """64 unequal values near `base` with the `planted` {code: value} ones put in."""
    v = [base + span * ((c * 37) % 64) / 64 for c in range(64)]
    for c, x in planted.items():
        v[c] = x
    return v


@pytest.mark.parametrize("lo,hi", list(itertools.permutations(PLACES, 2)))
def test_one_runs_duty_and_current_over_the_codes(lo, hi):
    """benches/interp.figures: the least and the greatest duty and the largest current (and its code) of the
    64 code windows, each planted first, in the middle and last."""
    duty = _code_values(0.49, 0.01, {lo: 0.44, hi: 0.57})
    idd = _code_values(0.7e-3, 0.05e-3, {hi: 1.2e-3, lo: 0.5e-3})
    py = I.figures(_windows(duty, idd))
    assert (py["duty_min"], py["duty_max"]) == pytest.approx((0.44, 0.57))
    assert py["idd_max_a"] == pytest.approx(1.2e-3) and py["idd_max_code"] == hi
    assert py["idd_mean_a"] == pytest.approx(np.mean(idd))


def test_one_runs_current_tie_names_the_first_code():
    idd = _code_values(0.7e-3, 0.05e-3, {12: 1.2e-3, 40: 1.2e-3})
    assert I.figures(_windows([0.5] * 64, idd))["idd_max_code"] == 12


def _phase_from_dnl(dnl):
    """Phases (LSB) whose 64 steps (63 -> 0 across the period included) are 1 + dnl; sum(dnl) = 0."""
    steps = 1.0 + np.asarray(dnl)
    assert abs(steps.sum() - 64) < 1e-9
    return np.concatenate([[0.0], np.cumsum(steps[:-1])])


@pytest.mark.parametrize("at", PLACES)
def test_linearity_worst_dnl_and_smallest_step_at_first_middle_last_code(at):
    """|DNL| max is the magnitude (the planted -0.45 is the worst; +0.15 the largest positive), the smallest
    step 0.55 LSB, wherever the planted step stands."""
    d = np.zeros(64)
    d[at] = -0.45
    d[[5, 20, 47]] = 0.15
    lin = I.linearity(_phase_from_dnl(d))
    assert lin["dnl_max"] == pytest.approx(0.45) and lin["min_step"] == pytest.approx(0.55)
    assert lin["dnl"][at] == pytest.approx(-0.45)


@pytest.mark.parametrize("at", PLACES)
def test_linearity_worst_inl_at_first_middle_last_code(at):
    """One code's phase 0.6 LSB early: INL there -0.6 + 0.6/64 (the mean offset removed), the worst |INL|."""
    ph = np.arange(64.0)
    ph[at] -= 0.6
    lin = I.linearity(ph)
    assert lin["inl_max"] == pytest.approx(0.6 - 0.6 / 64)
    assert lin["inl"][at] == pytest.approx(-0.6 + 0.6 / 64)


# ------------------------------------------------------------------ phase-interp's Monte Carlo report
@pytest.mark.parametrize("r", range(3))
def test_phase_interp_mc_report_states_the_worst(r):
    cols = {"dnl": _rotations([0.21, 0.48, 0.33])[r], "inl": _rotations([0.95, 0.40, 0.62])[r],
            "min_step": _rotations([0.71, 0.64, 0.52])[r], "lo": _rotations([0.47, 0.445, 0.46])[r],
            "hi": _rotations([0.53, 0.54, 0.565])[r]}
    rows = [{"seed": i + 1, "dnl": cols["dnl"][i], "inl": cols["inl"][i], "meas_dnl": 0.1, "meas_inl": 0.1,
             "min_step": cols["min_step"][i], "fall_dnl": 0.1, "fall_inl": 0.1, "duty": [cols["lo"][i], cols["hi"][i]]}
            for i in range(3)]
    md = interp_check.mc_report_md({"cond": "tt_mm/27C/1.80V", "samples": 3, "trim_code": 3, "rows": rows,
                                    "limits": {"dnl": "<= 0.5", "inl": "<= 1.0", "duty": "45-55 %"}})
    assert "worst |DNL| rising: 0.480 LSB" in md and "samples past the limit: 0 of 3" in md
    assert "worst |INL| rising: 0.950 LSB" in md
    assert "smallest step: 0.520 LSB; duty 44.5 .. 56.5 %" in md


def test_phase_interp_mc_report_without_samples_raises():
    with pytest.raises(ValueError):
        interp_check.mc_report_md({"cond": "c", "samples": 0, "trim_code": 3, "rows": [], "limits": {}})


# ------------------------------------------------------------------ the pair
@pytest.mark.parametrize("r", range(3))
def test_pair_worst_dnl_inl_and_each_runs_duty_and_current(r):
    """The pair's Monte Carlo worst DNL and INL over the samples, wherever the worst sample stands; each line's
    duty and current are its run's least and greatest duty and largest current over the 64 codes."""
    lim = pair.limits()
    dnl, inl = _rotations([0.21, 0.62, 0.35])[r], _rotations([0.55, 0.30, 1.30])[r]

    def run(i, dnl, inl):
        duty = _code_values(0.49, 0.01, {PLACES[i]: 0.43 + 0.01 * i, PLACES[(i + 1) % 3]: 0.58 - 0.01 * i})
        idd = _code_values(0.7e-3, 0.05e-3, {PLACES[i]: (1.1 + 0.1 * i) * 1e-3})
        py = I.figures(_windows(duty, idd))
        py["rise"] |= {"dnl_max": dnl, "inl_max": inl}
        return {"py": py, "meas": {"rise": {"dnl_max": dnl, "inl_max": inl}}}

    runs = [run(i, dnl[i], inl[i]) | {"seed": i + 1} for i in range(3)]
    m = {"form": "short", "netlist": "a.spice", "ring_netlist": "b.spice", "gds": "g", "conds": [TT],
         "ring": {TT: run(0, 0.1, 0.2) | {"trim_code": 3}},
         "both": {"cond": "tt_mm/27C/1.80V", "trim_code": 3, "runs": runs},
         "seconds": 1.0}
    d = pair.report_data(m, lim)
    assert d["mc_stats"]["dnl"]["max"] == pytest.approx(0.62) and d["mc_stats"]["inl"]["max"] == pytest.approx(1.30)
    assert d["past"] == {"dnl": 1, "inl": 1}
    for i, ln in enumerate(d["mc"]):
        assert ln["duty"] == pytest.approx([0.43 + 0.01 * i, 0.58 - 0.01 * i])
        assert ln["idd_ma"] == pytest.approx(1.1 + 0.1 * i)
    assert "worst 0.620 LSB" in pair.report_md(d) and "worst 1.300 LSB" in pair.report_md(d)
