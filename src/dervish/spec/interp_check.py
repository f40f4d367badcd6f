"""`dervish check phase-interp`: the interpolator's spec table (blocks/phase-interp/spec.yaml).

Forms: short = tt/27/1.8 and the extremes ss/125/1.62, ff/-40/1.98, 8 Monte Carlo samples (CI);
full = all 45 conditions and 40 samples. At every condition octal-sampler's schematic, at the trim
code its own trim bench picks there, drives the interpolator through all 64 codes in one circuit
(benches/interp.py); the Monte Carlo replays octal-sampler's nominal tt port waveforms. Rows are held
by the generic table of spec.check (judge, render, summary); the full form publishes
reports/phase-interp-spec.md (+ .data.json, .json summary, the INL/DNL curves as a PNG)."""
from __future__ import annotations

import json
import time
from pathlib import Path

import numpy as np

from .. import BUILD, REPO
from ..kit import require
from ..benches import conditions as C
from ..benches import interp as I
from ..model import interp as M
from . import check
from .check import Figure, extreme

FORMS = ("short", "full")
ALL_ROWS = ("dnl", "inl", "monotonic", "duty", "supply_current", "area")
FULL_SAMPLES, SHORT_SAMPLES = 40, 8
# beside the judged rows, in the full form only: both blocks' mismatch together (not judged; each sample a
# full ring-driven run, so fewer of them)
BOTH_SAMPLES = 8


def _forms(form: str) -> dict:
    if form == "short":
        return {"spec_conds": C.SHORT_SPEC, "mc": SHORT_SAMPLES}
    if form == "full":
        return {"spec_conds": C.FULL, "mc": FULL_SAMPLES}
    raise ValueError(f"unknown form {form!r} (short or full)")


def _step(msg, t0):
    print(f"[check] {msg} ({time.time() - t0:.0f} s)", flush=True)


def measure(block_name: str = "phase-interp", form: str = "short", netlist: Path | None = None,
            ring_netlist: Path | None = None) -> dict:
    """Every simulation of the form (cached): {"ring": {cond label: result}, "mc": {...}, "picked": {...}}.
    netlist: the interpolator's netlist (None: the schematic); ring_netlist: octal-sampler's, whose trim codes
    are then picked on it too (post-layout: both blocks' RC-extracted netlists)."""
    fm = _forms(form)
    b = I.load(block_name)
    t0 = time.time()
    conds = list(fm["spec_conds"])
    picked = I.trim_codes(b, conds, ring_netlist)
    _step(f"{b.driven_by} trim codes at {len(conds)} conditions", t0)
    # the Monte Carlo replays the tt run's ports: the tt run goes first with as many other conditions as
    # fill the cores, the rest run beside the Monte Carlo (on 2 cores: tt + ss, then ff beside 8 samples)
    from concurrent.futures import ThreadPoolExecutor

    from ..benches.runner import ncores
    first = [C.NOMINAL] + [c for c in conds if c != C.NOMINAL][:max(0, ncores() - 1)]
    rest = [c for c in conds if c not in first]
    ring = I.run_ring(b, first, netlist=netlist, picked=picked, ring_netlist=ring_netlist)
    with ThreadPoolExecutor(1) as ex:
        later = ex.submit(I.run_ring, b, rest, netlist, picked, I.CODES, ring_netlist) if rest else None
        mc = I.run_mc(b, fm["mc"], Path(ring[C.NOMINAL.label]["dir"]), netlist=netlist)
        ring |= later.result() if later else {}
    ring = {c.label: ring[c.label] for c in conds}
    _step(f"ring-driven runs, 64 codes each, at {len(conds)} conditions, and Monte Carlo {fm['mc']} samples", t0)
    both = None
    if form == "full" and ring_netlist is None:
        both = I.run_mc_both(b, BOTH_SAMPLES, trim_code=picked[C.NOMINAL.label])
        _step(f"Monte Carlo of both blocks together, {BOTH_SAMPLES} samples (not judged)", t0)
    return {"ring": ring, "mc": mc, "both": both, "picked": picked, "form": form, "seconds": time.time() - t0}


def _all_cases(data: dict):
    """(where, run) of every run: every condition, every Monte Carlo sample."""
    for lab, r in data["ring"].items():
        yield f"{lab} (trim {r['trim_code']})", r
    for r in data["mc"]["runs"]:
        yield f"{data['mc']['cond']} sample {r['seed']}", r


