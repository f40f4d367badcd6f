"""The checker held to the brief's table (tests/cases/brief-octal-sampler.yaml): one comparison
function, fed the real spec rows and checker forms by tests/test_gates.py, and modified copies of
them that it must reject."""
from __future__ import annotations

import math
from itertools import product


def describe_form(fm: dict, stages: int = 8, vdd: float = 1.8) -> dict:
    """What a checker form (dervish.spec.check._forms) covers, in the brief's terms."""
    from dervish.benches.tran import starts
    st = starts(stages, vdd, fm["seeds"])     # what corners.startup_at runs at every condition

    def conds(cs):
        return {(c.corner, round(float(c.vdd), 2), float(c.temp)) for c in cs}
    return {"mode_conds": conds(fm["mode_conds"]), "spec_conds": conds(fm["spec_conds"]),
            "jitter_conds": conds(fm["jitter_conds"]), "mc": fm["mc"],
            "random_starts": sum(isinstance(s.seed, int) for s in st),
            "starts": {str(s.seed) for s in st if not isinstance(s.seed, int)}}


def checker(block: str = "octal-sampler", forms=("short", "full", "post")) -> dict:
    """The real checker: spec rows (limits), its forms, and the forms spec.yaml judges the rows on."""
    from dervish.spec.check import _forms
    from dervish.spec.summary import judged_on
    from dervish.spec.table import load
    return {"rows": {r.id: dict(r.limit) for r in load(block)},
            "forms": {f: describe_form(_forms(f)) for f in forms},
            "judged_on": judged_on(block)}


def _num_equal(a, b) -> bool:
    try:
        return math.isclose(float(a), float(b), rel_tol=1e-12, abs_tol=0.0)
    except (TypeError, ValueError):
        return False


def conformance(brief: dict, chk: dict) -> list[str]:
    """Problems of the checker `chk` (see checker()) against the brief; [] when it holds the brief."""
    probs = []
    for rid, lim in brief["rows"].items():
        have = chk["rows"].get(rid)
        if have is None:
            probs.append(f"row {rid}: not in spec.yaml")
            continue
        if set(have) != set(lim):
            probs.append(f"row {rid}: limit kinds {sorted(have)}, the brief's {sorted(lim)}")
        for k, v in lim.items():
            if k in have and not _num_equal(have[k], v):
                probs.append(f"row {rid}: {k} {have[k]!r} in spec.yaml, the brief's {v!r}")
    for name, req in (brief.get("forms") or {}).items():
        fm = chk["forms"].get(name)
        if fm is None:
            probs.append(f"form {name}: the checker has no such form")
            continue
        if {"process", "vdd", "temp"} <= set(req):
            need = {(c, round(float(v), 2), float(t)) for c, v, t in product(req["process"], req["vdd"], req["temp"])}
            for what in ("mode_conds", "spec_conds"):
                miss = need - fm[what]
                if miss:
                    probs.append(f"form {name}: {what} lack {len(miss)} of {len(need)} conditions, e.g. {sorted(miss)[0]}")
        if "conditions" in req:
            need = {(c, round(float(v), 2), float(t)) for c, v, t in req["conditions"]}
            for what in ("mode_conds", "spec_conds"):
                miss = need - fm[what]
                if miss:
                    probs.append(f"form {name}: {what} lack {sorted(miss)}")
        if "mc_samples_min" in req and fm["mc"] < req["mc_samples_min"]:
            probs.append(f"form {name}: {fm['mc']} Monte Carlo samples, the brief's {req['mc_samples_min']}")
        if "random_starts_min" in req and fm["random_starts"] < req["random_starts_min"]:
            probs.append(f"form {name}: {fm['random_starts']} random starts, the brief's {req['random_starts_min']}")
        for s in req.get("starts", []):
            if s not in fm["starts"]:
                probs.append(f"form {name}: no {s} start")
        if "jitter_at" in req:
            need = {(c, round(float(v), 2), float(t)) for c, v, t in req["jitter_at"]}
            miss = need - fm["jitter_conds"]
            if miss:
                probs.append(f"form {name}: no jitter at {sorted(miss)}")
    have = {(f["netlist"], f["form"]) for f in chk["judged_on"]}
    for f in brief.get("judged_on", []):
        if (f["netlist"], f["form"]) not in have:
            probs.append(f"the rows are not judged on the {f['form']} form on the {f['netlist']} netlist")
    return probs
