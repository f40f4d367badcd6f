"""Verilog-A view of the phase interpolator (issue 20): code in, output edge at the measured phase.

    python -m dervish.views va --block phase-interp     # characterise (cached), write .va, compile, compare

Data: the spec's post-layout ring-driven bench (benches/interp.py) at its three short-form conditions
(tt/27/1.8, ss/125/1.62, ff/-40/1.98): the interpolator's RC-extracted netlist driven by octal-sampler's
RC-extracted netlist at the trim code octal-sampler's trim bench picks there, all 64 codes in one run. Per
corner the view holds each code's measured rising-edge lag behind ph0 (a fraction of ph0's period: the period
is the inputs' own), its duty and the supply current; and ph0's offset from the eight phases' common
fundamental, from the same run's port waveforms (templates/views/interp.va.j2 says how the view uses them).

Checks (tests/test_interp_views.py): the view, driven by the same ports (one settled period replayed, the
Monte Carlo bench's replay) through the same 64-code schedule and measured by the same code (benches/interp.py
analyse_run: Python edges and ngspice .meas), gives every code's phase within TOL_LSB of the transistor-level
run at each corner, its duty within TOL_DUTY and its current within TOL_IDD_REL; and it runs beside
octal-sampler's own view (pair())."""
from __future__ import annotations

import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np

from .. import BUILD, REPO
from ..benches import conditions as C
from ..benches import interp as I
from ..benches.measure import read_wrdata, rising_edges
from ..benches.runner import FAST, run_jobs
from . import build_dir, env
from .veriloga import compile_va, module_name

CONDS = C.SHORT_SPEC                 # corner index of the view = index here (tt, ss, ff)
# stated tolerances of the view against the transistor-level block (same ports, same schedule, same measurement)
TOL_LSB = 0.1                        # every code's rising-edge phase
TOL_DUTY = 0.005                     # every code's duty (fraction of the period)
TOL_IDD_REL = 0.01                   # every code window's supply current
# the view's numerics, as fractions of the tt period (the reference filters must pass the fundamental and
# stop the 7th and 9th harmonics; their lag is compensated from the measured input frequency)
TAUF_T, TAUW_T, TAUD_T, TAUDC_T, TSTART_T = 0.3, 0.75, 0.75, 2.0, 3.0
GEDGE, ROUT, TAUC = 6.0, 10.0, 100e-12
# the view's benches at a 2 ps maximum step: at the benches' 5 ps, ngspice .meas placed an out edge that fell within
# a step of ph0's edge 1.4 ps early (its td on a step boundary) and the two measurement paths disagreed
VA_SPEED = replace(FAST, tmax_ps=2.0)


def characterise(block_name: str = "phase-interp") -> dict:
    """The post-layout ring-driven runs at the three conditions (cached in build/sim) and what the view takes
    from them, per corner."""
    from ..signoff.extract import frozen_netlist, input_caps
    from ..spec.interp_check import ring_netlist_for
    b = I.load(block_name)
    net, gds = frozen_netlist(block_name, rc=True)
    ring_net = ring_netlist_for(block_name, net)
    picked = I.trim_codes(b, CONDS, ring_net)
    runs = I.run_ring(b, CONDS, netlist=net, picked=picked, ring_netlist=ring_net)
    corners = []
    for c in CONDS:
        r = runs[c.label]
        if "failed" in r:
            raise RuntimeError(f"{c.label}: the transistor-level run did not measure: {r['failed']}")
        win = r["windows"]
        ref = reference(Path(r["dir"]), c.vdd)
        corners.append({"name": c.corner, "label": c.label, "vdd": c.vdd, "temp": c.temp, "trim_code": r["trim_code"],
                        "dir": r["dir"], "period_s": float(np.mean([w["period_s"] for w in win])),
                        "lam": [(w["rise_lag_s"] / w["period_s"]) % 1.0 for w in win],
                        "dout": [w["duty"] for w in win], "idd": [w["idd_a"] for w in win],
                        "rise_phase_lsb": r["py"]["rise"]["phase_lsb"]} | ref)
    orders = {tuple(c["pos"]) for c in corners}
    if len(orders) != 1:
        raise RuntimeError(f"the ports' order differs between corners: {orders}")
    return {"block": block_name, "netlist": net.name, "gds": gds, "ring_netlist": ring_net.name,
            "cin_f": input_caps(block_name)["mean_ff"] * 1e-15, "corners": corners}


