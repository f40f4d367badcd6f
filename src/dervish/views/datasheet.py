"""blocks/<block>/datasheet.md (+ datasheet/*.png) from measured results only.

    make datasheet BLOCK=octal-sampler        # python -m dervish.views datasheet --block octal-sampler

Every figure comes from a bench run (cached in build/sim) or a result file in build/results; what is
not available is printed as "pending" with the reason, never filled in. The datasheet ends with a
machine-readable list of its key figures (an HTML comment) that tests/test_views.py holds against
the visible text and against a fresh bench run."""
from __future__ import annotations

import datetime
import json
import math
import re
import time
from pathlib import Path

import numpy as np

from .. import BUILD, REPO
from ..benches import conditions as C
from ..blocks import load
from . import build_dir, rc_scope

RESULTS = BUILD / "results"
FIG_DIR = "datasheet"
POST_ROWS = ("mode", "frequency", "supply_current", "duty", "phase_step_error")
FIGURES_TAG = "dervish-figures"


def _rel(p) -> str:
    try:
        return str(Path(p).resolve().relative_to(REPO))
    except ValueError:
        return str(p)


def _ghz(f):
    return f"{f / 1e9:.3f} GHz"


def _ma(i):
    return f"{i * 1e3:.3f} mA"


def _log(msg):
    print(f"[datasheet] {msg}", flush=True)


# ------------------------------------------------------------------ spec results
def _table(block: str, figs: dict) -> tuple[list[dict], list[str]]:
    """`dervish.spec.check.table`; if it cannot judge a row because a limit in spec.yaml was read
    as text (YAML 1.1 reads `1.5e9` as a string), the same judgement with that limit read as a
    number, and a note saying so."""
    from ..spec import check
    from ..spec import table as spec_table
    try:
        rows, _ = check.table(block, figs)
        return rows, []
    except TypeError:
        pass
    notes = []
    out = []
    for r in spec_table.load(block):
        if r.id not in figs:
            continue
        lim = {}
        for k, v in r.limit.items():
            if isinstance(v, str):
                notes.append(f"spec.yaml `{r.id}` limit `{k}: {v}` is read by PyYAML as text; judged here as "
                             f"{float(v):g} (check.table cannot compare it)")
                v = float(v)
            lim[k] = v
        row = spec_table.Row(r.id, r.name, r.brief, lim, r.unit, r.conditions)
        f = figs[r.id]
        ok, margin = row.judge(f.value)
        out.append({"id": r.id, "row": r.name, "condition": f.condition,
                    "measured": spec_table.fmt_value(f.value, r.unit), "value": f.value, "limit": row.limit_text(),
                    "brief": r.brief, "margin": margin, "pass": ok, "estimate": f.estimate, "detail": f.detail})
    return out, notes


def _limit_text(row) -> str:
    from ..spec import table as spec_table
    lim = {k: float(v) if isinstance(v, str) else v for k, v in row.limit.items()}
    return spec_table.Row(row.id, row.name, row.brief, lim, row.unit, row.conditions).limit_text()


def spec_schematic(block: str, run: bool = True) -> dict:
    """The schematic spec table: the full-form result file when present, else the short-form one,
    else a short-form gather run here (period jitter only when its results exist)."""
    from ..spec.check import ALL_ROWS, gather
    for name, form in ((f"check_{block}_full.json", "full"), (f"check_{block}_short.json", "short"),
                       (f"views_check_{block}_short.json", "short")):
        path = RESULTS / name
        if path.exists():
            d = json.loads(path.read_text())
            return {"source": _rel(path), "form": form, "rows": d["rows"], "raw": d.get("raw", {}),
                    "notes": d.get("notes", []),
                    "written": datetime.datetime.fromtimestamp(path.stat().st_mtime).strftime("%Y-%m-%d %H:%M")}
    if not run:
        return {"pending": "no spec result file in build/results"}
    only = [r for r in ALL_ROWS if r != "period_jitter"]
    _log("schematic spec rows (short form, cached sims)")
    figs, raw = gather(block, "short", only=only)
    rows, notes = _table(block, figs)
    path = RESULTS / f"views_check_{block}_short.json"
    path.write_text(json.dumps({"rows": rows, "raw": raw, "notes": notes}, default=str, indent=1))
    return {"source": _rel(path), "form": "short", "rows": rows, "raw": raw, "notes": notes,
            "written": datetime.datetime.now().strftime("%Y-%m-%d %H:%M")}


def spec_post(block: str, run: bool = True) -> dict:
    """The same checker on the RC-extracted netlist; the rows the netlist changes."""
    from ..spec.check import _forms as forms, gather
    path = RESULTS / f"views_check_{block}_pex.json"
    old = json.loads(path.read_text()) if path.exists() else None
    if not run:
        return old or {"pending": "post-extraction run not done"}
    try:
        from ..signoff.extract import frozen_netlist
        net, gds = frozen_netlist(block, rc=True)      # the one RC copy every post-layout bench uses
    except Exception as e:  # noqa: BLE001 - the column is marked pending with the reason
        return {"pending": f"extraction failed: {type(e).__name__}: {str(e)[:200]}"}
    # what the netlist holds, read off it while it is at hand (issue 47): the datasheet's words come from this
    scope = rc_scope.read(net, load(block).params.subckt)
    if old and old.get("gds_sha") == gds and old.get("netlist") == str(net) and \
            old.get("measure_key") == _measure_key():
        if old.get("rc_scope") != scope:
            old["rc_scope"] = scope
            path.write_text(json.dumps(old, default=str, indent=1))
        return old
    try:
        forms("post")
        form = "post"
    except ValueError:
        form = "short"
    _log(f"post-extraction spec rows ({form} form) on {net.name} (GDS {gds})")
    t0 = time.time()
    try:
        figs, raw = gather(block, form, netlist=net, only=list(POST_ROWS))
    except Exception as e:  # noqa: BLE001
        return {"pending": f"post-extraction benches failed: {type(e).__name__}: {str(e)[:200]}"}
    rows, notes = _table(block, figs)
    d = {"source": _rel(path), "form": form, "netlist": str(net), "gds_sha": gds, "measure_key": _measure_key(),
         "rc_scope": scope, "rows": rows, "raw": raw,
         "notes": notes, "seconds": time.time() - t0, "written": datetime.datetime.now().strftime("%Y-%m-%d %H:%M")}
    path.write_text(json.dumps(d, default=str, indent=1))
    return d


def _measure_key() -> str:
    """The waveform measurement's key (benches/tran.py) and the checker's code: a cached post-extraction
    table measured by other code is measured again."""
    import hashlib

    from ..benches.tran import MEASURE_KEY
    from ..spec import check
    return hashlib.sha256(MEASURE_KEY.encode() + Path(check.__file__).read_bytes()).hexdigest()[:16]


# ------------------------------------------------------------------ collection
def _mc(block: str, run: bool):
    """Monte Carlo for the histograms: the full 40 samples if they have been simulated, else the
    short form's 8 (run here when missing)."""
    from ..benches import montecarlo as mcm
    from ..benches.runner import _done
    b = load(block)
    cond = C.Condition(mismatch=True)
    for n in (mcm.FULL_SAMPLES, mcm.SHORT_SAMPLES):
        groups = mcm.chunks(list(range(1, n + 1)))
        if all(_done(mcm.mc_job(b, b.params, cond, g)) for g in groups):
            return mcm.run_mc(b, samples=n)
    return mcm.run_mc(b, samples=mcm.SHORT_SAMPLES) if run else None


