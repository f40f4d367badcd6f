"""Period jitter from transient noise, with the noise sources sized and checked against .noise.

1. `.noise` on the unit stage biased at its switching point gives the output voltage density
   S_v(f). With the node admittance Y = g_out + j 2 pi f C (unit-stage AC bench) the stage's
   output noise current is S_i(f) = S_v(f) |Y(f)|^2; its white level S_i0 (median over
   WHITE_BAND) is what one stage injects into its phase node.
2. The noise current of each ring node is a Gaussian of rms NA every NT, linearly interpolated (the
   waveform of ngspice's trnoise(NA NT)); its one-sided density below 1/NT is 2 NA^2 NT, so
   NA = sqrt(S_i0 / (2 NT)). The samples are drawn here with a fixed seed (`noise_file`) and played by
   ngspice's XSPICE `filesource`, so one deck gives one waveform: ngspice 45's own trnoise draws from a
   generator that `setseed`, `.option seed`, `set rndseed` and `mc_source` do not reach (measured: repeated
   runs of one trnoise deck gave different waveforms with each of them; docs/jitter.md, "Seeds").
3. Check: the same source on the static biased stage; the Welch density of v(out) is compared
   with .noise's S_v over CHECK_BAND (ratio reported).
4. The ring with one such source per phase node runs >= 500 periods; period jitter = standard
   deviation of ph0's rising-edge periods after settling, with a chi-square 95 % interval. A
   noiseless run of the same deck gives the numerical floor.
5. The independent second figure (issue 46): the impulse-sensitivity estimate from the noiseless run and one
   run per ring node with charge impulses (isf_jobs, isf_estimate); `gates` holds the transient within a
   factor GATES["isf_factor"] of it.
"""
from __future__ import annotations

import hashlib
import math
import os
from pathlib import Path

import numpy as np
from scipy import signal, stats

from .. import BUILD
from ..blocks import Block
from ..generators.jinja_backend import env
from ..generators.params import RingParams
from .conditions import NOMINAL, Condition
from .measure import MEAS_TOL, MeasureMismatch, read_meas, read_wrdata, rising_edges
from .runner import MODEL_LIB, fast, Job, Speed, run_jobs
from .tran import ring_nodes, write_netlist
from .unitstage import deck as unit_deck
from .unitstage import measure as measure_unit

NT = 5e-12                   # noise sample interval (s): well below the ~40 ps edges; white to >> the node pole
WHITE_BAND = (0.3e9, 3e9)    # where S_i is flat (above the flicker corner)
CHECK_BAND = (0.3e9, 2e9)     # white part of S_i, below the node pole roll-off noise floor
MIN_PERIODS = 500
SETTLE = 3e-9                # start-up time excluded from the period statistics
FLOOR_PERIODS = 100          # the noiseless control needs fewer periods to show its floor
# maximum time step: NT, or NT / k, whichever first gives >= STEPS_PER_PERIOD steps in a period. The
# noiseless floor at ff/-40C/1.98V (period 240 ps, code 3) measured 0.0139 ps at a 5 ps step (T/48, the
# floor gate's 10 % of the 0.062 ps jitter failed), 0.0013 ps at 2.5 ps (T/96) and 0.0009 ps at 1.25 ps
STEPS_PER_PERIOD = 80


def max_step(f_est: float) -> float:
    """The transient's maximum step for a ring near f_est: NT / k, k the smallest whole number giving at
    least STEPS_PER_PERIOD steps in a period (NT stays a whole multiple of the step)."""
    return NT / max(1, math.ceil(NT * f_est * STEPS_PER_PERIOD))


def noise_density(block: Block, cond: Condition = NOMINAL, code: int | None = None,
                  p: RingParams | None = None) -> dict:
    p = p or block.params
    code = block.nominal_code if code is None else code
    u = measure_unit(block, cond, code=code, p=p, quiet=True)
    (d,) = run_jobs([Job(f"{p.name} unit stage {cond.label} noise", unit_deck(block, p, cond, code, u.vm, "noise"),
                         outputs=["noise.txt"])], what="jitter", quiet=True)
    _, data = read_wrdata(d / "noise.txt")
    f, sv = data[:, 0], data[:, 1] ** 2                       # onoise_spectrum is V/sqrt(Hz)
    si = sv * (u.g_out ** 2 + (2 * math.pi * f * u.c_node) ** 2)
    band = (f >= WHITE_BAND[0]) & (f <= WHITE_BAND[1])
    si0 = float(np.median(si[band]))
    return {"unit": u.to_json(), "f": f.tolist(), "sv": sv.tolist(), "si": si.tolist(), "si_white": si0,
            "na": math.sqrt(si0 / (2 * NT)), "nt": NT, "vm": u.vm, "code": code}


