"""Monte Carlo with mismatch: mode and adjacent-phase spacing of every sample, one ngspice session."""
from __future__ import annotations

import math
import numbers
from dataclasses import replace
from pathlib import Path

import numpy as np

from ..blocks import Block
from ..generators.jinja_backend import env
from ..generators.params import RingParams
from .conditions import NOMINAL, Condition
from .runner import fast, Job, Speed, run_jobs
from .tran import MAX_EXTENSIONS, default_tstop_ns, result, ring_nodes, still_settling, write_netlist

FULL_SAMPLES = 40
SHORT_SAMPLES = 8


def mc_job(block: Block, p: RingParams, cond: Condition, seeds: list[int], code: int | None = None,
           netlist: Path | None = None, tstop_ns: float | None = None, speed: Speed | None = None) -> Job:
    speed = speed or fast(netlist)
    tstop = tstop_ns or default_tstop_ns(block, netlist)
    # the block's own schematic in its Monte Carlo view: mismatch drawn finger by finger, as in the layout
    netlist = netlist or write_netlist(p, separate_fingers=True)
    code = block.nominal_code if code is None else code
    deck = env().get_template("bench/montecarlo.spice.j2").render(speed=speed, tstop_s=tstop * 1e-9,
        phase_ports=[f"ph{i}" for i in range(p.stages)],
        title=f"{p.name} Monte Carlo {cond.label} code {code} seeds {seeds[0]}..{seeds[-1]}", cond=cond,
        model_lib=speed.model_lib, netlist=netlist, load=block.load, load_rail=block.load.rail, ring_nodes=ring_nodes(p), trim_bits=p.trim.bits if p.trim else 0, code=code,
        ports=p.ports, subckt=p.subckt, stages=p.stages, seeds=seeds,
        tstep=f"{block.bench.get('tstep_ps', 2)}p", tstop=f"{tstop}n")
    return Job(label=f"{p.name} MC {cond.label} {len(seeds)} samples", deck=deck, includes=[netlist],
               outputs=[f"mc_{s}.txt" for s in seeds], timeout=4 * 3600)


SESSION_SAMPLES = 4   # samples per ngspice session: fixed, so the cached sessions do not depend on the core count


def chunks(seeds: list[int], size: int = SESSION_SAMPLES) -> list[list[int]]:
    """Split the seed list into sessions of `size` samples (a sample depends only on its seed:
    `setseed N` + `mc_source`; tests/test_spec.py checks that), run in parallel."""
    size = max(1, size)
    return [seeds[i:i + size] for i in range(0, len(seeds), size)]


def _samples(block, p, cond, seeds, code, netlist, session_samples, tstop, what="montecarlo") -> list[dict]:
    """Measure the given seeds, `session_samples` per ngspice session (sessions in parallel, cached)."""
    groups = chunks(seeds, session_samples)
    dirs = run_jobs([mc_job(block, p, cond, g, code=code, netlist=netlist, tstop_ns=tstop) for g in groups], what=what)
    where = {s: d for g, d in zip(groups, dirs) for s in g}
    runs = []
    for s in seeds:
        d = where[s]
        # each sample's waveform is measured like a start-up run (result cache per sample)
        sub = d / f"sample_{s}"
        sub.mkdir(exist_ok=True)
        for name, target in (("out.txt", f"mc_{s}.txt"), ("meas.txt", f"meas_{s}.txt")):
            link = sub / name
            if not link.is_symlink() and (d / target).exists():
                link.symlink_to(d / target)
        runs.append(result(sub, cond.vdd, p.stages, s))
    return runs


def phase_step_stats(runs: list[dict]) -> dict:
    """rms and largest magnitude of the edge-order spacing errors over every sample and every step; a
    sample that does not oscillate has no spacing and makes both infinite (it fails the row); so does no sample
    at all, a sample without spacing errors, and a spacing error that is None or not a finite number."""
    def measured(r):
        e = r.get("spacing_err_deg")
        return bool(e) and all(isinstance(x, numbers.Real) and not isinstance(x, bool) and math.isfinite(x) for x in e)
    if not runs or any(r["status"] != "oscillating" or not measured(r) for r in runs):
        return {"phase_step_rms_deg": float("inf"), "phase_step_max_deg": float("inf")}
    errs = np.array([e for r in runs for e in r["spacing_err_deg"]], dtype=float)
    return {"phase_step_rms_deg": float(np.sqrt(np.mean(errs ** 2))), "phase_step_max_deg": float(np.max(np.abs(errs)))}


