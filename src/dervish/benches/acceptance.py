"""Model-versus-simulation acceptance: mode grid, quad-clock crossover, four-phase case,
odd-five sweep, sign convention. Each returns data; `write_*` turn it into reports/."""
from __future__ import annotations

import json
from dataclasses import replace
from pathlib import Path

import numpy as np

from .. import BUILD, REPO
from .. import blocks as blocks_mod
from ..generators.params import RingParams
from ..model import analyse, static_latch_patterns
from ..model.admittance import analyse_admittance, growth_rates
from . import growth
from .conditions import NOMINAL
from .tran import Case, simulate, starts
from .unitstage import measure as measure_unit
from .unitstage import measure_paths_many

REPORTS = REPO / "reports"
RESULTS = BUILD / "results"


def _mode_label(r: dict, n: int) -> str:
    if r["status"] == "latched":
        return "L"
    if r["status"] != "oscillating":
        return "irr"
    return str(r["mode"])


def _model_label(res, n: int) -> str:
    d = int(res.dominant)
    if d == 0:
        return "none"
    return "L" if res.flag[d - 1] == -1 else str(d)


def _save(name: str, data) -> Path:
    RESULTS.mkdir(parents=True, exist_ok=True)
    path = RESULTS / f"{name}.json"
    path.write_text(json.dumps(data, indent=1, default=float))
    return path


def measured_dcgain(block) -> dict:
    u = measure_unit(block, NOMINAL, quiet=True)
    return u.to_json()


# ------------------------------------------------------------------ realised strengths
def strength_models(s) -> dict:
    """The model on one stage's measured strengths (a unitstage.PathStrengths): the thesis' model on
    the realised alpha_k = gm_k / gm_1 with the measured DC gain (physical latch rule), and the
    admittance variant (docs/mode-model.md, "Realised strengths: the admittance variant")."""
    n = len(s.alpha) + 1
    real = analyse(s.alpha, dcgain=s.dcgain, latch_rule="physical")
    adm = analyse_admittance(n, s.g, s.c, s.gm, s.cf, s.cr)
    rates = growth_rates(n, s.g, s.c, s.gm, s.cf, s.cr)
    return {"realised_alpha": [float(x) for x in s.alpha], "dcgain_point": float(s.dcgain), "vm": float(s.vm),
            "model_realised": _model_label(real, n), "margin_realised": float(real.margin),
            "model_admittance": _model_label(adm, n), "margin_admittance": float(adm.margin),
            "gain_admittance": [float(x) for x in adm.gain],
            "rates_admittance": {str(m): r for m, r in rates.items()},
            "fit_rms": float(s.fit_rms), "g": float(s.g), "c": float(s.c),
            "cf": {str(k): float(v) for k, v in s.cf.items()}, "cr": {str(k): float(v) for k, v in s.cr.items()}}


def quad_hand_threshold(r: dict) -> float:
    """docs/mode-model.md, the four-stage FRO: a* = 1/2 - (1/3) kappa (cf - cr) A / (A + kappa (cf + cr)),
    kappa = (1 + a) / C, from one sweep point's bench (cf, cr of the direct path, per unit strength)."""
    cf, cr = r["cf"]["1"], r["cr"]["1"]
    kappa = (1 + r["gm_ratio"]) / r["c"]
    a_gain = r["dcgain_point"]
    return 0.5 - (1 / 3) * kappa * (cf - cr) * a_gain / (a_gain + kappa * (cf + cr))


def trim_strengths(block_name: str, run: bool = True) -> dict | None:
    """Per trim code of a block (tt/27/1.8, the schematic stage): measured path strengths and the model
    on them (the datasheet's trim table). Saved to build/results/strengths_<block>.json; run=False reads it."""
    path = RESULTS / f"strengths_{block_name}.json"
    if not run:
        return json.loads(path.read_text()) if path.exists() else None
    block = blocks_mod.load(block_name)
    p = block.params
    ss = measure_paths_many(block, [(p, k) for k in p.codes], quiet=True, what=f"{block_name} trim strengths")
    out = {"block": block_name, "condition": NOMINAL.label,
           "codes": {str(k): {**strength_models(s), "gm": {str(j): v for j, v in s.gm.items()},
                              "finger_alpha": s.alpha_fingers} for k, s in zip(p.codes, ss)}}
    _save(f"strengths_{block_name}", out)
    return out


def _m(x: float, nd: int = 2) -> str:
    """A margin for a table: a competitor's gain near zero gives a huge ratio, printed as > 1000."""
    return "inf" if x == float("inf") else (">1000" if x > 1e3 else f"{x:.{nd}f}")


def _fmt_alpha(ra, keys) -> str:
    return ", ".join(f"{ra[int(k[1:]) - 1]:.3f}" for k in keys)


