"""`dervish check`: run (or reuse) what the spec table needs and hold each figure against its limit.

Forms: short = tt/27/1.8 and the extremes ss/125/1.62, ff/-40/1.98 (plus sf, fs for the mode
row), 8 Monte Carlo samples; full = all 45 corners and 40 samples. Simulations are cached by
deck content (benches/runner.py), so nothing already simulated runs again."""
from __future__ import annotations

import json
import math
import numbers
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import BUILD
from .. import blocks as blocks_mod
from ..benches import conditions as C
from ..benches.corners import startup_at, trim_sweep
from ..benches.montecarlo import FULL_SAMPLES, SHORT_SAMPLES, run_mc
from ..benches.unitstage import measure as measure_unit
from ..model import analyse
from .table import fmt_value, load

ALL_ROWS = ("mode", "model_margin", "frequency", "supply_current", "duty", "phase_step_error", "period_jitter",
            "area")


@dataclass
class Figure:
    value: object
    condition: str
    detail: list[str] = field(default_factory=list)
    estimate: bool = False      # a stated estimate: printed, never judged PASS
    error: str | None = None    # the measurement failed: the row is a FAIL with this reason
    invalid: list[str] = field(default_factory=list)   # the bench's own gates that failed: the row fails


def mode_figure(runs, intended: int, condition: str = "") -> Figure:
    """The mode row: the intended mode in every run, else the first offending mode (0 = latch or irregular)."""
    bad = [(lab, s, r) for lab, s, r in runs if not (r["status"] == "oscillating" and r["mode"] == intended)]
    # a run that is not oscillating counts as mode 0 whatever its mode field says
    value = (bad[0][2]["mode"] if bad[0][2]["status"] == "oscillating" else 0) if bad else intended
    return Figure(value=value, condition=condition or f"{len(runs)} runs",
                  detail=[f"{lab} start {s}: {r['status']} mode {r['mode']} {r['notes'][:1]}" for lab, s, r in bad[:10]])


def _forms(form: str):
    """The conditions and counts of each form. short: CI's schematic form; full: the specification's;
    post: the extracted netlist at the three short-form corners (CI and `make signoff`)."""
    if form == "short":
        return dict(mode_conds=C.SHORT_MODE, spec_conds=C.SHORT_SPEC, mc=SHORT_SAMPLES,
                    jitter_conds=C.SHORT_SPEC, seeds=8, code_starts="extremes")
    if form == "full":
        return dict(mode_conds=C.FULL, spec_conds=C.FULL, mc=FULL_SAMPLES, jitter_conds=C.SHORT_SPEC, seeds=8,
                    code_starts="all")
    if form == "post":   # post-layout re-simulation: tt and the two extremes
        return dict(mode_conds=C.SHORT_SPEC, spec_conds=C.SHORT_SPEC, mc=SHORT_SAMPLES, jitter_conds=(), seeds=8,
                    code_starts=None)
    raise ValueError(f"unknown form {form!r} (short, full or post)")


def _step(msg, t0):
    print(f"[check] {msg} ({time.time() - t0:.0f} s)", flush=True)


