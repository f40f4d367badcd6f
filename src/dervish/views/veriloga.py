"""Verilog-A view: a behavioural model of a ring block generated from the mode model (dominant
mode, hence phase order) and a fit to measured bench data (frequency and supply current against
trim code, VDD and temperature; process as a measured ratio per corner), compiled by OpenVAF and
run in ngspice beside the transistor-level block.

    python -m dervish.views va --block octal-sampler     # characterise (cached), fit, write .va, compile, compare

Data: the trim bench (`dervish.benches.corners.trim_sweep`) at tt over VDD x T, all codes; for the
process ratios the start-up bench (operating-point start, same decks as the trim bench) at ss and
ff over VDD x T at the nominal code plus every code at the spec's extreme condition, and sf/fs at
27 C / 1.8 V. Every figure is from those runs (cached in build/sim)."""
from __future__ import annotations

import json
import math
import subprocess

from pathlib import Path

import numpy as np

from .. import BUILD
from ..benches import conditions as C
from ..benches.corners import trim_sweep
from ..benches.measure import read_wrdata, rising_edges
from ..benches.runner import FAST, Job, run_jobs
from ..benches.tran import Case, result, simulate, starts
from ..benches.unitstage import measure as measure_unit
from ..blocks import Block, load
from ..model import analyse
from . import build_dir, env, rc_scope

RESULTS = BUILD / "results"
CORNERS = ("tt", "ss", "ff", "sf", "fs")           # the VA's `corner` parameter: index in this tuple
# ln f and ln I(vdd): the same polynomial in dc, dv, dt (quadratic in each variable, cubic in the
# code, with the cross terms; 17 terms + the constant, fitted to 72 runs; leave-one-out checked)
TERMS = (("c1", "dc"), ("c2", "dc * dc"), ("c3", "dc * dc * dc"), ("v1", "dv"), ("v2", "dv * dv"),
         ("t1", "dt"), ("t2", "dt * dt"), ("cv", "dc * dv"), ("ct", "dc * dt"), ("vt", "dv * dt"),
         ("vvt", "dv * dv * dt"), ("vtt", "dv * dt * dt"), ("cvv", "dc * dv * dv"), ("ctt", "dc * dt * dt"),
         ("ccv", "dc * dc * dv"), ("cct", "dc * dc * dt"), ("cvt", "dc * dv * dt"))
VREF, TREF = 1.8, 27.0
# stated tolerance of the view's frequency against the transistor-level block (checked by the tests
# at tt/27/1.8 and the extremes; the datasheet prints them beside the measured errors)
TOL_TT_PCT = 1.0
TOL_CORNER_PCT = 3.0


def _op(block: Block):
    return starts(block.params.stages, C.NOMINAL.vdd, 0, symmetric=False)[0]


def _terms(dc, dv, dt) -> np.ndarray:
    env_ = {"dc": np.asarray(dc, float), "dv": np.asarray(dv, float), "dt": np.asarray(dt, float)}
    return np.stack([eval(expr, {}, env_) for _, expr in TERMS], axis=-1)   # noqa: S307 - own constant strings


def _x(code, vdd, temp, code_ref):
    return _terms(np.asarray(code, float) - code_ref, np.asarray(vdd, float) - VREF, (np.asarray(temp, float) - TREF) / 100)


def _row(cond: C.Condition, code: int, r: dict) -> dict:
    return {"corner": cond.corner, "vdd": cond.vdd, "temp": cond.temp, "code": code, "freq_hz": r["freq_hz"],
            "idd_a": r["idd_a"], "duty": r["duty"], "mode": r["mode"], "status": r["status"],
            "swing_v": r["swing_v"], "edge_order": r["edge_order"]}


def proc_conditions(block: Block) -> list[tuple[C.Condition, int]]:
    """(condition, code) runs behind the process ratios."""
    out = []
    for corner, extreme in (("ss", C.SLOW), ("ff", C.FAST)):
        out += [(C.Condition(corner, v, t), block.nominal_code) for v in C.VDDS for t in C.TEMPS]
        out += [(extreme, k) for k in block.params.codes if k != block.nominal_code]
    out += [(C.Condition(c), block.nominal_code) for c in ("sf", "fs")]
    return out