def jitter_cached(block: str, f_by_cond: dict) -> dict | None:
    """Period jitter from `dervish.benches.jitter.ring_jitter` runs that already exist in build/sim (the
    jitter transient is long: it is never started from here). Tries the measured frequency of the
    condition and 1.85 GHz as the bench's f_est (which sets the run length)."""
    from unittest import mock

    from ..benches import jitter as jm
    from ..benches.runner import _done, run_jobs

    def cached_only(jobs, what="sim", quiet=False):
        if not all(_done(j) for j in jobs):
            raise LookupError("not simulated")
        return run_jobs(jobs, what=what, quiet=True)

    b = load(block)
    out = {}
    for cond in C.SHORT_SPEC:
        try:
            nd = jm.noise_density(b, cond)
        except Exception:  # noqa: BLE001
            continue
        for f_est in dict.fromkeys([f_by_cond.get(cond.label), 1.85e9]):
            if not f_est:
                continue
            try:
                with mock.patch.object(jm, "run_jobs", cached_only):
                    r = jm.ring_jitter(b, nd, cond, f_est=f_est)
            except LookupError:
                continue
            out[cond.label] = {"noise": r["noise"], "floor": r["floor"], "na": r["na"], "si_white": r["si_white"],
                               "f_est": f_est}
            break
    return out or None


# ---- measured path strengths per trim code (issue 17): one column of the trim table
_STRENGTH_HEAD = "measured strength %s = gm / gm_1 (schematic stage): model mode / margin (admittance variant)"


def _trim_strengths(block: str, run: bool):
    from ..benches.acceptance import trim_strengths
    return trim_strengths(block, run)


def _strength(f: dict, code: int, path: int) -> dict | None:
    """The trim table's strength cell as data: path `path`'s measured strength at `code` and the admittance
    variant's mode and margin (None: not measured)."""
    s = (f.get("strengths") or {}).get("codes", {}).get(str(code))
    if not s:
        return None
    return {"alpha": s["realised_alpha"][path - 1], "mode": s["model_admittance"], "margin": s["margin_admittance"]}


def _strength_text(s: dict | None) -> str:
    if not s:
        return "pending"
    return f"{s['alpha']:.3f}: {s['mode']} / {s['margin']:.2f}"


def collect_octal(block: str = "octal-sampler", run: bool = True) -> dict:
    from ..signoff.extract import area, file_sha12
    from ..signoff.flow import ensure_layout
    from . import lef as lefmod
    from . import veriloga
    f: dict = {"block": block, "laid_out": True}
    d = ensure_layout(block)
    f["gds"] = str(d.gds)
    f["gds_sha"] = file_sha12(d.gds)
    f["gds_time"] = datetime.datetime.fromtimestamp(d.gds.stat().st_mtime).strftime("%Y-%m-%d %H:%M")
    f["area"] = area(block)
    lp = lefmod.lef_path(block)
    if run and not lp.exists():
        lefmod.write(block)
    if lp.exists():
        m = lefmod.parse(lp)
        f["lef"] = {"path": _rel(lp), "size": m.size, "pins": {k: {"direction": v.direction, "use": v.use,
                                                                   "layers": v.layers} for k, v in m.pins.items()},
                    "problems": lefmod.check_block(block)}
    va = veriloga.va_path(block)
    vj = RESULTS / f"views_va_{block}.json"
    if run and (not vj.exists() or not va.exists()):
        veriloga.build(block)
    data = veriloga.characterise(block) if run else veriloga.load_characterisation(block)
    f["char"] = data
    f["fit"] = veriloga.fit(data) if data else None
    if run and va.exists():
        osdi = veriloga.compile_va(va)
        f["va"] = {"path": _rel(va), "compare": veriloga.compare(block, va=va, osdi=osdi),
                   "tol_tt": veriloga.TOL_TT_PCT, "tol_corner": veriloga.TOL_CORNER_PCT}
    elif vj.exists():
        f["va"] = {"path": _rel(va), "compare": json.loads(vj.read_text())["compare"],
                   "tol_tt": veriloga.TOL_TT_PCT, "tol_corner": veriloga.TOL_CORNER_PCT}
    f["spec_sch"] = spec_schematic(block, run)
    if "rows" in f["spec_sch"]:
        # area is a property of the layout, not of the schematic run: measured again on this snapshot
        from ..spec.check import area_figure
        fresh, _ = _table(block, {"area": area_figure(block)})
        f["spec_sch"]["rows"] = [fresh[0] if r["id"] == "area" else r for r in f["spec_sch"]["rows"]]
    f["spec_post"] = spec_post(block, run)
    mc = _mc(block, run)
    f["mc"] = mc
    jit = f["spec_sch"].get("raw", {}).get("jitter")
    jf = RESULTS / f"jitter_{block}.json"
    if not jit and jf.exists():
        jit = json.loads(jf.read_text())
    if not jit and data:
        fb = {C.NOMINAL.label: data["nominal"]["freq_hz"]}
        for r in data["proc"]:
            if r["code"] == data["nominal_code"]:
                fb.setdefault(C.Condition(r["corner"], r["vdd"], r["temp"]).label, r["freq_hz"])
        jit = jitter_cached(block, fb)
    f["jitter"] = jit or None
    f["strengths"] = _trim_strengths(block, run)
    mg = RESULTS / f"modegrid_{block}.json"
    f["modegrid"] = json.loads(mg.read_text()) if mg.exists() else None
    f["modegrid_source"] = _rel(mg)
    return f


def collect_schematic(block: str, run: bool = True) -> dict:
    """Blocks without a layout: start-up modes at tt and the extremes, trim codes at tt."""
    from ..benches.corners import startup_at, trim_sweep
    from ..benches.unitstage import measure as measure_unit
    from ..model import analyse
    b = load(block)
    p = b.params
    st = startup_at(b, C.SHORT_SPEC, seeds=8, what=f"datasheet {block}")
    tr = trim_sweep(b, [C.NOMINAL], what=f"datasheet {block} trim")
    u = measure_unit(b, C.NOMINAL, quiet=True)
    modes = {}
    for k in p.codes:
        m = analyse(p.realised_alpha(k), dcgain=u.dcgain, latch_rule="physical")
        modes[k] = {"mode": int(m.dominant), "margin": float(m.margin), "fnorm": float(m.f_norm)}
    return {"block": block, "laid_out": False, "starts": st, "trim": tr["table"][C.NOMINAL.label],
            "unit": u.to_json(), "model": modes, "strengths": _trim_strengths(block, run)}