def gather(block_name: str, form: str = "short", netlist: Path | None = None, only=None,
           post_layout: bool = False, config: Path | None = None) -> tuple[dict, dict]:
    """Measure every row (or `only` those); returns ({row id: Figure}, raw data). `config`: another
    configuration of the block (a design candidate) in place of its block.yaml."""
    fm = _forms(form)
    block = blocks_mod.load(block_name, config)
    p = block.params
    want = set(only or ALL_ROWS)
    figs, raw = {}, {}
    t0 = time.time()
    need_start = want & {"mode", "duty"}
    need_trim = want & {"mode", "supply_current", "duty", "frequency"}
    st, tr, mc = {}, None, None
    if need_start:
        st = startup_at(block, fm["mode_conds"], seeds=fm["seeds"], netlist=netlist, what="check start-up")
        _step(f"start-up at {len(fm['mode_conds'])} conditions x {fm['seeds'] + 2} starts", t0)
    code_runs = []
    if "mode" in want and fm["code_starts"] and p.trim:
        # every start state at other trim codes too (tt): no code may open a second stable state
        codes = [c for c in (p.codes if fm["code_starts"] == "all" else (min(p.codes), max(p.codes)))
                 if c != block.nominal_code]
        from ..benches.tran import Case, simulate, starts
        cs = [Case(block, p, C.NOMINAL, s_, code=k, netlist=netlist) for k in codes
              for s_ in starts(p.stages, C.NOMINAL.vdd, fm["seeds"])]
        code_runs = [(f"{C.NOMINAL.label} code {c.code}", str(c.start.seed), r)
                     for c, r in zip(cs, simulate(cs, what="check starts per trim code"))]
        _step(f"every start at trim codes {codes}", t0)
    if need_trim:
        tr = trim_sweep(block, fm["spec_conds"], netlist=netlist, what="check trim")
        raw["trim"] = {k: v for k, v in tr.items() if k != "table"} | {
            "table": {lab: {str(k): {x: r[x] for x in ("mode", "status", "freq_hz", "idd_a", "duty")}
                            for k, r in row.items()} for lab, row in tr["table"].items()}}
        _step(f"trim sweep at {len(tr['conds'])} conditions x {len(p.codes)} codes", t0)
    if want & {"mode", "phase_step_error", "duty"}:
        mc = run_mc(block, samples=fm["mc"], netlist=netlist)
        raw["mc"] = {k: v for k, v in mc.items() if k != "runs"}
        _step(f"Monte Carlo {fm['mc']} samples", t0)

    if "mode" in want:
        runs = [(lab, str(r["seed"]), r) for lab, rr in st.items() for r in rr]
        runs += [(lab, f"op code {k}", r) for lab, row in tr["table"].items() for k, r in row.items()]
        runs += [(f"tt_mm MC", f"sample {r['seed']}", r) for r in mc["runs"]]
        runs += code_runs
        figs["mode"] = mode_figure(runs, block.intended_mode,
                                   f"{len(runs)} runs: {len(st)} conditions x {fm['seeds'] + 2} starts, every code "
                                   f"(op start), {len(code_runs)} starts at other codes (tt), {len(mc['runs'])} MC")
    if "model_margin" in want:
        u0 = measure_unit(block, C.NOMINAL, code=0, quiet=True)
        u7 = measure_unit(block, C.NOMINAL, code=max(p.codes), quiet=True)
        ucode = measure_unit(block, C.NOMINAL, quiet=True)
        A = ucode.dcgain
        unit_gm = u0.gm / (sum(p.realised_alpha(0)) * p.fingers)
        stack_meas = (u7.gm - u0.gm) / unit_gm / max(p.codes) if p.trim else 0.0
        rows = margin_rows(p, block.intended_mode, A, stack_meas)
        figs["model_margin"] = margin_figure(rows, A, p.trim.stack_factor if p.trim else 0, stack_meas)
        raw["model_margin"] = {"A": A, "stack_measured": stack_meas, "rows": rows}
    if "frequency" in want:
        r = tr["table"][C.NOMINAL.label][block.nominal_code]
        fu, ft = tr["f_untrimmed_range"], tr["f_trimmed_range"]
        figs["frequency"] = Figure(
            value=r["freq_hz"], condition=f"{C.NOMINAL.label}, code {block.nominal_code}, OP start",
            detail=[f"trim over {len(tr['conds'])} conditions (target {tr['f_target_hz'] / 1e9:.3f} GHz; spread = (max - min) / target): untrimmed "
                    f"{fu[0] / 1e9:.3f} .. {fu[1] / 1e9:.3f} GHz (spread {100 * tr['spread_untrimmed']:.1f} %), at the "
                    f"picked code {ft[0] / 1e9:.3f} .. {ft[1] / 1e9:.3f} GHz (spread {100 * tr['spread_trimmed']:.1f} %)",
                    "picked codes: " + ", ".join(f"{lab} {k}" for lab, k in tr["picked"].items())])
    if "supply_current" in want:
        figs["supply_current"] = supply_figure(block, tr)
    if "duty" in want:
        figs["duty"] = duty_figure(st, tr, mc)
    if "phase_step_error" in want:
        figs["phase_step_error"] = phase_step_figure(mc, block.nominal_code)
    if "period_jitter" in want:
        from ..benches.jitter import (isf_jobs, jitter_f_est, noise_density, ring_jitter_jobs, source_check_job,
                                      deck_tstop)
        from ..benches.runner import run_jobs
        if not fm["jitter_conds"]:
            raise ValueError("this form does not simulate jitter")
        plan = []
        for c in fm["jitter_conds"]:
            nd = noise_density(block, c)
            f_est = jitter_f_est(block, c, tr, netlist)
            plan.append((c, nd, [source_check_job(block, nd, c)] + ring_jitter_jobs(block, nd, c, f_est=f_est,
                                                                                     netlist=netlist)))
        dirs = run_jobs([j for *_, jobs in plan for j in jobs], what="jitter")   # every condition, every run at once
        # the impulse-sensitivity runs (issue 46) are scheduled on each noiseless control's measured period
        at, isf_plan = 0, []
        for c, nd, jobs in plan:
            mine, at = dirs[at:at + len(jobs)], at + len(jobs)
            isf_plan.append((mine, isf_jobs(block, nd, c, jobs[-1], mine[-1], p), deck_tstop(jobs[-1].deck)))
        isf_dirs = run_jobs([j for _, jobs, _ in isf_plan for j in jobs], what="jitter impulse sensitivity")
        per, det, invalid = [], [], []
        raw["jitter"] = {}
        at = 0
        for (c, nd, jobs), (mine, ijobs, tstop) in zip(plan, isf_plan):
            idirs, at = isf_dirs[at:at + len(ijobs)], at + len(ijobs)
            raw["jitter"][c.label], line = jitter_at(p, c, nd, mine, idirs, tstop)
            det.append(line)
            invalid += [f"{c.label}: {b}" for b in raw["jitter"][c.label]["gates_failed"]]
            per.append((c.label, raw["jitter"][c.label]["noise"]["jitter_rms_s"]))
        _step("jitter", t0)
        figs["period_jitter"] = jitter_figure(per, det, invalid)
    if mc is not None:
        # issue 45: the rows that claim something over the Monte Carlo samples fail when its samples are one draw
        gate_failed(figs, ("mode", "duty", "phase_step_error"), mc["cond"], mc["gates_failed"])
    if "area" in want:
        figs["area"] = area_figure(block_name) if config is None else area_figure(block_name, block)
    return figs, raw