def failed_runs(data: dict) -> list[tuple[str, str]]:
    """(where, why) of every run that could not be measured (benches/interp.analyse_run)."""
    return [(w, r["failed"]) for w, r in _all_cases(data) if "failed" in r]


def _cases(data: dict):
    """(where, python figures, .meas figures) of every measured run: every condition, every Monte Carlo sample."""
    for w, r in _all_cases(data):
        if "failed" not in r:
            yield w, r["py"], r["meas"]


def figures(data: dict, block_name: str = "phase-interp") -> dict:
    """The rows' figures: the worst over every condition and Monte Carlo sample."""
    cases = list(_cases(data))
    n_cond, n_mc = len(data["ring"]), len(data["mc"]["runs"])
    where = f"{n_cond} conditions + {n_mc} MC samples"
    figs = {}
    ring = [(lab, r) for lab, r in data["ring"].items() if "failed" not in r]
    if not cases or not ring:
        for rid in ("dnl", "inl", "monotonic", "duty", "supply_current"):
            figs[rid] = Figure(value=None, condition=where)
        cases = []
    # each worst of equal values is the first run in _cases' order; a value that is None or not a number
    # raises (check.extreme)
    for rid, key in (("dnl", "dnl_max"), ("inl", "inl_max")) if cases else ():
        w, py, mm = extreme(cases, lambda c: c[1]["rise"][key], largest=True, what=f"{rid} (rising edge)")
        fall = extreme(cases, lambda c: c[1]["fall"][key], largest=True, what=f"{rid} (falling edge)")
        figs[rid] = Figure(value=py["rise"][key], condition=f"worst of {where}: {w}", detail=[
            f"second path (.meas) there: {mm['rise'][key]:.3f} LSB",
            f"falling edge (reported, not judged): worst {fall[1]['fall'][key]:.3f} LSB at {fall[0]}"])
    if not cases:
        return _fail_rows(figs, data, block_name)
    bad = [(w, int(np.sum(np.array(py["rise"]["steps"]) <= 0))) for w, py, _ in cases]
    nb = sum(n for _, n in bad)
    lo = extreme(cases, lambda c: c[1]["rise"]["min_step"], largest=False, what="smallest step")
    figs["monotonic"] = Figure(value=nb, condition=f"{where} x 64 steps; smallest step {lo[1]['rise']['min_step']:.3f} LSB "
                                                   f"at {lo[0]}", detail=[f"{w}: {n} steps not > 0" for w, n in bad if n][:10])
    dlo = extreme(cases, lambda c: c[1]["duty_min"], largest=False, what="duty (minimum)")
    dhi = extreme(cases, lambda c: c[1]["duty_max"], largest=True, what="duty (maximum)")
    figs["duty"] = Figure(value=(dlo[1]["duty_min"], dhi[1]["duty_max"]),
                          condition=f"64 codes x ({where}); min at {dlo[0]}, max at {dhi[0]}")
    lab, r = extreme(ring, lambda x: x[1]["py"]["idd_max_a"], largest=True, what="supply current")
    figs["supply_current"] = Figure(value=r["py"]["idd_max_a"],
                                    condition=f"worst code window of {len(ring)} conditions: {lab} (trim {r['trim_code']}), "
                                              f"code {r['py']['idd_max_code']} (the interpolator's own pin)",
                                    detail=[f"mean over the 64 codes there {r['py']['idd_mean_a'] * 1e3:.3f} mA; "
                                            f".meas path {r['meas']['idd_max_a'] * 1e3:.3f} mA"])
    return _fail_rows(figs, data, block_name)


def _fail_rows(figs: dict, data: dict, block_name: str) -> dict:
    """Every run that could not be measured fails the rows it would have entered (with the reason); the area
    row reads the layout."""
    bad = failed_runs(data)
    if bad:
        why = (f"{len(bad)} of {len(data['ring']) + len(data['mc']['runs'])} runs without one out edge a period or "
               f"with disagreeing paths, first {bad[0][0]}: {bad[0][1][:160]}")
        for rid in ("dnl", "inl", "monotonic", "duty", "supply_current"):
            if rid in figs:
                figs[rid].error = why
                figs[rid].detail = [f"{w}: {y[:200]}" for w, y in bad[:10]] + figs[rid].detail
    # issue 45: the rows judged over the Monte Carlo samples fail when the samples are one draw
    check.gate_failed(figs, ("dnl", "inl", "monotonic", "duty"), data["mc"]["cond"], mc_gates(data["mc"]))
    figs["area"] = layout_area(block_name)
    return figs