def transition_time(out_txt: Path, n: int, vdd: float, window: tuple[float, float]) -> float:
    """Mean 10-90 % rise time over every phase's rising edges in the settled window."""
    _, data = read_wrdata(out_txt)
    t = data[:, 0]
    trs = []
    for i in range(n):
        v = data[:, 1 + i]
        lo = rising_edges(t, v, 0.1 * vdd)
        hi = rising_edges(t, v, 0.9 * vdd)
        for a in lo[(lo >= window[0]) & (lo <= window[1])]:
            b = hi[hi > a]
            if len(b):
                trs.append(b[0] - a)
    return float(np.mean(trs))


LAID_OUT = {"octal-sampler"}   # blocks characterised on their extracted netlist


def characterised_netlist(block_name: str) -> Path | None:
    """What the view stands for: the RC-extracted netlist of the generated layout for a laid-out
    block (the schematic runs about 2x faster: it has no wiring), the schematic otherwise (None)."""
    if block_name not in LAID_OUT:
        return None
    from ..signoff.extract import frozen_netlist
    return frozen_netlist(block_name, rc=True)[0]


def characterise(block_name: str = "octal-sampler", what: str = "views va") -> dict:
    """Run (or reuse) every bench the view is fitted to; saved as build/results/views_<block>.json."""
    block = load(block_name)
    p = block.params
    net = characterised_netlist(block_name)
    grid = [C.Condition("tt", v, t) for v in C.VDDS for t in C.TEMPS]
    tr = trim_sweep(block, grid, netlist=net, what=f"{what} trim")
    tt_rows = []
    for c in grid:
        for k, r in tr["table"][c.label].items():
            tt_rows.append(_row(c, k, r))
    pc = proc_conditions(block)
    op = _op(block)
    res = simulate([Case(block, p, c, op, code=k, netlist=net) for c, k in pc], what=f"{what} process")
    proc_rows = [_row(c, k, r) for (c, k), r in zip(pc, res)]
    # the nominal waveform: duty, swing, transition time
    nom_case = Case(block, p, C.NOMINAL, op, code=block.nominal_code, netlist=net)
    (nom_dir,) = run_jobs([nom_case.job()], what=what, quiet=True)
    nom = result(nom_dir, C.NOMINAL.vdd, p.stages, "op")
    trf = transition_time(nom_dir / "out.txt", p.stages, C.NOMINAL.vdd, tuple(nom["window_s"])) / nom["period_s"]
    unit = measure_unit(block, C.NOMINAL, quiet=True)
    ra = p.realised_alpha(block.nominal_code)
    m = analyse(ra, dcgain=unit.dcgain, latch_rule="physical")
    data = {"block": block_name, "netlist": str(net) if net else "schematic",
            # what the netlist holds, read off it while it is at hand (issue 47): the view's words come from this
            **({"rc_scope": rc_scope.read(net, p.subckt)} if net else {}),
            "nominal_code": block.nominal_code, "tt": tt_rows, "proc": proc_rows,
            "nominal": {"freq_hz": nom["freq_hz"], "duty": nom["duty"], "swing_v": nom["swing_v"], "trf": trf,
                        "idd_a": nom["idd_a"], "edge_order": nom["edge_order"], "sim_dir": str(nom_dir),
                        **({"idd_load_a": nom["idd_load_a"]} if "idd_load_a" in nom else {})},
            "unit": unit.to_json(),
            "model": {"alpha": ra, "dcgain": unit.dcgain, "mode": int(m.dominant), "margin": float(m.margin),
                      "fnorm": float(m.f_norm), "latch_rule": "physical"},
            "picked": tr["picked"], "f_target_hz": tr["f_target_hz"]}
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"views_{block_name}.json").write_text(json.dumps(data, indent=1, default=float))
    return data