def extreme(items, value, *, largest: bool, what: str, label=lambda it: it[0]):
    """The item of `items` whose value(item) is the LARGEST (largest=True) or the SMALLEST (largest=False); of
    equal values the FIRST in the order given. No item at all, or a value that is None, NaN or not a number,
    raises ValueError naming `what` and the item's label(item): never an extreme of part of the inputs."""
    best, best_v, seen = None, None, False
    for it in items:
        v = value(it)
        if isinstance(v, bool) or not isinstance(v, numbers.Real) or math.isnan(v):
            raise ValueError(f"{what}: {label(it)} has no number ({v!r})")
        if not seen or (v > best_v if largest else v < best_v):
            best, best_v, seen = it, v, True
    if not seen:
        raise ValueError(f"{what}: nothing to take the {'largest' if largest else 'smallest'} of")
    return best


def _unpicked(tr: dict) -> list[str]:
    """The conditions where the trim bench picked no code (no code keeps the intended mode)."""
    return [lab for lab, k in tr["picked"].items() if k is None]


def supply_figure(block, tr: dict) -> Figure:
    """The supply-current row: the MAXIMUM over the conditions, each at the trim code picked for it; of equal
    currents the first condition in tr["picked"]'s order. No condition, a condition without a picked code, or
    a current that is missing or not a number fails the row (value None, the reason as its error)."""
    rail = ("block's vdd pin only; the sampler buffers on their own rail" if block.load.supply == "separate"
            else "block and sampler buffers on one vdd")
    try:
        if _unpicked(tr):
            raise ValueError(f"supply current: no picked trim code at {', '.join(_unpicked(tr))}: not measured there")
        vals = [(lab, k, tr["table"][lab][k].get("idd_a")) for lab, k in tr["picked"].items()]
        lab, k, worst = extreme(vals, lambda x: x[2], largest=True, what="supply current",
                                label=lambda x: f"{x[0]} code {x[1]}")
    except ValueError as e:
        return Figure(value=None, condition=f"worst of {len(tr['picked'])} conditions at picked code: not measured "
                                            f"({rail})", error=str(e))
    try:
        nominal = extreme(((lab2, row[block.nominal_code].get("idd_a")) for lab2, row in tr["table"].items()),
                          lambda x: x[1], largest=True, what="supply current at the nominal code")
        info = f"is {nominal[1] * 1e3:.3f} mA at {nominal[0]}"
    except (ValueError, KeyError) as e:
        info = f"is not known ({type(e).__name__}: {e})"
    detail = [f"for information, at the nominal code {block.nominal_code} (untrimmed) the worst {info}"]
    if block.load.supply == "separate":
        ld = tr["table"][lab][k].get("idd_load_a")
        detail.append(f"for information, the eight sampler buffers (not this block) draw {ld * 1e3:.3f} mA there")
    return Figure(value=worst, condition=f"worst of {len(vals)} conditions at picked code: {lab} code {k} ({rail})",
                  detail=detail)


