"""Sizing study for octal-sampler (issue 5): ring length and output-buffer size against the rows that
trade against each other (frequency at tt, supply current at the fast corners' re-centred code, duty at
the skewed corners, phase-step error from mismatch, mode from the symmetric start at the slow corner).

Each design point is block.yaml plus overrides, simulated with a bench-only estimate of layout wiring:
an ideal capacitor from every ring node r<i>, buffer mid node m<i> and port ph<i> to vss, added to a
copy of the netlist in build/ (the block netlist is never changed). The rows judged here are a
screening subset of the full form; the chosen point is then checked with `dervish check`.

    python -m dervish.studies.sizing [--points NAME,...] [--report reports/octal-sampler-sizing.md]
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np
import yaml

from .. import BUILD, REPO, blocks
from ..benches.conditions import NOMINAL, Condition
from ..benches.montecarlo import run_mc
from ..benches.tran import NET_DIR, Case, simulate, starts, write_netlist

FAST_HOT = Condition("ff", 1.98, 125)
FAST_COLD = Condition("ff", 1.98, -40)
SLOW = Condition("ss", 1.62, 125)
SF_COLD = Condition("sf", 1.62, -40)
FS_HOT = Condition("fs", 1.62, 125)

# name: (overrides of block.yaml, wiring estimate in fF on (r, m, ph)); r is the ring node
POINTS: dict[str, tuple[dict, tuple[float, float, float]]] = {}


def point(name: str, ring: dict, wire=(0.0, 0.0, 0.0), load: dict | None = None):
    POINTS[name] = ({"ring": ring, "load": {"supply": "separate", **(load or {})}}, wire)


# the signed-off sizing (no buffer) and the previous session's candidate, for reference
point("signed-off", {}, (0, 0, 0))
point("cand-l022-3+6", {"l": 0.22, "output_buffer": {"inv1": 3, "inv2": 6}})
for L in (0.15, 0.18):
    for i1, i2 in ((2, 2), (3, 2), (3, 3), (3, 4), (2, 3)):
        for w in (0, 15, 30):
            point(f"l{L:g}-b{i1}+{i2}-w{w}", {"l": L, "output_buffer": {"inv1": i1, "inv2": i2}}, (w, 3, 5))


def config_file(name: str) -> Path:
    over, _ = POINTS[name]
    d = BUILD / "studies" / "sizing"
    d.mkdir(parents=True, exist_ok=True)
    path = d / f"{name}.yaml"
    path.write_text(yaml.safe_dump({"based_on": str((blocks.BLOCKS_DIR / 'octal-sampler' / 'block.yaml')), **over}))
    return path


def wired_netlist(block, wire) -> Path:
    p = block.params
    base = write_netlist(p)
    cr, cm, cph = wire
    if not any(wire):
        return base
    lines = [f"cw_r{i} {p.ring_node(i)} vss {cr:g}f" for i in range(p.stages) if cr]
    if p.output_buffer:
        lines += [f"cw_m{i} m{i} vss {cm:g}f" for i in range(p.stages) if cm]
        lines += [f"cw_ph{i} ph{i} vss {cph:g}f" for i in range(p.stages) if cph]
    text = base.read_text().replace(f".ends {p.subckt}", "* wiring estimate (bench only)\n" + "\n".join(lines)
                                    + f"\n.ends {p.subckt}")
    path = NET_DIR / f"{base.stem}_w{cr:g}_{cm:g}_{cph:g}.spice"
    path.write_text(text)
    return path


def cases_for(block, net):
    p = block.params
    op = starts(p.stages, NOMINAL.vdd, 0, symmetric=False)[0]
    sym = starts(p.stages, 1.62, 0, op=False)[0]
    out = []
    for cond in (NOMINAL, FAST_HOT, FAST_COLD, SF_COLD):
        out += [(cond, k, op) for k in p.codes]
    out += [(SLOW, max(p.codes), op), (FS_HOT, 0, op), (FS_HOT, max(p.codes), op), (SF_COLD, block.nominal_code, sym)]
    return [Case(block, p, c, s, code=k, netlist=net) for c, k, s in out]


def evaluate(name: str, mc_samples: int = 8) -> dict:
    over, wire = POINTS[name]
    b = blocks.load("octal-sampler", config_file(name))
    p = b.params
    net = wired_netlist(b, wire)
    cs = cases_for(b, net)
    res = simulate(cs, what=f"sizing {name}")
    tab = {(c.cond.label, c.code, c.start.seed): r for c, r in zip(cs, res)}
    f_t = tab[(NOMINAL.label, b.nominal_code, "op")]["freq_hz"]
    ok = lambda r: r["status"] == "oscillating" and r["mode"] == b.intended_mode
    bad = [f"{k[0]} c{k[1]} {k[2]}: {r['status']} {r['mode']}" for k, r in tab.items() if not ok(r)]
    cur = {}
    for cond in (FAST_HOT, FAST_COLD, SF_COLD):
        row = {k: tab[(cond.label, k, "op")] for k in p.codes if ok(tab[(cond.label, k, "op")])}
        k = min(row, key=lambda k: abs(row[k]["freq_hz"] - f_t)) if row else None
        cur[cond.label] = (k, row[k]["idd_a"] if k is not None else float("nan"),
                           row[k].get("idd_load_a", 0.0) if k is not None else float("nan"))
    duties = [d for r in res if ok(r) for d in r["duty"]]
    mc = run_mc(b, samples=mc_samples, netlist=net) if mc_samples else None
    return {"name": name, "wire_ff": wire, "f_tt": f_t,
            "f_tt_range": [tab[(NOMINAL.label, k, "op")]["freq_hz"] for k in p.codes],
            "f_ss_code7": tab[(SLOW.label, max(p.codes), "op")]["freq_hz"],
            "idd_tt": tab[(NOMINAL.label, b.nominal_code, "op")]["idd_a"],
            "current": cur, "duty": (min(duties), max(duties)) if duties else (0, 0), "bad": bad,
            "mc_rms": mc["phase_step_rms_deg"] if mc else None, "mc_modes": mc["modes"] if mc else None}


def render(rows: list[dict]) -> str:
    L = ["| point | wiring r/m/ph (fF) | tt code 4 | tt codes 0..7 | ss/125/1.62 code 7 | I tt | I ff/125/1.98 (code) | "
         "I ff/-40/1.98 (code) | sampler buffers there | duty min..max | MC phase step (8) | not mode 3 |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        ch, cc = r["current"][FAST_HOT.label], r["current"][FAST_COLD.label]
        L.append(f"| {r['name']} | {'/'.join(f'{x:g}' for x in r['wire_ff'])} | {r['f_tt'] / 1e9:.3f} GHz | "
                 f"{min(r['f_tt_range']) / 1e9:.2f}..{max(r['f_tt_range']) / 1e9:.2f} | {r['f_ss_code7'] / 1e9:.3f} GHz | "
                 f"{r['idd_tt'] * 1e3:.2f} mA | {ch[1] * 1e3:.3f} mA ({ch[0]}) | {cc[1] * 1e3:.3f} mA ({cc[0]}) | "
                 f"{max(ch[2], cc[2]) * 1e3:.2f} mA | {100 * r['duty'][0]:.1f}..{100 * r['duty'][1]:.1f} % | "
                 f"{r['mc_rms']:.2f} deg | {'; '.join(r['bad']) or '-'} |")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--points", default=",".join(POINTS))
    ap.add_argument("--mc", type=int, default=8)
    ap.add_argument("--report", type=Path)
    a = ap.parse_args(argv)
    t0 = time.time()
    rows = []
    names = a.points.split(",")
    for i, nm in enumerate(names, 1):
        print(f"[sizing] point {i}/{len(names)}: {nm}", flush=True)
        rows.append(evaluate(nm, a.mc))
        out = BUILD / "studies" / "sizing" / f"{nm}.json"
        out.write_text(json.dumps(rows[-1], default=str))
    text = render(rows)
    print(text)
    print(f"run time {time.time() - t0:.0f} s")
    if a.report:
        a.report.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())


def screen(names: list[str], conds: list[tuple[Condition, int]], what: str = "screen") -> dict:
    """OP-start runs of many points at a few (condition, code) pairs, in one parallel batch:
    {point: {(cond label, code): result}}."""
    cases, keys = [], []
    for nm in names:
        b = blocks.load("octal-sampler", config_file(nm))
        net = wired_netlist(b, POINTS[nm][1])
        op = starts(b.params.stages, NOMINAL.vdd, 0, symmetric=False)[0]
        for c, k in conds:
            cases.append(Case(b, b.params, c, op, code=k, netlist=net))
            keys.append((nm, c.label, k))
    out = {}
    for (nm, lab, k), r in zip(keys, simulate(cases, what=what)):
        out.setdefault(nm, {})[(lab, k)] = r
    return out