# ------------------------------------------------------------------ mode grid
def mode_grid(block_name="octal-sampler", values=(0.0, 0.5, 1.0, 1.5, 2.0), seeds=8, code=0,
              keys=("a4", "a6"), with_symmetric=True, linear=True) -> dict:
    """At every (a4, a6) point: the model's dominant mode on finger ratios (both latch rules, the
    nominal stage's DC gain) and on the point's measured path strengths (realised alpha; admittance
    variant), the fastest mode of the linear start-up (`linear`), beside the measured mode of the
    operating-point start, the symmetric start and `seeds` random starts."""
    block = blocks_mod.load(block_name)
    unit = measured_dcgain(block)
    A = unit["dcgain"]
    points, cases = [], []
    for x in values:
        for y in values:
            p = block.params.with_alpha(**{keys[0]: x, keys[1]: y})
            st = starts(p.stages, NOMINAL.vdd, seeds, symmetric=with_symmetric)
            points.append((x, y, p, len(st)))
            cases += [Case(block, p, NOMINAL, s, code=code, tag=f"{block_name} {keys[0]}={x} {keys[1]}={y}")
                      for s in st]
    strengths = measure_paths_many(block, [(p, code) for _, _, p, _ in points], what=f"modegrid {block_name} strengths")
    lin = (growth.measure_many(block, [(p, code) for _, _, p, _ in points], what=f"modegrid {block_name} linear")
           if linear else [None] * len(points))
    res = simulate(cases, what=f"modegrid {block_name}")
    rows, i = [], 0
    for (x, y, p, ns), s, gl in zip(points, strengths, lin):
        rr = res[i:i + ns]
        i += ns
        ra = p.realised_alpha(code)
        m_lit = analyse(ra, dcgain=A, latch_rule="mfile")
        m_phy = analyse(ra, dcgain=A, latch_rule="physical")
        meas = [_mode_label(r, p.stages) for r in rr]
        op = meas[0]
        distinct = sorted(set(meas))
        lat = static_latch_patterns(ra)
        sm = strength_models(s)
        row = {
            keys[0]: x, keys[1]: y, "finger_alpha": ra,
            "static_latches": len(lat), "static_latch_margin": max((m for _, m in lat), default=0.0),
            "static_latch_example": lat[0][0] if lat else "",
            "model_mfile": _model_label(m_lit, p.stages), "margin_mfile": float(m_lit.margin),
            "model_physical": _model_label(m_phy, p.stages), "margin_physical": float(m_phy.margin),
            "gain_physical": [float(v) for v in m_phy.gain],
            "f_norm_model": float(m_phy.f_norm), **sm,
            "measured_op": op, "measured_starts": meas, "seeds": [str(r["seed"]) for r in rr],
            "bistable": len(distinct) > 1, "states": distinct,
            "freq_hz": [r["freq_hz"] for r in rr],
            "agree_mfile": op == _model_label(m_lit, p.stages),
            "agree_physical": op == _model_label(m_phy, p.stages),
            "agree_realised": op == sm["model_realised"],
            "agree_admittance": op == sm["model_admittance"],
        }
        if gl is not None:
            row["linear"] = {str(k): v for k, v in gl.items()}
            row["linear_fastest"] = growth.fastest(gl, p.stages)
        rows.append(row)
    out = {"block": block_name, "code": code, "dcgain": A, "unit_stage": unit, "keys": list(keys),
           "values": list(values), "seeds": seeds, "symmetric": with_symmetric, "rows": rows}
    _save(f"modegrid_{block_name}" + ("" if len(values) == 5 and seeds == 8 else "_short"), out)
    return out


def agreement(g: dict, column: str = "admittance") -> tuple[int, int, list]:
    """(points agreeing with the OP start, points, the disagreeing (k0, k1) pairs) for one model column."""
    k0, k1 = g["keys"]
    bad = [(r[k0], r[k1]) for r in g["rows"] if not r[f"agree_{column}"]]
    return len(g["rows"]) - len(bad), len(g["rows"]), bad


def bistable_points(g: dict) -> list:
    k0, k1 = g["keys"]
    return [(r[k0], r[k1], r["states"]) for r in g["rows"] if r["bistable"]]


def _rate_text(rates: dict, modes) -> str:
    return ", ".join(f"mode {m}: {rates[m][0] / 1e9:.2f}/ns at {rates[m][1] / 1e9:.2f} GHz" for m in modes)


