"""Sizing study behind octal-sampler's finger widths and nominal trim code (issue 15).

The rows that trade against each other: the phase-step error under mismatch (limit 2 deg rms, design target
1.7 after extraction), frequency at tt and the nominal code (limit 1.5 GHz, judged after extraction), supply
current at the fast corners' re-centred trim code (limit 3 mA), duty at the skewed corners (45-55 %) and the
mode from the symmetric start at the slow, cold corner. Each design point is block.yaml with overrides
(every point names its ring widths, its output buffer's finger and its nominal code in full), simulated on
the schematic plus a bench-only estimate of layout wiring: an ideal capacitor from every ring node to vss
(30 fF, what the layout measures per ring node) and 5 fF on every port, added to a copy of the netlist in
build/ (the block netlist is never changed); the Monte Carlo on the points' Monte Carlo view (a finger per
instance, as the layout). All runs of all points go in one parallel batch (cached by deck). The chosen
point's figures after extraction are in reports/octal-sampler-attempts.md (studies/phase_step.py).

    python -m dervish.studies.sizing        # writes reports/octal-sampler-sizing.md
"""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import replace
from pathlib import Path

import yaml

from .. import BUILD, REPO, blocks
from ..kit import require
from ..benches.conditions import NOMINAL, Condition
from ..benches.montecarlo import chunks, mc_job, run_mc
from ..benches.runner import run_jobs
from ..benches.tran import NET_DIR, Case, simulate, starts, write_netlist

FAST_HOT = Condition("ff", 1.98, 125)
FAST_COLD = Condition("ff", 1.98, -40)
SLOW = Condition("ss", 1.62, 125)
SF_COLD = Condition("sf", 1.62, -40)
FS_HOT = Condition("fs", 1.62, 125)
WIRE = (30.0, 3.0, 5.0)          # fF on each ring node r<i>, two-inverter mid node m<i>, port ph<i>
MC_SAMPLES = 16
REPORT = REPO / "reports" / "octal-sampler-sizing.md"

# name: (overrides of block.yaml, wiring estimate in fF on (r, m, ph), what it shows)
POINTS: dict[str, tuple[dict, tuple[float, float, float], str]] = {}


def point(name: str, ring: dict, wire=WIRE, why: str = "", load: dict | None = None):
    POINTS[name] = ({"ring": ring, "load": {"supply": "separate", **(load or {})}}, wire, why)


UNIT_BUFFER = {"inv1": 2, "stages": 1, "wn": None, "wp": None, "l": None}   # the ring's unit finger


def design(name: str, wn: float, wp: float, code: int, buffer: dict | None = None, why: str = ""):
    POINTS[name] = ({"ring": {"wn": wn, "wp": wp, "output_buffer": buffer or UNIT_BUFFER},
                     "load": {"supply": "separate"}, "bench": {"nominal_code": code}}, WIRE, why)


design("wn 0.45 wp 0.9 code 4", 0.45, 0.9, 4, why="the block before issue 15")
design("wn 0.6 code 4", 0.6, 0.9, 4, why="a wider nfet finger alone")
design("wn 0.84 code 4", 0.84, 0.9, 4, why="wider still")
design("wn 0.45, buffer nfet 0.84", 0.45, 0.9, 4, UNIT_BUFFER | {"wn": 0.84}, why="the buffer's nfet alone")
design("wn 0.6 code 3", 0.6, 0.9, 3, why="a wider nfet with the nominal code one lower")
design("wn 0.7 wp 0.8 code 3", 0.7, 0.8, 3, why="wider nfet, narrower pfet, code 3")
design("wn 0.75 wp 0.75 code 3", 0.75, 0.75, 3, why="equal n and p fingers")
design("wn 0.84 code 2", 0.84, 0.9, 2, why="the widest nfet, its frequency brought down by the code")
design("wn 0.7 wp 0.8 code 3, buffer 0.8 / 0.6", 0.7, 0.8, 3, UNIT_BUFFER | {"wn": 0.8, "wp": 0.6},
       why="the block since issue 15: the buffer's own finger centres the duty")


def config_file(name: str) -> Path:
    over, _, _ = POINTS[name]
    d = BUILD / "studies" / "sizing"
    d.mkdir(parents=True, exist_ok=True)
    path = d / (name.replace(" ", "_").replace(",", "").replace("+", "p").replace("/", "-") + ".yaml")
    path.write_text(yaml.safe_dump({"based_on": str(blocks.BLOCKS_DIR / "octal-sampler" / "block.yaml"), **over}))
    return path


