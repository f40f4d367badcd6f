"""blocks/phase-interp/datasheet.md (+ datasheet/*.png) from measured results only (issue 20).

    make datasheet BLOCK=phase-interp        # python -m dervish.views datasheet --block phase-interp

Sources (each named in the datasheet's "How it was measured"): the post-layout ring-driven runs of the spec's
short form (both blocks RC-extracted; the Verilog-A view's characterisation, views/interp_va.py) and their
Monte Carlo, the sign-off report's data (reports/phase-interp-signoff.data.json: DRC, LVS, the spec rows'
schematic and post-layout figures), the committed LEF, the layout's GDS, the view's comparison with the
transistor-level runs, and the pair's report where it exists. collect() reads and simulates (cached); data() is
plain JSON; render() is pure (views/trace.py publishes and re-checks it)."""
from __future__ import annotations

import json
import time
from pathlib import Path

import numpy as np

from .. import REPO
from ..benches import conditions as C
from ..benches import interp as I
from ..generators.interp import EDGE_ORDER, selected
from . import build_dir, rc_scope
from .datasheet import FIG_DIR, _figures_comment, _ghz, _ma, _rel, publish_checked
from .plots import _plt, _save


def collect(block: str = "phase-interp", run: bool = True) -> dict:
    from ..signoff.extract import area, file_sha12, frozen_netlist
    from ..signoff.flow import ensure_layout
    from ..spec.interp_check import ring_netlist_for
    from . import interp_va, lef
    b = I.load(block)
    vad = interp_va.data_path(block)
    if not vad.exists():
        if not run:
            raise RuntimeError(f"{vad} missing: run `make va BLOCK={block}`")
        interp_va.generate(block)
    va_data = json.loads(vad.read_text())
    cmp_ = interp_va.compare(block)
    pv = interp_va.pair_views(block)
    net, _ = frozen_netlist(block, rc=True)
    ring_net = ring_netlist_for(block, net)
    from ..blocks import load as load_ring
    # what both RC netlists hold, read off them while they are at hand (issue 47): the datasheet's words come from this
    scopes = {"netlist": rc_scope.read(net, b.params.subckt),
              "ring_netlist": rc_scope.read(ring_net, load_ring(b.driven_by).params.subckt)}
    mc = I.run_mc(b, 8, Path(va_data["corners"][0]["dir"]), netlist=net)
    d = ensure_layout(block, quiet=True)
    so = json.loads((REPO / "reports" / f"{block}-signoff.data.json").read_text())["data"]
    pair_f = REPO / "reports" / f"{block}-pair-short.data.json"
    pair_full = REPO / "reports" / f"{block}-pair.data.json"
    pair = json.loads((pair_full if pair_full.exists() else pair_f).read_text())["data"] \
        if (pair_full.exists() or pair_f.exists()) else None
    return {"b": b, "va": va_data, "cmp": cmp_, "pair_views": pv, "mc": mc, "signoff": so, "pair": pair, "gds": d.gds,
            "gds_sha": file_sha12(d.gds), "area": area(block), "lef": lef.parse(lef.lef_path(block)),
            "lef_path": lef.lef_path(block), "va_path": interp_va.va_path(block), "netlist": net.name,
            "ring_netlist": ring_net.name, "rc_scope": scopes}


def figures(block: str, f: dict) -> dict:
    from . import plots
    out = f["b"].dir / FIG_DIR
    out.mkdir(parents=True, exist_ok=True)
    made = {}
    made["inl_dnl"] = _plot_inl_dnl(f, out / "inl-dnl.png")
    made["veriloga"] = _plot_va(f, out / "veriloga.png")
    a = f["area"]
    made["layout"] = plots.layout_picture(f["gds"], out / "layout.png", build_dir(block) / "png", w=520,
                                          aspect=a["height_um"] / a["width_um"])
    return {k: _rel(v) for k, v in made.items()}