def _disagreement_notes(g: dict, kick: str) -> list[str]:
    """For every point where the finger-ratio model (physical rule) and the OP start differ: what the
    measured strengths, the admittance variant and the linear start-up (kick `kick`) say (all from this run)."""
    k0, k1 = g["keys"]
    out = []
    for r in g["rows"]:
        if r["agree_physical"]:
            continue
        n = len(r["finger_alpha"]) + 1
        mp, mo = r["model_physical"], r["measured_op"]
        both = [m for m in (mp, mo) if m.isdigit()]
        ra = {str(m): tuple(v) for m, v in r["rates_admittance"].items()}
        # a mode label -> its spatial bin for the rates (m or N - m: the same eigenvalue pair)
        bins = sorted({str(min(int(m), n - int(m))) for m in both})
        L = [f"### ({k0}, {k1}) = ({r[k0]:.2f}, {r[k1]:.2f}): finger-ratio model {mp}, OP start {mo}", ""]
        gp = r["gain_physical"]
        L.append(f"- Finger ratios (thesis model, physical rule, A = {g['dcgain']:.2f}): gains "
                 + ", ".join(f"mode {m}: {gp[int(m) - 1]:.2f}" for m in both)
                 + f"; margin {r['margin_physical']:.2f}.")
        L.append(f"- Measured strengths at VM = {r['vm']:.3f} V: realised ({k0}, {k1}) = ({_fmt_alpha(r['realised_alpha'], (k0, k1))}) "
                 f"against finger ratios ({_fmt_alpha(r['finger_alpha'], (k0, k1))}); the thesis model on them says "
                 f"{r['model_realised']} (margin {r['margin_realised']:.2f})"
                 + (": the low-frequency strengths do not cross the boundary." if r["model_realised"] == mp else
                    ": the measured strengths cross the boundary."))
        L.append(f"- Admittance variant (the same strengths with each path's feedthrough and reverse capacitance): "
                 f"{_rate_text(ra, bins)}; dominant {r['model_admittance']} (margin {r['margin_admittance']:.3f}).")
        if "linear" in r:
            lr = {k: (v["rate"], v["freq"]) for k, v in r["linear"].items() if k.isdigit()}
            L.append(f"- Linear start-up of the ring itself (kick {kick}A, no model): {_rate_text(lr, bins)}; "
                     f"fastest {r['linear_fastest']}.")
        L.append(f"- Every start: {' '.join(r['measured_starts'])} ({'bistable: ' + ' and '.join(r['states']) if r['bistable'] else 'one state'}).")
        out += L + [""]
    return out


GRID_ROW_KEYS = ("finger_alpha", "static_latches", "static_latch_margin", "static_latch_example", "model_mfile",
                 "margin_mfile", "model_physical", "margin_physical", "gain_physical", "realised_alpha", "vm",
                 "model_realised", "margin_realised", "model_admittance", "margin_admittance", "rates_admittance",
                 "linear_fastest", "measured_op", "measured_starts", "bistable", "states", "freq_hz", "agree_mfile",
                 "agree_physical", "agree_realised", "agree_admittance")


def modegrid_data(g: dict, notes: str = "") -> dict:
    """What reports/<block>-modegrid.md shows: mode_grid()'s result, each row the fields the report prints
    (the linear start-up as rate and frequency per mode), the linear bench's kick and any notes."""
    k0, k1 = g["keys"]
    rows = []
    for r in g["rows"]:
        row = {k0: r[k0], k1: r[k1]} | {k: r[k] for k in GRID_ROW_KEYS if k in r}
        if "linear" in r:
            row["linear"] = {str(m): {"rate": v["rate"], "freq": v["freq"]} for m, v in r["linear"].items()
                             if str(m).isdigit()}
        rows.append(row)
    grid = {k: g[k] for k in ("block", "code", "dcgain", "keys", "values", "seeds")} | {
        "symmetric": g.get("symmetric", True), "unit_stage": {k: g["unit_stage"][k] for k in ("vm", "ft_hz")},
        "rows": rows}
    return {"grid": grid, "kick": growth.KICK, "notes": notes}


def write_modegrid_report(g: dict, path: Path | None = None, notes: str = "") -> Path:
    """reports/<block>-modegrid.md published with its data (dervish.views.trace), and the small summary
    beside it (reports/<block>-modegrid.json, what the tests and the unmet list read)."""
    from ..views.trace import publish
    path = path or REPORTS / f"{g['block']}-modegrid.md"
    publish(path, render_modegrid, modegrid_data(g, notes))
    s = modegrid_summary(g)
    rows = s.pop("rows")
    text = json.dumps(s)[:-1] + ', "rows": [\n' + ",\n".join(json.dumps(r) for r in rows) + "\n]}\n"
    summary_path(path).write_text(text)
    return path


