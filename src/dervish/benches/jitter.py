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
    out["hand"] = hand_estimate(dirs[-1] / "ring.txt", nd, cond.vdd)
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


def hand_estimate(ring_file: Path, nd: dict, vdd: float, periods: int = 5) -> dict:
    """Period jitter from the .noise figures and the noiseless waveform, without the noise runs (docs/jitter.md):
    white noise current of one-sided density S_i0 into each ring node of capacitance C; a charge dq on
    node i at time t moves the oscillation along its orbit by dt = v_i'(t) dq / (C |v'(t)|^2) (the
    perturbation projected on the orbit's tangent; the transverse part decays), so the period's timing
    variance is  sigma_T^2 = sum_i int_0^T (S_i0 / 2) (v_i' / (C |v'|^2))^2 dt, averaged over the last
    `periods` whole periods of the noiseless run."""
    _, data = read_wrdata(ring_file)
    t, v = data[:, 0], data[:, 1:]
    e = rising_edges(t, v[:, 0], vdd / 2)
    e = e[e > SETTLE]
    t0, t1 = e[-1 - periods], e[-1]
    keep = (t >= t0) & (t <= t1)
    tk, vk = t[keep], v[keep]
    dv = np.gradient(vk, tk, axis=0)
    norm2 = np.sum(dv ** 2, axis=1)
    h = dv / (nd["unit"]["c_node"] * norm2[:, None])
    var = float(np.sum(np.trapezoid(0.5 * nd["si_white"] * h ** 2, tk, axis=0))) / periods
    return {"jitter_rms_s": math.sqrt(var), "periods": periods, "c_node_f": nd["unit"]["c_node"],
            "si_white": nd["si_white"]}


# the gates of the jitter bench (issue 16): without them the figure is not trusted
GATES = {"ratio_min": 0.8, "ratio_max": 1.25, "floor_max": 0.10, "periods_min": MIN_PERIODS, "hand_factor": 2.0}


def gates(res: dict, check_ratio: float) -> list[str]:
    """What makes a jitter figure untrustworthy (empty: none): the noise sources' density against .noise,
    the noiseless numerical floor, the number of periods, and the hand estimate."""
    bad = []
    j = res["noise"]["jitter_rms_s"]
    if not GATES["ratio_min"] <= check_ratio <= GATES["ratio_max"]:
        bad.append(f"noise source/.noise density {check_ratio:.3f} outside {GATES['ratio_min']}..{GATES['ratio_max']}")
    if res["floor"]["jitter_rms_s"] >= GATES["floor_max"] * j:
        bad.append(f"noiseless floor {res['floor']['jitter_rms_s'] * 1e12:.4f} ps >= {100 * GATES['floor_max']:.0f} % "
                   f"of the jitter {j * 1e12:.4f} ps")
    if res["noise"]["periods"] < GATES["periods_min"]:
        bad.append(f"{res['noise']['periods']} periods < {GATES['periods_min']}")
    hj = res["hand"]["jitter_rms_s"]
    if not 1 / GATES["hand_factor"] <= j / hj <= GATES["hand_factor"]:
        bad.append(f"transient {j * 1e12:.4f} ps vs hand estimate {hj * 1e12:.4f} ps: not within a factor {GATES['hand_factor']:g}")
    return bad


def ring_jitter(block: Block, nd: dict, cond: Condition = NOMINAL, periods: int = MIN_PERIODS,
                f_est: float = 1.8e9, p: RingParams | None = None, netlist: Path | None = None,
                seed: int = 1) -> dict:
    p = p or block.params
    dirs = run_jobs(ring_jitter_jobs(block, nd, cond, periods, f_est, p, netlist, seed), what="jitter")
    return ring_jitter_result(dirs, nd, cond, p.stages)