def _plot_inl_dnl(f: dict, path: Path) -> Path:
    plt = _plt()
    codes = np.arange(64)
    fig, ax = plt.subplots(2, 1, figsize=(6.0, 4.0), sharex=True)
    for s in f["mc"]["runs"]:
        if "failed" not in s:
            ax[0].plot(codes, s["py"]["rise"]["inl"], color="0.75", lw=0.6, zorder=0)
            ax[1].plot(codes, s["py"]["rise"]["dnl"], color="0.75", lw=0.6, zorder=0)
    for c in f["va"]["corners"]:
        lin = I.linearity(np.array(c["rise_phase_lsb"]))
        ax[0].plot(codes, lin["inl"], ".-", ms=3, lw=0.8, label=c["label"])
        ax[1].plot(codes, lin["dnl"], ".-", ms=3, lw=0.8, label=c["label"])
    for k, lim in ((0, 1.0), (1, 0.5)):
        ax[k].axhline(lim, color="r", lw=0.6)
        ax[k].axhline(-lim, color="r", lw=0.6)
    ax[0].set_ylabel("INL (LSB)")
    ax[1].set_ylabel("DNL (LSB)")
    ax[1].set_xlabel("code")
    ax[0].legend(fontsize=7, ncol=3)
    ax[0].set_title("post-layout, rising edge (grey: 8 Monte Carlo samples at tt, own mismatch)", fontsize=8)
    fig.tight_layout()
    return _save(fig, path)


def _plot_va(f: dict, path: Path) -> Path:
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6.4, 2.4))
    for c in f["cmp"]:
        if "phase_err_lsb" in c:
            ax.plot(np.arange(64), c["phase_err_lsb"], ".-", ms=3, lw=0.8, label=c["cond"])
    from .interp_va import TOL_LSB
    ax.axhline(TOL_LSB, color="r", lw=0.6)
    ax.axhline(-TOL_LSB, color="r", lw=0.6)
    ax.set_xlabel("code")
    ax.set_ylabel("view - transistor (LSB)")
    ax.legend(fontsize=7, ncol=3)
    ax.set_title("Verilog-A view against the transistor-level block, rising-edge phase per code", fontsize=8)
    fig.tight_layout()
    return _save(fig, path)


# ------------------------------------------------------------------ data (plain) and render (pure)
def data(block: str, f: dict, made: dict) -> dict:
    b = f["b"]
    p = b.params
    m = f["lef"]
    pins = [{"name": n, "direction": pin.direction, "use": pin.use, "layers": sorted(set(pin.layers))}
            for n, pin in m.pins.items()]
    corners = []
    for c in f["va"]["corners"]:
        lin = I.linearity(np.array(c["rise_phase_lsb"]))
        corners.append({"label": c["label"], "trim_code": c["trim_code"], "period_s": c["period_s"],
                        "phase_lsb": c["rise_phase_lsb"], "dnl": lin["dnl_max"], "inl": lin["inl_max"],
                        "min_step": lin["min_step"], "duty": [min(c["dout"]), max(c["dout"])],
                        "idd_max_a": max(c["idd"]), "idd_mean_a": float(np.mean(c["idd"]))})
    mcs = [{"seed": r["seed"], "dnl": r["py"]["rise"]["dnl_max"], "inl": r["py"]["rise"]["inl_max"],
            "duty": [r["py"]["duty_min"], r["py"]["duty_max"]]} if "failed" not in r else
           {"seed": r["seed"], "failed": r["failed"]} for r in f["mc"]["runs"]]
    cmp_ = [{"cond": c["cond"], "ok": c["ok"], **({"failed": c["failed"]} if "failed" in c else
             {"worst": c["worst"], "codes": c["codes"], "dnl": c["dnl"], "inl": c["inl"]})} for c in f["cmp"]]
    from ..spec.signoff_status import words as signoff_words
    from .interp_va import TOL_DUTY, TOL_IDD_REL, TOL_LSB
    so = f["signoff"]
    pair = None
    if f["pair"]:
        pp = f["pair"]
        pair = {"form": pp["form"], "conds": len(pp["conds"]), "samples": len(pp["mc"]), "mc_stats": pp["mc_stats"],
                "past": pp["past"], "nonmono": pp["nonmono"], "failed": pp["failed"]}
    return {"kind": "interp", "block": b.name, "cell": p.subckt, "driven_by": b.driven_by, "why": " ".join(b.raw["why"].split()),
            "sizes": {k: (v if isinstance(v, dict) else None) for k, v in b.raw["interp"].items()},
            "device_count": p.device_count(), "edge_order": list(EDGE_ORDER), "pins": pins, "lef": _rel(f["lef_path"]),
            "lef_size": list(m.size), "area": f["area"], "gds_sha": f["gds_sha"], "netlist": f["netlist"],
            "ring_netlist": f["ring_netlist"], "corners": corners, "mc": mcs, "mc_cond": f["mc"]["cond"],
            "map": [selected(c) for c in range(64)], "va": _rel(f["va_path"]), "cmp": cmp_,
            "tol": {"lsb": TOL_LSB, "duty": TOL_DUTY, "idd_rel": TOL_IDD_REL},
            "pair_views": {k: v for k, v in f["pair_views"].items() if k not in ("dir", "err_inl", "err_dnl")},
            "gates": so["gates"], "rows": so["rows"], "signoff_netlist": so["netlist"], "pair": pair, "made": made,
            "load": {k: b.raw["load"][k] for k in ("wn", "wp", "l", "cout_ff")}, "post": b.bench["post"],
            "signoff": signoff_words(b.name), "extraction": f["rc_scope"]}


