"""Where octal-sampler's phase-step error comes from (issue 5): the kit's mismatch model per device
geometry, and a decomposition of the Monte Carlo error on the extracted netlist.

1. Kit model: the spread of the drain current (tt_mm, 80 seeds, Vgs = Vds = 0.9 V, L = 0.15 um) of one
   nfet finger against its width, of pfets, and of one `nf=4` instance against four `nf=1` instances of
   the same total width. The extracted netlist has one device per drawn finger, so it carries each
   finger's own mismatch; the schematic's `nf=N` instances do not (see the figures).
2. Monte Carlo decomposition (40 samples, tt_mm/27 C/1.8 V, nominal code) on a netlist: the edge-order
   spacing error of the ports' rising edges (the spec row), of the ring nodes' rising edges and of the
   ring nodes' falling edges. A port ph<i> rises when its inverter's input r<i+N/2> falls, so the
   ports inherit the ring's falling-edge errors; the systematic part is the mean over the samples.

    python -m dervish.studies.mismatch [--netlist F]      # writes reports/octal-sampler-mismatch.md
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from .. import REPO, blocks
from ..kit import require
from ..benches.conditions import NOMINAL
from ..benches.measure import analyse_run, read_wrdata
from ..benches.montecarlo import chunks, mc_job
from ..benches.runner import MODEL_LIB, Job, run_jobs

REPORT = REPO / "reports" / "octal-sampler-mismatch.md"
SEEDS = 80
NFET_W = (0.42, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.84, 1.0, 1.8)
PFET_W = (0.6, 0.8, 0.9, 1.0, 1.2, 1.8)


def kit_deck() -> str:
    """One deck: every device on its own branch, SEEDS fresh mismatch draws (setseed + mc_source + op)."""
    L = ["* sky130 mismatch per device geometry (tt_mm): drain current of each device, one op per seed",
         f".lib {MODEL_LIB} tt_mm", "vg g 0 0.9", "vd d 0 0.9", "vgp gp 0 0.9", "vs s 0 1.8"]
    names = []
    for i, w in enumerate(NFET_W):
        L += [f"xn{i} dn{i} g 0 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf=1", f"vn{i} d dn{i} 0"]
        names.append(f"vn{i}")
    for i, w in enumerate(PFET_W):
        L += [f"xp{i} dp{i} gp s s sky130_fd_pr__pfet_01v8 w={w} l=0.15 nf=1", f"vp{i} dp{i} 0 0.9"]
        names.append(f"vp{i}")
    L += ["xf dnf g 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=4", "vnf d dnf 0"]
    L += [f"xs{j} dns g 0 0 sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1" for j in range(4)] + ["vns d dns 0"]
    names += ["vnf", "vns"]
    L.append(".control")
    for s in range(1, SEEDS + 1):
        L += [f"setseed {s}", "mc_source", "op", "echo \"S " + " ".join(f"$&i({n})" for n in names) + "\" >> kit.txt"]
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def kit_spread() -> dict:
    (d,) = run_jobs([Job(label="kit mismatch per geometry", deck=kit_deck(), outputs=["kit.txt"])], what="mismatch kit")
    a = np.loadtxt(d / "kit.txt", usecols=range(1, len(NFET_W) + len(PFET_W) + 3))
    r = a.std(0, ddof=1) / np.abs(a.mean(0))
    k = len(NFET_W)
    return {"nfet": dict(zip(NFET_W, r[:k])), "pfet": dict(zip(PFET_W, r[k:k + len(PFET_W)])),
            "nf4": float(r[-2]), "four_nf1": float(r[-1])}


def mc_edges(block, netlist: Path | None, samples: int = 40) -> dict:
    """Spacing errors (samples x steps) of the ports' rising edges and the ring nodes' rising and falling
    edges, from Monte Carlo sessions that also write the ring nodes."""
    p = block.params
    ring = " ".join(f"v(xdut.{p.ring_node(i)})" for i in range(p.stages))
    jobs = []
    groups = chunks(list(range(1, samples + 1)))
    for g in groups:
        j = mc_job(block, p, replace(NOMINAL, mismatch=True), g, netlist=netlist)
        deck = j.deck.replace(".save ", f".save {ring} ")
        for s in g:
            deck = deck.replace(f"wrdata mc_{s}.txt", f"wrdata ring_{s}.txt {ring}\nwrdata mc_{s}.txt")
        jobs.append(Job(label=j.label + " (ring nodes too)", deck=deck, includes=j.includes,
                        outputs=j.outputs + [f"ring_{s}.txt" for s in g], timeout=j.timeout))
    dirs = run_jobs(jobs, what="mismatch Monte Carlo")
    n, vdd = p.stages, NOMINAL.vdd
    out = {"ports rising": [], "ring rising": [], "ring falling": []}
    for g, d in zip(groups, dirs):
        for s in g:
            _, ph = read_wrdata(d / f"mc_{s}.txt")
            _, rn = read_wrdata(d / f"ring_{s}.txt")
            out["ports rising"].append(analyse_run(ph[:, 0], ph[:, 1:1 + n], None, vdd).spacing_err_deg)
            out["ring rising"].append(analyse_run(rn[:, 0], rn[:, 1:1 + n], None, vdd).spacing_err_deg)
            out["ring falling"].append(analyse_run(rn[:, 0], vdd - rn[:, 1:1 + n], None, vdd).spacing_err_deg)
    return {k: np.array(v) for k, v in out.items()}


def report_data(kit: dict, decomp: dict[str, dict], seconds: float, ring: dict) -> dict:
    """What the report shows: the ring's finger widths (block.yaml), the kit's spread per geometry (pairs
    of width and sd/Id), and per netlist and edge set the rms of every spacing error, the systematic part
    (the mean over the samples per step) and its rms."""
    return {"seeds": SEEDS, "seconds": seconds, "ring": ring,
            "kit": {"nfet": [[w, v] for w, v in kit["nfet"].items()], "pfet": [[w, v] for w, v in kit["pfet"].items()],
                    "nf4": kit["nf4"], "four_nf1": kit["four_nf1"]},
            "decomp": {title: {k: {"rms": float(np.sqrt(np.mean(v ** 2))), "mean": v.mean(0).tolist(),
                                   "mean_rms": float(np.sqrt(np.mean(v.mean(0) ** 2)))} for k, v in e.items()}
                       for title, e in decomp.items()}}


def render(data: dict) -> str:
    """reports/octal-sampler-mismatch.md from report_data's dict (pure)."""
    kit, SEEDS, ring = data["kit"], data["seeds"], data["ring"]
    wn_m, nf = min(kit["nfet"], key=lambda x: abs(x[0] - ring["wn"]))
    wp_m, pf = min(kit["pfet"], key=lambda x: abs(x[0] - ring["wp"]))
    L = ["# octal-sampler: where the phase-step error comes from", "",
         "Generated by `python -m dervish.studies.mismatch`. Figures measured; see the module docstring for the benches.", "",
         f"## The kit's mismatch per device geometry (tt_mm, {SEEDS} seeds, Vgs = Vds = 0.9 V, L = 0.15 um)", "",
         "| device | sd(Id) / Id |", "|---|---|"]
    L += [f"| nfet, one finger, W = {w:g} um | {100 * v:.1f} % |" for w, v in kit["nfet"]]
    L += [f"| pfet, one finger, W = {w:g} um | {100 * v:.1f} % |" for w, v in kit["pfet"]]
    L += [f"| nfet, one instance w = 1.8 um nf = 4 | {100 * kit['nf4']:.1f} % |",
          f"| nfet, four instances w = 0.45 um nf = 1 in parallel | {100 * kit['four_nf1']:.1f} % |", "",
          f"The ring's fingers (block.yaml): nfet {ring['wn']:g} um, pfet {ring['wp']:g} um. "
          + (f"At those widths the nfet's spread is {nf / pf:.1f} times the pfet's (nearest measured widths "
             f"{wn_m:g} and {wp_m:g} um). " if ring else "") + "An `nf=4` instance spreads about half as much as the four separate fingers it stands for; the layout draws (and "
          "the extraction returns) separate fingers, so the extracted netlist's Monte Carlo is the one that counts.", ""]
    for title, e in data["decomp"].items():
        L += [f"## Monte Carlo decomposition: {title}", "",
              "| edges | rms (deg) | systematic: mean over samples per step (deg) | its rms |", "|---|---|---|---|"]
        for k, v in e.items():
            L.append(f"| {k} | {v['rms']:.3f} | {' '.join(f'{x:+.2f}' for x in v['mean'])} | {v['mean_rms']:.3f} |")
        L.append("")
    L += [f"Run time {data['seconds']:.0f} s.", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    require()          # no process kit: one line on stderr, exit 2
    ap = argparse.ArgumentParser(prog="python -m dervish.studies.mismatch")
    ap.add_argument("--netlist", type=Path, help="extracted netlist (default: the frozen RC extraction)")
    ap.add_argument("--report", type=Path, default=REPORT)
    a = ap.parse_args(argv)
    t0 = time.time()
    block = blocks.load("octal-sampler")
    if a.netlist is None:
        from ..signoff.extract import frozen_netlist
        a.netlist, _ = frozen_netlist("octal-sampler", rc=True)
    kit = kit_spread()
    decomp = {"schematic": mc_edges(block, None), f"extracted netlist `{a.netlist.name}`": mc_edges(block, a.netlist)}
    from ..views.trace import publish
    text = publish(a.report, render, report_data(kit, decomp, time.time() - t0,
                                                   {"wn": block.params.wn, "wp": block.params.wp}))
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