def load_characterisation(block_name: str) -> dict | None:
    path = RESULTS / f"views_{block_name}.json"
    return json.loads(path.read_text()) if path.exists() else None


def _lsq(X: np.ndarray, y: np.ndarray) -> dict:
    """ln-polynomial fit: coefficients, relative errors, and leave-one-out relative errors."""
    A = np.hstack([np.ones((len(y), 1)), X])
    coef, *_ = np.linalg.lstsq(A, y, rcond=None)
    err = np.exp(A @ coef - y) - 1
    loo = []
    for i in range(len(y)):
        m = np.ones(len(y), bool)
        m[i] = False
        ci, *_ = np.linalg.lstsq(A[m], y[m], rcond=None)
        loo.append(np.exp(A[i] @ ci - y[i]) - 1)
    loo = np.array(loo)
    return {"coef": coef, "rms_pct": float(100 * np.sqrt(np.mean(err ** 2))), "max_pct": float(100 * np.max(np.abs(err))),
            "loo_rms_pct": float(100 * np.sqrt(np.mean(loo ** 2))), "loo_max_pct": float(100 * np.max(np.abs(loo))),
            "err": err}


def fit(data: dict) -> dict:
    """Least-squares fits of ln f and ln I(vdd) to the tt runs; process ratios per corner."""
    code_ref = data["nominal_code"]
    rows = [r for r in data["tt"] if r["status"] == "oscillating"]
    if len(rows) != len(data["tt"]):
        raise RuntimeError("a tt run does not oscillate; no frequency fit over it")
    X = _x([r["code"] for r in rows], [r["vdd"] for r in rows], [r["temp"] for r in rows], code_ref)
    ff = _lsq(X, np.log([r["freq_hz"] for r in rows]))
    fi = _lsq(X, np.log([r["idd_a"] for r in rows]))
    coef = ff["coef"]

    def f_tt(code, vdd, temp):
        return float(np.exp(coef[0] + _x(code, vdd, temp, code_ref) @ coef[1:]))

    def i_tt(code, vdd, temp):
        return float(np.exp(fi["coef"][0] + _x(code, vdd, temp, code_ref) @ fi["coef"][1:]))

    proc = []
    for corner in CORNERS[1:]:
        pts = [r for r in data["proc"] if r["corner"] == corner and r["status"] == "oscillating"]
        if not pts:
            proc.append({"name": corner, "value": 1.0, "n": 0, "note": "not characterised: 1.0"})
            continue
        ratios = np.array([r["freq_hz"] / f_tt(r["code"], r["vdd"], r["temp"]) for r in pts])
        iratios = np.array([r["idd_a"] / i_tt(r["code"], r["vdd"], r["temp"]) for r in pts])
        kp = float(np.exp(np.mean(np.log(ratios))))
        ki = float(np.exp(np.mean(np.log(iratios))))
        e = ratios / kp - 1
        ei = iratios / ki - 1
        proc.append({"name": corner, "value": kp, "ki": ki, "n": len(pts),
                     "rms_pct": float(100 * np.sqrt(np.mean(e ** 2))), "max_pct": float(100 * np.max(np.abs(e))),
                     "i_rms_pct": float(100 * np.sqrt(np.mean(ei ** 2))), "i_max_pct": float(100 * np.max(np.abs(ei))),
                     "points": [{"vdd": r["vdd"], "temp": r["temp"], "code": r["code"], "ratio": float(x)}
                                for r, x in zip(pts, ratios)],
                     "note": f"{len(pts)} runs at {corner}; residual rms {100 * np.sqrt(np.mean(e ** 2)):.2f} %, "
                             f"worst {100 * np.max(np.abs(e)):.2f} %"})

    def pack(fr):
        return {k: v for k, v in fr.items() if k not in ("coef", "err")}

    return {"f0": float(np.exp(coef[0])), "terms": [{"name": "f_" + n, "expr": ex, "value": float(v)}
                                                   for (n, ex), v in zip(TERMS, coef[1:])],
            "n": len(rows), **pack(ff),
            "vdds": sorted({r["vdd"] for r in rows}), "temps": sorted({r["temp"] for r in rows}),
            "codes": sorted({r["code"] for r in rows}), "code_ref": code_ref,
            "idd": {"i0": float(np.exp(fi["coef"][0])), **pack(fi),
                    "terms": [{"name": "i_" + n, "expr": ex, "value": float(v)} for (n, ex), v in zip(TERMS, fi["coef"][1:])]},
            "proc": proc}


