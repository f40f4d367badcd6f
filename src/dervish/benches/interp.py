"""phase-interp benches (issue 18): all 64 codes in one circuit, one transient per condition.

- `ring` bench: octal-sampler's own schematic (at the trim code its trim bench picks for the
  condition) drives the interpolator; each port keeps its sampler clock buffer load, the output
  drives the same load. The code steps through 0..63, one window of `dwell_ns` each; after
  `settle_ns` the window's periods are measured.
- `pwl` bench (Monte Carlo of the interpolator's own mismatch): octal-sampler's nominal port
  waveforms (one settled period of the ring bench at tt, repeated) replayed as PWL sources, so the
  kit's global mismatch switch draws the interpolator's devices (and the output's load) only.

Every window is measured twice: by the Python edge code (every settled period averaged) and by
ngspice .meas in the deck (templates/bench/meas_interp.j2, the window's first period); a
disagreement beyond MEAS_TOL stops the run (measure.MeasureMismatch).

Definitions (docs/phase-interp.md): phase(code) = lag of out's rising edge behind ph0's, in units
of LSB = T/64 (T = ph0's period in the window), unwrapped so that it follows the code; the 64 steps
(63 -> 0 included, across the period) sum to 64 LSB exactly. DNL(code) = step(code -> code + 1) - 1;
INL(code) = phase(code) - code - mean over the codes of (phase - code) (the mean offset removed).
The falling edge: out's falling edge behind ph0's falling edge, the same way."""
from __future__ import annotations

import hashlib
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import BUILD
from .. import blocks as blocks_mod
from ..generators.interp import CODE_BITS, InterpParams
from ..generators.jinja_backend import env
from .conditions import NOMINAL, Condition
from .measure import MeasureMismatch, falling_edges, read_meas, read_wrdata, rising_edges
from .runner import FAST, Job, Speed, run_jobs
from .tran import NET_DIR, write_netlist

CODES = list(range(1 << CODE_BITS))
LSB_PER_PERIOD = 64
# .meas (one period per window) against the Python edge code (every settled period of the window)
MEAS_TOL = {"phase_lsb": 0.15, "period_rel": 2e-3, "duty_abs": 3e-3, "idd_rel": 2e-2}
MC_SESSION = 1           # Monte Carlo samples per ngspice session (fixed: cached sessions do not depend on cores);
                         # each sample draws after its own setseed, so the figures do not depend on it either;
                         # one a session packs 8 samples onto 2 cores in 4 rounds (3 a session took 570 + 380 s)


@dataclass(frozen=True)
class Interp:
    """blocks/phase-interp/block.yaml, read."""
    name: str
    dir: Path
    params: InterpParams
    load: "blocks_mod.Load"
    bench: dict
    raw: dict

    @property
    def netlist_path(self) -> Path:
        return self.dir / f"{self.name}.spice"

    @property
    def driven_by(self) -> str:
        return self.raw["driven_by"]


def load(name: str = "phase-interp", config: Path | None = None) -> Interp:
    from ..generators.interp import params_from_dict
    path = Path(config) if config else blocks_mod.BLOCKS_DIR / name / "block.yaml"
    raw = blocks_mod._read_yaml(path)
    if "based_on" in raw:
        raw = blocks_mod._merge(blocks_mod._read_yaml(path.parent / str(raw.pop("based_on"))), raw)
    return Interp(name=name, dir=path.parent, params=params_from_dict(name, raw["interp"]),
                  load=blocks_mod.Load(**raw["load"]), bench=raw.get("bench", {}), raw=raw)


def write_interp_netlist(p: InterpParams) -> Path:
    from ..generators.jinja_backend import interp_netlist
    text = interp_netlist(p)
    h = hashlib.sha256(text.encode()).hexdigest()[:12]
    path = NET_DIR / f"{p.name}_{h}.spice"
    if not path.exists():
        NET_DIR.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return path


# ---------------------------------------------------------------- the code schedule
def is_post(netlist: Path | None, ring_netlist: Path | None = None) -> bool:
    """A post-layout run: the interpolator's netlist or octal-sampler's is an extraction of its layout."""
    from ..spec.summary import netlist_kind
    return ring_netlist is not None or (netlist is not None and netlist_kind(netlist) in ("rc", "c"))