def render_modegrid(d: dict) -> str:
    """reports/<block>-modegrid.md from modegrid_data's dict (pure)."""
    g, notes = d["grid"], d["notes"]
    k0, k1 = g["keys"]
    lin = all("linear" in r for r in g["rows"])
    lines = [f"# {g['block']}: model versus simulated mode over ({k0}, {k1})", "",
             f"Generated by `dervish accept --form full` (`dervish.benches.acceptance`) from ngspice runs "
             f"(tt, 27 C, 1.80 V, trim code {g['code']}).",
             f"Finger-ratio columns: the thesis model (m-file and physical latch rules) on the sizing rule's finger ratios "
             f"with the DC gain of the block's nominal stage: A = {g['dcgain']:.2f} (switching point "
             f"{g['unit_stage']['vm']:.3f} V, fT = {g['unit_stage']['ft_hz'] / 1e9:.2f} GHz).",
             "Measured-strength columns (path-strength bench, `dervish.benches.unitstage.measure_paths`, at each point's own "
             "stage): realised alpha_k = gm_k / gm_1 at the switching point with every other input at VM; the thesis model "
             "on it (physical rule, the point's DC gain); and the admittance variant, which adds each path's measured "
             "feedthrough and reverse capacitance (docs/mode-model.md, \"Realised strengths: the admittance variant\").",
             ("Linear start-up: the fastest-growing spatial mode measured on the ring from the operating point with a kick "
              f"1000x smaller than the OP start's (`dervish.benches.growth`), no model involved." if lin else ""),
             "Measured mode: from the zero-crossing order (docs/mode-model.md (b)); L = latched, irr = irregular.",
             f"Starts per point: operating point + one-node kick"
             + (", symmetric (all 0 V)" if g.get("symmetric", True) else "")
             + (f", {g['seeds']} random (seeds 1..{g['seeds']})" if g["seeds"] else "") + ".",
             "Static latch patterns: binary states held by a strict majority of path strengths at every node "
             "(dervish.model.static_latch_patterns; a large-signal check the small-signal model cannot make).",
             "", f"| {k0} | {k1} | model, finger ratios: m-file (margin) | physical (margin) | realised ({k0}, {k1}) | "
             "model, realised alpha (margin) | admittance variant (margin) |" + (" linear start-up: fastest |" if lin else "") +
             " static latch patterns | measured, OP start | measured, every start | f (GHz), OP start |"
             " agrees: m-file / physical / realised / admittance | bistable |",
             "|---|---|---|---|---|---|---|" + ("---|" if lin else "") + "---|---|---|---|---|---|"]
    for r in g["rows"]:
        f0 = r["freq_hz"][0]
        sl = (f"{r['static_latches']} (e.g. {r['static_latch_example']}, margin {r['static_latch_margin']:.2f})"
              if r.get("static_latches") else "none")
        yn = lambda b: "yes" if b else "NO"
        lines.append(f"| {r[k0]:.2f} | {r[k1]:.2f} | {r['model_mfile']} ({_m(r['margin_mfile'])}) | "
                     f"{r['model_physical']} ({_m(r['margin_physical'])}) | {_fmt_alpha(r['realised_alpha'], (k0, k1))} | "
                     f"{r['model_realised']} ({_m(r['margin_realised'])}) | {r['model_admittance']} ({_m(r['margin_admittance'], 3)}) | "
                     + (f"{r['linear_fastest']} | " if lin else "") +
                     f"{sl} | {r['measured_op']} | {' '.join(r['measured_starts'])} | {f0 / 1e9:.3f} | "
                     f"{yn(r['agree_mfile'])} / {yn(r['agree_physical'])} / {yn(r['agree_realised'])} / {yn(r['agree_admittance'])} | "
                     f"{'BISTABLE' if r['bistable'] else '-'} |")
    n = len(g["rows"])
    cnt = {c: agreement(g, c)[0] for c in ("mfile", "physical", "realised", "admittance")}
    bis = bistable_points(g)
    modes = sorted({r[f"model_{c}"] for r in g["rows"] for c in ("mfile", "physical", "realised", "admittance")})
    lines += ["", f"Points: {n}. Model modes present: {', '.join(modes)}. OP-start agreement: finger ratios m-file rule "
              f"{cnt['mfile']}/{n}, physical rule {cnt['physical']}/{n}; realised alpha {cnt['realised']}/{n}; "
              f"**admittance variant {cnt['admittance']}/{n}**."]
    if lin:
        nl = sum(r["linear_fastest"] == r["measured_op"] for r in g["rows"])
        na = sum(r["linear_fastest"] == r["model_admittance"] for r in g["rows"])
        lines.append(f"Linear start-up's fastest mode: equals the OP start at {nl}/{n} points and the admittance variant at {na}/{n}.")
    lines.append(f"Bistable points (the starts end in more than one state): {len(bis)}"
                 + (": " + "; ".join(f"({x:.2f}, {y:.2f}) {' / '.join(s)}" for x, y, s in bis) if bis else "") + ".")
    lines.append("")
    dis = _disagreement_notes(g, d["kick"])
    if dis:
        lines += ["## Where the finger-ratio model and the OP start differ", ""] + dis
    if notes:
        lines += [notes, ""]
    return "\n".join(lines)


def summary_path(report: Path) -> Path:
    """The small JSON committed beside a report (reports/<block>-modegrid.json)."""
    return report.with_suffix(".json")


def modegrid_summary(g: dict) -> dict:
    """What the acceptance test and the unmet list read: per point the OP start, every start, the
    model columns; the agreement counts; the bistable points; the block.yaml it was made from."""
    import hashlib
    k0, k1 = g["keys"]
    block = blocks_mod.load(g["block"])
    cols = ("mfile", "physical", "realised", "admittance")
    return {"block": g["block"], "code": g["code"], "keys": g["keys"], "values": g["values"],
            "block_yaml_sha12": hashlib.sha256((block.dir / "block.yaml").read_bytes()).hexdigest()[:12],
            "agree": {c: agreement(g, c)[0] for c in cols}, "points": len(g["rows"]),
            "bistable": [[x, y] for x, y, _ in bistable_points(g)],
            "rows": [{k0: r[k0], k1: r[k1], "measured_op": r["measured_op"], "measured_starts": r["measured_starts"],
                      **{f"model_{c}": r[f"model_{c}"] for c in cols},
                      "realised_alpha": [round(a, 5) for a in r["realised_alpha"]]} for r in g["rows"]]}