def load_point(name: str):
    return blocks.load("octal-sampler", config_file(name))      # output_buffer: null drops block.yaml's buffer


def wired_netlist(block, wire, separate_fingers: bool = False) -> Path:
    """The point's netlist plus the bench-only wiring estimate (ideal capacitors to vss); for the Monte
    Carlo, in its Monte Carlo view (a finger per instance)."""
    p = block.params
    base = write_netlist(p, separate_fingers)
    cr, cm, cph = wire
    lines = [f"cw_r{i} {p.ring_node(i)} vss {cr:g}f" for i in range(p.stages) if cr]
    if p.output_buffer:
        lines += [f"cw_m{i} m{i} vss {cm:g}f" for i in range(p.stages) if cm and p.output_buffer.stages == 2]
        lines += [f"cw_ph{i} ph{i} vss {cph:g}f" for i in range(p.stages) if cph]
    text = base.read_text().replace(f".ends {p.subckt}", "* wiring estimate (bench only)\n" + "\n".join(lines)
                                    + f"\n.ends {p.subckt}")
    path = NET_DIR / f"{base.stem}_w{cr:g}_{cm:g}_{cph:g}.spice"
    path.write_text(text)
    return path


def plan(block) -> list[tuple[Condition, int, str]]:
    p = block.params
    out = [(c, k, "op") for c in (NOMINAL, FAST_HOT, FAST_COLD) for k in p.codes]
    out += [(c, k, "op") for c, k in ((SLOW, max(p.codes)), (SF_COLD, 0), (SF_COLD, max(p.codes)),
                                       (FS_HOT, 0), (FS_HOT, max(p.codes)))]
    return out + [(SF_COLD, block.nominal_code, "symmetric")]


def evaluate(names: list[str], mc_samples: int = MC_SAMPLES) -> list[dict]:
    cases, keys, mcjobs, nets = [], [], [], {}
    for nm in names:
        b = load_point(nm)
        net = nets[nm] = wired_netlist(b, POINTS[nm][1])
        st = {s.seed: s for s in starts(b.params.stages, 1.62, 0)}
        for c, k, s in plan(b):
            cases.append(Case(b, b.params, c, st[s], code=k, netlist=net))
            keys.append((nm, c.label, k, s))
        net_mc = nets[nm + " mc"] = wired_netlist(b, POINTS[nm][1], separate_fingers=True)
        mcjobs += [mc_job(b, b.params, replace(NOMINAL, mismatch=True), g, netlist=net_mc)
                   for g in chunks(list(range(1, mc_samples + 1)))]
    print(f"[sizing] {len(names)} points: {len(cases)} start-up runs and {len(mcjobs)} Monte Carlo sessions", flush=True)
    run_jobs(mcjobs, what="sizing Monte Carlo")
    tab = dict(zip(keys, simulate(cases, what="sizing")))
    rows = []
    for nm in names:
        b = load_point(nm)
        p = b.params
        ok = lambda r: r["status"] == "oscillating" and r["mode"] == b.intended_mode
        get = lambda c, k, s="op": tab[(nm, c.label, k, s)]
        f_t = get(NOMINAL, b.nominal_code)["freq_hz"]
        cur = {}
        for c in (FAST_HOT, FAST_COLD):
            row = {k: get(c, k) for k in p.codes if ok(get(c, k))}
            k = min(row, key=lambda k: abs(row[k]["freq_hz"] - f_t))
            cur[c.label] = (k, row[k]["freq_hz"], row[k]["idd_a"], row[k].get("idd_load_a", float("nan")))
        skew = [get(c, k) for c, k in ((SF_COLD, 0), (SF_COLD, max(p.codes)), (FS_HOT, 0), (FS_HOT, max(p.codes)))]
        duties = [d for r in skew if ok(r) for d in r["duty"]]
        mc = run_mc(b, samples=mc_samples, netlist=nets[nm + " mc"])
        bad = [f"{lab} code {k} {s}: {r['status']} {r['mode']}" for (n2, lab, k, s), r in tab.items()
               if n2 == nm and not ok(r)]
        rows.append({"name": nm, "why": POINTS[nm][2], "f_tt": f_t,
                     "f_codes": (get(NOMINAL, 0)["freq_hz"], get(NOMINAL, max(p.codes))["freq_hz"]),
                     "f_ss": get(SLOW, max(p.codes))["freq_hz"], "idd_tt": get(NOMINAL, b.nominal_code)["idd_a"],
                     "current": cur, "duty": (min(duties), max(duties)) if duties else (0.0, 0.0),
                     "mc": mc["phase_step_rms_deg"], "mc_duty": (mc["duty_min"], mc["duty_max"]),
                     "sym": get(SF_COLD, b.nominal_code, "symmetric"), "bad": bad})
    return rows