def f_fit(ft: dict, code, vdd, temp, corner: str = "tt") -> float:
    """The view's frequency equation evaluated in Python (same terms as the Verilog-A)."""
    x = _x(code, vdd, temp, ft["code_ref"])
    lnf = math.log(ft["f0"]) + float(x @ np.array([t["value"] for t in ft["terms"]]))
    kp = 1.0 if corner == "tt" else next(c["value"] for c in ft["proc"] if c["name"] == corner)
    return kp * math.exp(lnf)


def render(block_name: str, data: dict, ft: dict, mode: int | None = None) -> str:
    """Verilog-A text. `mode` overrides the model's dominant mode (planted faults only)."""
    block = load(block_name)
    p = block.params
    md = data["model"]
    k = md["mode"] if mode is None else mode
    n = p.stages
    duty = float(np.mean(data["nominal"]["duty"]))
    outs = []
    for i in range(n):
        phi = 2 * math.pi * ((i * k) % n) / n - math.pi * duty
        outs.append({"i": i, "c": math.cos(phi), "s": math.sin(phi), "deg": 360.0 * ((i * k) % n) / n})
    u = data["unit"]
    kmodel = data["nominal"]["freq_hz"] / (md["fnorm"] * u["ft_hz"]) if md["fnorm"] else float("nan")
    pts = {c: [r for r in data["proc"] if r["corner"] == c] for c in CORNERS[1:]}
    proc_txt = "; ".join(f"{c}: {len(v)} runs at {len({(r['vdd'], r['temp']) for r in v})} VDD/T points"
                         for c, v in pts.items())
    return env().get_template("ring.va.j2").render(
        block=block_name, cell=p.subckt, n=n, ports=p.ports, trim_bits=p.trim.bits if p.trim else 0,
        nominal_code=block.nominal_code, alpha_txt="[" + ", ".join(f"{a:g}" for a in md["alpha"]) + "]",
        dcgain=md["dcgain"], mode=k, margin=md["margin"], step_deg=360.0 * k / n,
        order_txt=", ".join(f"ph{i}" for i in p.phase_order(k)), code_ref=ft["code_ref"], vref=VREF, tref=TREF,
        fit=ft, f0=ft["f0"], terms=ft["terms"], proc=ft["proc"], proc_txt=proc_txt, duty=duty,
        trf=data["nominal"]["trf"], idd=ft["idd"], ft=u["ft_hz"], fnorm=md["fnorm"], kmodel=kmodel, outs=outs,
        characterised=characterised_text(data), loads_separate=block.load.supply == "separate")


def characterised_text(data: dict) -> str:
    """What the view (and the datasheet's post-layout figures) stand for, in words: the schematic, or the RC-extracted
    netlist with its scope as read off that netlist (rc_scope.short_words). The scope is the one recorded by
    characterise(); characterisation data without one is read off the netlist if it is still there, else
    ScopeError (no fixed words stand in for it)."""
    net = data.get("netlist", "schematic")
    if net == "schematic":
        return "the schematic netlist (the block is not laid out)"
    scope = data.get("rc_scope")
    if not scope:
        if not Path(net).is_file():
            raise rc_scope.ScopeError(f"{rc_scope.NOT_RECORDED}: the characterisation of {data.get('block')} holds no "
                                      f"RC scope and its netlist {net} is gone: characterise again (`make va`)")
        scope = rc_scope.read(net, load(data["block"]).params.subckt if data.get("block") else None)
    return (f"the RC-extracted netlist of the generated layout ({Path(net).name}: {rc_scope.short_words(scope)}"
            f"{rc_scope.provenance(scope, net)})")