# two samples of the interpolator's Monte Carlo are one draw when every code step of the rising output agrees
# within this (LSB): 0.2 % of the DNL row's 0.5 LSB limit; two draws differ by about 0.1 LSB in their worst
# step (reports/phase-interp-mc.md: worst |DNL| 0.25 .. 0.48 LSB over 40 samples)
ALIKE_STEP_LSB = 1e-3


def _steps_alike(a: dict, b: dict) -> bool:
    sa, sb = a.get("py", {}).get("rise", {}).get("steps"), b.get("py", {}).get("rise", {}).get("steps")
    if not sa or not sb or len(sa) != len(sb):
        return False
    return max(abs(x - y) for x, y in zip(sa, sb)) <= ALIKE_STEP_LSB


def mc_gates(mc: dict) -> list[str]:
    """benches.montecarlo.draw_gates on the interpolator's Monte Carlo: its samples must not be one draw."""
    from ..benches.montecarlo import draw_gates
    return draw_gates([r for r in mc["runs"] if "failed" not in r], _steps_alike,
                      f"every rising code step within {ALIKE_STEP_LSB:g} LSB")


def layout_area(block_name: str = "phase-interp") -> Figure:
    """The bounding box of the generated layout (built when missing; KLayout reads the GDS)."""
    from ..signoff.extract import area
    from ..signoff.extract import file_sha12
    from ..signoff.flow import ensure_layout
    d = ensure_layout(block_name, quiet=True)
    ar = area(d)
    return Figure(value=ar["mm2"], condition=f"bounding box of the layout, {ar['width_um']:.2f} x {ar['height_um']:.2f} um "
                                            f"(GDS {file_sha12(d.gds)})")


def dnl_row_on(netlist: Path | None, block_name: str = "phase-interp", conds=C.SHORT_SPEC) -> tuple[dict, dict]:
    """The DNL row judged on another netlist (a planted fault's copy; None: the block) at `conds` (default the
    short form's conditions), each driven by octal-sampler at its picked trim code: (the row as check.table
    gives it, {cond: |DNL| max}). The Monte Carlo part of the row is left out: a copy's mismatch is not what a
    planted fault is about. A row fails when any of its conditions fails, so one failing condition is a catch."""
    b = I.load(block_name)
    conds = list(conds)
    ring = I.run_ring(b, conds, netlist=netlist, picked=I.trim_codes(b, conds))
    # a run without one out edge a period counts as an unbounded DNL
    per = {lab: (r["py"]["rise"]["dnl_max"] if "failed" not in r else float("inf")) for lab, r in ring.items()}
    rows, _ = check.table(block_name, {"dnl": dnl_row_figure(per)})
    return rows[0], per


def dnl_row_figure(per: dict) -> Figure:
    """dnl_row_on's figure from {condition: |DNL| max}: the LARGEST, of equal values the first condition in
    per's order. No condition, or a value that is None or not a number, fails the row (value None, the reason
    as its error)."""
    try:
        lab, v = extreme(per.items(), lambda x: x[1], largest=True, what="DNL")
    except ValueError as e:
        return Figure(value=None, condition=f"worst of {len(per)} conditions: not measured", error=str(e))
    return Figure(v, f"worst of {len(per)} conditions: {lab}")