NOISE_DIR = BUILD / "noise"


def noise_file(na: float, nt: float, tstop: float, nodes: int, seed: int) -> Path:
    """The noise currents of `nodes` nodes as a text file for ngspice's `filesource` (columns: time, then one
    current per node): a Gaussian of rms `na` every `nt` from 0 to past `tstop`, drawn by numpy's legacy
    RandomState(seed) (its stream is frozen across numpy versions), node k from column k of one draw.
    Named by its content's hash under build/noise/; the bench's job key covers the file's content."""
    n = int(math.ceil(tstop / nt)) + 3
    z = np.random.RandomState(seed).standard_normal((n, nodes)) * na
    t = np.arange(n) * nt
    lines = [" ".join([f"{t[i]:.6e}"] + [f"{x:.6e}" for x in z[i]]) for i in range(n)]
    text = "\n".join(lines) + "\n"
    path = NOISE_DIR / f"{hashlib.sha256(text.encode()).hexdigest()[:16]}.txt"
    if not path.exists() or path.read_text() != text:
        NOISE_DIR.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(f".tmp{os.getpid()}")
        tmp.write_text(text)
        tmp.replace(path)
    return path


def source_check_job(block: Block, nd: dict, cond: Condition = NOMINAL, p: RingParams | None = None,
                     tstop: float = 400e-9, seed: int = 1) -> Job:
    """The noise source on the static biased stage (compared with .noise by source_check_result)."""
    p = p or block.params
    f = noise_file(nd["na"], NT, tstop, 1, seed)
    txt = unit_deck(block, p, cond, nd["code"], nd["vm"], "noise_source", na=f"{nd['na']:.6e}", nt=f"{NT:.3e}",
                    tstop=f"{tstop:.3e}", noise_file=f, seed=seed)
    return Job(f"{p.name} unit stage {cond.label} noise source check", txt, includes=[f], outputs=["source.txt"])


def source_check_result(d: Path, nd: dict) -> dict:
    """Density ratio noise source / .noise of the static stage's output over CHECK_BAND."""
    _, data = read_wrdata(d / "source.txt")
    t, v = data[:, 0], data[:, 1]
    keep = t > 5e-9                                             # skip the start
    tu = np.arange(t[keep][0], t[-1], NT)
    vu = np.interp(tu, t, v)
    fw, pw = signal.welch(vu - vu.mean(), fs=1 / NT, nperseg=min(len(vu), 1 << 14))
    f, sv = np.array(nd["f"]), np.array(nd["sv"])
    bw = (fw >= CHECK_BAND[0]) & (fw <= CHECK_BAND[1])
    bn = (f >= CHECK_BAND[0]) & (f <= CHECK_BAND[1])
    ratio = float(np.mean(pw[bw]) / np.mean(np.interp(fw[bw], f[bn], sv[bn])))
    return {"ratio_source_over_noise": ratio, "band_hz": CHECK_BAND, "welch_f": fw[bw].tolist(),
            "welch_psd": pw[bw].tolist()}


def source_check(block: Block, nd: dict, cond: Condition = NOMINAL, p: RingParams | None = None,
                 tstop: float = 400e-9) -> dict:
    """The noise source on the static stage versus .noise: density ratio over CHECK_BAND."""
    (d,) = run_jobs([source_check_job(block, nd, cond, p, tstop)], what="jitter", quiet=True)
    return source_check_result(d, nd)


SEGMENTS = 5        # the noise run in independent segments (own seed, own start-up) run in parallel