# ------------------------------------------------------------------ figures
def figures(block: str, f: dict) -> dict:
    from . import plots
    b = load(block)
    p = b.params
    out_dir = b.dir / FIG_DIR
    made = {}

    def mk(name, fn, *a, **kw):
        try:
            made[name] = fn(*a, path=out_dir / f"{name}.png", **kw)
        except Exception as e:  # noqa: BLE001 - a missing figure is reported, not faked
            made[name] = None
            f.setdefault("figure_errors", {})[name] = f"{type(e).__name__}: {e}"
            _log(f"figure {name} not drawn: {e}")

    if f["laid_out"]:
        nom = f["char"]["nominal"]
        order = f["char"]["nominal"]["edge_order"]
        vac = (f.get("va") or {}).get("compare") or []
        mk("phases", _waveform_with_overlay, f, nom, order, p, vac)
        if f.get("modegrid"):
            mk("modegrid", plots.modegrid, f["modegrid"])
        tt = f["char"]["tt"]
        extra = [r for r in f["char"]["proc"] if r["code"] == f["char"]["nominal_code"]
                 and (r["corner"], r["vdd"], r["temp"]) in (("ss", 1.62, 125), ("ff", 1.98, -40), ("sf", 1.8, 27),
                                                            ("fs", 1.8, 27))]
        mk("frequency", plots.freq_vdd_temp, tt, f["char"]["picked"], f["char"]["nominal_code"],
           f["char"]["f_target_hz"], extra=extra)
        if f.get("mc"):
            mk("montecarlo", plots.mc_hist, f["mc"])
        if f.get("jitter"):
            mk("jitter", plots.jitter, f["jitter"])
        if vac:
            mk("veriloga", plots.va_vs_transistor, vac)
        mk("layout", plots.layout_picture, Path(f["gds"]), work=build_dir(block),
           aspect=f["area"]["height_um"] / f["area"]["width_um"])
    else:
        from ..benches.tran import Case, starts
        op = starts(p.stages, C.NOMINAL.vdd, 0, symmetric=False)[0]
        d = Case(b, p, C.NOMINAL, op).job().dir
        r = f["starts"][C.NOMINAL.label][0]
        if r["status"] == "oscillating":
            mk("phases", plots.waveform, d / "out.txt", p.stages, C.NOMINAL.vdd, tuple(r["window_s"]),
               r["edge_order"], f"{block} (schematic), tt/27C/1.80V, code {b.nominal_code}, OP start",
               period=r["period_s"])
    return made


def _waveform_with_overlay(f, nom, order, p, vac, path):
    from . import plots
    tt = next((c for c in vac if c["corner"] == "tt"), None)
    overlay = None
    if tt:
        from . import veriloga
        b = load(f["block"])
        va = veriloga.va_path(f["block"])
        job = veriloga.va_job(b, va, veriloga.compile_va(va), C.NOMINAL)
        if (job.dir / "out.txt").exists():
            overlay = job.dir / "out.txt"
    r_win = _nominal_window(f)
    return plots.waveform(Path(nom["sim_dir"]) / "out.txt", p.stages, C.NOMINAL.vdd, r_win, order,
                          f"{f['block']}: eight phases, tt/27C/1.80V, code {f['char']['nominal_code']}, OP start, "
                          "sampler-buffer loads", path=path, period=1 / nom["freq_hz"], overlay=overlay,
                          overlay_label="Verilog-A view, same bench" if overlay else "")


def _nominal_window(f):
    d = Path(f["char"]["nominal"]["sim_dir"])
    return tuple(json.loads((d / "result.json").read_text())["window_s"])


# ------------------------------------------------------------------ rendering
# The datasheet is published with its data (dervish.views.trace): `octal_data` / `schematic_data` gather
# every figure and every piece of text that depends on a file (block.yaml, spec.yaml, the committed
# summaries behind the verdicts), and `render` turns that data alone into the Markdown.
def _spec_lookup(spec: dict, rid: str):
    for r in spec.get("rows", []):
        if r["id"] == rid:
            return r
    return None


def _margin(m):
    return "-" if m is None else f"{100 * m:+.1f} %"


def row_verdict(block: str, row, s: dict | None, q: dict | None, form: str, root: Path = REPO) -> str:
    """A spec row's verdict: PASS only where every full form spec.yaml judges (schematic and RC-extracted)
    passes on the current design (the committed summaries, dervish.spec.summary); the columns' own runs
    (s: schematic, q: post-extraction) alone give "short form" at best, and a failure is named."""
    from ..spec.summary import full_form_verdict
    hand = None if s is None else bool(s["pass"] and (q is None or q["pass"]))
    label = "short form" if form == "short" else f"{form} form in build/results only"
    return full_form_verdict(block, row, hand, root=root, hand=label)[0]


def verdict_note(block: str) -> str:
    from ..spec.summary import form_text, judged_on, summary_path
    forms = judged_on(block)
    files = ", ".join(f"`{_rel(summary_path(block, f['netlist']))}`" for f in forms)
    return ("Verdict: PASS only where every form the specification judges ("
            + ", ".join(form_text(f) for f in forms)
            + f") passes on this design, read from {files}; a pass of the columns' runs alone reads \"short form\".")


def _head(b) -> str:
    return (b.dir / "block.yaml").read_text().splitlines()[0].lstrip("# ").strip()


def _post_scope(block: str, post: dict) -> dict:
    """The RC scope of the post-extraction column's netlist: as recorded with its run (spec_post), else read off
    the netlist if it is still there; neither: ScopeError (the datasheet does not state a scope it cannot read)."""
    if post.get("rc_scope"):
        return post["rc_scope"]
    net = Path(post.get("netlist") or "")
    if not net.is_file():
        raise rc_scope.ScopeError(f"{rc_scope.NOT_RECORDED}: {post.get('source')} holds no RC scope and its netlist "
                                  f"{net} is gone: rerun `make datasheet BLOCK={block}`")
    return rc_scope.read(net, load(block).params.subckt)


def _spec_data(block: str, f: dict) -> dict:
    """The specification section: each row's printed figures, margins and verdict (judged now)."""
    from ..spec.table import load as load_spec
    sch, post = f["spec_sch"], f["spec_post"]
    if "pending" in sch:
        return {"pending": sch["pending"]}
    d = {"source": sch["source"], "form": sch["form"], "written": sch["written"],
         "post": ({"pending": post["pending"]} if "pending" in post else
                  {"source": post["source"], "form": post["form"], "netlist": _rel(post["netlist"]),
                   "gds_sha": post.get("gds_sha", "?"), "same_gds": post.get("gds_sha") == f["gds_sha"],
                   "rc_scope": _post_scope(block, post)}),
         "rows": [], "verdict_note": verdict_note(block),
         "notes": list(dict.fromkeys(sch.get("notes", []) + post.get("notes", []))),
         "conditions": [[r["id"], "schematic", r["condition"]] for r in sch["rows"]]
         + ([[r["id"], "post-extraction", r["condition"]] for r in post["rows"]] if "pending" not in post else [])}
    for row in load_spec(block):
        s = _spec_lookup(sch, row.id)
        q = _spec_lookup(post, row.id) if "pending" not in post else None
        if s is None and row.id == "period_jitter" and f.get("jitter"):
            jt = f["jitter"]
            worst = max(jt, key=lambda k: jt[k]["noise"]["jitter_rms_s"])
            sv = {"jitter_s": jt[worst]["noise"]["jitter_rms_s"], "of": list(jt),
                  "missing": [c.label for c in C.SHORT_SPEC if c.label not in jt]}
        elif s is None:
            sv = {"pending": "pending (not in the result file)" if row.id != "period_jitter" else
                  "pending (jitter transient not run)"}
        else:
            sv = {"measured": s["measured"], "estimate": bool(s.get("estimate"))}
        if q is not None:
            pv = q["measured"]
        elif row.id in POST_ROWS:
            pv = "pending"
        else:
            pv = "same as schematic (netlist-independent)" if row.id in ("model_margin", "area") else "not re-simulated"
        d["rows"].append({"id": row.id, "name": row.name, "limit": _limit_text(row), "brief": row.brief,
                          "schematic": sv, "post": pv,
                          "margin_schematic": None if s is None else s["margin"],
                          "margin_post": None if q is None else q["margin"],
                          "verdict": row_verdict(block, row, s, q, sch["form"]),
                          "key_value": s["value"] if s is not None and isinstance(s["value"], (int, float)) else None})
    return d