def duty_figure(st: dict, tr: dict, mc: dict) -> Figure:
    """The duty row: the MINIMUM and the MAXIMUM over every port of every oscillating run (start-up runs,
    the picked trim code of each condition, every Monte Carlo sample); of equal duties the first in that order.
    No duty at all, an oscillating run without duty values, a condition without a picked code, or a duty that is
    missing or not a number fails the row (value None, the reason as its error)."""
    runs = [(f"{lab} start {r['seed']}", r) for lab, rr in st.items() for r in rr if r["status"] == "oscillating"]
    runs += [(f"{lab} code {k}", tr["table"][lab][k]) for lab, k in tr["picked"].items() if k is not None]
    runs += [(f"MC sample {r['seed']}", r) for r in mc["runs"] if r["status"] == "oscillating"]
    try:
        if _unpicked(tr):
            raise ValueError(f"duty: no picked trim code at {', '.join(_unpicked(tr))}: not measured there")
        empty = [where for where, r in runs if not r.get("duty")]
        if empty:
            raise ValueError(f"duty: no duty values in {len(empty)} oscillating runs, first {empty[0]}")
        ds = [(where, d) for where, r in runs for d in r["duty"]]
        lo = extreme(ds, lambda x: x[1], largest=False, what="duty")
        hi = extreme(ds, lambda x: x[1], largest=True, what="duty")
    except ValueError as e:
        return Figure(value=None, condition="phase duties: not measured", error=str(e))
    return Figure(value=(lo[1], hi[1]), condition=f"{len(ds)} phase duties; min at {lo[0]}, max at {hi[0]}")


def margin_rows(p, intended_mode: int, A: float, stack_meas: float) -> list[tuple]:
    """The model margin of every trim code x stack factor (nominal, measured) x latch rule: (code, stack,
    rule, margin, dominant mode); the margin is 0 where the dominant mode is not the intended one."""
    rows = []
    for k in p.codes:
        for label, sf in (("nominal stack", p.trim.stack_factor if p.trim else 0), ("measured stack", stack_meas)):
            al = p.realised_alpha(0)
            if p.trim:
                al[p.trim.path - 1] += sf * k / p.fingers
            for rule in ("mfile", "physical"):
                m = analyse(al, dcgain=A, latch_rule=rule)
                mg = float(m.margin) if int(m.dominant) == intended_mode else 0.0
                rows.append((k, label, rule, mg, int(m.dominant)))
    return rows