def jitter_f_est(block: Block, cond: Condition, trim: dict | None = None, netlist: Path | None = None) -> float:
    """The ring's frequency at `cond` and the nominal code, which sets the jitter runs' length and step: the trim
    sweep's run when it holds the condition, else the same operating-point start run (the trim sweep's deck for
    that condition and code: a cached run when the sweep ran). Not oscillating: MeasureMismatch."""
    code = block.nominal_code
    if trim and cond.label in trim["table"]:
        r = trim["table"][cond.label][code]
    else:
        from .tran import Case, simulate, starts
        p = block.params
        op = starts(p.stages, NOMINAL.vdd, 0, symmetric=False)[0]
        (r,) = simulate([Case(block, p, cond, op, code=code, netlist=netlist)], what="jitter: frequency")
    if r["status"] != "oscillating" or not r["freq_hz"]:
        raise MeasureMismatch(f"{block.name} at {cond.label} code {code}: {r['status']}, no frequency for the jitter runs")
    return float(r["freq_hz"])


def ring_jitter_jobs(block: Block, nd: dict, cond: Condition = NOMINAL, periods: int = MIN_PERIODS,
                     f_est: float = 1.8e9, p: RingParams | None = None, netlist: Path | None = None,
                     seed: int = 1, speed: Speed | None = None, segments: int = SEGMENTS) -> list[Job]:
    """The noise runs, `segments` of them with seeds seed .. seed + segments - 1 and >= periods / segments
    periods each after SETTLE (together >= `periods`), then the noiseless control (FLOOR_PERIODS). Period
    jitter is a per-period statistic of a stationary process: the periods of independent segments pool
    into one sample (ring_jitter_result), and the segments run on as many cores, where one long run
    would be one job on one core (on the extracted netlist about as long as the rest of a full form)."""
    p = p or block.params
    speed = speed or fast(netlist)
    netlist = netlist or write_netlist(p)
    jobs = []
    runs = [(nd["na"], seed + k, -(-periods // segments), f" segment {k + 1} of {segments}") for k in range(segments)]
    runs.append((0.0, seed, min(periods, FLOOR_PERIODS), ""))
    for na, sd, n, seg in runs:
        tstop = SETTLE + 1.1 * n / f_est
        src = noise_file(na, NT, tstop, p.stages, sd) if na else None
        txt = env().get_template("bench/jitter.spice.j2").render(
            title=f"{p.name} jitter {cond.label} code {nd['code']} {'noise' + seg if na else 'noiseless control'}",
            cond=cond, model_lib=speed.model_lib, speed=speed, netlist=netlist, load=block.load, load_rail=block.load.rail, ring_nodes=ring_nodes(p), trim_bits=p.trim.bits if p.trim else 0,
            code=nd["code"], ports=p.ports, subckt=p.subckt, stages=p.stages, na=f"{na:.6e}" if na else None,
            nt=f"{NT:.3e}", tmax=f"{max_step(f_est):.4e}", tstop=f"{tstop:.4e}", seed=sd, settle=f"{SETTLE:.3e}",
            noise_file=src)
        jobs.append(Job(f"{p.name} jitter {cond.label} {'noise' + seg if na else 'noiseless'}", txt,
                        includes=[netlist] + ([src] if src else []),
                        outputs=["jitter.txt", "meas.txt"] + ([] if na else ["ring.txt"]), timeout=4 * 3600))
    return jobs


def ring_jitter_result(dirs: list[Path], nd: dict, cond: Condition, stages: int) -> dict:
    """Period jitter of the noise runs (every run but the last, their periods pooled) and the floor of
    the noiseless control (the last)."""
    out = {"cond": cond.label, "na": nd["na"], "nt": NT, "si_white": nd["si_white"]}
    out["noise"] = jitter_from_files([d / "jitter.txt" for d in dirs[:-1]], cond, stages)
    out["floor"] = jitter_from_files([dirs[-1] / "jitter.txt"], cond, stages)
    return out


def _periods(path: Path, cond: Condition, stages: int) -> list[np.ndarray]:
    """Every phase's rising-edge periods after SETTLE in one jitter run; its mean period also measured
    by ngspice's .meas in the deck (the second path), MeasureMismatch beyond MEAS_TOL."""
    _, data = read_wrdata(path)
    t = data[:, 0]
    per_all = []
    for i in range(stages):
        e = rising_edges(t, data[:, 1 + i], cond.vdd / 2)
        e = e[e > SETTLE]
        per_all.append(np.diff(e))
    mean = float(np.mean(per_all[0]))
    m = read_meas(Path(path).parent / "meas.txt")
    if not m or "m_t" not in m:
        raise MeasureMismatch(f"{path}: no .meas period")
    if abs(m["m_t"] / mean - 1) > MEAS_TOL["freq_rel"]:
        raise MeasureMismatch(f"{path}: mean period python {mean:.6e} s, .meas {m['m_t']:.6e} s")
    return per_all


def jitter_from_files(paths: list[Path], cond: Condition, stages: int) -> dict:
    """Period jitter of ph0 (and of every phase): the standard deviation of the periods of all the runs
    pooled, with a chi-square 95 % interval for that many periods."""
    runs = [_periods(pth, cond, stages) for pth in paths]
    per_all = [np.concatenate([r[i] for r in runs]) for i in range(stages)]
    per0 = per_all[0]
    n = len(per0)
    s = float(np.std(per0, ddof=1))
    lo = s * math.sqrt((n - 1) / stats.chi2.ppf(0.975, n - 1))
    hi = s * math.sqrt((n - 1) / stats.chi2.ppf(0.025, n - 1))
    return {"periods": n, "runs": len(paths), "mean_period_s": float(np.mean(per0)), "jitter_rms_s": s,
            "ci95_s": (lo, hi), "jitter_rms_each_phase_s": [float(np.std(x, ddof=1)) for x in per_all]}


def jitter_from_file(path: Path, cond: Condition, stages: int) -> dict:
    """Period jitter of one run's waveform (jitter_from_files of one file)."""
    return jitter_from_files([path], cond, stages)


# Impulse-sensitivity estimate (issue 46): the independent second figure the transient is held to. A charge dq
# put on ring node i at phase x of the period moves the oscillation for good by dt_i(x) (its impulse sensitivity,
# measured: the noiseless control with one charge impulse every ISF_GAP + 1/ISF_IMPULSES periods into one ring
# node, the shift of ph0's edges against the control's just before the next impulse). White current noise of
# one-sided density S_i0 on every ring node then gives the period's timing variance
#     sigma_T^2 = (S_i0 / 2) T sum_i integral_0^1 (dt_i(x) / dq)^2 dx.
# No noise source, no capacitance and no projection enter it: only .noise's S_i0 and noiseless runs. Measured on
# octal-sampler's schematic at ss/125C/1.62V, code 3, node r0 alone (a prototype of these runs, not kept): the integral 2.472e5, 2.448e5 and 2.445e5
# (s/C)^2 with (impulses, gap, charge) = (32, 3, 1 %), (32, 3, 5 %), (24, 4, 5 %): the estimate does not depend
# on them to 1.1 %. With 24 impulses a node at tt, ss and ff, every second one (12) gave the same estimate within
# 0.3 % and every third (8) within 0.9 %: 12 it is. Each shift is read after >= ISF_GAP periods; the last two
# edges before the next impulse agree to about 0.01 ps against shifts up to 2.6 ps (the transverse part of the
# perturbation has died away).
ISF_IMPULSES = 12            # impulses per ring node, at phases k / ISF_IMPULSES of the period
ISF_GAP = 3                  # whole periods between impulses (plus 1 / ISF_IMPULSES)
ISF_CHARGE = 0.05            # dq as a fraction of C VDD (C: the unit stage's node capacitance)
ISF_WIDTH = 3e-12            # the impulse: 1 ps up, 1 ps flat, 1 ps down (its charge is I x 2 ps)
ISF_TAIL = ISF_GAP + 2       # periods an impulse run goes on after its last impulse


def _control_period(control_dir: Path, vdd: float) -> tuple[np.ndarray, float]:
    """ph0's rising edges after SETTLE in a noiseless run and their mean period."""
    _, data = read_wrdata(control_dir / "jitter.txt")
    e = rising_edges(data[:, 0], data[:, 1], vdd / 2)
    e = e[e > SETTLE]
    if len(e) < 3:
        raise MeasureMismatch(f"{control_dir}: the noiseless control has {len(e)} rising edges of ph0 after the start-up time")
    return e, float(np.mean(np.diff(e)))


def isf_schedule(e0: float, period: float, tstop: float) -> list[float]:
    """The impulse times: the first half a period after e0, then every ISF_GAP + 1 / ISF_IMPULSES periods, so
    that the k-th falls at phase k / ISF_IMPULSES; the last one's shift is read before tstop."""
    step = (ISF_GAP + 1.0 / ISF_IMPULSES) * period
    taus = [e0 + (2.5 + k * (ISF_GAP + 1.0 / ISF_IMPULSES)) * period for k in range(ISF_IMPULSES)]
    if taus[-1] + step + period > tstop:
        raise MeasureMismatch(f"the impulse-sensitivity schedule ({ISF_IMPULSES} impulses, {step * 1e12:.1f} ps apart) "
                              f"does not fit the noiseless control's {tstop * 1e9:.2f} ns")
    return taus


def _charge(nd: dict, vdd: float) -> float:
    return ISF_CHARGE * nd["unit"]["c_node"] * vdd


def isf_jobs(block: Block, nd: dict, cond: Condition, control_job: Job, control_dir: Path,
             p: RingParams | None = None) -> list[Job]:
    """One run per ring node: the noiseless control's deck (same netlist, start and step) with ISF_IMPULSES charge
    impulses into that node, scheduled on the control's measured period, and ended ISF_TAIL periods after the
    last impulse (the control runs on; its edges are the reference)."""
    p = p or block.params
    e, period = _control_period(control_dir, cond.vdd)
    tstop = deck_tstop(control_job.deck)
    taus = isf_schedule(e[0], period, tstop)
    end = min(tstop, taus[-1] + ISF_TAIL * period)
    amp = _charge(nd, cond.vdd) / (ISF_WIDTH * 2 / 3)
    tran = next(ln for ln in control_job.deck.splitlines() if ln.startswith("tran "))
    f = tran.split()
    short = " ".join(f[:2] + [f"{end:.4e}"] + f[3:])
    jobs = []
    for node in ring_nodes(p):
        pts = ["0 0"] + [f"{t:.6e} 0 {t + 1e-12:.6e} {amp:.6e} {t + 2e-12:.6e} {amp:.6e} {t + ISF_WIDTH:.6e} 0" for t in taus]
        deck = control_job.deck.replace("noiseless control", f"impulse sensitivity, node {node}", 1).replace(tran, short, 1)
        marker = "ikick "
        i = deck.index(marker)
        j = deck.index("\n", i) + 1
        src = (f"* impulse-sensitivity run: the noiseless control with charge impulses into one ring node "
               f"(benches/jitter.isf_jobs)\niimpulse 0 {node} pwl({' '.join(pts)})\n")
        jobs.append(Job(f"{p.name} jitter {cond.label} impulse sensitivity {node}", deck[:j] + src + deck[j:],
                        includes=control_job.includes, outputs=["jitter.txt", "ring.txt"], timeout=4 * 3600))
    return jobs


def deck_tstop(deck: str) -> float:
    for ln in deck.splitlines():
        if ln.startswith("tran "):
            return float(ln.split()[2])
    raise MeasureMismatch("the noiseless control deck has no tran line")


def periodic_integral(x, y) -> float:
    """The integral over one period (phase 0..1) of y sampled at phases x, in any order: the trapezoid rule on
    the circle (each sample weighs half the phase to its two neighbours)."""
    x, y = np.asarray(x, float) % 1.0, np.asarray(y, float)
    if len(x) < 3 or len(np.unique(x)) != len(x):
        raise MeasureMismatch(f"{len(x)} phases ({len(np.unique(x))} distinct): too few to integrate over a period")
    o = np.argsort(x)
    x, y = x[o], y[o]
    w = ((np.roll(x, -1) - np.roll(x, 1)) % 1.0) / 2
    return float(np.sum(w * y))


def impulse_shifts(e, e_ref, cross, taus, period: float) -> dict:
    """Per impulse (times `taus`, into a node whose rising crossings are `cross`): the phase at which it hit, from
    the node's last crossing before it, and the shift of ph0's edges `e` it left against the control's `e_ref` (the
    last edge before the next impulse, less the shift before the impulse); the largest such shift and the largest
    settling residual (the shift's change between the last two edges read). An impulse without two edges to read
    or a crossing before it raises MeasureMismatch."""
    e, e_ref, cross = np.asarray(e, float), np.asarray(e_ref, float), np.asarray(cross, float)
    shift = e - e_ref
    xs, shifts, residuals, before = [], [], [], 0.0
    for k, tau in enumerate(taus):
        tc = tau + ISF_WIDTH / 2
        nxt = taus[k + 1] if k + 1 < len(taus) else tau + (ISF_GAP + 1.0 / ISF_IMPULSES) * period
        idx = np.nonzero(e < nxt - 0.1 * period)[0]
        prior = cross[cross < tc]
        if len(idx) < 2 or e[idx[-1] - 1] <= tc or not len(prior):
            raise MeasureMismatch(f"impulse {k} at {tau:.4e} s: no two edges to read after it, or no "
                                  f"crossing of its node before it")
        s_k = float(shift[idx[-1]])
        residuals.append(abs(s_k - float(shift[idx[-1] - 1])))
        xs.append(((tc - prior[-1]) / period) % 1.0)
        shifts.append(s_k - before)
        before = s_k
    return {"phase": xs, "shift_s": shifts, "settle_residual_s": max(residuals),
            "largest_shift_s": max(abs(x) for x in shifts)}


def isf_estimate(control_dir: Path, isf_dirs: list[Path], nd: dict, cond: Condition, nodes: list[str],
                 tstop: float) -> dict:
    """The impulse-sensitivity estimate of the period jitter from the noiseless control and one impulse run per
    ring node (isf_jobs). Per impulse: the phase x at which it hit (from the node's own rising crossing before
    it) and the shift of ph0's edges it left (the last edge before the next impulse, against the control, less
    the shift before it). A run whose edges do not pair with the control's, or an impulse without an edge to
    read, raises (MeasureMismatch); the settling of the shifts is reported for the gate (`gates`)."""
    e_ref, period = _control_period(control_dir, cond.vdd)
    taus = isf_schedule(e_ref[0], period, tstop)
    dq = _charge(nd, cond.vdd)
    per_node = []
    for node, d in zip(nodes, isf_dirs):
        _, data = read_wrdata(d / "jitter.txt")
        t = data[:, 0]
        e = rising_edges(t, data[:, 1], cond.vdd / 2)
        e = e[e > SETTLE]
        want = int(np.sum(e_ref < t[-1] - 0.25 * period))        # the control's edges within this run's span
        n = min(len(e), len(e_ref))
        if n < want or want < 2 or np.any(np.abs(e[:n] - e_ref[:n]) > 0.25 * period):
            raise MeasureMismatch(f"{d}: ph0's edges do not pair with the noiseless control's ({len(e)} edges, the "
                                  f"control {want} in the same span)")
        _, ring = read_wrdata(d / "ring.txt")
        cross = rising_edges(ring[:, 0], ring[:, 1 + nodes.index(node)], cond.vdd / 2)
        try:
            per_node.append(impulse_shifts(e[:n], e_ref[:n], cross, taus, period))
        except MeasureMismatch as ex:
            raise MeasureMismatch(f"{d}: {ex}") from None
    if len(per_node) != len(nodes):
        raise MeasureMismatch(f"{len(isf_dirs)} impulse runs for {len(nodes)} ring nodes")
    return isf_from_shifts(per_node, dq, nd["si_white"], period)


def isf_from_shifts(per_node: list[dict], dq: float, si_white: float, period: float) -> dict:
    """The estimate from every ring node's impulse_shifts: sigma_T^2 = (S_i0 / 2) T sum over nodes of the integral
    over the phase of (shift / dq)^2; with the largest settling residual and the largest shift over all nodes."""
    ints = [periodic_integral(r["phase"], (np.array(r["shift_s"]) / dq) ** 2) for r in per_node]
    var = 0.5 * si_white * period * sum(ints)
    return {"jitter_rms_s": math.sqrt(var), "period_s": period, "impulses": ISF_IMPULSES, "charge_c": dq,
            "integral_per_node": ints, "settle_residual_s": max(r["settle_residual_s"] for r in per_node),
            "largest_shift_s": max(r["largest_shift_s"] for r in per_node)}


# the gates of the jitter bench (issue 16; issue 46: the impulse-sensitivity estimate in place of the tangent-projection
# hand estimate, whose ratio to the transient was 1.31-1.37 on the schematic and 0.66-0.71 on the RC netlist, so that
# its factor-of-2 window let a halved or a doubled figure through). isf_factor: the transient and the impulse-
# sensitivity estimate agree to 1.02 .. 1.05 at tt, ss and ff on the schematic (docs/jitter.md); the transient's own 95 %
# interval over 545 periods is +-6 %; 1.33 leaves a factor 2 either way far outside (0.53 and 2.1).
GATES = {"ratio_min": 0.8, "ratio_max": 1.25, "floor_max": 0.10, "periods_min": MIN_PERIODS, "isf_factor": 1.33,
         "isf_settle_max": 0.05}


def gates(res: dict, check_ratio: float) -> list[str]:
    """What makes a jitter figure untrustworthy (empty: none): the noise sources' density against .noise,
    the noiseless numerical floor, the number of periods, the impulse-sensitivity estimate (the transient
    within a factor isf_factor of it, either way) and that estimate's own settling (the shift an impulse left
    still moving, between the last two edges read, by more than isf_settle_max of the largest shift)."""
    bad = []
    j = res["noise"]["jitter_rms_s"]
    if not GATES["ratio_min"] <= check_ratio <= GATES["ratio_max"]:
        bad.append(f"noise source/.noise density {check_ratio:.3f} outside {GATES['ratio_min']}..{GATES['ratio_max']}")
    if res["floor"]["jitter_rms_s"] >= GATES["floor_max"] * j:
        bad.append(f"noiseless floor {res['floor']['jitter_rms_s'] * 1e12:.4f} ps >= {100 * GATES['floor_max']:.0f} % "
                   f"of the jitter {j * 1e12:.4f} ps")
    if res["noise"]["periods"] < GATES["periods_min"]:
        bad.append(f"{res['noise']['periods']} periods < {GATES['periods_min']}")
    isf = res["isf"]
    ij = isf["jitter_rms_s"]
    if not (ij > 0 and 1 / GATES["isf_factor"] <= j / ij <= GATES["isf_factor"]):
        bad.append(f"transient {j * 1e12:.4f} ps vs impulse-sensitivity estimate {ij * 1e12:.4f} ps: not within a "
                   f"factor {GATES['isf_factor']:g}")
    if not isf["settle_residual_s"] <= GATES["isf_settle_max"] * isf["largest_shift_s"]:
        bad.append(f"impulse-sensitivity shifts not settled: {isf['settle_residual_s'] * 1e12:.4f} ps between the last two "
                   f"edges read > {100 * GATES['isf_settle_max']:.0f} % of the largest shift {isf['largest_shift_s'] * 1e12:.4f} ps")
    return bad


def isf_for(block: Block, nd: dict, cond: Condition, control_job: Job, control_dir: Path,
            p: RingParams | None = None) -> dict:
    """Run (or reuse) the impulse runs of one condition and return its impulse-sensitivity estimate."""
    p = p or block.params
    jobs = isf_jobs(block, nd, cond, control_job, control_dir, p)
    dirs = run_jobs(jobs, what="jitter impulse sensitivity")
    return isf_estimate(control_dir, dirs, nd, cond, ring_nodes(p), deck_tstop(control_job.deck))


def ring_jitter(block: Block, nd: dict, cond: Condition = NOMINAL, periods: int = MIN_PERIODS,
                f_est: float = 1.8e9, p: RingParams | None = None, netlist: Path | None = None,
                seed: int = 1) -> dict:
    p = p or block.params
    jobs = ring_jitter_jobs(block, nd, cond, periods, f_est, p, netlist, seed)
    dirs = run_jobs(jobs, what="jitter")
    return ring_jitter_result(dirs, nd, cond, p.stages) | {"isf": isf_for(block, nd, cond, jobs[-1], dirs[-1], p)}