def octal_data(block: str, f: dict, made: dict) -> dict:
    """Everything the laid-out block's datasheet shows, as plain data."""
    from ..model import analyse
    from ..spec.signoff_status import words as signoff_words
    from . import lef as lefmod
    from .veriloga import characterised_text
    b = load(block)
    p = b.params
    ch, ft = f["char"], f["fit"]
    nom = ch["nominal"]
    md = ch["model"]
    ob = p.output_buffer
    lefp = (f.get("lef") or {}).get("pins", {})
    tt = {(r["vdd"], r["temp"], r["code"]): r for r in ch["tt"]}
    trim = []
    for k in p.codes:
        r = tt[(1.8, 27, k)]
        ra = p.realised_alpha(k)
        m = analyse(ra, dcgain=md["dcgain"], latch_rule="physical")
        trim.append({"code": k, "a6": ra[5], "model_mode": int(m.dominant), "model_margin": float(m.margin),
                     "status": r["status"], "mode": r["mode"], "freq_hz": r["freq_hz"], "idd_a": r["idd_a"],
                     "duty": list(r["duty"]), "strength": _strength(f, k, 6)})
    picked = []
    for lab, k in ch["picked"].items():
        v, T = next((r["vdd"], r["temp"]) for r in ch["tt"] if f"tt/{r['temp']:g}C/{r['vdd']:.2f}V" == lab)
        picked.append({"cond": lab, "code": k, "freq_hz": tt[(v, T, k)]["freq_hz"] if k is not None else None,
                       "untrimmed_hz": tt[(v, T, b.nominal_code)]["freq_hz"]})
    va = f.get("va") or {}
    keep_va = ("cond", "corner", "f_tr_hz", "f_va_hz", "err_pct", "tol_pct", "order_va", "order_tr", "duty_tr",
               "duty_va", "idd_tr_a", "idd_va_a", "idd_err_pct", "idd_load_a")
    mc = f.get("mc")
    return {
        "kind": "octal", "block": block, "head": _head(b), "characterised": characterised_text(ch),
        "code": b.nominal_code, "stages": p.stages, "alpha": list(p.alpha), "trim_segments": list(p.trim.segment_fingers),
        "stack_factor": p.trim.stack_factor, "wn": p.wn, "wp": p.wp, "l": p.l, "fingers": p.fingers,
        "subckt": p.subckt, "ports": list(p.ports),
        "buffer": {"inv1": ob.inv1, "l": ob.length(p)} if ob and ob.stages == 1 else None,
        "model": {k: md[k] for k in ("mode", "margin", "dcgain", "fnorm")},
        "model_order": p.phase_order(md["mode"]),
        "nominal": {k: nom[k] for k in ("freq_hz", "idd_a", "idd_load_a", "duty", "swing_v", "trf", "edge_order")
                    if k in nom},
        "supply": b.load.supply, "load": {"wn": b.load.wn, "wp": b.load.wp, "l": b.load.l, "cout_ff": b.load.cout_ff},
        "area": {k: f["area"][k] for k in ("width_um", "height_um", "mm2")},
        "gds": _rel(f["gds"]), "gds_time": f["gds_time"], "gds_sha": f["gds_sha"],
        "pins": [{"name": n, "direction": dr, "use": use, "layers": lefp.get(n, {}).get("layers", [])}
                 for n, (dr, use) in lefmod.pin_roles(p).items()],
        "trim": trim, "picked": picked, "spec": _spec_data(block, f),
        "va_path": _rel(b.dir / (p.subckt + ".va")),
        "fit": None if not ft else {
            "terms": len(ft["terms"]), "n": ft["n"], "rms_pct": ft["rms_pct"], "max_pct": ft["max_pct"],
            "loo_rms_pct": ft["loo_rms_pct"], "loo_max_pct": ft["loo_max_pct"],
            "proc": [{k: c[k] for k in ("name", "value", "n", "rms_pct", "max_pct", "ki")} for c in ft["proc"] if c["n"]],
            "idd": {"rms_pct": ft["idd"]["rms_pct"], "max_pct": ft["idd"]["max_pct"]},
            "duty_mean": float(np.mean(nom["duty"])), "trf": nom["trf"], "ft_hz": ch["unit"]["ft_hz"]},
        "va": None if not va.get("compare") else {"tol_tt": va["tol_tt"], "tol_corner": va["tol_corner"],
                                                 "compare": [{k: c[k] for k in keep_va} for c in va["compare"]]},
        "lef": None if not f.get("lef") else {"path": f["lef"]["path"], "size": list(f["lef"]["size"]),
                                              "pins": len(f["lef"]["pins"]), "problems": list(f["lef"]["problems"])},
        "made": {k: bool(v) for k, v in made.items()}, "figure_errors": dict(f.get("figure_errors") or {}),
        "modegrid_source": f.get("modegrid_source"),
        "mc": None if not mc else {"samples": mc["samples"], "cond": mc["cond"], "modes": sorted(set(mc["modes"])),
                                   **{k: mc[k] for k in ("freq_mean_hz", "freq_std_hz", "phase_step_rms_deg",
                                                         "phase_step_max_deg", "duty_min", "duty_max")}},
        "spec_source": f["spec_sch"].get("source", "pending"),
        "signoff": signoff_words(block),
    }


def _how_measured_octal(d: dict) -> list[str]:
    return [
        "## How it was measured", "",
        "Every figure above comes from one of these benches (ngspice with the sky130A kit's "
        "`sky130.lib.spice` corners; every phase loaded by the sampler buffer of `block.yaml` `load`):", "",
        "| figure | bench | source |", "|---|---|---|",
        "| waveform, phase order, duty, swing, transition time | start-up bench, operating-point start with a one-node "
        "kick, 12 ns | `dervish.benches.tran` (`templates/bench/tran.spice.j2`), `dervish.benches.measure.analyse_run` |",
        "| trim table, frequency and current against VDD / T, trimmed and untrimmed | trim bench: every code from the OP "
        "start at tt x VDD {1.62, 1.80, 1.98} x T {-40, 27, 125} | `dervish.benches.corners.trim_sweep` |",
        "| process ratios of the Verilog-A view | the same deck at ss and ff (VDD x T at the nominal code, every code at "
        "the extreme), sf and fs at 27 C / 1.8 V | `dervish.views.veriloga.characterise` |",
        "| DC gain A and fT behind the mode model | unit-stage bench (.dc, .ac at the switching point) | "
        "`dervish.benches.unitstage.measure` |",
        "| model mode and margin | mode model with the measured A at the realised alpha | `dervish.model.analyse` |",
        "| spec table, schematic | spec checker | `dervish.spec.check.gather` / `table`, from "
        f"`{d['spec_source']}` |",
        "| spec table, post-extraction | the same checker on the RC-extracted netlist (Magic, "
        "`templates/magic/extract_pex.tcl.j2`; what the netlist holds, read off it, is in the Specification section) | "
        "`dervish.signoff.extract.frozen_netlist(rc=True)`, `dervish.views.rc_scope.read` |",
        "| Monte Carlo histograms | one ngspice session, `tt_mm` mismatch, fixed seeds, OP start | "
        "`dervish.benches.montecarlo.run_mc` |",
        "| period jitter | a white noise current per ring node (trnoise's waveform, drawn with fixed seeds) sized "
        "from the unit stage's `.noise`, >= 500 periods, noiseless floor | "
        "`dervish.benches.jitter` |",
        "| model-versus-simulation grid | OP + symmetric + 8 random starts per (a4, a6) point, code 0 | "
        "`dervish.benches.acceptance.mode_grid` |",
        "| LEF | Magic `lef write -hide` on the generated layout, port classes/uses set first | "
        "`dervish.views.lef` (`templates/views/lef.tcl.j2`) |",
        "| area, layout picture | KLayout on the GDS (bounding box; `pya.LayoutView` screenshot) | "
        "`dervish.signoff.extract.area`, `dervish.views.plots.layout_picture` |",
        "| Verilog-A view against transistors | the view (OpenVAF, OSDI) in the same load bench "
        "(`templates/views/va_tran.spice.j2`) beside the start-up bench | `dervish.views.veriloga.compare` |",
        "",
        f"Regenerate with `make datasheet BLOCK={d['block']}` (simulations are cached in `build/sim`).",
    ]