# ------------------------------------------------------------------ quad-clock crossover
def crossover(block_name="quad-clock", alphas=None, seeds=3, fingers=20, tstop_ns=25.0) -> dict:
    """Sweep a of the four-stage FRO (bare ring: no trim, M = `fingers` so a is fine-grained); at every
    point the stage's measured path strengths too (realised a = gm_2 / gm_1, admittance variant)."""
    block = blocks_mod.load(block_name)
    alphas = alphas if alphas is not None else [round(x, 3) for x in np.arange(0.30, 0.801, 0.05)]
    base = replace(block.params, trim=None, fingers=fingers)
    cases, pts = [], []
    for a in alphas:
        p = base.with_alpha(a2=a)
        st = starts(p.stages, NOMINAL.vdd, seeds)
        pts.append((a, p, len(st)))
        cases += [Case(block, p, NOMINAL, s, code=0, tstop_ns=tstop_ns, tag=f"{block_name} a={a}") for s in st]
    strengths = measure_paths_many(block, [(p, 0) for _, p, _ in pts], what=f"crossover {block_name} strengths")
    res = simulate(cases, what=f"crossover {block_name}")
    rows, i = [], 0
    for (a, p, ns), s in zip(pts, strengths):
        rr = res[i:i + ns]
        i += ns
        ra = p.realised_alpha(0)
        m = analyse(ra)
        sm = strength_models(s)
        rows.append({"a": a, "realised": ra[1], "model": _model_label(m, 4), "margin": float(m.margin),
                     "gm_ratio": sm["realised_alpha"][1], **sm,
                     "measured": [_mode_label(r, 4) for r in rr], "seeds": [str(r["seed"]) for r in rr],
                     "freq_hz": [r["freq_hz"] for r in rr]})
    seeds_l = rows[0]["seeds"]
    thresholds, thresholds_gm = {}, {}
    for j, s in enumerate(seeds_l):
        modes = [r["measured"][j] for r in rows]
        # smallest a from which every larger a oscillates in mode 1
        th = None
        for idx in range(len(rows)):
            if all(m == "1" for m in modes[idx:]):
                th = idx
                break
        thresholds[s] = rows[th]["realised"] if th is not None else None
        thresholds_gm[s] = rows[th]["gm_ratio"] if th is not None else None
    out = {"block": block_name, "fingers": fingers, "rows": rows, "thresholds": thresholds,
           "thresholds_gm": thresholds_gm, "model_threshold_admittance": admittance_threshold(rows)}
    _save(f"crossover_{block_name}", out)
    return out


def admittance_threshold(rows: list[dict]) -> float | None:
    """Where the admittance variant's mode-1 gain overtakes the latch's (mode 2), in realised strength
    gm_2 / gm_1: linear interpolation between the two sweep points that bracket the change."""
    d = [(r["gm_ratio"], r["gain_admittance"][0] - r["gain_admittance"][1]) for r in rows]
    for (x0, y0), (x1, y1) in zip(d, d[1:]):
        if y0 < 0 <= y1:
            return x0 + (x1 - x0) * (-y0) / (y1 - y0)
    return None


CROSSOVER_ROW_KEYS = ("realised", "gm_ratio", "model", "model_realised", "model_admittance", "margin_admittance",
                      "measured", "seeds", "freq_hz")


def crossover_data(c: dict) -> dict:
    """What reports/<block>-crossover.md shows: crossover()'s rows (the printed fields), the thresholds,
    and the hand formula's figures at the sweep point nearest a = 0.5."""
    near = min(c["rows"], key=lambda r: abs(r["gm_ratio"] - 0.5))
    return {"block": c["block"], "fingers": c["fingers"], "rows": [{k: r[k] for k in CROSSOVER_ROW_KEYS} for r in c["rows"]],
            "thresholds": c["thresholds"], "thresholds_gm": c["thresholds_gm"],
            "model_threshold_admittance": c.get("model_threshold_admittance"),
            "near": {"gm_ratio": near["gm_ratio"], "cf": near["cf"]["1"], "cr": near["cr"]["1"], "c": near["c"],
                     "dcgain_point": near["dcgain_point"], "hand_threshold": quad_hand_threshold(near)}}


def write_crossover_report(c: dict, path: Path | None = None) -> Path:
    """reports/<block>-crossover.md published with its data (dervish.views.trace)."""
    from ..views.trace import publish
    path = path or REPORTS / f"{c['block']}-crossover.md"
    publish(path, render_crossover, crossover_data(c))
    return path