def va_path(block_name: str) -> Path:
    b = load(block_name)
    return b.dir / f"{b.params.subckt}.va"


def generate(block_name: str = "octal-sampler", rerun: bool = True) -> tuple[Path, dict, dict]:
    """Characterise (cached sims), fit, write blocks/<block>/<cell>.va."""
    data = characterise(block_name) if rerun or load_characterisation(block_name) is None \
        else load_characterisation(block_name)
    ft = fit(data)
    (RESULTS / f"views_fit_{block_name}.json").write_text(json.dumps(ft, indent=1))
    path = va_path(block_name)
    path.write_text(render(block_name, data, ft))
    return path, data, ft


def compile_va(va: Path, out_dir: Path | None = None) -> Path:
    """OpenVAF, default target (no -march / --target_cpu flags); the .osdi goes to build/."""
    out_dir = out_dir or build_dir(va.stem.replace("_", "-"))
    out_dir.mkdir(parents=True, exist_ok=True)
    osdi = out_dir / (va.stem + ".osdi")
    if not Path(out_dir).resolve().is_relative_to(BUILD.resolve()) and not str(out_dir).startswith("/tmp"):
        raise ValueError("the compiled model goes under build/ (or a test's temporary directory)")
    if osdi.exists() and osdi.stat().st_mtime >= va.stat().st_mtime:
        return osdi
    r = subprocess.run(["openvaf", str(va), "-o", str(osdi)], capture_output=True, text=True, timeout=600)
    if r.returncode != 0 or not osdi.exists():
        raise RuntimeError(f"openvaf failed on {va}:\n{r.stdout[-3000:]}{r.stderr[-3000:]}")
    return osdi


def module_name(va: Path) -> str:
    import re
    m = re.search(r"^\s*module\s+(\w+)", va.read_text(), flags=re.M)
    if not m:
        raise ValueError(f"{va}: no module")
    return m.group(1)


VA_TSTOP_NS = 16


def va_job(block: Block, va: Path, osdi: Path, cond: C.Condition, code: int | None = None,
           params: dict | None = None, tstop_ns: float | None = None) -> Job:
    p = block.params
    code = block.nominal_code if code is None else code
    mod = module_name(va)
    # the view starts in its mode and costs ~3 s a run, so one run long enough for the slowest corner (no
    # re-runs): at ss/125C/1.62V (1.11 GHz) the transistor benches' 6 ns first run held only 5 stable periods
    tstop = tstop_ns or VA_TSTOP_NS
    deck = env().get_template("va_tran.spice.j2").render(
        title=f"{p.name} Verilog-A view {cond.label} code {code}", module=mod, osdi=osdi, osdi_name=osdi.name,
        cond=cond, corner_index=CORNERS.index(cond.corner), params=params or {}, model_lib=FAST.model_lib,
        speed=FAST, tstop_s=tstop * 1e-9, phase_ports=[f"ph{i}" for i in range(p.stages)],
        load=block.load, trim_bits=p.trim.bits if p.trim else 0, code=code, ports=p.ports, stages=p.stages,
        tstep=f"{block.bench.get('tstep_ps', 2)}p", tstop=f"{tstop}n")
    return Job(label=f"{p.name} VA view {cond.label} code {code}", deck=deck, includes=[va, osdi])