def _pin_desc(n: str) -> str:
    desc = {"vdd": "supply, 1.8 V nominal (1.62 .. 1.98 V characterised)", "vss": "ground",
            "trim0": "trim bit 0 (LSB), logic level, high = segment on", "trim1": "trim bit 1",
            "trim2": "trim bit 2 (MSB)"}
    return desc.get(n, f"phase output, stage {n[2:]}" if n.startswith("ph") else "")


def _post_scope_words(post: dict) -> str:
    """The post-extraction column's RC scope in words (rc_scope.words) from the data alone, closing the sentence; a
    scope read off another file than the column's netlist says so, with the provenance the data gives (rc_scope.note).
    No scope: ScopeError."""
    sc = post.get("rc_scope")
    return (f"{rc_scope.read_off(sc, post['netlist'])}: {rc_scope.words(sc)})."
            + rc_scope.note(sc, post["netlist"]))


def render_octal(d: dict) -> tuple[str, dict]:
    """The laid-out block's datasheet and its key figures, from octal_data's dict alone (pure)."""
    block, code0, stages = d["block"], d["code"], d["stages"]
    nom, md, ft, ar = d["nominal"], d["model"], d["fit"], d["area"]
    keyfig = {}
    L = [f"# {block}: datasheet", "",
         f"Generated by `make datasheet BLOCK={block}` (`src/dervish/views/datasheet.py`) from measured results only; "
         "the bench behind every figure is named in [How it was measured](#how-it-was-measured). "
         "Where a result does not exist yet the entry says **pending**.", "",
         "## Description", ""]
    L += [f"{d['head']}", "",
          f"**Characterised on {d['characterised']}**: the description, trim table, waveform, Verilog-A fit "
          "and the comparison with the view below are post-layout figures. The schematic (no wiring) runs about "
          "twice as fast; it appears only in the spec table's schematic column, the Monte Carlo histograms and "
          "the jitter figure, each marked so.", "",
          f"- Eight-stage multi-feedforward ring, paths a1 = 1, a4 = {d['alpha'][3]:g}, a6 = {d['alpha'][5]:g} + trim "
          f"(3-bit, {d['trim_segments']} stacked segment fingers, nominal stack factor {d['stack_factor']}); "
          f"unit finger nfet {d['wn']}/{d['l']} um, pfet {d['wp']}/{d['l']} um, direct path M = {d['fingers']}. SKY130 "
          "`nfet_01v8` / `pfet_01v8` only.",
          *([f"- Every port ph<i> is one inverter ({d['buffer']['inv1']} unit fingers, L {d['buffer']['l']:g} um) "
             f"fed from the antiphase ring node r<i+{stages // 2}>: it runs in phase with r<i>, switches at its own "
             "switching point (which tracks the ring's), and gives the port sharp edges and a duty near 50 % at "
             "every corner (docs/duty.md)."] if d["buffer"] else []),
          f"- Oscillates in **mode {md['mode']}** (eight distinct phases, 45 deg apart): mode model margin "
          f"{md['margin']:.2f} at code {code0} with the measured DC gain A = {md['dcgain']:.1f}.",
          f"- {_ghz(nom['freq_hz'])} and {_ma(nom['idd_a'])} at tt / 27 C / 1.80 V, code {code0} ("
          + (("the block's own vdd pin; the eight sampler-buffer loads are on their own rail"
              + (f" and draw {_ma(nom['idd_load_a'])} more" if "idd_load_a" in nom else ""))
             if d["supply"] == "separate" else "bench current, eight sampler-buffer loads included")
          + f"); duty {100 * min(nom['duty']):.1f} .. {100 * max(nom['duty']):.1f} %; "
          f"swing {min(nom['swing_v']):.3f} .. {max(nom['swing_v']):.3f} V; 10-90 % rise time "
          f"{nom['trf'] / nom['freq_hz'] * 1e12:.1f} ps.",
          f"- Layout {ar['width_um']:.2f} um x {ar['height_um']:.2f} um = "
          f"{ar['mm2']:.5f} mm^2 (bounding box of the generated GDS).",
          f"- Sign-off: {d['signoff']}.", "",
          f"Layout snapshot: `{d['gds']}` of {d['gds_time']}, sha256 `{d['gds_sha']}` (LEF, area, picture and "
          "post-extraction figures refer to it; the layout generator is still being worked on).", ""]
    keyfig["freq_hz tt/27C/1.80V code %d" % code0] = nom["freq_hz"]
    keyfig["idd_a tt/27C/1.80V code %d" % code0] = nom["idd_a"]
    # pinout
    L += ["## Pinout", "", "| pin | direction | use | LEF layer | description |", "|---|---|---|---|---|"]
    for pin in d["pins"]:
        L.append(f"| {pin['name']} | {pin['direction']} | {pin['use']} | {', '.join(pin['layers']) or 'pending'} | "
                 f"{_pin_desc(pin['name'])} |")
    model_order = d["model_order"]
    meas_order = nom["edge_order"]
    L += ["", f"**Phase order for a phase interpolator:** rising edges come in the order "
              f"**{', '.join(f'ph{i}' for i in meas_order)}**, one every {360 / stages:g} deg "
              f"(ph_i leads ph_(i-1) by {360 * md['mode'] / stages:g} deg). Measured on the tt/27/1.8 start-up "
              f"run; the mode model predicts {', '.join(f'ph{i}' for i in model_order)} "
              f"({'the same' if model_order == meas_order else 'DIFFERENT'}).", ""]
    vac = (d["va"] or {}).get("compare") or []
    if vac:
        same = all(c["order_tr"] == meas_order for c in vac)
        L += [f"The same order holds in the transistor runs at {', '.join(c['cond'] for c in vac)}"
              + ("." if same else " - NOT at every one: see the Verilog-A section.")
              , ""]
    ld = d["load"]
    L += [f"**Load:** every phase was characterised driving one sampler clock buffer: an inverter of kit devices, "
          f"nfet {ld['wn']}/{ld['l']} um and pfet {ld['wp']}/{ld['l']} um, itself driving {ld['cout_ff']:g} fF "
          "(`block.yaml` `load`, `templates/bench/load.spice.j2`): the clock buffer of a 1/4-rate sampler, whose "
          "output carries the input of the next release's phase interpolator. "
          + ("The loads sit on their own supply rail (they are the next block): every supply current here is "
             "the block's own vdd pin. " if d["supply"] == "separate" else "")
          + "The ports are inverter outputs, so a heavier load slows their edges but hardly the ring.", ""]
    # trim table
    L += ["## Trim", "",
          f"Trim inputs trim2..trim0 form the code (binary, trim0 = LSB); each set bit enables 1, 2 or 4 stacked "
          f"segment fingers on path a6 of every stage. Figures at tt / 27 C / 1.80 V, operating-point start.", "",
          "| code | realised a6 (nominal stack 0.5) | model mode / margin | " + _STRENGTH_HEAD % "a6" + " | measured mode | frequency | supply current | duty (min..max) |",
          "|---|---|---|---|---|---|---|---|"]
    for r in d["trim"]:
        k = r["code"]
        L.append(f"| {k}{' (nominal)' if k == code0 else ''} | {r['a6']:.3f} | {r['model_mode']} / {r['model_margin']:.2f} | "
                 f"{_strength_text(r['strength'])} | {r['mode'] if r['status'] == 'oscillating' else r['status']} | "
                 f"{_ghz(r['freq_hz'])} | {_ma(r['idd_a'])} | {100 * min(r['duty']):.1f} .. {100 * max(r['duty']):.1f} % |")
        keyfig[f"freq_hz tt/27C/1.80V code {k}"] = r["freq_hz"]
    fs = [r["freq_hz"] for r in d["trim"]]
    L += ["", f"Trim range at tt/27/1.8: {_ghz(min(fs))} .. {_ghz(max(fs))} "
              f"({100 * (max(fs) / min(fs) - 1):.1f} %), mean step {100 * ((max(fs) / min(fs)) ** (1 / (len(fs) - 1)) - 1):.2f} % per code.", "",
          "Code the trim bench picks per condition (closest to the tt/27/1.8 nominal-code frequency):", "",
          "| condition | picked code | frequency | untrimmed (code %d) |" % code0, "|---|---|---|---|"]
    for x in d["picked"]:
        L.append(f"| {x['cond']} | {x['code']} | {_ghz(x['freq_hz']) if x['code'] is not None else '-'} | "
                 f"{_ghz(x['untrimmed_hz'])} |")
    # spec table
    sp = d["spec"]
    L += ["", "## Specification", ""]
    if "pending" in sp:
        L += [f"Schematic figures **pending**: {sp['pending']}.", ""]
    else:
        post = sp["post"]
        L += [f"Schematic figures from `{sp['source']}` ({sp['form']} form, written {sp['written']}); "
              + (f"post-extraction figures from `{post['source']}` (checker `{post['form']}` form on "
                 f"`{post['netlist']}`, RC-extracted from GDS `{post['gds_sha']}`"
                 + ("" if post["same_gds"] else " - NOT the layout snapshot above: the layout changed "
                    "after this run; rerun `make datasheet`")
                 + f"; {_post_scope_words(post)}"
                 if "pending" not in post else f"post-extraction column **pending**: {post['pending']}."), "",
              "| row | limit | brief's figure | schematic | post-extraction | margin (schematic / post) | verdict |",
              "|---|---|---|---|---|---|---|"]
        for r in sp["rows"]:
            s = r["schematic"]
            if "jitter_s" in s:
                sv = (f"{s['jitter_s'] * 1e12:.3f} ps rms, worst of {', '.join(s['of'])}"
                      + (f"; {', '.join(s['missing'])} pending" if s["missing"] else ""))
            elif "pending" in s:
                sv = s["pending"]
            else:
                sv = s["measured"] + (" (estimate)" if s["estimate"] else "")
            L.append(f"| {r['name']} | {r['limit']} | {r['brief']} | {sv} | {r['post']} | "
                     f"{_margin(r['margin_schematic'])} / {_margin(r['margin_post'])} | {r['verdict']} |")
            if r["key_value"] is not None:
                keyfig[f"spec {r['id']} schematic"] = r["key_value"]
        L += ["", sp["verdict_note"], ""]
        for n in sp["notes"]:
            L += [f"- Note: {n}."]
        for rid, where, cond in sp["conditions"]:
            L += [f"- {rid} ({where}): {cond}"]
        L += [""]
    # VA view
    L += ["## Verilog-A view", ""]
    if ft:
        L += [f"`{d['va_path']}`: a behavioural model (a view, not a block) generated from the mode "
              f"model (dominant mode {md['mode']}, hence the phase order above) and a fit to the trim bench: "
              f"ln f = polynomial in code, VDD and T ({ft['terms']} terms + f0; quadratic in VDD and T, cubic in the "
              f"code, with cross terms) over {ft['n']} runs at tt. "
              f"**Fit error: rms {ft['rms_pct']:.2f} %, worst {ft['max_pct']:.2f} %** (leave-one-out: rms "
              f"{ft['loo_rms_pct']:.2f} %, worst {ft['loo_max_pct']:.2f} %). Process enters as a measured "
              "frequency ratio per corner (parameter `corner`, 0 tt .. 4 fs):", "",
              "| corner | kp (f / tt fit) | runs | residual rms | worst | ki (current) |", "|---|---|---|---|---|---|"]
        for c in ft["proc"]:
            L.append(f"| {c['name']} | {c['value']:.4f} | {c['n']} | {c['rms_pct']:.2f} % | {c['max_pct']:.2f} % | {c['ki']:.4f} |")
        L += ["", f"Supply current: ln I(vdd) = the same polynomial with its own coefficients ("
                  + ("the block's own pin" if d["supply"] == "separate" else "bench current, loads included")
                  + f"): fit rms {ft['idd']['rms_pct']:.2f} %, worst {ft['idd']['max_pct']:.2f} %; per-corner "
                  f"current ratio ki as for the frequency. Duty {100 * ft['duty_mean']:.2f} % and "
                  f"10-90 % transition {100 * ft['trf']:.2f} % of the period are the tt/27/1.8 figures; "
                  "the outputs swing rail to rail (VDD, VSS). Trim inputs are read as logic levels at VDD/2; "
                  "temperature from `$temperature`.", "",
              f"Mode-model form of the frequency (documentation parameters): model f0/fT of mode {md['mode']} = "
              f"{md['fnorm']:.4f}, measured fT = gm / (2 pi C) = {ft['ft_hz'] / 1e9:.3f} GHz and A = "
              f"{md['dcgain']:.1f} (unit-stage bench): fnorm x fT = {_ghz(md['fnorm'] * ft['ft_hz'])} small-signal, "
              f"measured {_ghz(nom['freq_hz'])}: ratio kmodel = {nom['freq_hz'] / (md['fnorm'] * ft['ft_hz']):.3f}.", ""]
        keyfig["fit rms_pct"] = ft["rms_pct"]
        keyfig["fit max_pct"] = ft["max_pct"]
    if vac:
        va = d["va"]
        L += [f"**Against the transistor-level block** ({d['characterised']}; same load bench, operating-point "
              f"start, code {code0}); "
              f"stated tolerance: +-{va['tol_tt']:g} % at tt (the fit error plus margin), "
              f"+-{va['tol_corner']:g} % at the process corners (a single measured ratio per corner; its residual "
              "over the corner's runs is in the table above). The view does not model process beyond that ratio, "
              "nor mismatch, jitter or start-up.", "",
              "| condition | transistor | Verilog-A view | error | tolerance | phase order same | duty transistor / view | "
              "I(vdd) transistor bench / view (error) | of which the 8 loads (view bench) |",
              "|---|---|---|---|---|---|---|---|---|"]
        for c in vac:
            L.append(f"| {c['cond']} | {_ghz(c['f_tr_hz'])} | {_ghz(c['f_va_hz'])} | {c['err_pct']:+.2f} % | "
                     f"+-{c['tol_pct']:g} % | {'yes' if c['order_va'] == c['order_tr'] else 'NO'} | "
                     f"{100 * c['duty_tr']:.1f} / {100 * c['duty_va']:.1f} % | {_ma(c['idd_tr_a'])} / {_ma(c['idd_va_a'])} "
                     f"({c['idd_err_pct']:+.2f} %) | {_ma(c['idd_load_a'])} |")
            keyfig[f"va err_pct {c['cond']}"] = c["err_pct"]
        sub = d["subckt"]
        L += ["", "Use in ngspice (OpenVAF-compiled OSDI; parameters on the `.model` line):", "", "```",
              f"* openvaf {sub}.va -o build/views/{block}/{sub}.osdi",
              f"ndut {' '.join(d['ports'])} os_tt",
              f".model os_tt {sub} corner=0",
              ".control", f"pre_osdi build/views/{block}/{sub}.osdi", "...", ".endc", "```", ""]
    # LEF
    if d["lef"]:
        lf = d["lef"]
        L += ["## LEF", "", f"`{lf['path']}`: MACRO {d['subckt']}, SIZE {lf['size'][0]:.3f} x {lf['size'][1]:.3f} um "
              f"(layout bounding box {ar['width_um']:.3f} x {ar['height_um']:.3f} um), "
              f"{lf['pins']} pins; obstructions over the whole cell (`lef write -hide`). Checked against the "
              f"netlist's ports and the bounding box: {'no problems' if not lf['problems'] else '; '.join(lf['problems'])}.", ""]
    # figures
    L += ["## Figures", ""]
    cap = {"phases": "The eight phases in rising-edge order (tt/27/1.8, code %d); dashed: the Verilog-A view in the "
                     "same bench, shifted in time to meet ph0's rising edge (the view's absolute phase is arbitrary)." % code0,
           "modegrid": "Model versus simulated mode over (a4, a6) (`build/results/modegrid_%s.json`)." % block,
           "frequency": "Frequency against VDD and temperature at tt: nominal code (solid) and the trim bench's picked "
                        "code (dashed).",
           "montecarlo": "Monte Carlo with mismatch (schematic netlist): frequency and edge-order spacing error.",
           "jitter": "Period jitter of ph0 per condition with its 95 % interval, beside the noiseless numerical floor "
                     "(schematic netlist).",
           "veriloga": "Verilog-A view frequency error against the transistor-level block.",
           "layout": "The generated layout (KLayout, drawn layers)."}
    for name in ("phases", "frequency", "montecarlo", "jitter", "modegrid", "veriloga", "layout"):
        if d["made"].get(name):
            L += [f"![{name}]({FIG_DIR}/{name}.png)", "", cap[name], ""]
        else:
            why = d["figure_errors"].get(name)
            src = {"modegrid": f"`{d['modegrid_source']}` not present (run `dervish.benches.acceptance.mode_grid`)",
                   "jitter": "no jitter results (the jitter transient has not been run)",
                   "montecarlo": "no Monte Carlo run"}.get(name, "")
            L += [f"- {name}: **pending** - {why or src}", ""]
    if d["mc"]:
        mc = d["mc"]
        L += [f"Monte Carlo (schematic netlist): {mc['samples']} samples at {mc['cond']}: modes {mc['modes']}, frequency "
              f"{_ghz(mc['freq_mean_hz'])} +- {mc['freq_std_hz'] / 1e6:.1f} MHz (1 sigma), phase-step error "
              f"{mc['phase_step_rms_deg']:.3f} deg rms (worst {mc['phase_step_max_deg']:.3f} deg), duty "
              f"{100 * mc['duty_min']:.1f} .. {100 * mc['duty_max']:.1f} %.", ""]
        keyfig["mc phase_step_rms_deg"] = mc["phase_step_rms_deg"]
    L += _how_measured_octal(d)
    return "\n".join(L) + "\n", keyfig