def margin_figure(rows: list[tuple], A: float, stack_nominal, stack_meas: float) -> Figure:
    """The model-margin row: the SMALLEST margin over `rows` (margin_rows); of equal margins the first. No
    row, or a margin that is None or not a number, fails the row (value None, the reason as its error)."""
    head = f"A = {A:.1f} measured; stack factor nominal {stack_nominal} / measured {stack_meas:.3f}; worst at "
    try:
        k, label, rule, mg, mode = extreme(rows, lambda x: x[3], largest=False, what="model margin",
                                           label=lambda x: f"code {x[0]}, {x[1]}, {x[2]} rule")
    except ValueError as e:
        return Figure(value=None, condition=head + "- (not measured)", error=str(e))
    return Figure(value=mg, condition=head + f"code {k}, {label}, {rule} rule (mode {mode})")


def gate_failed(figs: dict, rows, where: str, reasons: list[str]) -> None:
    """A bench gate that failed at `where` fails each of `rows` present in figs (Figure.invalid), and its detail
    says so; no reasons: nothing changes."""
    for rid in rows:
        if reasons and rid in figs:
            f = figs[rid]
            f.invalid = f.invalid + [f"{where}: {b}" for b in reasons]
            f.detail = f.detail + [f"BENCH GATE FAILED, figure not trusted: {where}: {b}" for b in reasons]


def jitter_at(p, c, nd: dict, dirs: list[Path], isf_dirs: list[Path], tstop: float) -> tuple[dict, str]:
    """One jitter condition from its runs: dirs = [source check, noise segments..., noiseless control], isf_dirs =
    the impulse runs (one per ring node), tstop = the control's. Returns (its data with the gates that failed,
    its detail line)."""
    from ..benches.jitter import gates, isf_estimate, ring_jitter_result, source_check_result
    from ..benches.tran import ring_nodes
    chk = source_check_result(dirs[0], nd)
    j = ring_jitter_result(dirs[1:], nd, c, p.stages)
    j["isf"] = isf_estimate(dirs[-1], isf_dirs, nd, c, ring_nodes(p), tstop)
    bad = gates(j, chk["ratio_source_over_noise"])
    v, iv = j["noise"]["jitter_rms_s"], j["isf"]["jitter_rms_s"]
    line = (f"{c.label}: {v * 1e12:.3f} ps rms over {j['noise']['periods']} periods of {j['noise']['runs']} runs "
            f"(95 % {j['noise']['ci95_s'][0] * 1e12:.3f}..{j['noise']['ci95_s'][1] * 1e12:.3f}); noiseless floor "
            f"{j['floor']['jitter_rms_s'] * 1e12:.4f} ps; noise source/.noise density {chk['ratio_source_over_noise']:.3f}; "
            f"impulse-sensitivity estimate {iv * 1e12:.3f} ps (transient / estimate "
            f"{v / iv if iv > 0 else float('inf'):.2f})")
    return ({"noise": j["noise"], "floor": j["floor"], "isf": j["isf"], "na": j["na"], "si_white": j["si_white"],
             "check_ratio": chk["ratio_source_over_noise"], "gates_failed": bad}, line)


def jitter_figure(per: list[tuple[str, float]], detail: list[str], invalid: list[str]) -> Figure:
    """The period-jitter row: the LARGEST rms period jitter over the conditions, per = [(condition, jitter
    s rms)]; of equal values the first. The bench gates that failed (invalid) fail the row. No condition, or a
    jitter that is None or not a number, fails the row (value None, the reason as its error)."""
    detail = detail + [f"BENCH GATE FAILED, figure not trusted: {b}" for b in invalid]
    try:
        where, worst = extreme(per, lambda x: x[1], largest=True, what="period jitter")
    except ValueError as e:
        return Figure(value=None, condition="worst at - (not measured)", detail=detail, invalid=invalid, error=str(e))
    return Figure(value=worst, condition=f"worst at {where}", detail=detail, invalid=invalid)