def render_crossover(c: dict) -> str:
    """reports/<block>-crossover.md from crossover_data's dict (pure)."""
    seeds = c["rows"][0]["seeds"]
    th_adm = c.get("model_threshold_admittance")
    lines = [f"# {c['block']}: measured mode across the model's crossover a = 0.5", "",
             f"Generated by `dervish accept --form full` (`dervish.benches.acceptance.crossover`). Bare four-stage FRO "
             f"[1, a, 0] (no trim), M = {c['fingers']} fingers so a moves in steps of "
             f"{1 / c['fingers']:.2f}; tt, 27 C, 1.80 V.",
             "Models: the thesis model on the finger ratio (A = 15; its crossover a = 0.5 does not depend on A); the same "
             "model on the realised strength a = gm_2 / gm_1 measured at the stage's switching point (path-strength bench, "
             "the point's DC gain); and the admittance variant on the measured path admittances (docs/mode-model.md, "
             "\"Realised strengths: the admittance variant\").",
             "Measured mode per start (L = latched, 1 = four-phase mode 1).", "",
             "| a (finger ratio) | a (realised, gm_2 / gm_1) | model, finger ratio | model, realised a | admittance variant (margin) | "
             + " | ".join(f"start {s}" for s in seeds) + " | f (GHz), OP start |",
             "|---|---|---|---|---|" + "---|" * len(seeds) + "---|"]
    for r in c["rows"]:
        lines.append(f"| {r['realised']:.2f} | {r['gm_ratio']:.4f} | {r['model']} | {r['model_realised']} | "
                     f"{r['model_admittance']} ({_m(r['margin_admittance'], 3)}) | " + " | ".join(r["measured"]) +
                     f" | {r['freq_hz'][0] / 1e9:.3f} |")
    n_op = sum(r["measured"][0] == r["model_admittance"] for r in c["rows"])
    n_fr = sum(r["measured"][0] == r["model"] for r in c["rows"])
    lines += ["", f"OP start against the model: finger ratio {n_fr}/{len(c['rows'])} points, "
              f"admittance variant {n_op}/{len(c['rows'])} points.", "",
              "## Threshold: measured against the model's", "",
              "The model's threshold: finger ratio 0.5 (docs/mode-model.md (a)); in realised strength, where the admittance "
              "variant's mode-1 gain overtakes the latch's: "
              + (f"**{th_adm:.3f}**" if th_adm is not None else "not inside this sweep")
              + " (interpolated between the sweep points around it).", ""]
    near = c["near"]
    lines += [f"Hand formula (docs/mode-model.md, first order in the non-reciprocal coupling), from the bench at "
              f"a = {near['gm_ratio']:.3f}: direct path cf = {near['cf'] * 1e15:.2f} fF, cr = {near['cr'] * 1e15:.2f} fF, "
              f"node C = {near['c'] * 1e15:.1f} fF, A = {near['dcgain_point']:.2f}: a* = {near['hand_threshold']:.3f}.", "",
              "Measured threshold per start: the smallest a from which every larger a oscillates in mode 1.", "",
              "| start | threshold, finger ratio | vs model 0.5 | threshold, realised strength | vs admittance variant | "
              "vs thesis 0.6 (simulation) | vs thesis 0.7 (ref. [15]) |", "|---|---|---|---|---|---|---|"]
    for s, th in c["thresholds"].items():
        tg = c["thresholds_gm"][s]
        if th is None:
            lines.append(f"| {s} | none in sweep | - | - | - | - | - |")
        else:
            va = f"{tg - th_adm:+.3f}" if th_adm is not None else "-"
            lines.append(f"| {s} | {th:.2f} | {th - 0.5:+.2f} | {tg:.4f} | {va} | {th - 0.6:+.2f} | {th - 0.7:+.2f} |")
    if th_adm is not None and "op" in c["thresholds"] and c["thresholds"]["op"] is not None:
        below = [r["gm_ratio"] for r in c["rows"] if r["gm_ratio"] < th_adm]
        above = [r["gm_ratio"] for r in c["rows"] if r["gm_ratio"] >= th_adm]
        step = c["thresholds_gm"]["op"]
        ok = bool(above) and abs(step - min(above)) < 1e-12
        lines += ["", f"The OP start's threshold ({step:.4f} in realised strength) is "
                  + ("the first sweep point above the admittance variant's threshold" if ok else
                     "NOT the first sweep point above the admittance variant's threshold")
                  + f" ({th_adm:.3f}; sweep points {max(below) if below else float('nan'):.4f} and "
                  f"{min(above) if above else float('nan'):.4f} bracket it). The finger-ratio model's 0.5 lies one step higher: "
                  "the path's feedthrough capacitance (larger than its reverse coupling) favours the oscillating mode over "
                  "the latch, which the one-pole model cannot see (docs/mode-model.md)."]
    bis = [r for r in c["rows"] if len(set(r["measured"])) > 1]
    if bis:
        lo, hi = min(r["realised"] for r in bis), max(r["realised"] for r in bis)
        lines += ["", f"**Bistable region (finding):** for a from {lo:.2f} to {hi:.2f} different starts end in different "
                  f"states ({len(bis)} sweep points): both the latch and mode 1 are stable there. The OP start follows "
                  "the small-signal dominance (the admittance variant's); random starts map the bistable band. It is "
                  "reported, not hidden by choosing seeds; quad-clock itself is sized at a = 1 where mode 2's gain is zero."]
    else:
        lines += ["", "No bistable point found in this sweep with these starts."]
    lines += ["", "The 0.6 and 0.7 figures are compared, never used as pass marks (docs/mode-model.md (c))."]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ odd-five, four-phase, sign convention
