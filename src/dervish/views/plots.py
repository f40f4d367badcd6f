"""Datasheet figures, each drawn from measured data only (waveform files, result JSON, the GDS).
Every figure is a small PNG (kept under MAX_BYTES)."""
from __future__ import annotations

import subprocess
from pathlib import Path

import numpy as np

MAX_BYTES = 150_000


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def _save(fig, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    for dpi in (110, 90, 70, 55):
        fig.savefig(path, dpi=dpi, bbox_inches="tight", pil_kwargs={"optimize": True})
        if path.stat().st_size < MAX_BYTES:
            break
    import matplotlib.pyplot as plt
    plt.close(fig)
    if path.stat().st_size >= MAX_BYTES:
        raise RuntimeError(f"{path} is {path.stat().st_size} bytes (limit {MAX_BYTES})")
    return path


def waveform(out_txt: Path, n: int, vdd: float, window: tuple[float, float], order: list[int], title: str,
             path: Path, periods: float = 2.0, period: float | None = None, overlay: Path | None = None,
             overlay_label: str = "") -> Path:
    """The n phases over `periods` periods of the settled window, stacked in rising-edge order."""
    from ..benches.measure import read_wrdata
    plt = _plt()
    _, d = read_wrdata(out_txt)
    t = d[:, 0]
    t0 = window[0]
    t1 = t0 + periods * (period or (window[1] - window[0]) / 6)
    sel = (t >= t0) & (t <= t1)
    od = None
    if overlay is not None:
        # the overlay is shifted in time so that its ph0 rising edge meets this run's first ph0 edge
        from ..benches.measure import rising_edges
        _, od = read_wrdata(overlay)
        e_ref = rising_edges(t, d[:, 1], vdd / 2)
        e_ref = e_ref[e_ref >= t0 - 1e-13]
        e_ov = rising_edges(od[:, 0], od[:, 1], vdd / 2)
        e_ov = e_ov[e_ov >= od[-1, 0] - (t1 - t0) * 2.5]
        if len(e_ref) and len(e_ov):
            od = od.copy()
            od[:, 0] += e_ref[0] - e_ov[0]
        osel = (od[:, 0] >= t0) & (od[:, 0] <= t1)
    fig, ax = plt.subplots(figsize=(6.4, 0.45 * n + 1.0))
    for row, i in enumerate(order):
        off = (n - 1 - row) * 1.2 * vdd
        ax.plot((t[sel] - t0) * 1e12, d[sel, 1 + i] + off, lw=1.0, color=f"C{i % 10}")
        if od is not None:
            ax.plot((od[osel, 0] - t0) * 1e12, od[osel, 1 + i] + off, lw=0.8, ls="--", color="k", alpha=0.6)
        ax.text(-0.01, off + 0.5 * vdd, f"ph{i}", transform=ax.get_yaxis_transform(), ha="right", va="center")
    ax.set_yticks([])
    ax.set_xlabel(f"time in the settled window (ps); each trace 0 .. {vdd:.2f} V")
    ax.set_title(title + (f"\n(dashed: {overlay_label}, aligned on ph0's rising edge)" if od is not None else ""))
    ax.set_xlim(0, (t1 - t0) * 1e12)
    return _save(fig, path)


def modegrid(g: dict, path: Path) -> Path:
    """Model (physical latch rule) versus measured mode (OP start and every start) over the grid."""
    plt = _plt()
    k0, k1 = g["keys"]
    xs, ys = sorted({r[k0] for r in g["rows"]}), sorted({r[k1] for r in g["rows"]})
    fig, ax = plt.subplots(figsize=(5.2, 4.6))
    for r in g["rows"]:
        x, y = xs.index(r[k0]), ys.index(r[k1])
        agree = r["agree_physical"]
        col = "#b7e4b7" if agree else "#f4b6b6"
        if r["bistable"]:
            col = "#f7dc8c" if agree else col
        ax.add_patch(plt.Rectangle((x - 0.5, y - 0.5), 1, 1, color=col))
        ax.text(x, y + 0.17, f"model {r['model_physical']}", ha="center", va="center", fontsize=7)
        ax.text(x, y - 0.05, f"sim {r['measured_op']}", ha="center", va="center", fontsize=7, weight="bold")
        ax.text(x, y - 0.27, "".join(s if len(s) == 1 else "?" for s in r["measured_starts"]), ha="center",
                va="center", fontsize=5, family="monospace")
    ax.set_xticks(range(len(xs)), [f"{v:g}" for v in xs])
    ax.set_yticks(range(len(ys)), [f"{v:g}" for v in ys])
    ax.set_xlim(-0.5, len(xs) - 0.5)
    ax.set_ylim(-0.5, len(ys) - 0.5)
    ax.set_xlabel(k0)
    ax.set_ylabel(k1)
    ax.grid(False)
    a = sum(r["agree_physical"] for r in g["rows"])
    ax.set_title(f"{g['block']}: model (A = {g['dcgain']:.1f}) vs simulated mode, code {g['code']}\n"
                 f"OP start agrees at {a}/{len(g['rows'])}; green agree, red differ, yellow bistable; "
                 "bottom line: every start (op, sym, seeds; L latched, ? irregular)", fontsize=7)
    return _save(fig, path)


def freq_vdd_temp(rows: list[dict], picked: dict, nominal_code: int, f_target: float, path: Path,
                  extra: list[dict] | None = None) -> Path:
    """Frequency against VDD per temperature at the nominal code (untrimmed) and at the code the trim
    bench picks per condition (trimmed); `extra` adds other corners' nominal-code points."""
    plt = _plt()
    fig, axs = plt.subplots(1, 2, figsize=(7.4, 3.0), sharey=True)
    temps = sorted({r["temp"] for r in rows})
    vdds = sorted({r["vdd"] for r in rows})

    def lab(v, t):
        return f"{rows[0]['corner']}/{t:g}C/{v:.2f}V"

    for j, t in enumerate(temps):
        fu = [next(r["freq_hz"] for r in rows if r["vdd"] == v and r["temp"] == t and r["code"] == nominal_code) for v in vdds]
        ft = [next(r["freq_hz"] for r in rows if r["vdd"] == v and r["temp"] == t and r["code"] == picked.get(lab(v, t)))
              if picked.get(lab(v, t)) is not None else np.nan for v in vdds]
        axs[0].plot(vdds, np.array(fu) / 1e9, "o-", color=f"C{j}", label=f"{t:g} C, code {nominal_code}")
        axs[0].plot(vdds, np.array(ft) / 1e9, "s--", color=f"C{j}", mfc="none", label=f"{t:g} C, trimmed")
    for j, v in enumerate(vdds):
        fu = [next(r["freq_hz"] for r in rows if r["vdd"] == v and r["temp"] == t and r["code"] == nominal_code) for t in temps]
        ft = [next(r["freq_hz"] for r in rows if r["vdd"] == v and r["temp"] == t and r["code"] == picked.get(lab(v, t)))
              if picked.get(lab(v, t)) is not None else np.nan for t in temps]
        axs[1].plot(temps, np.array(fu) / 1e9, "o-", color=f"C{j + 3}", label=f"{v:.2f} V, code {nominal_code}")
        axs[1].plot(temps, np.array(ft) / 1e9, "s--", color=f"C{j + 3}", mfc="none", label=f"{v:.2f} V, trimmed")
    for e in extra or []:
        axs[0].plot([e["vdd"]], [e["freq_hz"] / 1e9], "^", color="k", ms=5)
        axs[0].annotate(f"{e['corner']} {e['temp']:g}C", (e["vdd"], e["freq_hz"] / 1e9), fontsize=6,
                        xytext=(3, 2), textcoords="offset points")
    for ax in axs:
        ax.axhline(f_target / 1e9, color="grey", lw=0.8, ls=":")
        ax.legend(fontsize=5.5, ncol=2)
    axs[0].set_xlabel("VDD (V)")
    axs[1].set_xlabel("temperature (C)")
    axs[0].set_ylabel("frequency (GHz)")
    fig.suptitle(f"{rows[0]['corner']}: frequency with and without trim (dotted: tt/27/1.8 code {nominal_code}; "
                 "triangles: other corners, nominal code)", fontsize=7)
    return _save(fig, path)


def mc_hist(mc: dict, path: Path) -> Path:
    plt = _plt()
    runs = [r for r in mc["runs"] if r["status"] == "oscillating"]
    f = np.array([r["freq_hz"] for r in runs]) / 1e9
    e = np.array([x for r in runs for x in r["spacing_err_deg"]])
    fig, axs = plt.subplots(1, 2, figsize=(7.0, 2.6))
    axs[0].hist(f, bins=max(5, len(f) // 3), color="C0")
    axs[0].set_xlabel("frequency (GHz)")
    axs[0].set_ylabel("samples")
    axs[0].set_title(f"{len(f)} samples, mean {f.mean():.3f} GHz, sd {f.std(ddof=1) * 1e3:.1f} MHz", fontsize=7)
    axs[1].hist(e, bins=15, color="C1")
    axs[1].set_xlabel("edge-order spacing error (deg)")
    axs[1].set_title(f"{len(e)} steps, rms {np.sqrt(np.mean(e ** 2)):.3f} deg, worst {np.max(np.abs(e)):.3f} deg",
                     fontsize=7)
    fig.suptitle(f"Monte Carlo with mismatch ({mc['cond']})", fontsize=8, y=1.04)
    return _save(fig, path)


def jitter(jit: dict, path: Path) -> Path:
    """Period jitter per condition (with its 95 % interval) beside the noiseless floor."""
    plt = _plt()
    labs = list(jit)
    fig, ax = plt.subplots(figsize=(5.0, 2.6))
    x = np.arange(len(labs))
    v = np.array([jit[k]["noise"]["jitter_rms_s"] for k in labs]) * 1e15
    lo = np.array([jit[k]["noise"]["ci95_s"][0] for k in labs]) * 1e15
    hi = np.array([jit[k]["noise"]["ci95_s"][1] for k in labs]) * 1e15
    fl = np.array([jit[k]["floor"]["jitter_rms_s"] for k in labs]) * 1e15
    ax.bar(x - 0.18, v, 0.36, yerr=[v - lo, hi - v], capsize=3, label="noise runs (95 % interval)")
    ax.bar(x + 0.18, fl, 0.36, label="noiseless floor")
    ax.set_xticks(x, labs, fontsize=7)
    ax.set_ylabel("period jitter of ph0 (fs rms)")
    ax.legend(fontsize=7)
    ax.set_title("period jitter (spec limit 2000 fs)", fontsize=8)
    return _save(fig, path)


def va_vs_transistor(cmp_: list[dict], path: Path) -> Path:
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5.0, 2.4))
    x = np.arange(len(cmp_))
    ax.bar(x, [c["err_pct"] for c in cmp_], color=["C2" if c["ok"] else "C3" for c in cmp_])
    for i, c in enumerate(cmp_):
        ax.plot([i - 0.4, i + 0.4], [c["tol_pct"]] * 2, "k--", lw=0.8)
        ax.plot([i - 0.4, i + 0.4], [-c["tol_pct"]] * 2, "k--", lw=0.8)
    ax.set_xticks(x, [c["cond"] for c in cmp_], fontsize=7)
    ax.set_ylabel("f(view) / f(transistor) - 1 (%)")
    ax.set_title("Verilog-A view against the transistor-level block (dashed: stated tolerance)", fontsize=7)
    return _save(fig, path)


LAYOUT_SCRIPT = """
import pya
lv = pya.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "true")
lv.load_layout({gds!r}, 0)
lv.max_hier()
ly = lv.active_cellview().layout()
# show the layers a reader needs (wells, diffusion, poly, li, metals); hide the rest
keep = {{(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (93, 44), (94, 20)}}
it = lv.begin_layers()
while not it.at_end():
    lp = it.current()
    if (lp.source_layer, lp.source_datatype) not in keep:
        lp.visible = False
        lv.set_layer_properties(it, lp)
    it.next()
lv.zoom_fit()
lv.save_image({png!r}, {w}, {h})
"""


def layout_picture(gds: Path, path: Path, work: Path, w: int = 900, h: int | None = None,
                   aspect: float | None = None) -> Path:
    """A screenshot of the GDS with KLayout (pya.LayoutView), batch mode."""
    work.mkdir(parents=True, exist_ok=True)
    h = h or int(w * (aspect or 0.5)) + 20
    script = work / "layout_png_kl.py"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = work / "layout_raw.png"
    tmp.unlink(missing_ok=True)
    script.write_text(LAYOUT_SCRIPT.format(gds=str(gds), png=str(tmp), w=w, h=h))
    r = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True, timeout=600)
    if not tmp.exists():
        raise RuntimeError(f"klayout wrote no picture: {r.stdout[-1500:]} {r.stderr[-1500:]}")
    from PIL import Image
    im = Image.open(tmp).convert("RGB")
    for colours in (128, 64, 32):
        im.quantize(colours).save(path, optimize=True)
        if path.stat().st_size < MAX_BYTES:
            break
    if path.stat().st_size >= MAX_BYTES:
        raise RuntimeError(f"{path} is {path.stat().st_size} bytes (limit {MAX_BYTES})")
    return path