def phase_step_figure(mc: dict, code: int) -> Figure:
    """The phase-step row: the rms over ALL samples and ALL edge-order steps (montecarlo.phase_step_stats)."""
    return Figure(value=mc["phase_step_rms_deg"],
                  condition=f"{mc['samples']} MC samples x 8 steps, {mc['cond']}, code {code}",
                  detail=[f"largest single step error {mc['phase_step_max_deg']:.2f} deg"])


def area_figure(block_name: str, candidate: "blocks_mod.Block | None" = None) -> Figure:
    """The generated layout's bounding box. A measurement that fails is a FAIL (value None, the error
    named), never an estimate. An estimate, marked and never judged PASS, stands only for a candidate
    configuration (its layout is not the one in build/layout)."""
    if candidate is not None:
        return area_estimate(candidate, "candidate configuration, not the drawn layout")
    try:
        from ..signoff.extract import area as layout_area
        a = layout_area(block_name)
        um2 = a["um2"] if isinstance(a, dict) else a[0]
    except Exception as e:  # noqa: BLE001 - reported as the row's failure, not replaced by an estimate
        return Figure(value=None, condition=f"layout area not measured: {type(e).__name__}: {str(e)[:200]}",
                      error=f"{type(e).__name__}: {str(e)[:200]}")
    return Figure(value=um2 * 1e-6, condition=f"layout bounding box {um2:.0f} um^2")


def area_estimate(block: "blocks_mod.Block", why: str) -> Figure:
    """A stated estimate of the area from the finger count (a candidate configuration)."""
    p = block.params
    fingers = p.stages * (sum(p.path_fingers.values()) + (2 * sum(p.trim.segment_fingers) if p.trim else 0)
                          + (sum(f for *_, f in p.output_buffer.inverters(p, 0)) if p.output_buffer else 0))
    pitch = 1.2            # um per finger, contacted poly pitch with L = 0.25
    h = p.wn + p.wp + 6.0  # n row + p row + taps and routing, um
    est = fingers * pitch * h * 2.0 * 1e-6   # x2 for routing and guard ring
    return Figure(value=est, condition=f"ESTIMATE ({why}): {fingers} finger pairs", estimate=True)


def table(block_name: str, figs: dict) -> tuple[list[dict], bool]:
    rows = load(block_name)
    out, all_ok = [], True
    for r in rows:
        if r.id not in figs:
            continue
        f = figs[r.id]
        if f.error is not None or f.value is None:
            ok, margin = False, None
        else:
            ok, margin = r.judge(f.value)
            ok = ok and not f.estimate and not f.invalid   # an estimate is never PASS; a failed bench gate fails
        all_ok &= ok
        out.append({"id": r.id, "row": r.name, "condition": f.condition,
                    "measured": measured_text(f.value, r.unit, f.error),
                    "value": f.value, "unit": r.unit, "error": f.error, "limit": r.limit_text(), "brief": r.brief,
                    "margin": None if margin is None else margin, "pass": ok, "estimate": f.estimate,
                    "detail": f.detail})
    return out, all_ok


def measured_text(value, unit: str, error: str | None = None) -> str:
    """A row's measured figure as the tables print it."""
    if error is not None or value is None:
        return f"not measured ({error or 'no value'})"
    return fmt_value(value, unit)


def render(rows: list[dict], title: str) -> str:
    lines = [f"## {title}", "", "| row | condition | measured | limit | brief's figure | margin | verdict |",
             "|---|---|---|---|---|---|---|"]
    for r in rows:
        m = "-" if r["margin"] is None else f"{100 * r['margin']:+.1f} %"
        v = "ESTIMATE (not judged)" if r["estimate"] else ("PASS" if r["pass"] else "FAIL")
        lines.append(f"| {r['row']} | {r['condition']} | {r['measured']} | {r['limit']} | {r['brief']} | {m} | {v} |")
    for r in rows:
        for d in r["detail"]:
            lines.append(f"- {r['id']}: {d}")
    return "\n".join(lines) + "\n"


