"""`dervish check`: run (or reuse) what the spec table needs and hold each figure against its limit.

Forms: short = tt/27/1.8 and the extremes ss/125/1.62, ff/-40/1.98 (plus sf, fs for the mode
row), 8 Monte Carlo samples; full = all 45 corners and 40 samples. Simulations are cached by
deck content (benches/runner.py), so nothing already simulated runs again."""
from __future__ import annotations

import json
import math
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
        worst, where = math.inf, ""
        rows = []
        for k in p.codes:
            for label, sf in (("nominal stack", p.trim.stack_factor if p.trim else 0), ("measured stack", stack_meas)):
                al = p.realised_alpha(0)
                if p.trim:
                    al[p.trim.path - 1] += sf * k / p.fingers
                for rule in ("mfile", "physical"):
                    m = analyse(al, dcgain=A, latch_rule=rule)
                    mg = float(m.margin) if int(m.dominant) == block.intended_mode else 0.0
                    rows.append((k, label, rule, mg, int(m.dominant)))
                    if mg < worst:
                        worst, where = mg, f"code {k}, {label}, {rule} rule (mode {int(m.dominant)})"
        figs["model_margin"] = Figure(value=worst, condition=f"A = {A:.1f} measured; stack factor nominal "
                                      f"{p.trim.stack_factor if p.trim else 0} / measured {stack_meas:.3f}; worst at {where}")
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
        from ..benches.jitter import (gates, noise_density, ring_jitter_jobs, ring_jitter_result,
                                      trnoise_check_job, trnoise_check_result)
        from ..benches.runner import run_jobs
        if not fm["jitter_conds"]:
            raise ValueError("this form does not simulate jitter")
        plan = []
        for c in fm["jitter_conds"]:
            nd = noise_density(block, c)
            f_est = (tr["table"][c.label][block.nominal_code]["freq_hz"] if tr and c.label in tr["table"] else 1.8e9)
            plan.append((c, nd, [trnoise_check_job(block, nd, c)] + ring_jitter_jobs(block, nd, c, f_est=f_est,
                                                                                     netlist=netlist)))
        dirs = run_jobs([j for *_, jobs in plan for j in jobs], what="jitter")   # every condition, every run at once
        worst, where, det, invalid = 0.0, "", [], []
        raw["jitter"] = {}
        at = 0
        for c, nd, jobs in plan:
            mine, at = dirs[at:at + len(jobs)], at + len(jobs)
            chk = trnoise_check_result(mine[0], nd)
            j = ring_jitter_result(mine[1:], nd, c, p.stages)
            bad = gates(j, chk["ratio_trnoise_over_noise"])
            raw["jitter"][c.label] = {"noise": j["noise"], "floor": j["floor"], "hand": j["hand"], "na": j["na"],
                                     "si_white": j["si_white"], "check_ratio": chk["ratio_trnoise_over_noise"],
                                     "gates_failed": bad}
            v = j["noise"]["jitter_rms_s"]
            det.append(f"{c.label}: {v * 1e12:.3f} ps rms over {j['noise']['periods']} periods of {j['noise']['runs']} runs "
                       f"(95 % {j['noise']['ci95_s'][0] * 1e12:.3f}..{j['noise']['ci95_s'][1] * 1e12:.3f}); noiseless floor "
                       f"{j['floor']['jitter_rms_s'] * 1e12:.4f} ps; trnoise/.noise density {chk['ratio_trnoise_over_noise']:.3f}; "
                       f"hand estimate {j['hand']['jitter_rms_s'] * 1e12:.3f} ps")
            invalid += [f"{c.label}: {b}" for b in bad]
            if v > worst:
                worst, where = v, c.label
        _step("jitter", t0)
        figs["period_jitter"] = Figure(value=worst, condition=f"worst at {where}", detail=det + [
            f"BENCH GATE FAILED, figure not trusted: {b}" for b in invalid], invalid=invalid)
    if "area" in want:
        figs["area"] = area_figure(block_name) if config is None else area_figure(block_name, block)
    return figs, raw


def supply_figure(block, tr: dict) -> Figure:
    """The supply-current row: the MAXIMUM over the conditions, each at the trim code picked for it."""
    vals = [(lab, k, tr["table"][lab][k]["idd_a"]) for lab, k in tr["picked"].items() if k is not None]
    lab, k, worst = max(vals, key=lambda x: x[2])
    nominal = max(((lab2, row[block.nominal_code]["idd_a"]) for lab2, row in tr["table"].items()), key=lambda x: x[1])
    rail = ("block's vdd pin only; the sampler buffers on their own rail" if block.load.supply == "separate"
            else "block and sampler buffers on one vdd")
    detail = [f"for information, at the nominal code {block.nominal_code} (untrimmed) the worst "
              f"is {nominal[1] * 1e3:.3f} mA at {nominal[0]}"]
    if block.load.supply == "separate":
        ld = tr["table"][lab][k].get("idd_load_a")
        detail.append(f"for information, the eight sampler buffers (not this block) draw {ld * 1e3:.3f} mA there")
    return Figure(value=worst, condition=f"worst of {len(vals)} conditions at picked code: {lab} code {k} ({rail})",
                  detail=detail)


def duty_figure(st: dict, tr: dict, mc: dict) -> Figure:
    """The duty row: the MINIMUM and the MAXIMUM over every port of every oscillating run (start-up runs,
    the picked trim code of each condition, every Monte Carlo sample)."""
    ds = [(f"{lab} start {r['seed']}", d) for lab, rr in st.items() for r in rr if r["status"] == "oscillating" for d in r["duty"]]
    ds += [(f"{lab} code {k}", d) for lab, k in tr["picked"].items() if k is not None for d in tr["table"][lab][k]["duty"]]
    ds += [(f"MC sample {r['seed']}", d) for r in mc["runs"] if r["status"] == "oscillating" for d in r["duty"]]
    lo, hi = min(ds, key=lambda x: x[1]), max(ds, key=lambda x: x[1])
    return Figure(value=(lo[1], hi[1]), condition=f"{len(ds)} phase duties; min at {lo[0]}, max at {hi[0]}")


def phase_step_figure(mc: dict, code: int) -> Figure:
    """The phase-step row: the rms over ALL samples and ALL edge-order steps (montecarlo.phase_step_stats)."""
    return Figure(value=mc["phase_step_rms_deg"],
                  condition=f"{mc['samples']} MC samples x 8 steps, {mc['cond']}, code {code}",
                  detail=[f"largest single step error {mc['phase_step_max_deg']:.2f} deg"])


def area_figure(block_name: str, candidate: "blocks_mod.Block | None" = None) -> Figure:
    """The signed-off layout's bounding box. A measurement that fails is a FAIL (value None, the error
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
    those rows of a summary of the same design, form and netlist and leaves the others."""
    from . import summary
    old = summary.read(path)
    merged = list(rows)
    if old and old.get("design_key") == summary.design_key(block_name) and old.get("form") == form and \
            old.get("netlist") == (summary.netlist_kind(netlist) if config is None else "candidate"):
        have = {r["id"] for r in rows}
        merged += [{"id": rid, **r} for rid, r in old["rows"].items() if rid not in have]
    return summary.write(path, block_name, form, netlist, merged, config=config, command=cmd)