def schedule(b: Interp, codes=CODES, post: bool = False) -> dict:
    """Times (s): the code steps at start + i dwell; window i = [start + i dwell + settle, start + (i+1) dwell].
    post: block.yaml's bench.post overrides (the laid-out blocks run slower and their decoder settles later)."""
    bench = dict(b.bench) | (dict(b.bench.get("post", {})) if post else {})
    start, dwell, settle = (float(bench[k]) * 1e-9 for k in ("start_ns", "dwell_ns", "settle_ns"))
    wins = [(start + i * dwell + settle, start + (i + 1) * dwell) for i in range(len(codes))]
    return {"start": start, "dwell": dwell, "settle": settle, "windows": wins,
            "tstop": start + len(codes) * dwell, "start_ns": bench["start_ns"], "dwell_ns": bench["dwell_ns"]}


def code_pwl(codes, start: float, dwell: float, vdd: float, edge: float = 20e-12) -> list[str]:
    """PWL text of each code bit: code[0] until `start`, then code[i] from start + i dwell."""
    out = []
    for b in range(CODE_BITS):
        lv = [vdd if (c >> b) & 1 else 0.0 for c in codes]
        pts = [(0.0, lv[0])]
        for i in range(1, len(codes)):
            if lv[i] != lv[i - 1]:
                t = start + i * dwell - edge
                pts += [(t, lv[i - 1]), (t + edge, lv[i])]
        out.append(" ".join(f"{t:.6e} {v:g}" for t, v in pts))
    return out


def _job(b: Interp, cond: Condition, *, ring: bool, trim_code: int | None = None, pwl: list[str] | None = None,
         pwl_period: float | None = None,
         seeds: list | None = None, netlist: Path | None = None, codes=CODES, speed: Speed = FAST,
         label: str = "", ring_netlist: Path | None = None, osdi: tuple = (), post: bool | None = None) -> Job:
    """osdi: compiled Verilog-A views the deck loads (pre_osdi) when a netlist instances one (views/interp_va.py);
    post: the post-layout schedule (None: from the netlists' names); a ring netlist with no node r0 (a view) gets
    no start-up kick."""
    net = Path(netlist).resolve() if netlist else write_interp_netlist(b.params)
    post = is_post(netlist, ring_netlist) if post is None else post
    sch = schedule(b, codes, post)
    includes = [net] + [Path(o).resolve() for o in osdi]
    kw = {}
    if ring:
        rb = blocks_mod.load(b.driven_by)
        rnet = Path(ring_netlist).resolve() if ring_netlist else write_netlist(rb.params)
        includes.append(rnet)
        kw = dict(ring_netlist=rnet, ring_subckt=rb.params.subckt, trim_bits=rb.params.trim.bits,
                  ring_ports=rb.params.ports, trim_code=trim_code, kick=not osdi)
    mc = seeds is not None
    if pwl is not None:
        kw["pwl_period"] = f"{pwl_period:.6e}"
    deck = env().get_template("bench/interp.spice.j2").render(
        title=label or f"{b.name} {cond.label}", cond=cond, ring=ring, pwl=pwl, model_lib=speed.model_lib,
        netlist=net, speed=speed, load=b.load, codes=list(codes), code_pwl=code_pwl(codes, sch["start"], sch["dwell"], cond.vdd),
        start_ns=sch["start_ns"], dwell_ns=sch["dwell_ns"], windows=sch["windows"], subckt=b.params.subckt,
        seeds=seeds if mc else [None], mc=mc, osdi=[str(Path(o).resolve()) for o in osdi], tstep=f"{b.bench.get('tstep_ps', 2)}p", tstop=f"{sch['tstop'] * 1e9:.4f}n",
        **kw)
    outs = ([f"wave_{s}.txt" for s in seeds] + [f"meas_{s}.txt" for s in seeds]) if mc else (["wave.txt", "meas.txt"] + (["ports.txt"] if ring else []))
    return Job(label=label or f"{b.name} {cond.label}", deck=deck, includes=includes, outputs=outs, timeout=4 * 3600)


def ring_job(b: Interp, cond: Condition, trim_code: int, netlist: Path | None = None, codes=CODES,
             ring_netlist: Path | None = None) -> Job:
    """netlist: the interpolator's (None: its schematic); ring_netlist: octal-sampler's (None: its schematic)."""
    return _job(b, cond, ring=True, trim_code=trim_code, netlist=netlist, codes=codes, ring_netlist=ring_netlist,
                label=f"{b.name} driven by {b.driven_by} {cond.label} trim {trim_code}")