# Issue 45: a Monte Carlo measures matching only if its samples differ. Two samples whose every edge-order
# spacing agrees within ALIKE["spacing_deg"] and whose frequencies agree within ALIKE["freq_rel"] are one draw:
# no mismatch was drawn (the plain corner read in place of its `_mm` section, `mc_source` left out, one seed
# for every sample), and such a Monte Carlo is no figure for a row that claims matching. Two draws of the kit's
# mismatch differ far more: octal-sampler's schematic, 8 samples, sd 1.3 deg per step and 17 MHz in 3.03 GHz
# (tests/fixtures/c-mc-mismatch, an independent deck); one draw run twice gives the same numbers to the last digit.
ALIKE = {"spacing_deg": 0.01, "freq_rel": 1e-5}
MIN_SAMPLES = 2


def alike(a: dict, b: dict) -> bool:
    """Two samples are one draw: every spacing error within ALIKE["spacing_deg"] and the frequency within
    ALIKE["freq_rel"]. A sample without both figures is not alike anything (phase_step_stats fails it)."""
    ea, eb, fa, fb = a.get("spacing_err_deg"), b.get("spacing_err_deg"), a.get("freq_hz"), b.get("freq_hz")
    if not ea or not eb or len(ea) != len(eb) or not fa or not fb:
        return False
    return (max(abs(x - y) for x, y in zip(ea, eb)) <= ALIKE["spacing_deg"]
            and abs(fa - fb) <= ALIKE["freq_rel"] * max(abs(fa), abs(fb)))


def draw_gates(runs: list[dict], close=alike,
               what: str = f"spacings within {ALIKE['spacing_deg']} deg, frequency within {ALIKE['freq_rel']:g}") -> list[str]:
    """What makes a Monte Carlo no measurement of matching (empty: none): fewer than MIN_SAMPLES samples, or
    any two samples alike (`close`, default `alike`: the same draw). Every pair is compared; the first five
    pairs found are named. Used by every Monte Carlo a row is judged on (octal-sampler's, phase-interp's)."""
    if len(runs) < MIN_SAMPLES:
        return [f"{len(runs)} Monte Carlo sample(s): fewer than {MIN_SAMPLES}, no spread to show that mismatch was drawn"]
    pairs = [(a["seed"], b["seed"]) for i, a in enumerate(runs) for b in runs[i + 1:] if close(a, b)]
    if not pairs:
        return []
    named = ", ".join(f"{x} and {y}" for x, y in pairs[:5]) + (f" and {len(pairs) - 5} more pairs" if len(pairs) > 5 else "")
    return [f"Monte Carlo samples alike ({what} of each other): seeds {named}; "
            f"the samples are one draw, no mismatch was drawn"]


def run_mc(block: Block, samples: int = FULL_SAMPLES, cond: Condition = NOMINAL, p: RingParams | None = None,
           netlist: Path | None = None, code: int | None = None, session_samples: int = SESSION_SAMPLES,
           first_seed: int = 1) -> dict:
    """Samples first_seed .. first_seed + samples - 1 (fixed seeds; the spec's are 1..40), `session_samples`
    per ngspice session, sessions in parallel. Returns per-sample results and the phase-step error: rms
    over all samples and edge-order steps of (spacing - 360/N)."""
    p = p or block.params
    cond = replace(cond, mismatch=True)
    seeds = list(range(first_seed, first_seed + samples))
    tstop = default_tstop_ns(block, netlist)
    runs = _samples(block, p, cond, seeds, code, netlist, session_samples, tstop)
    # a sample whose period or phase order has not settled is run again alone, 2x longer (up to
    # MAX_EXTENSIONS times), like the start-up runs (tran.simulate): a large mismatch draw can take
    # longer than the window to settle its phase order (measured: sample 2, 12 ns, drift 2.7 deg)
    for _ in range(MAX_EXTENSIONS):
        redo = [i for i, r in enumerate(runs) if still_settling(r)]
        if not redo:
            break
        tstop *= 2
        longer = _samples(block, p, cond, [seeds[i] for i in redo], code, netlist, 1, tstop,
                          what="montecarlo (not settled: 2x longer)")
        for i, r in zip(redo, longer):
            runs[i] = r
    modes = [r["mode"] if r["status"] == "oscillating" else 0 for r in runs]
    freqs = [r["freq_hz"] for r in runs]
    return {"cond": cond.label, "samples": samples, "runs": runs, "modes": modes, **phase_step_stats(runs),
            "gates_failed": draw_gates(runs),
            "freq_mean_hz": float(np.mean(freqs)), "freq_std_hz": float(np.std(freqs, ddof=1)) if len(freqs) > 1 else 0.0,
            "duty_min": float(min(min(r["duty"]) for r in runs)), "duty_max": float(max(max(r["duty"]) for r in runs))}