def reference(run_dir: Path, vdd: float) -> dict:
    """From one settled period of the ports (the one port_pwl replays): the ports' order (pos[k]: ph_k rises
    pos[k] / 8 of a period after ph0), their duty D at vdd/2, and dref = ph0's rising edge - (the angle of the eight
    phases' common fundamental - pi D), the quantity the view adds (templates/views/interp.va.j2)."""
    names, data = read_wrdata(run_dir / "ports.txt")
    col = {nm.lower(): j for j, nm in enumerate(names)}
    t = data[:, 0]
    v = np.stack([data[:, col[f"v(ph{i})"]] for i in range(8)], axis=1)
    r0 = rising_edges(t, v[:, 0], vdd / 2)
    a, bnd = r0[-3], r0[-2]                     # port_pwl's period (periods=1)
    T = bnd - a
    pos = []
    for i in range(8):
        ri = rising_edges(t, v[:, i], vdd / 2)
        pos.append(int(round(8 * (((ri[ri >= a][0] - a) / T) % 1.0))) % 8)
    if sorted(pos) != list(range(8)):
        raise RuntimeError(f"{run_dir}: the ports' rising edges are not eight distinct eighths of a period: {pos}")
    grid = a + np.arange(0.0, T, 0.25e-12)
    vv = np.stack([np.interp(grid, t, v[:, i]) for i in range(8)], axis=1)
    z = ((vv - vdd / 2) * np.exp(1j * 2 * np.pi * np.array(pos) / 8)).sum(axis=1)
    z1 = np.mean(z * np.exp(-1j * 2 * np.pi * (grid - a) / T))
    duty = float(np.mean(vv.sum(axis=1) / (8 * vdd)))
    dref = math.remainder(float(np.angle(z1)) + math.pi * duty, 2 * math.pi)
    return {"pos": pos, "in_duty": duty, "dref": dref, "ref_period_s": float(T)}


def va_path(block_name: str = "phase-interp") -> Path:
    b = I.load(block_name)
    return b.dir / f"{b.params.subckt}.va"


def data_path(block_name: str = "phase-interp") -> Path:
    return BUILD / "results" / f"va_{block_name}.json"


def render(data: dict) -> str:
    b = I.load(data["block"])
    corners = data["corners"]
    t_tt = corners[0]["period_s"]
    pos = corners[0]["pos"]
    return env().get_template("interp.va.j2").render(
        cell=b.params.subckt, block=b.name, module=f"{b.params.subckt}_va", ports=b.params.ports, pos=pos,
        order=[pos.index(j) for j in range(8)],
        driven_by=b.driven_by, settle_ns=b.bench["post"]["settle_ns"],
        characterised=(f"the RC-extracted netlist of the generated layout ({data['netlist']}, GDS {data['gds']}) "
                       f"driven by {b.driven_by}'s RC-extracted netlist ({data['ring_netlist']}); trim codes "
                       + ", ".join(f"{c['name']} {c['trim_code']}" for c in corners)),
        corners=corners, cosk=[math.cos(2 * math.pi * pos[k] / 8) for k in range(8)],
        sink=[math.sin(2 * math.pi * pos[k] / 8) for k in range(8)],
        tauf=TAUF_T * t_tt, tauw=TAUW_T * t_tt, taudc=TAUDC_T * t_tt, tstart=TSTART_T * t_tt, taud=TAUD_T * t_tt, gedge=GEDGE, rout=ROUT, tauc=TAUC, cin=data["cin_f"])


def generate(block_name: str = "phase-interp") -> tuple[Path, dict]:
    data = characterise(block_name)
    path = va_path(block_name)
    path.write_text(render(data))
    f = data_path(block_name)
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(json.dumps(data, indent=1))
    return path, data


def wrapper(block_name: str, va: Path, corner: int, out_dir: Path) -> Path:
    """This block's view as its subcircuit (see subckt_of_view)."""
    p = I.load(block_name).params
    return subckt_of_view(va, p.subckt, p.ports, corner, out_dir)


def subckt_of_view(va: Path, subckt: str, ports: list[str], corner: int, out_dir: Path) -> Path:
    """A subcircuit with a block's name and ports that holds its Verilog-A view (an OSDI device, letter N) at a
    corner, so a bench written for the block's netlist takes the view unchanged."""
    mod = module_name(va)
    pl = " ".join(ports)
    f = out_dir / f"{subckt}_va_c{corner}.spice"
    f.write_text(f"* the Verilog-A view {va.name} (module {mod}) as the subcircuit {subckt}, corner {corner}\n"
                 f".subckt {subckt} {pl}\nnva {pl} {mod}_c{corner}\n.model {mod}_c{corner} {mod} corner={corner}\n"
                 f".ends {subckt}\n")
    return f


def ring_wrapper(block_name: str, out_dir: Path, corner: int = 0) -> tuple[Path, Path]:
    """The driving ring's own Verilog-A view (views/veriloga.py, committed beside its block) as its subcircuit,
    compiled: (wrapper netlist, OSDI)."""
    from ..blocks import load as load_ring
    from .veriloga import va_path as ring_va_path
    rb = load_ring(I.load(block_name).driven_by)
    va = ring_va_path(rb.name)
    return subckt_of_view(va, rb.params.subckt, rb.params.ports, corner, out_dir), compile_va(va, out_dir)