# ---------------------------------------------------------------- the report
def report_data(title: str, command: str, rows: list[dict], data: dict, attempts: list[dict] | None = None) -> dict:
    """What reports/phase-interp-spec.md shows: the rows, a line per condition and per sample (both
    measurement paths), the model beside the measured tt curve, the curves of the PNG, the attempts."""
    per = []
    for w, py, mm in _cases(data):
        per.append({"where": w, "period_ps": py["period_s"] * 1e12, "rise_dnl": py["rise"]["dnl_max"],
                    "rise_inl": py["rise"]["inl_max"], "fall_dnl": py["fall"]["dnl_max"], "fall_inl": py["fall"]["inl_max"],
                    "meas_rise_dnl": mm["rise"]["dnl_max"], "meas_rise_inl": mm["rise"]["inl_max"],
                    "min_step": py["rise"]["min_step"], "duty": [py["duty_min"], py["duty_max"]],
                    "idd_ma": py["idd_max_a"] * 1e3})
    tt = data["ring"][C.NOMINAL.label]["py"]
    fit = M.fit(tt["rise"]["phase_lsb"])
    curves = {lab: {"rise_inl": r["py"]["rise"]["inl"], "rise_dnl": r["py"]["rise"]["dnl"],
                    "fall_inl": r["py"]["fall"]["inl"], "fall_dnl": r["py"]["fall"]["dnl"]}
              for lab, r in data["ring"].items() if lab in (c.label for c in C.SHORT_SPEC)}
    both = []
    for r in (data.get("both") or {}).get("runs", []):
        py = r["py"]
        both.append({"where": f"{data['both']['cond']} sample {r['seed']} (both blocks)", "rise_dnl": py["rise"]["dnl_max"],
                     "rise_inl": py["rise"]["inl_max"], "fall_dnl": py["fall"]["dnl_max"], "fall_inl": py["fall"]["inl_max"],
                     "min_step": py["rise"]["min_step"], "duty": [py["duty_min"], py["duty_max"]]})
    return {"title": title, "command": command, "rows": [{k: r[k] for k in check.REPORT_ROW_KEYS} for r in rows],
            "per": per, "both": both, "model": fit, "curves": curves, "png": "phase-interp-inl-dnl.png",
            "seconds": data.get("seconds"), "attempts": attempts or []}