def mc_job(b: Interp, cond: Condition, pwl: list[str], period: float, seeds: list[int], netlist: Path | None = None) -> Job:
    return _job(b, cond, ring=False, pwl=pwl, pwl_period=period, seeds=seeds, netlist=netlist,
                label=f"{b.name} MC {cond.label} seeds {seeds[0]}..{seeds[-1]}")


# ---------------------------------------------------------------- measuring a run
def _lag(ref: np.ndarray, ev: np.ndarray, w0: float, w1: float) -> tuple[list[float], list[float]]:
    """For every ref edge in [w0, w1) with a later ref edge in the window: the lag of the first ev edge at or
    after it, and the period to that next ref edge. Lags are folded onto the first one by whole periods (an
    edge that sits on ph0's own edge may land just before it in one period and just after in the next)."""
    r = ref[(ref >= w0) & (ref <= w1)]
    lags, pers = [], []
    for a, nxt in zip(r[:-1], r[1:]):
        e = ev[ev >= a]
        T = nxt - a
        if not len(e) or e[0] - a > 1.5 * T:
            raise MeasureMismatch(f"no out edge within a period of ph0's edge at {a:.4e} s")
        lags.append(e[0] - a)
        pers.append(T)
    n_ev = int(np.sum((ev >= r[0]) & (ev < r[-1]))) if len(r) else 0
    if len(r) > 1 and abs(n_ev - (len(r) - 1)) > 1:
        raise MeasureMismatch(f"{n_ev} out edges in {len(r) - 1} ph0 periods from {r[0]:.4e} s: not one a period")
    if lags:
        l0 = lags[0]
        lags = [x - p * round((x - l0) / p) for x, p in zip(lags, pers)]
    return lags, pers


def window_figures(t, ph0, out, idd, vdd: float, w0: float, w1: float) -> dict:
    """Python edge code, one code window: out's rising (falling) edge lag behind ph0's rising (falling)
    edge and ph0's period, each averaged over every whole period in the window; duty of out; current."""
    lvl = vdd / 2
    r0, f0 = rising_edges(t, ph0, lvl), falling_edges(t, ph0, lvl)
    ro, fo = rising_edges(t, out, lvl), falling_edges(t, out, lvl)
    lr, pr = _lag(r0, ro, w0, w1)
    lf, _ = _lag(f0, fo, w0, w1)
    if len(lr) < 2 or len(lf) < 2:
        raise MeasureMismatch(f"fewer than two whole periods in the window {w0:.4e}..{w1:.4e} s")
    T = float(np.mean(pr))
    # duty of out: (its falling edge - its rising edge) / its period, every whole period of out
    rr = ro[(ro >= w0) & (ro <= w1)]
    duty = []
    for a, nxt in zip(rr[:-1], rr[1:]):
        f = fo[(fo > a) & (fo < nxt)]
        if len(f) != 1:
            raise MeasureMismatch(f"{len(f)} falling edges of out in one period at {a:.4e} s")
        duty.append((f[0] - a) / (nxt - a))
    w = (t >= w0) & (t <= w1)
    i_avg = float(-np.trapezoid(idd[w], t[w]) / (t[w][-1] - t[w][0]))
    # the spread of the lags inside the window: a settled window repeats itself period by period
    return {"period_s": T, "rise_lag_s": float(np.mean(lr)), "fall_lag_s": float(np.mean(lf)),
            "rise_lag_spread_s": float(np.ptp(lr)), "fall_lag_spread_s": float(np.ptp(lf)),
            "duty": float(np.mean(duty)), "duty_spread": float(np.ptp(duty)), "period_spread_s": float(np.ptp(pr)),
            "idd_a": i_avg,
            "periods": len(lr), "swing_v": float(np.ptp(out[w]))}


def meas_window(m: dict, c) -> dict:
    """The same window's figures from the .meas values alone (one period)."""
    T = m[f"m_b{c}"] - m[f"m_a{c}"]
    return {"period_s": T, "rise_lag_s": m[f"m_r{c}"] - m[f"m_a{c}"], "fall_lag_s": m[f"m_f{c}"] - m[f"m_fa{c}"],
            "duty": (m[f"m_fr{c}"] - m[f"m_r{c}"]) / (m[f"m_n{c}"] - m[f"m_r{c}"]), "idd_a": -m[f"m_i{c}"]}


def unwrap_codes(lag_lsb: np.ndarray) -> np.ndarray:
    """Phases in LSB that follow the codes: each code's lag moved by whole periods (64 LSB) to within
    half a period of code + the offset of code 0."""
    n = len(lag_lsb)
    codes = np.arange(n)
    ref = lag_lsb[0] + codes
    return lag_lsb + LSB_PER_PERIOD * np.round((ref - lag_lsb) / LSB_PER_PERIOD)