def pair_views(block_name: str = "phase-interp", va: Path | None = None, osdi: Path | None = None,
               cond: C.Condition = C.NOMINAL, corner: int = 0) -> dict:
    """Both views together: octal-sampler's Verilog-A view drives this view through the 64-code schedule of the
    ring-driven bench at the trim code picked there; measured by the same code. Returns the run's figures and,
    per code, its INL and DNL beside the table's own (the view's characterised corner): a constant offset
    (ph0 of the ring's view against ph0 of the extracted ring) drops out of both."""
    b = I.load(block_name)
    va = Path(va or va_path(block_name))
    out_dir = build_dir(block_name) / "va"
    out_dir.mkdir(parents=True, exist_ok=True)
    osdi = Path(osdi or compile_va(va, out_dir))
    ring_net, ring_osdi = ring_wrapper(block_name, out_dir)
    from ..blocks import load as load_ring
    code = load_ring(b.driven_by).nominal_code
    job = I._job(b, cond, ring=True, trim_code=code, netlist=wrapper(block_name, va, corner, out_dir),
                 ring_netlist=ring_net, osdi=(ring_osdi, osdi), post=True, speed=VA_SPEED,
                 label=f"{b.name} VA view driven by {b.driven_by}'s VA view {cond.label} trim {code}")
    d = run_jobs([job], what=f"{b.name} + {b.driven_by} views")[0]
    sch = I.schedule(b, I.CODES, post=True)
    r = I.analyse_run(d, cond.vdd, sch["windows"])
    if "failed" in r:
        return {"cond": cond.label, "ok": False, "failed": r["failed"], "dir": str(d)}
    return {"cond": cond.label, "dir": str(d), "trim_code": code, "freq_hz": 1 / r["py"]["period_s"]} | \
        pair_judge(r["py"]["rise"], table(va, corner)["lam"])


def pair_judge(got: dict, lam: list[float]) -> dict:
    """A run's rising-edge linearity (benches/interp.py linearity()) against the table's own (lam: each code's
    lag, a fraction of the period): every code's INL and DNL within TOL_LSB of the table's, and monotonic."""
    tab = I.linearity(I.unwrap_codes(np.array(lam) * I.LSB_PER_PERIOD))
    err_inl = [a - t for a, t in zip(got["inl"], tab["inl"])]
    err_dnl = [a - t for a, t in zip(got["dnl"], tab["dnl"])]
    worst = max(max(map(abs, err_inl)), max(map(abs, err_dnl)))
    return {"dnl": got["dnl_max"], "inl": got["inl_max"], "table_dnl": tab["dnl_max"], "table_inl": tab["inl_max"],
            "err_inl": err_inl, "err_dnl": err_dnl, "worst_lsb": worst,
            "ok": len(got["inl"]) == len(lam) == I.LSB_PER_PERIOD and worst <= TOL_LSB and got["monotonic"]}


def table(va: Path, corner: int) -> dict:
    """The tables one corner of a generated view holds (read back from its text): lam, dout, idd per code, dref."""
    import re
    text = Path(va).read_text()
    m = re.search(rf"if \(corner == {corner}\) begin\n\s+dref = (\w+);\n\s+case \(ic\)\n(.*?)endcase", text, flags=re.S)
    if not m:
        raise ValueError(f"{va}: no table for corner {corner}")
    dref = float(re.search(rf"parameter real {m.group(1)} = (\S+);", text).group(1))
    rows = re.findall(r"(\d+): begin lam = (\S+); dout = (\S+); idd = (\S+); end", m.group(2))
    if [int(r[0]) for r in rows] != list(range(64)):
        raise ValueError(f"{va}: corner {corner} does not list codes 0..63 in order")
    return {"dref": dref, "lam": [float(r[1]) for r in rows], "dout": [float(r[2]) for r in rows],
            "idd": [float(r[3]) for r in rows]}


def _lag_lsb(win: dict) -> float:
    return (win["rise_lag_s"] / win["period_s"]) % 1.0 * I.LSB_PER_PERIOD


def _wrap_lsb(x: float) -> float:
    return math.remainder(x, I.LSB_PER_PERIOD)


WIN_KEYS = ("rise_lag_s", "fall_lag_s", "period_s", "duty", "idd_a")
FIXTURE = REPO / "tests" / "cases" / "phase-interp-va.json"


