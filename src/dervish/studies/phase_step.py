"""octal-sampler's phase-step error after RC extraction (issue 15): each design attempt laid out,
extracted and simulated, into reports/octal-sampler-attempts.md.

An attempt is block.yaml with overrides (ring sizes, the nominal trim code), written as a candidate
configuration. For each: the layout generator draws it (build/studies/phase-step/<attempt>/), Magic
extracts the RC netlist, and on that netlist
- the Monte Carlo phase-step error on the spec's 40 fixed seeds (1..40) and on a second, disjoint set
  (41..80), at tt_mm/27 C/1.8 V and the attempt's nominal code;
- the same without mismatch: the systematic part (rms of the spacing errors of one tt run);
- the frequency at tt and the nominal code, every code's frequency and supply current at the two fast
  corners (the current row's worst conditions) with the code the trim bench would pick, and the duty
  at the skewed corners' extreme codes;
and on the schematic, the Monte Carlo on 40 seeds in its Monte Carlo view (a finger per instance). Every
figure comes from these runs (cached by deck in build/sim).

    python -m dervish.studies.phase_step [--attempts A1,A2]   # writes reports/octal-sampler-attempts.md
"""
from __future__ import annotations

import argparse
import hashlib
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import yaml

from .. import BUILD, REPO, blocks
from ..kit import require
from ..benches.conditions import NOMINAL, Condition
from ..benches.montecarlo import run_mc
from ..benches.tran import Case, simulate, starts

BLOCK = "octal-sampler"
REPORT = REPO / "reports" / f"{BLOCK}-attempts.md"
OUT = BUILD / "studies" / "phase-step"
FAST_HOT, FAST_COLD = Condition("ff", 1.98, 125), Condition("ff", 1.98, -40)
SF_COLD, FS_HOT = Condition("sf", 1.62, -40), Condition("fs", 1.62, 125)
SEED_SETS = ((1, 40), (41, 40))          # (first seed, samples): the spec's set and a disjoint second set
TARGET_DEG = 1.7                         # the design target on both seed sets (the limit stays 2.0)


@dataclass(frozen=True)
class Attempt:
    name: str
    ring: dict
    why: str
    bench: dict = field(default_factory=dict)


# every attempt names its buffer in full (the block's buffer has its own finger since A6): the ring's unit finger
UNIT_BUFFER = {"inv1": 2, "stages": 1, "wn": None, "wp": None, "l": None}

ATTEMPTS = (
    Attempt("A0 as before issue 15", {"wn": 0.45, "wp": 0.9, "output_buffer": UNIT_BUFFER}, bench={"nominal_code": 4},
            why="the block as it stood before this issue: 0.45 um nfet fingers, whose drain-current spread in the "
                "kit's mismatch model (45 % at Vgs = 0.9 V) is five times the 0.9 um pfet's"),
    Attempt("A1 wider nfet fingers, code 3", {"wn": 0.7, "wp": 0.8, "output_buffer": UNIT_BUFFER}, bench={"nominal_code": 3},
            why="the kit's nfet spread falls from 45 % at 0.45 um to 22 % at 0.75 um per finger, far faster than "
                "the area law, and the nfets set the ring's falling edges, which the ports' rising edges follow; "
                "0.7 um takes most of that. The stronger pull-down and the extra gate capacitance raise the "
                "frequency and the current at the fast corners' re-centred code: wp 0.9 -> 0.8 and the nominal "
                "code 4 -> 3 bring the tt target, and with it the re-centred current, back down"),
    Attempt("A2 equal n and p fingers, code 3", {"wn": 0.75, "wp": 0.75, "output_buffer": UNIT_BUFFER}, bench={"nominal_code": 3},
            why="a step further: 0.75 um nfet fingers (22 % spread) with the pfet cut to the same width to hold "
                "the current; the pfet spread grows much less (9 % at 0.9 um)"),
    Attempt("A3 A1 with a stronger buffer nfet", {"wn": 0.7, "wp": 0.8, "output_buffer": UNIT_BUFFER | {"wn": 0.9}},
            bench={"nominal_code": 3},
            why="A1 moved every port's duty up by about 1.5 points (51.8..53.7 % at the skewed corners): the ring "
                "node now crosses the buffer's switching point later on its way down. A stronger buffer nfet lowers "
                "that switching point (a 1.9x nfet moved the duty down 3 points in the sizing study) and centres "
                "the duty, without touching the ring"),
    Attempt("A4 A1 with a still stronger buffer nfet", {"wn": 0.7, "wp": 0.8, "output_buffer": UNIT_BUFFER | {"wn": 1.05}},
            bench={"nominal_code": 3}, why="as A3, one step further, to bracket the centred duty"),
    Attempt("A5 A1 with a weaker buffer pfet", {"wn": 0.7, "wp": 0.8, "output_buffer": UNIT_BUFFER | {"wp": 0.65}},
            bench={"nominal_code": 3},
            why="A3 and A4 centre the duty but load the ring node with more gate and lose 1 % of frequency; a "
                "narrower buffer pfet lowers the buffer's switching point as well and takes load off the ring node"),
    Attempt("A6 A1 with a narrower, n-heavier buffer", {"wn": 0.7, "wp": 0.8, "output_buffer": UNIT_BUFFER | {"wn": 0.8, "wp": 0.6}},
            bench={"nominal_code": 3}, why="between A3 and A5: the duty of A4 at about A1's load"),
)