def report_md(d: dict) -> str:
    """reports/phase-interp-spec.md from its data (pure)."""
    rows = [r | {"measured": check.measured_text(r["value"], r["unit"], r["error"])} for r in d["rows"]]
    ok = all(r["pass"] for r in rows)
    out = [f"# {d['title']}", "",
           f"Generated by `{d['command']}`; the benches and the definitions of DNL and INL (LSB = T/64, the 64 "
           "steps span one period, INL with the mean offset removed) are in docs/phase-interp.md.", "",
           check.render(rows, "Table"), f"Overall: {'PASS' if ok else 'FAIL'}", "",
           "## Every condition and Monte Carlo sample", "",
           "Rising edge judged; falling edge reported. Python edge code (every settled period) and, beside it, "
           "ngspice .meas (the second path, one period per code).", "",
           "| run | T (ps) | DNL rise | INL rise | (.meas DNL / INL) | DNL fall | INL fall | smallest step | duty | current (mA) |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for p in d["per"]:
        out.append(f"| {p['where']} | {p['period_ps']:.1f} | {p['rise_dnl']:.3f} | {p['rise_inl']:.3f} | "
                   f"{p['meas_rise_dnl']:.3f} / {p['meas_rise_inl']:.3f} | {p['fall_dnl']:.3f} | {p['fall_inl']:.3f} | "
                   f"{p['min_step']:.3f} | {100 * p['duty'][0]:.1f} .. {100 * p['duty'][1]:.1f} % | {p['idd_ma']:.3f} |")
    if d.get("both"):
        out += ["", "## Beside it, not judged: both blocks' mismatch together", "",
                "octal-sampler's own phase errors add directly (its 2 deg rms phase-step error is 0.36 LSB).", "",
                "| run | DNL rise | INL rise | DNL fall | INL fall | smallest step | duty |", "|---|---|---|---|---|---|---|"]
        for p in d["both"]:
            out.append(f"| {p['where']} | {p['rise_dnl']:.3f} | {p['rise_inl']:.3f} | {p['fall_dnl']:.3f} | {p['fall_inl']:.3f} | "
                       f"{p['min_step']:.3f} | {100 * p['duty'][0]:.1f} .. {100 * p['duty'][1]:.1f} % |")
    m = d["model"]
    out += ["", "## The model beside the measured tt curve", "",
            f"Ideal weights give phase = code (INL 0). The slew model (model/interp.py, docs/phase-interp.md) with the "
            f"mixing node's delay to threshold tau fitted to the measured tt rising-edge curve: tau / spacing = "
            f"{m['tau_over_spacing']:.2f}; model INL {m['model_inl_max']:.3f} LSB against measured "
            f"{m['measured_inl_max']:.3f} LSB (rms difference {m['rms_diff_lsb']:.3f} LSB). The model reaches "
            f"linearity (INL < 0.05 LSB) for tau / spacing >= {m['tau_linear']:.2f}.", "",
            f"![INL and DNL]({d['png']})", ""]
    if d["attempts"]:
        out += ["## Design attempts", ""]
        for a in d["attempts"]:
            out.append(f"- {a['change']}: {a['figure']}")
        out.append("")
    if d.get("seconds") is not None:
        out.append(f"Simulation wall time of this run (cached results reused): {d['seconds']:.0f} s")
    return "\n".join(out) + "\n"


def plot(data: dict, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 2, figsize=(10, 6), sharex=True)
    codes = np.arange(64)
    for lab, r in data["ring"].items():
        if lab not in [c.label for c in C.SHORT_SPEC]:
            continue
        for j, edge in enumerate(("rise", "fall")):
            ax[0, j].plot(codes, r["py"][edge]["inl"], ".-", label=lab)
            ax[1, j].plot(codes, r["py"][edge]["dnl"], ".-", label=lab)
    for s in data["mc"]["runs"]:
        ax[0, 0].plot(codes, s["py"]["rise"]["inl"], color="0.8", lw=0.5, zorder=0)
        ax[1, 0].plot(codes, s["py"]["rise"]["dnl"], color="0.8", lw=0.5, zorder=0)
    tt = data["ring"][C.NOMINAL.label]["py"]["rise"]["phase_lsb"]
    fit = M.fit(tt)
    ax[0, 0].plot(codes, fit["model_inl"], "k--", lw=1, label=f"model, tau/spacing {fit['tau_over_spacing']:.2f}")
    for j, edge in enumerate(("rising", "falling")):
        ax[0, j].set_title(f"{edge} edge (grey: MC samples)" if j == 0 else f"{edge} edge (reported)")
        ax[0, j].set_ylabel("INL (LSB)")
        ax[1, j].set_ylabel("DNL (LSB)")
        ax[1, j].set_xlabel("code")
        for k, lim in ((0, 1.0), (1, 0.5)):
            ax[k, j].axhline(lim, color="r", lw=0.6)
            ax[k, j].axhline(-lim, color="r", lw=0.6)
        ax[0, j].legend(fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def ring_netlist_for(block_name: str, netlist: Path | None) -> Path | None:
    """octal-sampler's netlist beside an interpolator netlist: its RC-extracted netlist (frozen copy) when the
    interpolator's is an extraction of its layout (post-layout: both blocks laid out), else its schematic."""
    from .summary import netlist_kind
    if netlist is None or netlist_kind(netlist) not in ("rc", "c"):
        return None
    from ..signoff.extract import frozen_netlist
    return frozen_netlist(I.load(block_name).driven_by, rc=netlist_kind(netlist) == "rc")[0]


def run(block_name: str = "phase-interp", form: str = "short", only=None, as_json: bool = False,
        report: Path | None = None, netlist: Path | None = None) -> int:
    t0 = time.time()
    ring_net = ring_netlist_for(block_name, netlist)
    data = measure(block_name, form, netlist=netlist, ring_netlist=ring_net)
    figs = figures(data, block_name)
    if only:
        figs = {k: v for k, v in figs.items() if k in only}
    rows, ok = check.table(block_name, figs)
    title = f"{block_name} specification, {form} form" + (
        f" (netlist {Path(netlist).name}, driven by {ring_net.name})" if netlist else "")
    cmd = f"dervish check {block_name} --form {form}" + (f" --netlist {Path(netlist).name}" if netlist else "") + (
        f" --rows {','.join(only)}" if only else "")
    out_dir = BUILD / "results"
    out_dir.mkdir(parents=True, exist_ok=True)
    tag = "_" + Path(netlist).name.split(".")[2] if netlist else ""
    (out_dir / f"check_{block_name}_{form}{tag}.json").write_text(json.dumps({"rows": rows, "data": data}, default=str))
    if as_json:
        print(json.dumps({"pass": ok, "rows": rows}, default=str))
    else:
        print(check.render(rows, title))
        for w, py, mm in _cases(data):
            print(f"  {w}: rise DNL {py['rise']['dnl_max']:.3f} INL {py['rise']['inl_max']:.3f} (.meas {mm['rise']['dnl_max']:.3f} / "
                  f"{mm['rise']['inl_max']:.3f}); fall DNL {py['fall']['dnl_max']:.3f} INL {py['fall']['inl_max']:.3f}; "
                  f"duty {100 * py['duty_min']:.1f}..{100 * py['duty_max']:.1f} %; {py['idd_max_a'] * 1e3:.3f} mA")
        print(f"overall: {'PASS' if ok else 'FAIL'}  ({time.time() - t0:.0f} s)")
    if report:
        from ..views.trace import publish
        report = Path(report)
        plot(data, report.parent / f"{report.stem.replace('-spec', '')}-inl-dnl.png")
        publish(report, report_md, report_data(title, cmd, rows, data, attempts=load_attempts()))
        if form == "full":
            check.write_summary(report.with_suffix(".json"), block_name, form, netlist, rows, cmd=cmd)
    return 0 if ok else 1


ATTEMPTS = REPO / "blocks" / "phase-interp" / "attempts.yaml"


def load_attempts() -> list[dict]:
    """The design history (what changed, the figure it gave), blocks/phase-interp/attempts.yaml."""
    import yaml
    return yaml.safe_load(ATTEMPTS.read_text()) if ATTEMPTS.exists() else []


# ---------------------------------------------------------------- the full form's Monte Carlo on its own
def mc_data(samples: int = FULL_SAMPLES, block_name: str = "phase-interp") -> dict:
    """The full form's judged Monte Carlo alone (tt_mm, seeds 1..samples) with the tt ring-driven run it
    replays: what can run where the 45 conditions cannot (reports/phase-interp-mc.md)."""
    b = I.load(block_name)
    picked = I.trim_codes(b, [C.NOMINAL])
    ring = I.run_ring(b, [C.NOMINAL], picked=picked)
    mc = I.run_mc(b, samples, Path(ring[C.NOMINAL.label]["dir"]))
    rows = []
    for r in mc["runs"]:
        py, mm = r["py"], r["meas"]
        rows.append({"seed": r["seed"], "dnl": py["rise"]["dnl_max"], "inl": py["rise"]["inl_max"],
                     "meas_dnl": mm["rise"]["dnl_max"], "meas_inl": mm["rise"]["inl_max"], "min_step": py["rise"]["min_step"],
                     "fall_dnl": py["fall"]["dnl_max"], "fall_inl": py["fall"]["inl_max"], "duty": [py["duty_min"], py["duty_max"]]})
    limits = {r.id: r.limit_text() for r in __import__("dervish.spec.table", fromlist=["load"]).load(block_name)}
    return {"cond": mc["cond"], "samples": samples, "trim_code": picked[C.NOMINAL.label], "rows": rows,
            "limits": {k: limits[k] for k in ("dnl", "inl", "duty")}}


def mc_report_md(d: dict) -> str:
    """reports/phase-interp-mc.md from its data (pure)."""
    rows = d["rows"]
    dn, il = max(r["dnl"] for r in rows), max(r["inl"] for r in rows)
    nd = sum(r["dnl"] > 0.5 for r in rows)
    ni = sum(r["inl"] > 1.0 for r in rows)
    out = [f"# phase-interp: Monte Carlo of its own mismatch, {d['samples']} samples ({d['cond']})", "",
           "Generated by `python -m dervish.spec.interp_check mc`: the full form's judged Monte Carlo on its own "
           f"(the 45 conditions of the full form were not run). octal-sampler's nominal tt port waveforms "
           f"(trim code {d['trim_code']}) replayed; all 64 codes per sample; Python edge code and .meas beside it.", "",
           f"- worst |DNL| rising: {dn:.3f} LSB (limit {d['limits']['dnl']}); samples past the limit: {nd} of {len(rows)}",
           f"- worst |INL| rising: {il:.3f} LSB (limit {d['limits']['inl']}); samples past the limit: {ni} of {len(rows)}",
           f"- smallest step: {min(r['min_step'] for r in rows):.3f} LSB; duty {100 * min(r['duty'][0] for r in rows):.1f} .. "
           f"{100 * max(r['duty'][1] for r in rows):.1f} % (limit {d['limits']['duty']})", "",
           "| sample | DNL rise | INL rise | (.meas DNL / INL) | smallest step | DNL fall | INL fall | duty |",
           "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r['seed']} | {r['dnl']:.3f} | {r['inl']:.3f} | {r['meas_dnl']:.3f} / {r['meas_inl']:.3f} | "
                   f"{r['min_step']:.3f} | {r['fall_dnl']:.3f} | {r['fall_inl']:.3f} | "
                   f"{100 * r['duty'][0]:.1f} .. {100 * r['duty'][1]:.1f} % |")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    require()          # no process kit: one line on stderr, exit 2
    import sys
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] != ["mc"]:
        print("usage: python -m dervish.spec.interp_check mc [SAMPLES]", file=sys.stderr)
        return 2
    from ..views.trace import publish
    n = int(argv[1]) if len(argv) > 1 else FULL_SAMPLES
    md = publish(REPO / "reports" / "phase-interp-mc.md", mc_report_md, mc_data(n))
    print(md)
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