def references(data: dict) -> dict:
    """What the comparison needs of each characterised corner, and nothing else: its condition, one settled
    period of the ports as the replay's pwl tables, and the transistor-level run's per-code windows. `make va`
    writes it to FIXTURE (tests/cases/: CI holds the committed view against these recorded transistor-level
    runs without re-running them, each about 1300 CPU-s)."""
    out = []
    for c, cd in zip(CONDS, data["corners"]):
        pwl, T = I.port_pwl(Path(cd["dir"]), c.vdd)
        out.append({"cond": c.label, "pwl": pwl, "pwl_period": T,
                    "windows": [{k: w[k] for k in WIN_KEYS} for w in transistor_windows(cd)]})
    return {"origin": (f"dervish.views.interp_va.references: the post-layout ring-driven runs of {data['block']} "
                       f"({data['netlist']}, GDS {data['gds']}) driven by {data['ring_netlist']}; trim codes "
                       + ", ".join(f"{c['name']} {c['trim_code']}" for c in data["corners"])),
            "netlist": data["netlist"], "corners": out}


def compare(block_name: str = "phase-interp", va: Path | None = None, osdi: Path | None = None,
            refs: dict | None = None) -> list[dict]:
    """The view against the transistor-level runs it was characterised on (refs: references(), default the
    committed FIXTURE): per corner, every code's phase, duty and current, with the same ports (one settled
    period replayed), schedule and measurement."""
    b = I.load(block_name)
    va = Path(va or va_path(block_name))
    out_dir = build_dir(block_name) / "va"
    out_dir.mkdir(parents=True, exist_ok=True)
    osdi = Path(osdi or compile_va(va, out_dir))
    refs = refs or json.loads(FIXTURE.read_text())
    conds = {c.label: c for c in CONDS}
    jobs = []
    for i, rc in enumerate(refs["corners"]):
        c = conds[rc["cond"]]
        jobs.append(I._job(b, c, ring=False, pwl=rc["pwl"], pwl_period=rc["pwl_period"],
                           netlist=wrapper(block_name, va, i, out_dir), osdi=(osdi,), post=True, speed=VA_SPEED,
                           label=f"{b.name} VA view {c.label}"))
    dirs = run_jobs(jobs, what=f"{b.name} VA view")
    sch = I.schedule(b, I.CODES, post=True)
    out = []
    for rc, d in zip(refs["corners"], dirs):
        r = I.analyse_run(d, conds[rc["cond"]].vdd, sch["windows"])
        if "failed" in r:
            out.append({"cond": rc["cond"], "ok": False, "failed": r["failed"], "dir": str(d)})
            continue
        out.append({"cond": rc["cond"], "dir": str(d)} | judge(r["windows"], rc["windows"]))
    return out


def transistor_windows(corner: dict) -> list[dict]:
    """The transistor-level run's per-code windows (its cached measurement in the run's directory)."""
    return json.loads((Path(corner["dir"]) / "result.json").read_text())["windows"]


def judge(va_win: list[dict], tr_win: list[dict]) -> dict:
    """The view's windows against the transistor-level ones, code by code: phase (LSB, wrapped), duty, current;
    the worst of each and the verdict against TOL_LSB, TOL_DUTY, TOL_IDD_REL."""
    dph = [_wrap_lsb(_lag_lsb(v) - _lag_lsb(t)) for v, t in zip(va_win, tr_win)]
    ddu = [v["duty"] - t["duty"] for v, t in zip(va_win, tr_win)]
    didd = [v["idd_a"] / t["idd_a"] - 1 for v, t in zip(va_win, tr_win)]
    worst = {"phase_lsb": max(dph, key=abs), "duty": max(ddu, key=abs), "idd_rel": max(didd, key=abs)}
    va_lin, tr_lin = I.figures(va_win)["rise"], I.figures(tr_win)["rise"]
    return {"phase_err_lsb": dph, "duty_err": ddu, "idd_err_rel": didd, "worst": worst,
            "codes": {"phase": int(np.argmax(np.abs(dph))), "duty": int(np.argmax(np.abs(ddu)))},
            "dnl": (va_lin["dnl_max"], tr_lin["dnl_max"]), "inl": (va_lin["inl_max"], tr_lin["inl_max"]),
            "ok": len(va_win) == len(tr_win) == I.LSB_PER_PERIOD and abs(worst["phase_lsb"]) <= TOL_LSB
            and abs(worst["duty"]) <= TOL_DUTY and abs(worst["idd_rel"]) <= TOL_IDD_REL}


def build(block_name: str = "phase-interp") -> dict:
    """Characterise, write the view and the comparison's fixture, compile, compare, run beside the ring's view."""
    va, data = generate(block_name)
    refs = references(data)
    FIXTURE.write_text(json.dumps(refs, indent=0))
    out_dir = build_dir(block_name) / "va"
    out_dir.mkdir(parents=True, exist_ok=True)
    osdi = compile_va(va, out_dir)
    return {"va": va, "osdi": osdi, "data": data, "compare": compare(block_name, va, osdi, refs),
            "pair": pair_views(block_name, va, osdi)}