def linearity(phase_lsb: np.ndarray) -> dict:
    """DNL (64 steps, 63 -> 0 across the period included), INL with the mean offset removed, monotonic."""
    n = len(phase_lsb)
    codes = np.arange(n)
    steps = np.diff(np.append(phase_lsb, phase_lsb[0] + LSB_PER_PERIOD))
    dnl = steps - 1.0
    err = phase_lsb - codes
    inl = err - np.mean(err)
    return {"dnl": dnl.tolist(), "inl": inl.tolist(), "steps": steps.tolist(),
            "dnl_max": float(np.max(np.abs(dnl))), "inl_max": float(np.max(np.abs(inl))),
            "monotonic": bool(np.all(steps > 0)), "min_step": float(np.min(steps)),
            "offset_lsb": float(np.mean(err))}


def analyse(job_dir: Path, vdd: float, windows, codes=CODES, wave: str = "wave.txt", meas: str = "meas.txt") -> dict:
    """Both measurement paths of one run, compared window by window; the linearity of both."""
    names, data = read_wrdata(job_dir / wave)
    col = {nm.lower(): j for j, nm in enumerate(names)}
    t = data[:, 0]
    ph0, out, idd = data[:, col["v(ph0)"]], data[:, col["v(out)"]], data[:, col["i(vpi)"]]
    if t[-1] < 0.999 * windows[-1][1]:
        raise RuntimeError(f"{job_dir}: transient stopped at {t[-1]:.4e} s of {windows[-1][1]:.4e} s")
    m = read_meas(job_dir / meas)
    if m is None:
        raise MeasureMismatch(f"{job_dir}: no .meas results ({meas})")
    py, mm, bad = [], [], []
    for c, (w0, w1) in zip(codes, windows):
        a = window_figures(t, ph0, out, idd, vdd, w0, w1)
        try:
            b = meas_window(m, c)
        except KeyError as e:
            raise MeasureMismatch(f"{job_dir}: .meas value {e} missing (code {c})") from None
        py.append(a)
        mm.append(b)
        bad += compare(c, a, b)
    if bad:
        raise MeasureMismatch(f"{job_dir}: python edge code and ngspice .meas disagree:\n  " + "\n  ".join(bad[:12]))
    return {"py": figures(py), "meas": figures(mm), "windows": py}


def analyse_run(job_dir: Path, vdd: float, windows, codes=CODES, wave: str = "wave.txt", meas: str = "meas.txt") -> dict:
    """analyse(), or {"failed": why} when the run cannot be measured: the output does not give one edge a
    period, or the two measurement paths disagree. The rows then fail with that reason (never a crash that
    hides the other runs, never a figure from a run that did not interpolate)."""
    try:
        return analyse(job_dir, vdd, windows, codes, wave, meas)
    except MeasureMismatch as e:
        return {"failed": " ".join(str(e).split())[:400]}


def compare(c, a: dict, b: dict) -> list[str]:
    bad = []
    lsb = a["period_s"] / LSB_PER_PERIOD
    # .meas reads one period of the window, the Python code averages them: each comparison allows the window's
    # own period-to-period spread (nil on a settled schematic window; on the laid-out pair a code step kicks the
    # ring through its ports and the window still moves by a few ps)
    if abs(b["period_s"] / a["period_s"] - 1) > MEAS_TOL["period_rel"] + a.get("period_spread_s", 0.0) / a["period_s"]:
        bad.append(f"code {c} period: python {a['period_s'] * 1e12:.3f} ps, .meas {b['period_s'] * 1e12:.3f} ps")
    for k in ("rise_lag_s", "fall_lag_s"):
        d = (b[k] - a[k]) / lsb
        d -= LSB_PER_PERIOD * round(d / LSB_PER_PERIOD)
        # .meas reads one period, the Python code averages the window's periods: they may differ by the window's
        # own period-to-period spread (tiny once settled on the schematic; measured 2.4 ps on the laid-out pair at tt)
        spread = a.get(k.replace("_s", "_spread_s"), 0.0) / lsb
        if abs(d) > MEAS_TOL["phase_lsb"] + spread:
            bad.append(f"code {c} {k}: python {a[k] * 1e12:.3f} ps, .meas {b[k] * 1e12:.3f} ps ({d:+.3f} LSB)")
    if abs(a["duty"] - b["duty"]) > MEAS_TOL["duty_abs"] + a.get("duty_spread", 0.0):
        bad.append(f"code {c} duty: python {100 * a['duty']:.2f} %, .meas {100 * b['duty']:.2f} %")
    if abs(b["idd_a"] / a["idd_a"] - 1) > MEAS_TOL["idd_rel"]:
        bad.append(f"code {c} current: python {a['idd_a'] * 1e3:.4f} mA, .meas {b['idd_a'] * 1e3:.4f} mA")
    return bad