def alpha_sweep(block_name="odd-five", alphas=(0.0, 0.25, 0.5, 0.7, 0.8, 0.9, 1.1, 1.25, 1.5, 2.0),
                fingers=20, seeds=0, tstop_ns=15.0) -> dict:
    block = blocks_mod.load(block_name)
    base = replace(block.params, trim=None, fingers=fingers)
    unit = measured_dcgain(block)
    cases, pts = [], []
    for a in alphas:
        p = base.with_alpha(a2=a) if a > 0 else replace(base, alpha=(1.0,) + (0.0,) * (base.stages - 2))
        st = starts(p.stages, NOMINAL.vdd, seeds, symmetric=False)
        pts.append((a, p, len(st)))
        cases += [Case(block, p, NOMINAL, s, code=0, tstop_ns=tstop_ns, tag=f"{block_name} a={a}") for s in st]
    res = simulate(cases, what=f"sweep {block_name}")
    rows, i = [], 0
    for a, p, ns in pts:
        rr = res[i:i + ns]
        i += ns
        ra = p.realised_alpha(0)
        m15 = analyse(ra)
        mA = analyse(ra, dcgain=unit["dcgain"])
        rows.append({"a": a, "model": _model_label(m15, p.stages), "model_measuredA": _model_label(mA, p.stages),
                     "f_norm_A15": float(m15.f_norm), "measured": [_mode_label(r, p.stages) for r in rr],
                     "freq_hz": [r["freq_hz"] for r in rr]})
    out = {"block": block_name, "unit_stage": unit, "rows": rows}
    _save(f"sweep_{block_name}", out)
    return out


def single_block(block_name: str, seeds=8, p: RingParams | None = None, tag=None) -> dict:
    block = blocks_mod.load(block_name)
    p = p or block.params
    st = starts(p.stages, NOMINAL.vdd, seeds)
    res = simulate([Case(block, p, NOMINAL, s, tag=tag or block_name) for s in st], what=tag or block_name)
    m = analyse(p.realised_alpha(block.nominal_code if p.trim else 0))
    return {"block": block_name, "name": p.name, "model": _model_label(m, p.stages), "runs": res}


def plain_ring(n=5) -> RingParams:
    """A plain n-stage inverter ring with the block's unit sizes (sign-convention check)."""
    base = blocks_mod.load("odd-five").params
    return replace(base, name=f"plain-{n}", stages=n, alpha=(1.0,) + (0.0,) * (n - 2), trim=None)


STRENGTH_CODE_KEYS = ("finger_alpha", "realised_alpha", "vm", "dcgain_point", "model_realised", "margin_realised",
                      "model_admittance", "margin_admittance")


def strengths_data(tables: list[dict]) -> list[dict]:
    """trim_strengths() tables as the report shows them: per block its intended mode, the paths printed
    (those with a finger anywhere but the direct one) and per code the printed fields and gm_1."""
    out = []
    for tb in tables:
        b = blocks_mod.load(tb["block"])
        ks = [k for k in range(2, b.params.stages) if any(c["finger_alpha"][k - 1] for c in tb["codes"].values())]
        out.append({"block": tb["block"], "intended_mode": b.intended_mode, "paths": ks,
                    "codes": {code: {k: c[k] for k in STRENGTH_CODE_KEYS} | {"gm1": c["gm"]["1"]}
                              for code, c in tb["codes"].items()}})
    return out


def strengths_section(tables: list[dict]) -> list[str]:
    """Markdown: every block's measured path strengths per trim code (strengths_data's tables; pure)."""
    L = ["## Path strengths per block and trim code", "",
         "Path-strength bench (`dervish.benches.unitstage.measure_paths`): each path's gm at the stage's switching point "
         "with every other input at VM, in the stage's own loading (trim stacks, fan-out, output buffer, sampler load); "
         "realised alpha_k = gm_k / gm_1 against the sizing rule's finger ratio (trim segments at the nominal stack "
         "factor). Model columns: the thesis model on the realised alpha (physical rule, the stage's DC gain) and the "
         "admittance variant (docs/mode-model.md). tt, 27 C, 1.80 V; schematic stage.", ""]
    for tb in tables:
        ks = tb["paths"]
        L += [f"### {tb['block']} (intended mode {tb['intended_mode']})", "",
              "| code | " + " | ".join(f"a{k} finger rule | a{k} realised" for k in ks)
              + " | gm_1 (mS) | VM (V) | DC gain | model, realised alpha (margin) | admittance variant (margin) |",
              "|---|" + "---|---|" * len(ks) + "---|---|---|---|---|"]
        for code, c in tb["codes"].items():
            L.append(f"| {code} | " + " | ".join(f"{c['finger_alpha'][k - 1]:.3f} | {c['realised_alpha'][k - 1]:.4f}" for k in ks)
                     + f" | {c['gm1'] * 1e3:.4f} | {c['vm']:.3f} | {c['dcgain_point']:.2f} | "
                     f"{c['model_realised']} ({_m(c['margin_realised'])}) | {c['model_admittance']} ({_m(c['margin_admittance'])}) |")
        L.append("")
    return L


def modes_data(sweep: dict, four: dict, sign, strengths: list[dict] | None = None) -> dict:
    """What reports/mode-acceptance.md shows: the odd-five sweep, the four-phase block's runs, the sign
    convention's runs [(ring, expected mode, run)] and the path-strength tables."""
    run_keys = ("seed", "status", "mode", "phases", "freq_hz", "edge_order")
    return {"sweep": {"unit_stage": {k: sweep["unit_stage"][k] for k in ("dcgain", "ft_hz")}, "rows": sweep["rows"]},
            "four": {"model": four["model"], "runs": [{k: r[k] for k in run_keys} for r in four["runs"]]},
            "sign": [{"ring": name, "expected": exp, "mode": r["mode"], "step_deg": r["step_deg"][1],
                      "edge_order": r["edge_order"]} for name, exp, r in sign],
            "strengths": strengths_data(strengths) if strengths else None}