def run_va(block: Block, va: Path, osdi: Path, conds, code: int | None = None, params: dict | None = None,
           quiet: bool = True) -> list[dict]:
    jobs = [va_job(block, va, osdi, c, code=code, params=params) for c in conds]
    dirs = run_jobs(jobs, what="views va", quiet=quiet)
    out = []
    for d, c in zip(dirs, conds):
        r = result(d, c.vdd, block.params.stages, "va") | {"sim_dir": str(d)}
        _, data = read_wrdata(d / "out.txt")
        t = data[:, 0]
        w = (t >= r["window_s"][0]) & (t <= r["window_s"][1])
        il = data[w, 2 + block.params.stages]
        r["idd_load_a"] = float(-np.trapezoid(il, t[w]) / (t[w][-1] - t[w][0])) if w.sum() > 1 else float("nan")
        out.append(r)
    return out


def run_transistor(block: Block, conds, code: int | None = None, netlist: Path | None = None) -> list[dict]:
    op = _op(block)
    return simulate([Case(block, block.params, c, op, code=code, netlist=netlist) for c in conds],
                    what="views transistor")


def compare(block_name: str = "octal-sampler", conds=C.SHORT_SPEC, code: int | None = None,
            va: Path | None = None, osdi: Path | None = None, params: dict | None = None) -> list[dict]:
    """The view beside the transistor-level block (operating-point start) at each condition."""
    block = load(block_name)
    va = va or va_path(block_name)
    osdi = osdi or compile_va(va)
    code = block.nominal_code if code is None else code
    rv = run_va(block, va, osdi, conds, code=code, params=params)
    rt = run_transistor(block, conds, code=code, netlist=characterised_netlist(block_name))
    out = []
    for c, a, b in zip(conds, rv, rt):
        # the two sides by different measuring code, so that an error in one cannot cancel: the view by the
        # Python edge code, the transistor-level block by ngspice's .meas (both paths agree on every run)
        if b["status"] == "oscillating":
            b = b | {"freq_hz": b["meas"]["freq_hz"], "idd_a": b["meas"]["idd_a"]["vdd"]}
        err, tol, ok = judge(c, a, b)
        out.append({"cond": c.label, "corner": c.corner, "code": code, "f_va_hz": a["freq_hz"], "f_tr_hz": b["freq_hz"],
                    "err_pct": err, "tol_pct": tol, "mode_va": a["mode"], "mode_tr": b["mode"],
                    "status_va": a["status"], "status_tr": b["status"],
                    "order_va": a["edge_order"], "order_tr": b["edge_order"],
                    "duty_va": float(np.mean(a["duty"])) if a["duty"] else None,
                    "duty_tr": float(np.mean(b["duty"])) if b["duty"] else None,
                    "idd_va_a": a["idd_a"], "idd_tr_a": b["idd_a"], "idd_load_a": a["idd_load_a"],
                    "idd_err_pct": 100 * (a["idd_a"] / b["idd_a"] - 1) if b["idd_a"] else float("inf"),
                    "ok": ok})
    return out


def judge(cond: C.Condition, va_run: dict, tr_run: dict) -> tuple[float, float, bool]:
    """The view's gate at one condition: both oscillate, in the same edge order, and the view's frequency
    is within the stated tolerance of the transistors' (TOL_TT_PCT at tt, TOL_CORNER_PCT elsewhere).
    Returns (error %, tolerance %, passed)."""
    fa, fb = va_run["freq_hz"], tr_run["freq_hz"]
    err = 100 * (fa / fb - 1) if fa and fb else float("inf")
    tol = TOL_TT_PCT if cond.corner == "tt" else TOL_CORNER_PCT
    ok = (va_run["status"] == "oscillating" and tr_run["status"] == "oscillating"
          and va_run["edge_order"] == tr_run["edge_order"] and abs(err) <= tol)
    return err, tol, bool(ok)


def build(block_name: str = "octal-sampler", rerun: bool = True) -> dict:
    path, data, ft = generate(block_name, rerun=rerun)
    osdi = compile_va(path)
    cmp_ = compare(block_name, va=path, osdi=osdi)
    out = {"va": str(path), "osdi": str(osdi), "fit": ft, "compare": cmp_}
    (RESULTS / f"views_va_{block_name}.json").write_text(json.dumps(out, indent=1, default=float))
    return out