def figures(win: list[dict]) -> dict:
    """Per-code lags -> phases in LSB -> DNL/INL of the rising and of the falling edge; duty, current."""
    T = np.array([w["period_s"] for w in win])
    out = {"period_s": float(np.mean(T)), "lsb_s": float(np.mean(T)) / LSB_PER_PERIOD}
    for edge in ("rise", "fall"):
        lag = np.array([w[f"{edge}_lag_s"] for w in win]) / T * LSB_PER_PERIOD
        ph = unwrap_codes(lag)
        out[edge] = linearity(ph) | {"phase_lsb": ph.tolist()}
    d = [w["duty"] for w in win]
    i = [w["idd_a"] for w in win]
    out |= {"duty_min": float(min(d)), "duty_max": float(max(d)), "idd_max_a": float(max(i)),
            "idd_mean_a": float(np.mean(i)), "idd_max_code": int(np.argmax(i))}
    return out


# ---------------------------------------------------------------- running
def trim_codes(b: Interp, conds, ring_netlist: Path | None = None) -> dict:
    """octal-sampler's picked trim code at every condition (its own trim bench, benches/corners.py), on its
    schematic or on ring_netlist (its extracted netlist: the code the trim picks on the laid-out ring)."""
    from .corners import trim_sweep
    rb = blocks_mod.load(b.driven_by)
    tr = trim_sweep(rb, conds, netlist=ring_netlist, what=f"{rb.name} trim (codes for {b.name})")
    return {lab: k for lab, k in tr["picked"].items()}


def run_ring(b: Interp, conds, netlist: Path | None = None, picked: dict | None = None, codes=CODES,
             ring_netlist: Path | None = None) -> dict:
    """The ring-driven bench at every condition (one job each, in parallel): {cond label: result}."""
    conds = list(conds)
    picked = picked or trim_codes(b, conds, ring_netlist)
    jobs = [ring_job(b, c, picked[c.label], netlist, codes, ring_netlist) for c in conds]
    dirs = run_jobs(jobs, what=f"{b.name} ring-driven")
    sch = schedule(b, codes, is_post(netlist, ring_netlist))
    res = {}
    for c, d in zip(conds, dirs):
        r = _cached(d, "result.json", lambda: analyse_run(d, c.vdd, sch["windows"], codes))
        res[c.label] = r | {"trim_code": picked[c.label], "dir": str(d)}
    return res


def _cached(d: Path, name: str, fn):
    key = _measure_key()
    f = d / name
    if f.exists():
        x = json.loads(f.read_text())
        if x.pop("measure_key", None) == key:
            return x
    x = fn()
    f.write_text(json.dumps(x | {"measure_key": key}))
    return x


def _measure_key() -> str:
    h = hashlib.sha256()
    for f in (Path(__file__), Path(__file__).with_name("measure.py")):
        h.update(f.read_bytes())
    return h.hexdigest()[:16]


PWL_TOL_V = 2e-3       # the replayed port waveform stays within this of the simulated one (1 ps grid)


def simplify(t: np.ndarray, v: np.ndarray, tol: float = PWL_TOL_V) -> list[int]:
    """Indices of a piecewise-linear fit of (t, v) within `tol` everywhere (Ramer-Douglas-Peucker). The
    bench replays it as a table of the time within the period (a B source's pwl() function): a PWL source's
    points are breakpoints of the transient, and 420 of them a period held a run to sub-ps steps
    (measured: 0.15 ns simulated a second against 0.6 for the ring-driven run)."""
    keep = {0, len(t) - 1}
    stack = [(0, len(t) - 1)]
    while stack:
        a, b = stack.pop()
        if b - a < 2:
            continue
        seg = v[a] + (v[b] - v[a]) * (t[a + 1:b] - t[a]) / (t[b] - t[a])
        err = np.abs(v[a + 1:b] - seg)
        k = int(np.argmax(err))
        if err[k] > tol:
            m = a + 1 + k
            keep.add(m)
            stack += [(a, m), (m, b)]
    return sorted(keep)