def write_modes_report(sweep: dict, four: dict, sign: dict, path: Path | None = None,
                       strengths: list[dict] | None = None) -> Path:
    """reports/mode-acceptance.md (odd-five across a, the known four-phase case, the sign convention),
    published with its data (dervish.views.trace)."""
    from ..views.trace import publish
    path = path or REPORTS / "mode-acceptance.md"
    publish(path, render_modes, modes_data(sweep, four, sign, strengths))
    return path


def render_modes(d: dict) -> str:
    """reports/mode-acceptance.md from modes_data's dict (pure)."""
    sweep, four, strengths = d["sweep"], d["four"], d["strengths"]
    u = sweep["unit_stage"]
    L = ["# Mode acceptance: odd-five sweep, the four-phase case, the sign convention", "",
         "Generated by `dervish accept`; ngspice at tt, 27 C, 1.80 V; measured modes from the zero-crossing order.", "",
         "## odd-five [1, a, 0, 0] across a (bare FRO, no trim, M = 20)", "",
         f"Unit stage (block sizes): DC gain {u['dcgain']:.1f}, fT {u['ft_hz'] / 1e9:.2f} GHz. Model regions with A = 15 "
         "(thesis): mode 2 below 0.6, mode 3 from 0.6 to 1, mode 1 above 1.", "",
         "| a | model (A = 15) | model (measured A) | f0/fT model | measured mode(s) | f (GHz) | f / fT measured |",
         "|---|---|---|---|---|---|---|"]
    for r in sweep["rows"]:
        f = r["freq_hz"][0]
        L.append(f"| {r['a']:.2f} | {r['model']} | {r['model_measuredA']} | {r['f_norm_A15']:.3f} | {' '.join(r['measured'])} | "
                 f"{f / 1e9:.3f} | {f / u['ft_hz']:.3f} |")
    agree = sum(r["model"] == r["measured"][0] for r in sweep["rows"])
    L += ["", f"Operating-point start agrees with the model's mode at {agree} of {len(sweep['rows'])} points. "
          "The model's f0/fT is a small-signal figure (|H| = 1 at the limit cycle); the measured ring is large-signal, "
          "so the frequencies are compared as a ratio, not matched.", "",
          "## octal-fourphase [1, 1, 0.5, 0, 0, 0, 0]: the known four-phase case", "",
          f"Model: mode {four['model']}.", "", "| start | status | mode | distinct phases | f (GHz) | edge order |",
          "|---|---|---|---|---|---|"]
    for r in four["runs"]:
        L.append(f"| {r['seed']} | {r['status']} | {r['mode']} | {r['phases']} | {r['freq_hz'] / 1e9:.3f} | {r['edge_order']} |")
    L += ["", "Mode 2 of an eight-stage ring puts ph(i) and ph(i+4) in phase: four distinct phases 90 degrees apart, "
          "each driven by two nodes. A 1/4-rate sampler array needs eight sampling instants 45 degrees apart; with this "
          "ring half of its samplers would fire together and the 45-degree instants would be missing, so it is unusable "
          "for eight-phase sampling (and it is also slower).", "",
          "## Sign convention in simulation", "", "| ring | expected | measured mode | step ph(i-1) -> ph(i) (deg) | edge order |",
          "|---|---|---|---|---|"]
    for r in d["sign"]:
        L.append(f"| {r['ring']} | mode {r['expected']} | {r['mode']} | {r['step_deg']:.1f} | {r['edge_order']} |")
    if strengths:
        L += [""] + strengths_section(strengths)
    return "\n".join(L) + "\n"


def run_all(form: str = "short") -> list[Path]:
    """Every acceptance bench; full form writes the reports."""
    from .tran import Case, simulate
    full = form == "full"
    out = []
    g = mode_grid(seeds=8 if full else 0, with_symmetric=full, linear=full)
    c = crossover(seeds=8 if full else 1)
    s = alpha_sweep(seeds=0)
    four = single_block("octal-fourphase", seeds=8 if full else 1)
    octal = blocks_mod.load("octal-sampler")
    five = blocks_mod.load("odd-five")
    op5 = starts(5, NOMINAL.vdd, 0, symmetric=False)[0]
    op8 = starts(8, NOMINAL.vdd, 0, symmetric=False)[0]
    r5, r8 = simulate([Case(five, plain_ring(5), NOMINAL, op5, code=0), Case(octal, octal.params, NOMINAL, op8)],
                      what="sign convention")
    if full:
        out.append(write_modegrid_report(g))
        out.append(write_crossover_report(c))
        tables = [trim_strengths(b) for b in ("octal-sampler", "quad-clock", "odd-five", "octal-fourphase")]
        out.append(write_modes_report(s, four, [("plain 5-stage inverter ring", 2, r5), ("octal-sampler", 3, r8)],
                                      strengths=tables))
    return out