def extraction_words(d: dict) -> str:
    """What the two RC netlists hold, in words read off each of them (rc_scope.words on the scopes collect() recorded).
    Data published before issue 47 holds the words themselves (text written with it, for netlists no longer at
    hand); they are printed as that data gives them. A scope missing: ScopeError."""
    ex = d.get("extraction")
    if isinstance(ex, str) and ex:
        return f"Extraction of both netlists: {ex}."
    if not isinstance(ex, dict):
        raise rc_scope.ScopeError(f"{rc_scope.NOT_RECORDED}: the datasheet's data holds no extraction scope")
    out = []
    for key, what in (("netlist", "this block's"), ("ring_netlist", f"{d['driven_by']}'s")):
        sc = ex.get(key)
        out.append(f"Extraction of {what} RC netlist `{d[key]}` ({rc_scope.read_off(sc, d[key])}): "
                   f"{rc_scope.words(sc)}.{rc_scope.note(sc, d[key])}")
    return " ".join(out)


def _pin_desc(n: str) -> str:
    if n == "vdd":
        return "supply, 1.8 V nominal (1.62 .. 1.98 V characterised)"
    if n == "vss":
        return "ground"
    if n.startswith("ph"):
        return f"phase input {n[2:]} (from the driving ring's port {n})"
    if n.startswith("c"):
        return f"code bit {n[1:]}" + (" (LSB)" if n == "c0" else " (MSB)" if n == "c5" else "") + ", static logic level"
    if n == "out":
        return "interpolated clock output"
    return ""