def port_pwl(job_dir: Path, vdd: float, periods: int = 1) -> tuple[list[str], float]:
    """One settled period of every port ph0..ph7 from a ring-driven run (its last code window), as a pwl()
    table "t, v, t, v ..." from t = 0 (ph0's rising edge) to T, the first value repeated at T (the bench
    indexes it with the time modulo T); the points of a piecewise-linear fit within PWL_TOL_V of the 1 ps
    resampled waveform."""
    names, data = read_wrdata(job_dir / "ports.txt")
    col = {nm.lower(): j for j, nm in enumerate(names)}
    t = data[:, 0]
    v = np.stack([data[:, col[f"v(ph{i})"]] for i in range(8)], axis=1)
    r0 = rising_edges(t, v[:, 0], vdd / 2)
    a, bnd = r0[-2 - periods], r0[-2]
    T = (bnd - a) / periods
    grid = np.arange(0.0, T, 1e-12)
    out = []
    for i in range(8):
        y = np.interp(a + grid, t, v[:, i])
        tt = np.append(grid, T)
        yy = np.append(y, y[0])
        idx = simplify(tt, yy)
        out.append(", ".join(f"{tt[j]:.5e}, {yy[j]:.5f}" for j in idx))
    return out, T


def _mc_runs(b: Interp, cond: Condition, groups: list[list[int]], dirs: list[Path], post: bool = False) -> list[dict]:
    """Every sample of Monte Carlo sessions (seed groups, their job dirs), measured and cached per seed."""
    sch = schedule(b, post=post)
    runs = []
    for g, d in zip(groups, dirs):
        for s in g:
            r = _cached(d, f"result_{s}.json", lambda: analyse_run(d, cond.vdd, sch["windows"], wave=f"wave_{s}.txt",
                                                                    meas=f"meas_{s}.txt"))
            runs.append(r | {"seed": s})
    return runs


def run_mc(b: Interp, samples: int, nominal_dir: Path, cond: Condition = NOMINAL, first_seed: int = 1,
           netlist: Path | None = None) -> dict:
    """Monte Carlo of the interpolator's own mismatch (tt_mm, seeds first_seed ..): octal-sampler's
    nominal port waveforms (one settled period of the nominal ring-driven run in `nominal_dir`, repeated)
    as PWL sources; `MC_SESSION` samples per ngspice session, sessions in parallel."""
    from dataclasses import replace
    cond = replace(cond, mismatch=True)
    pwl, T = port_pwl(Path(nominal_dir), cond.vdd)
    seeds = list(range(first_seed, first_seed + samples))
    groups = [seeds[i:i + MC_SESSION] for i in range(0, len(seeds), MC_SESSION)]
    dirs = run_jobs([mc_job(b, cond, pwl, T, g, netlist) for g in groups], what=f"{b.name} Monte Carlo")
    runs = _mc_runs(b, cond, groups, dirs, is_post(netlist))
    return {"cond": cond.label, "samples": samples, "input_period_s": T, "runs": runs}


def run_mc_both(b: Interp, samples: int, cond: Condition = NOMINAL, trim_code: int | None = None,
                first_seed: int = 1, netlist: Path | None = None, ring_netlist: Path | None = None) -> dict:
    """Beside the judged Monte Carlo, not judged: both blocks' mismatch together (tt_mm), octal-sampler
    driving the interpolator as in the ring-driven bench (netlist, ring_netlist: the two blocks' netlists, None
    their schematics; the pair report runs both RC-extracted); octal-sampler's own phase errors add
    directly (its 2 deg rms phase-step error is 0.36 LSB)."""
    from dataclasses import replace
    cond = replace(cond, mismatch=True)
    code = blocks_mod.load(b.driven_by).nominal_code if trim_code is None else trim_code
    seeds = list(range(first_seed, first_seed + samples))
    groups = [seeds[i:i + MC_SESSION] for i in range(0, len(seeds), MC_SESSION)]
    jobs = [_job(b, cond, ring=True, trim_code=code, seeds=g, netlist=netlist, ring_netlist=ring_netlist,
                 label=f"{b.name} + {b.driven_by} MC {cond.label} seeds {g[0]}..{g[-1]}") for g in groups]
    dirs = run_jobs(jobs, what=f"{b.name} + {b.driven_by} Monte Carlo")
    runs = _mc_runs(b, cond, groups, dirs, is_post(netlist, ring_netlist))
    return {"cond": cond.label, "samples": samples, "trim_code": code, "runs": runs}