def report_data(rows: list[dict], seconds: float) -> dict:
    """What the report shows: evaluate()'s rows (the symmetric start by status and mode), the wiring
    estimate, the sample count and the run time."""
    keep = ("name", "why", "f_tt", "f_codes", "f_ss", "idd_tt", "current", "duty", "mc", "mc_duty", "bad")
    return {"rows": [{k: r[k] for k in keep} | {"sym": {"status": r["sym"]["status"], "mode": r["sym"]["mode"]}}
                     for r in rows],
            "seconds": seconds, "wire": list(WIRE), "mc_samples": MC_SAMPLES,
            "fast_hot": FAST_HOT.label, "fast_cold": FAST_COLD.label}


def render(data: dict) -> str:
    """reports/octal-sampler-sizing.md from report_data's dict (pure)."""
    rows, seconds, WIRE, MC_SAMPLES = data["rows"], data["seconds"], data["wire"], data["mc_samples"]
    fh, fc = data["fast_hot"], data["fast_cold"]
    L = ["# octal-sampler: sizing study (finger widths, nominal code; issue 15)", "",
         "Generated by `python -m dervish.studies.sizing` (`make studies`). Schematic netlists with a bench-only "
         f"wiring estimate: {WIRE[0]:g} fF from every ring node to vss (what the layout measures per ring node, "
         f"reports/octal-sampler-layout.md), {WIRE[2]:g} fF on every port ({WIRE[1]:g} fF on a two-inverter chain's mid node). The "
         "sampler clock buffers (the stated load) are on their own rail: *I* is the block's vdd pin; *sampler* "
         "is the eight sampler buffers' current at the worse fast corner, for information. Picked code: the trim "
         "code closest to the point's own tt frequency (the trim bench's rule). Duty: every port at sf/-40 C/1.62 V "
         f"and fs/125 C/1.62 V, codes 0 and 7. MC: {MC_SAMPLES} mismatch samples (seeds 1..{MC_SAMPLES}, the Monte "
         "Carlo view) at tt and the point's nominal code, rms of (edge spacing - 45 deg). Symmetric: the all-zero "
         "start at sf/-40 C/1.62 V.", "",
         "| point | tt, nominal code | tt codes 0..7 | ss/125C/1.62V code 7 | I tt | I ff/125C/1.98V (code, f) | "
         "I ff/-40C/1.98V (code, f) | sampler | duty at skewed corners | MC phase step | MC duty | symmetric | "
         "not mode 3 |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        h, c = r["current"][fh], r["current"][fc]
        L.append(f"| {r['name']} | {r['f_tt'] / 1e9:.3f} GHz | {r['f_codes'][0] / 1e9:.2f}..{r['f_codes'][1] / 1e9:.2f} GHz | "
                 f"{r['f_ss'] / 1e9:.3f} GHz | {r['idd_tt'] * 1e3:.2f} mA | {h[2] * 1e3:.3f} mA ({h[0]}, {h[1] / 1e9:.2f} GHz) | "
                 f"{c[2] * 1e3:.3f} mA ({c[0]}, {c[1] / 1e9:.2f} GHz) | {max(h[3], c[3]) * 1e3:.2f} mA | "
                 f"{100 * r['duty'][0]:.1f}..{100 * r['duty'][1]:.1f} % | {r['mc']:.2f} deg | "
                 f"{100 * r['mc_duty'][0]:.1f}..{100 * r['mc_duty'][1]:.1f} % | {r['sym']['status']} {r['sym']['mode']} | "
                 f"{'; '.join(r['bad']) or '-'} |")
    L += ["", "Points: " + "; ".join(f"*{r['name']}*: {r['why']}" for r in rows) + ".", "",
          f"Run time {seconds:.0f} s.", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    require()          # no process kit: one line on stderr, exit 2
    ap = argparse.ArgumentParser(prog="python -m dervish.studies.sizing")
    ap.add_argument("--points", help="comma-separated point names (default: all)")
    ap.add_argument("--report", type=Path, default=REPORT)
    a = ap.parse_args(argv)
    t0 = time.time()
    names = a.points.split(",") if a.points else list(POINTS)
    rows = evaluate(names)
    from ..views.trace import publish
    text = publish(a.report, render, report_data(rows, time.time() - t0))
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