def render(d: dict) -> tuple[str, dict]:
    """The interpolator's datasheet and its key figures, from data()'s dict alone (pure)."""
    block = d["block"]
    keyfig = {}
    L = [f"# {block}: datasheet", "",
         f"Generated by `make datasheet BLOCK={block}` (`src/dervish/views/interp_datasheet.py`) from measured results "
         "only; the bench behind every figure is named in [How it was measured](#how-it-was-measured).", "",
         "## Description", "",
         f"8-to-64-step phase interpolator beside {d['driven_by']}: the eight phases in, a 6-bit code, one clock out at "
         "the code's phase (LSB = T/64).", "", d["why"], "",
         f"**Characterised on the RC-extracted netlist of the generated layout** (`{d['netlist']}`, GDS sha256 "
         f"`{d['gds_sha']}`) driven by {d['driven_by']}'s RC-extracted netlist (`{d['ring_netlist']}`) at the trim code "
         f"its trim bench picks at each condition: every figure below is post-layout unless its column says schematic. "
         f"{extraction_words(d)}", "",
         f"- {d['device_count']} SKY130 `nfet_01v8` / `pfet_01v8` devices (no other element); layout "
         f"{d['area']['width_um']:.2f} um x {d['area']['height_um']:.2f} um = {d['area']['mm2']:.5f} mm^2.",
         f"- Sign-off: {d['signoff']}.",
         f"- Sizes (um, W n / W p): " + ", ".join(f"{k} {v['wn']}/{v['wp']}" for k, v in d["sizes"].items() if v) + ".",
         f"- Load of the characterisation: out and every ph port drive a sampler clock buffer (nfet {d['load']['wn']} / "
         f"pfet {d['load']['wp']} um, L {d['load']['l']} um, {d['load']['cout_ff']:g} fF)."]
    keyfig["area mm2"] = d["area"]["mm2"]
    L += ["", "## Pinout", "", f"From the LEF `{d['lef']}` (Magic `lef write` of the generated layout; SIZE "
          f"{d['lef_size'][0]:.3f} x {d['lef_size'][1]:.3f} um).", "",
          "| pin | direction | use | layer | role |", "|---|---|---|---|---|"]
    for p in d["pins"]:
        L.append(f"| {p['name']} | {p['direction']} | {p['use']} | {', '.join(p['layers'])} | {_pin_desc(p['name'])} |")
    L += ["", "## Performance (post-layout)", "",
          "| condition | trim code | input frequency | LSB | DNL | INL | smallest step | duty | current (mean / max) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for c in d["corners"]:
        f = 1 / c["period_s"]
        L.append(f"| {c['label']} | {c['trim_code']} | {_ghz(f)} | {c['period_s'] / 64 * 1e12:.2f} ps | {c['dnl']:.3f} LSB | "
                 f"{c['inl']:.3f} LSB | {c['min_step']:.3f} LSB | {100 * c['duty'][0]:.1f} .. {100 * c['duty'][1]:.1f} % | "
                 f"{_ma(c['idd_mean_a'])} / {_ma(c['idd_max_a'])} |")
        keyfig[f"dnl {c['label']}"] = c["dnl"]
        keyfig[f"inl {c['label']}"] = c["inl"]
        keyfig[f"freq_hz {c['label']}"] = f
        keyfig[f"idd_a {c['label']}"] = c["idd_max_a"]
    ok = [m for m in d["mc"] if "failed" not in m]
    if ok:
        dn = np.array([m["dnl"] for m in ok])
        il = np.array([m["inl"] for m in ok])
        L += ["", f"Monte Carlo of the interpolator's own mismatch ({d['mc_cond']}, seeds "
              f"{d['mc'][0]['seed']}..{d['mc'][-1]['seed']}, {d['driven_by']}'s tt ports replayed): DNL mean "
              f"{dn.mean():.3f}, worst {dn.max():.3f} LSB; INL mean {il.mean():.3f}, worst {il.max():.3f} LSB; "
              f"duty {100 * min(m['duty'][0] for m in ok):.1f} .. {100 * max(m['duty'][1] for m in ok):.1f} %"
              + (f"; {len(d['mc']) - len(ok)} sample(s) not measurable" if len(ok) < len(d["mc"]) else "") + "."]
    if d["pair"]:
        pp = d["pair"]
        s = pp["mc_stats"]
        L += ["", f"The pair as one system (reports/{block}-pair{'' if pp['form'] == 'full' else '-short'}.md, {pp['form']} "
              f"form: {pp['conds']} conditions, {pp['samples']} Monte Carlo samples of both blocks' mismatch together): "
              + (f"DNL mean {s['dnl']['mean']:.3f}, worst {s['dnl']['max']:.3f} LSB; INL mean {s['inl']['mean']:.3f}, "
                 f"worst {s['inl']['max']:.3f} LSB over the samples; " if s["dnl"] else "")
              + f"runs past the DNL limit {pp['past']['dnl']}, past the INL limit {pp['past']['inl']}, not monotonic "
              f"{pp['nonmono']}."]
    L += ["", f"![INL and DNL]({FIG_DIR}/inl-dnl.png)", "",
          "## Code to phase", "",
          "Sector k = c5 c4 c3 picks the adjacent pair (even port, odd port); weight w = c2 c1 c0 puts w of the 8 legs on "
          f"the later phase of the pair. Rising edges of the inputs come in the order "
          f"{', '.join(f'ph{i}' for i in d['edge_order'])} (45 deg apart). Measured phase: out's rising edge behind "
          "ph0's, in LSB (T/64), unwrapped across the codes.", "",
          "| code | sector | pair (even, odd) | w | ideal (deg) | " + " | ".join(c["label"] for c in d["corners"]) + " |",
          "|---|---|---|---|---|" + "---|" * len(d["corners"])]
    for code, s in enumerate(d["map"]):
        L.append(f"| {code} | {s['sector']} | ph{s['even_port']}, ph{s['odd_port']} | {s['weight']} | {s['phase_deg']:.3f} | "
                 + " | ".join(f"{c['phase_lsb'][code]:.2f}" for c in d["corners"]) + " |")
    L += ["", "## Specification", "",
          f"From the sign-off run (reports/{block}-signoff.md; post-layout on `{d['signoff_netlist']}`). A row passes only "
          "where both full forms (schematic and post-layout) pass; the short form's figures alone say \"short form\".", "",
          "| row | limit | schematic | post-layout | post-layout condition | verdict |", "|---|---|---|---|---|---|"]
    for r in d["rows"]:
        L.append(f"| {r['row']} | {r['limit']} | {_val(r['schematic'])} | {_val(r['post'])} | {r['post_condition']} | "
                 f"{r['verdict']} |")
    L += ["", "Physical verification:", "", "| check | result | verdict |", "|---|---|---|"]
    for g in d["gates"]:
        L.append(f"| {g['check']} | {g['result']} | {'PASS' if g['pass'] else 'FAIL'} |")
    L += ["", "## Verilog-A view", "",
          f"`{d['va']}` (compiled by OpenVAF; templates/views/interp.va.j2 documents its equations): code in, out's "
          "rising edge at the measured phase of that code (the table per corner), the period taken from the inputs, "
          "duty and supply current per code from the same runs. Against the transistor-level block (the same ports "
          "replayed, the same 64-code schedule and measurement):", "",
          f"| condition | phase, worst code (tolerance {d['tol']['lsb']:g} LSB) | duty, worst code (tolerance "
          f"{100 * d['tol']['duty']:g} %-points) | current (tolerance {100 * d['tol']['idd_rel']:g} %) | DNL view / transistor | "
          "INL view / transistor | verdict |", "|---|---|---|---|---|---|---|"]
    for c in d["cmp"]:
        if "failed" in c:
            L.append(f"| {c['cond']} | not measurable: {c['failed'][:120]} | | | | | FAIL |")
            continue
        w = c["worst"]
        L.append(f"| {c['cond']} | {w['phase_lsb']:+.3f} LSB (code {c['codes']['phase']}) | {100 * w['duty']:+.2f} %-points "
                 f"(code {c['codes']['duty']}) | {100 * w['idd_rel']:+.2f} % | {c['dnl'][0]:.3f} / {c['dnl'][1]:.3f} | "
                 f"{c['inl'][0]:.3f} / {c['inl'][1]:.3f} | {'OK' if c['ok'] else 'FAIL'} |")
        keyfig[f"va phase_err_lsb {c['cond']}"] = w["phase_lsb"]
    pv = d["pair_views"]
    L += ["", f"Beside {d['driven_by']}'s own Verilog-A view (both views in the ring-driven bench, {pv['cond']}"
          + (f", trim code {pv['trim_code']}): " if "trim_code" in pv else "): ")
          + (f"the run did not measure ({pv['failed'][:160]})" if "failed" in pv else
             f"{_ghz(pv['freq_hz'])} in, DNL {pv['dnl']:.3f} LSB and INL {pv['inl']:.3f} LSB out against the table's "
             f"{pv['table_dnl']:.3f} and {pv['table_inl']:.3f} LSB (worst difference of any code's INL or DNL "
             f"{pv['worst_lsb']:.3f} LSB, tolerance {d['tol']['lsb']:g} LSB)")
          + f": {'OK' if pv['ok'] else 'FAIL'}."]
    L += ["", f"![view against transistors]({FIG_DIR}/veriloga.png)", "",
          "## Layout", "", f"![layout]({FIG_DIR}/layout.png)", "",
          "Three tiers (decoder in two, signal path on top), each NMOS and PMOS zone in its own tap ring; the legs in "
          "one common-centroid island per row; each port a met2 column between vss shield columns "
          "(docs/phase-interp-layout.md).", "",
          "## How it was measured", "",
          "| figure | bench | source |", "|---|---|---|",
          f"| performance, code-to-phase map, INL/DNL plot | ring-driven bench: {d['driven_by']} (RC) at its picked trim code "
          f"drives the block (RC) through all 64 codes in one run, {d['post']['dwell_ns']} ns a code, the window from "
          f"{d['post']['settle_ns']} ns after the step; out's edges behind ph0's at VDD/2, every settled period "
          "(Python) and one period (.meas), compared | `dervish.benches.interp.run_ring`, `analyse_run` |",
          "| Monte Carlo | the block's own mismatch (tt_mm, fixed seeds) with the tt ports replayed (one settled period) "
          "| `dervish.benches.interp.run_mc` |",
          "| spec table, physical verification | sign-off run | `dervish.spec.interp_signoff` (`make signoff BLOCK=phase-interp`) |",
          "| LEF | Magic `lef write -hide`, port classes and uses set first | `dervish.views.lef` |",
          "| Verilog-A view and its comparison | the view in the same bench, ports replayed | `dervish.views.interp_va` |",
          "| area, layout picture | KLayout on the GDS | `dervish.signoff.extract.area`, `dervish.views.plots.layout_picture` |",
          "", f"Regenerate with `make datasheet BLOCK={block}` (simulations are cached in `build/sim`)."]
    return "\n".join(L) + "\n", keyfig


def _val(v: dict | None) -> str:
    from ..spec.check import measured_text
    return measured_text(v["value"], v["unit"], v["error"]) if v else "-"


def render_md(d: dict) -> str:
    md, keyfig = render(d)
    return md + "\n" + _figures_comment(keyfig)


def datasheet_path(block: str) -> Path:
    return I.load(block).dir / "datasheet.md"


def write(block: str = "phase-interp", run: bool = True) -> Path:
    from .trace import plain
    t0 = time.time()
    f = collect(block, run=run)
    made = figures(block, f)
    return publish_checked(datasheet_path(block), render_md, plain(data(block, f, made)), block, t0)