REPORT_ROW_KEYS = ("id", "row", "condition", "value", "unit", "error", "limit", "brief", "margin", "pass", "estimate",
                   "detail")


def report_data(title: str, command: str, rows: list[dict]) -> dict:
    """What reports/<block>-spec*.md shows (dervish.views.trace publishes it beside the report): the
    rows of `table` with their values and units; the printed figures are formatted from them."""
    return {"title": title, "command": command, "rows": [{k: r[k] for k in REPORT_ROW_KEYS} for r in rows]}


def report_md(data: dict) -> str:
    """reports/<block>-spec*.md from its data (pure)."""
    rows = [r | {"measured": measured_text(r["value"], r["unit"], r["error"])} for r in data["rows"]]
    ok = all(r["pass"] for r in rows)
    return (f"# {data['title']}\n\nGenerated by `{data['command']}`; every figure measured by "
            "the benches named in the conditions (see docs/spec-review.md for the limits).\n\n"
            + render(rows, "Table") + f"\nOverall: {'PASS' if ok else 'FAIL'}\n")


def run(block_name: str, form: str = "short", netlist: Path | None = None, only=None, as_json=False,
        report: Path | None = None, config: Path | None = None) -> int:
    t0 = time.time()
    figs, raw = gather(block_name, form, netlist=netlist, only=only, config=config)
    rows, ok = table(block_name, figs)
    title = f"{block_name} specification, {form} form" + (f" (netlist {Path(netlist).name})" if netlist else "") + (
        f" (candidate {Path(config).name})" if config else "")
    cmd = f"dervish check {block_name} --form {form}" + (f" --rows {','.join(only)}" if only else "") + (
        f" --netlist {Path(netlist).name}" if netlist else "") + (f" --config {Path(config).name}" if config else "")
    out_dir = BUILD / "results"
    out_dir.mkdir(parents=True, exist_ok=True)
    tag = ("_alt" if netlist else "") + (f"_{Path(config).stem}" if config else "")
    (out_dir / f"check_{block_name}_{form}{tag}.json").write_text(
        json.dumps({"rows": rows, "raw": raw}, default=str, indent=1))
    if as_json:
        print(json.dumps({"pass": ok, "rows": rows}, default=str))
    else:
        print(render(rows, title))
        print(f"overall: {'PASS' if ok else 'FAIL'}  ({time.time() - t0:.0f} s)")
    if report:
        from ..views.trace import publish
        publish(Path(report), report_md, report_data(title, cmd, rows))
        if form == "full":      # the summary `dervish unmet` and the sign-off verdicts read
            write_summary(Path(report).with_suffix(".json"), block_name, form, netlist, rows, config, cmd)
    return 0 if ok else 1


def write_summary(path: Path, block_name: str, form: str, netlist: Path | None, rows: list[dict],
                  config: Path | None = None, cmd: str = "") -> Path:
    """reports/<block>-spec*.json beside the full form's report. A run of some rows only (--rows) updates
    those rows of a summary of the same design, form and netlist (the same file: an extraction's copy is
    named by its content) and leaves the others."""
    from . import summary
    old = summary.read(path)
    merged = list(rows)
    if old and old.get("design_key") == summary.design_key(block_name) and old.get("form") == form and \
            old.get("netlist") == (summary.netlist_kind(netlist) if config is None else "candidate") and \
            old.get("netlist_file") == (Path(netlist).name if netlist else None):
        have = {r["id"] for r in rows}
        merged += [{"id": rid, **r} for rid, r in old["rows"].items() if rid not in have]
    return summary.write(path, block_name, form, netlist, merged, config=config, command=cmd)