def schematic_data(block: str, f: dict, made: dict) -> dict:
    """Everything a schematic-level block's datasheet shows, as plain data."""
    b = load(block)
    p = b.params
    return {"kind": "schematic", "block": block, "head": _head(b), "code": b.nominal_code, "nominal": C.NOMINAL.label,
            "intended_mode": b.intended_mode, "stages": p.stages, "alpha": list(p.alpha), "trim_bits": p.trim.bits,
            "trim_path": p.trim.path, "wn": p.wn, "wp": p.wp, "l": p.l, "fingers": p.fingers, "ports": list(p.ports),
            "dcgain": f["unit"]["dcgain"], "model": {str(k): v for k, v in f["model"].items()},
            "model_order": p.phase_order(f["model"][b.nominal_code]["mode"]),
            "load": {"wn": b.load.wn, "wp": b.load.wp, "l": b.load.l, "cout_ff": b.load.cout_ff},
            "starts": {lab: [{k: r[k] for k in ("seed", "status", "mode", "freq_hz", "idd_a", "duty", "notes",
                                                 "edge_order") if k in r} for r in rr] for lab, rr in f["starts"].items()},
            "trim": [{"code": k, "a": p.realised_alpha(k)[p.trim.path - 1], "strength": _strength(f, k, p.trim.path)}
                     | {x: (f["trim"][k] if k in f["trim"] else f["trim"][str(k)])[x]
                        for x in ("status", "mode", "freq_hz", "idd_a")} for k in p.codes],
            "made": {k: bool(v) for k, v in made.items()}}