def config(att: Attempt) -> Path:
    """The attempt as a candidate configuration of the block (`based_on` block.yaml)."""
    OUT.mkdir(parents=True, exist_ok=True)
    over = {"ring": att.ring} | ({"bench": att.bench} if att.bench else {})
    path = OUT / (att.name.split()[0] + ".yaml")
    path.write_text(yaml.safe_dump({"based_on": str(blocks.BLOCKS_DIR / BLOCK / "block.yaml"), **over}))
    return path


def rc_netlist(att: Attempt, block) -> tuple[Path, dict]:
    """Layout, extraction and a content-keyed copy of the RC netlist (as signoff.extract.frozen_netlist
    does for the block itself), and the layout's bounding box."""
    from ..layout import build
    from ..signoff.extract import extract_pex
    from ..signoff.flow import Design
    p = block.params
    from ..signoff.extract import area, frozen_netlist
    if p == blocks.load(BLOCK).params:
        # the attempt is the block itself: its layout's RC netlist, so that these runs are the
        # post-layout forms' own (never simulate the same thing twice)
        return frozen_netlist(BLOCK, rc=True)[0], area(BLOCK)
    d_out = OUT / att.name.split()[0]
    build(BLOCK, params=p, out_dir=d_out, quiet=True)
    d = Design(cell=p.subckt, dir=d_out, block=BLOCK, p=p)
    _, rc = extract_pex(d, quiet=True)
    canon = "\n".join(sorted(" ".join(ln.split()[1:]) for ln in rc.read_text().splitlines()))
    dest = d_out / f"{p.subckt}.pex.rc.{hashlib.sha256(canon.encode()).hexdigest()[:12]}.spice"
    if not dest.exists():
        dest.write_bytes(rc.read_bytes())
    return dest, area(d)


def evaluate(att: Attempt) -> dict:
    t0 = time.time()
    b = blocks.load(BLOCK, config(att))
    p = b.params
    net, area = rc_netlist(att, b)
    op = starts(p.stages, NOMINAL.vdd, 0, symmetric=False)[0]
    plan = [(NOMINAL, k) for k in p.codes] + [(c, k) for c in (FAST_HOT, FAST_COLD) for k in p.codes]
    plan += [(c, k) for c in (SF_COLD, FS_HOT) for k in (0, max(p.codes))]
    cases = [Case(b, p, c, op, code=k, netlist=net, tag=att.name.split()[0]) for c, k in plan]
    res = dict(zip(plan, simulate(cases, what=f"attempt {att.name.split()[0]} RC")))
    ok = lambda r: r["status"] == "oscillating" and r["mode"] == b.intended_mode
    r_tt = res[(NOMINAL, b.nominal_code)]
    f_t = r_tt["freq_hz"]
    current = {}
    for c in (FAST_HOT, FAST_COLD):
        row = {k: res[(c, k)] for k in p.codes if ok(res[(c, k)])}
        k = min(row, key=lambda k: abs(row[k]["freq_hz"] - f_t))
        current[c.label] = {"code": k, "freq_hz": row[k]["freq_hz"], "idd_a": row[k]["idd_a"]}
    skew = [res[(c, k)] for c in (SF_COLD, FS_HOT) for k in (0, max(p.codes))]
    duties = [d for r in skew if ok(r) for d in r["duty"]]
    mc = {f"{s0}..{s0 + n - 1}": run_mc(b, samples=n, netlist=net, first_seed=s0) for s0, n in SEED_SETS}
    mc_sch = run_mc(b, samples=SEED_SETS[0][1])
    return {"name": att.name, "why": att.why, "ring": att.ring, "bench": att.bench, "netlist": net.name,
            "area": area, "f_tt_hz": f_t, "f_codes_hz": [res[(NOMINAL, k)]["freq_hz"] for k in p.codes],
            "idd_tt_a": r_tt["idd_a"], "current": current,
            "duty": [min(duties), max(duties)] if duties else None,
            "systematic_deg": float(np.sqrt(np.mean(np.square(r_tt["spacing_err_deg"])))),
            "systematic_steps_deg": r_tt["spacing_err_deg"],
            "mc_rc_deg": {k: v["phase_step_rms_deg"] for k, v in mc.items()},
            "mc_rc_max_deg": {k: v["phase_step_max_deg"] for k, v in mc.items()},
            "mc_schematic_deg": mc_sch["phase_step_rms_deg"],
            "not_mode": [f"{c.label} code {k}: {r['status']} {r['mode']}" for (c, k), r in res.items() if not ok(r)],
            "seconds": time.time() - t0}


