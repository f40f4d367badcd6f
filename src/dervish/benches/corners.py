"""Corners and trim: start-up modes at every condition, and the per-corner trim code that
re-centres the frequency on its tt value."""
from __future__ import annotations

from pathlib import Path

from ..blocks import Block
from ..generators.params import RingParams
from .conditions import NOMINAL
from .tran import Case, simulate, starts


def startup_at(block: Block, conds, seeds: int = 8, p: RingParams | None = None, netlist: Path | None = None,
               what="corners") -> dict:
    """Every start state at the nominal code, at every condition: {cond label: [results]}."""
    p = p or block.params
    cases = [Case(block, p, c, s, netlist=netlist) for c in conds for s in starts(p.stages, c.vdd, seeds)]
    res = simulate(cases, what=what)
    out = {}
    for c, r in zip(cases, res):
        out.setdefault(c.cond.label, []).append(r)
    return out


def trim_sweep(block: Block, conds, p: RingParams | None = None, netlist: Path | None = None,
               what="trim") -> dict:
    """Every trim code from the operating-point start at every condition; the picked code per
    condition is the one (keeping the intended mode) closest to the tt/27/1.8 nominal-code frequency."""
    p = p or block.params
    conds = list(conds)
    if NOMINAL not in conds:
        conds = [NOMINAL] + conds
    op = starts(p.stages, NOMINAL.vdd, 0, symmetric=False)[0]
    cases = [Case(block, p, c, op, code=k, netlist=netlist) for c in conds for k in p.codes]
    res = simulate(cases, what=what)
    table = {}
    for c, r in zip(cases, res):
        table.setdefault(c.cond.label, {})[c.code] = r
    f_target = table[NOMINAL.label][block.nominal_code]["freq_hz"]
    picked = {}
    for lab, row in table.items():
        ok = {k: r for k, r in row.items() if r["status"] == "oscillating" and r["mode"] == block.intended_mode}
        if ok:
            picked[lab] = min(ok, key=lambda k: abs(ok[k]["freq_hz"] - f_target))
        else:
            picked[lab] = None
    f_un = [row[block.nominal_code]["freq_hz"] for row in table.values()]
    f_tr = [table[lab][k]["freq_hz"] for lab, k in picked.items() if k is not None]

    def spread(fs):
        return (max(fs) - min(fs)) / f_target if fs else float("inf")

    return {"f_target_hz": f_target, "table": table, "picked": picked,
            "spread_untrimmed": spread(f_un), "spread_trimmed": spread(f_tr),
            "f_untrimmed_range": (min(f_un), max(f_un)), "f_trimmed_range": (min(f_tr), max(f_tr)) if f_tr else None,
            "conds": [c.label for c in conds]}