def render_schematic(d: dict) -> tuple[str, dict]:
    """A schematic-level block's datasheet and its key figures, from schematic_data's dict alone (pure)."""
    block, code0 = d["block"], d["code"]
    keyfig = {}
    nm = d["model"][str(code0)]
    L = [f"# {block}: datasheet (schematic-level)", "",
         "> **Schematic-level: this block is not laid out.** Every figure is from the transistor netlist "
         f"`blocks/{block}/{block}.spice` without parasitics; there is no LEF, no post-extraction figure and no "
         "Verilog-A view.", "",
         f"Generated by `make datasheet BLOCK={block}` (`src/dervish/views/datasheet.py`) from bench runs only.", "",
         "## Description", "", d["head"], "",
         f"- {d['stages']}-stage ring, alpha {d['alpha']}, trim {d['trim_bits']} bits on a{d['trim_path']}; unit finger nfet "
         f"{d['wn']}/{d['l']} um, pfet {d['wp']}/{d['l']} um, M = {d['fingers']}.",
         f"- Intended mode {d['intended_mode']}; the mode model with the measured DC gain A = {d['dcgain']:.1f} "
         f"gives mode {nm['mode']} (margin {nm['margin']:.2f}) at code {code0}.", "",
         "## Pinout", "", "| pin | role |", "|---|---|"]
    for n in d["ports"]:
        L.append(f"| {n} | " + ("supply" if n == "vdd" else "ground" if n == "vss" else
                               "phase output" if n.startswith("ph") else "trim input (logic level)") + " |")
    starts = d["starts"]
    r0 = starts[d["nominal"]][0]
    if r0["status"] == "oscillating":
        L += ["", f"Phase order (rising edges, tt/27/1.8, OP start): **{', '.join(f'ph{i}' for i in r0['edge_order'])}**; "
                  f"model: {', '.join(f'ph{i}' for i in d['model_order'])}.", ""]
    ld = d["load"]
    L += [f"Load per phase: sampler buffer, nfet {ld['wn']}/{ld['l']} um, pfet {ld['wp']}/{ld['l']} um, {ld['cout_ff']:g} fF.", "",
          "## Mode per start, at tt and the extremes", "",
          f"Code {code0}; starts: operating point + kick, symmetric (all 0 V), random seeds 1..8.", "",
          "| condition | modes (op, sym, 1..8) | frequency (OP start) | supply current (OP start) | duty (OP start) |",
          "|---|---|---|---|---|"]
    for lab, rr in starts.items():
        modes = " ".join(str(r["mode"]) if r["status"] == "oscillating" else ("L" if r["status"] == "latched" else "irr")
                         for r in rr)
        r = rr[0]
        ok = r["status"] == "oscillating"
        duty = f"{100 * min(r['duty']):.1f} .. {100 * max(r['duty']):.1f} %" if ok else "-"
        L.append(f"| {lab} | {modes} | {_ghz(r['freq_hz']) if ok else '-'} | {_ma(r['idd_a'])} | {duty} |")
        if ok:
            keyfig[f"freq_hz {lab} code {code0}"] = r["freq_hz"]
    odd = [(lab, r) for lab, rr in starts.items() for r in rr
           if not (r["status"] == "oscillating" and r["mode"] == d["intended_mode"])]
    if odd:
        L += ["", f"Starts that did not end in mode {d['intended_mode']} within the 12 ns run (reported, not hidden; "
                  "irr = the period or phase order had not settled, L = latched):", ""]
        L += [f"- {lab}, start {r['seed']}: {r['status']}, {'; '.join(r['notes'][:2])}" for lab, r in odd]
    L += ["", "## Trim at tt / 27 C / 1.80 V", "", "| code | realised a%d | model mode / margin | " % d["trim_path"]
          + _STRENGTH_HEAD % f"a{d['trim_path']}" + " | measured mode | frequency | current |",
          "|---|---|---|---|---|---|---|"]
    for r in d["trim"]:
        k = r["code"]
        m = d["model"][str(k)]
        L.append(f"| {k} | {r['a']:.3f} | {m['mode']} / {m['margin']:.2f} | {_strength_text(r['strength'])} | "
                 f"{r['mode'] if r['status'] == 'oscillating' else r['status']} | "
                 f"{_ghz(r['freq_hz']) if r['status'] == 'oscillating' else '-'} | {_ma(r['idd_a'])} |")
    if d["made"].get("phases"):
        L += ["", "## Figures", "", f"![phases]({FIG_DIR}/phases.png)", "",
              "Phases in rising-edge order, tt/27/1.8, OP start (schematic).", ""]
    L += ["", "## How it was measured", "",
          "- Mode per start, frequency, current, duty: start-up bench (`dervish.benches.corners.startup_at`, "
          "`templates/bench/tran.spice.j2`; 12 ns, sampler-buffer loads), measured by "
          "`dervish.benches.measure.analyse_run`.",
          "- Trim table: `dervish.benches.corners.trim_sweep` at tt/27/1.8.",
          "- Model: `dervish.model.analyse` with the DC gain from `dervish.benches.unitstage.measure`.",
          "", f"Regenerate with `make datasheet BLOCK={block}`."]
    return "\n".join(L) + "\n", keyfig