def render(data: dict) -> str:
    """reports/octal-sampler-attempts.md from its data (pure): {"block", "target_deg", "rows": evaluate()'s
    results, "seconds"}."""
    rows, BLOCK, TARGET_DEG = data["rows"], data["block"], data["target_deg"]
    L = [f"# {BLOCK}: the phase-step error after extraction, attempt by attempt (issue 15)", "",
         "Generated by `python -m dervish.studies.phase_step`; every figure from the runs named in the module "
         "docstring (RC: the attempt's own layout, extracted; tt_mm/27 C/1.8 V at the attempt's nominal code). "
         f"Limit 2.0 deg rms (spec.yaml); design target {TARGET_DEG} deg on both seed sets.", "",
         "| attempt | change | MC RC seeds 1..40 | MC RC seeds 41..80 | systematic (RC, no mismatch) | MC schematic (MC view) "
         "| f tt (code) | I ff/125C/1.98V (code) | I ff/-40C/1.98V (code) | duty at skewed corners | area | run time |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        ch = ", ".join(f"{k} {v}" for k, v in {**r["ring"], **r["bench"]}.items())
        m = r["mc_rc_deg"]
        cur = r["current"]
        code = r["bench"].get("nominal_code", "block")
        L.append(f"| {r['name']} | {ch} | {m['1..40']:.3f} deg | {m['41..80']:.3f} deg | {r['systematic_deg']:.3f} deg | "
                 f"{r['mc_schematic_deg']:.3f} deg | {r['f_tt_hz'] / 1e9:.3f} GHz ({code}) | "
                 + " | ".join(f"{v['idd_a'] * 1e3:.3f} mA ({v['code']}, {v['freq_hz'] / 1e9:.2f} GHz)" for v in cur.values())
                 + f" | {100 * r['duty'][0]:.1f}..{100 * r['duty'][1]:.1f} % | {r['area']['um2']:.0f} um^2 | "
                 f"{r['seconds']:.0f} s |")
    L.append("")
    for r in rows:
        L += [f"## {r['name']}", "", f"Why: {r['why']}", "",
              f"- systematic spacing errors (RC, tt, no mismatch), edge order: "
              + " ".join(f"{x:+.2f}" for x in r["systematic_steps_deg"]) + " deg",
              f"- largest single step error in the Monte Carlo: "
              + ", ".join(f"seeds {k}: {v:.2f} deg" for k, v in r["mc_rc_max_deg"].items()),
              f"- frequency at tt over codes 0..{len(r['f_codes_hz']) - 1}: "
              + " ".join(f"{f / 1e9:.3f}" for f in r["f_codes_hz"]) + " GHz",
              f"- runs not in mode 3: {'; '.join(r['not_mode']) or 'none'}", ""]
    L += [f"Total run time {data['seconds']:.0f} s.", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    require()          # no process kit: one line on stderr, exit 2
    ap = argparse.ArgumentParser(prog="python -m dervish.studies.phase_step")
    ap.add_argument("--attempts", help="comma-separated attempt ids (A0, A1, ...); default all")
    ap.add_argument("--report", type=Path, default=REPORT)
    a = ap.parse_args(argv)
    t0 = time.time()
    want = a.attempts.split(",") if a.attempts else None
    rows = [evaluate(att) for att in ATTEMPTS if want is None or att.name.split()[0] in want]
    from ..views.trace import publish
    text = publish(a.report, render, {"block": BLOCK, "target_deg": TARGET_DEG, "rows": rows, "seconds": time.time() - t0})
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