def render(d: dict) -> str:
    """blocks/<block>/datasheet.md from its data (pure): the text and, last, its key figures list."""
    md, keyfig = (render_octal if d["kind"] == "octal" else render_schematic)(d)
    return md + "\n" + _figures_comment(keyfig)


def _figures_comment(keyfig: dict) -> str:
    return f"<!-- {FIGURES_TAG} " + json.dumps(keyfig, sort_keys=True) + " -->\n"


def read_figures(md: str) -> dict:
    m = re.search(rf"<!-- {FIGURES_TAG} (\{{.*?\}}) -->", md, flags=re.S)
    if not m:
        raise ValueError("datasheet carries no figures list")
    return json.loads(m.group(1))


def _visible(key: str, v: float) -> list[str]:
    """How a key figure is printed in the visible text (any of these must appear)."""
    if key.startswith("freq_hz") or key == "spec frequency schematic":
        return [_ghz(v)]
    if key.startswith("idd_a") or key == "spec supply_current schematic":
        return [_ma(v)]
    if key.startswith("va err_pct"):
        return [f"{v:+.2f} %"]
    if key.startswith("fit "):
        return [f"{v:.2f} %"]
    if key == "mc phase_step_rms_deg" or key == "spec phase_step_error schematic":
        return [f"{v:.3f} deg"]
    if key == "spec period_jitter schematic":
        return [f"{v * 1e12:.3f} ps"]
    if key == "spec area schematic" or key == "area mm2":
        return [f"{v:.5f} mm^2"]
    if key.startswith(("dnl ", "inl ")):
        return [f"{v:.3f} LSB"]
    if key.startswith("va phase_err_lsb"):
        return [f"{v:+.3f} LSB"]
    return []


def consistency(md: str) -> list[str]:
    """Problems between the datasheet's figures list and its visible text (a figure edited by hand
    in one place and not the other)."""
    figs = read_figures(md)
    body = md.split(f"<!-- {FIGURES_TAG}")[0]
    probs = []
    for k, v in figs.items():
        forms = _visible(k, v)
        if forms and not any(s in body for s in forms):
            probs.append(f"{k} = {v!r}: printed as {forms[0]!r} nowhere in the text")
    # the trim table line of each code must carry its own frequency
    for k, v in figs.items():
        m = re.fullmatch(r"freq_hz tt/27C/1\.80V code (\d+)", k)
        if m:
            line = next((ln for ln in body.splitlines() if re.match(rf"\| {m.group(1)}( \(nominal\))? \|", ln)), None)
            if line is not None and _ghz(v) not in line:
                probs.append(f"trim table line for code {m.group(1)} does not show {_ghz(v)}")
    return probs


def against_run(md: str, measured: dict, rel_tol: float = 1e-3) -> list[str]:
    """Problems between the datasheet's figures and fresh measurements {key: value}."""
    figs = read_figures(md)
    probs = []
    for k, v in measured.items():
        if k not in figs:
            probs.append(f"{k}: not in the datasheet")
        elif not math.isclose(figs[k], v, rel_tol=rel_tol, abs_tol=1e-12):
            probs.append(f"{k}: datasheet {figs[k]!r}, measured now {v!r}")
    return probs


def datasheet_path(block: str) -> Path:
    return load(block).dir / "datasheet.md"


def write(block: str = "octal-sampler", run: bool = True) -> Path:
    from ..blocks import kind
    if kind(block) == "interpolator":
        from . import interp_datasheet
        return interp_datasheet.write(block, run=run)
    t0 = time.time()
    from .veriloga import LAID_OUT
    if block in LAID_OUT:
        f = collect_octal(block, run=run)
        made = figures(block, f)
        data = octal_data(block, f, made)
    else:
        f = collect_schematic(block, run=run)
        made = figures(block, f)
        data = schematic_data(block, f, made)
    return publish_checked(datasheet_path(block), render, data, block, t0)


def publish_checked(path: Path, render_fn, data: dict, block: str, t0: float) -> Path:
    """Render the datasheet from its data as read back from JSON, refuse it when its figures list and its text
    disagree, publish it with its data (views/trace.py) and keep its figures in build/results."""
    from .trace import publish, render_pure, roundtrip
    md = render_pure(render_fn, roundtrip(data))
    probs = consistency(md)
    if probs:
        raise RuntimeError("datasheet inconsistent: " + "; ".join(probs))
    publish(path, render_fn, data)
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"datasheet_{block}.json").write_text(json.dumps(read_figures(md), indent=1))
    _log(f"{path} written in {time.time() - t0:.0f} s")
    return path
