"""Synthetic data for every report renderer (tests/test_trace.py): each case is the renderer, the data
a generator would publish, and one figure of that data (a path into it) that the text prints. The
numbers are made up here; nothing is simulated."""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable

BLOCK = "octal-sampler"


def rc_scope(netlist: str) -> dict:
    """An RC scope as views/rc_scope.read gives it (made up, matching layout_report's rcstats): resistance on the
    ring nodes, the ports and the supplies, none on the trim lines."""
    ring, ports, trim = [f"r{i}" for i in range(8)], [f"ph{i}" for i in range(8)], ["trim0", "trim1", "trim2"]
    res = {"vdd": 54, "vss": 40} | {p: 5 for p in ports} | {r: 12 for r in ring}
    return {"netlist": netlist, "subckt": "octal_sampler", "ports": ["vdd", "vss"] + ports + trim, "devices": 374,
            "capacitors": 624, "resistors": sum(res.values()), "nets": ["vdd", "vss"] + ports + trim + ring,
            "resistor_nets": res, "bare_nets": trim, "capacitor_nets": 21}


@dataclass(frozen=True)
class Case:
    name: str
    render: Callable
    data: Callable[[], object]    # built when the test runs (some cases read block.yaml / spec.yaml)
    figure: tuple                 # a path into the data to a number the text prints


def spec_report():
    from dervish.spec import check
    from dervish.spec.check import Figure
    figs = {"mode": Figure(3, "120 runs"), "frequency": Figure(1.6123e9, "tt/27C/1.80V, code 4, OP start",
                                                                detail=["trim 1.401 .. 1.822 GHz"]),
            "supply_current": Figure(2.4567e-3, "worst of 45 conditions"),
            "duty": Figure((0.4712, 0.5288), "2880 phase duties"),
            "phase_step_error": Figure(1.234, "40 MC samples x 8 steps"),
            "area": Figure(None, "layout area not measured: X", error="RuntimeError: X")}
    rows, _ = check.table(BLOCK, figs)
    return check.report_data(f"{BLOCK} specification, full form", f"dervish check {BLOCK} --form full", rows)


def signoff_report():
    from types import SimpleNamespace as NS

    from dervish.spec import check, signoff
    from dervish.spec.check import Figure
    lay = {"magic": NS(count=0), "klayout": NS(count=2),
           "guardring": NS(ok=True), "lvs": NS(match=True, unique=True, pins_match=True, property_errors=False,
                                               summary=lambda: "MATCH (unique)"),
           "area": {"width_um": 41.47, "height_um": 34.29, "um2": 1422.0, "mm2": 0.001422}}
    pre, _ = check.table(BLOCK, {"frequency": Figure(1.6123e9, "tt"), "supply_current": Figure(2.4567e-3, "ff"),
                                 "phase_step_error": Figure(1.234, "MC")})
    post, _ = check.table(BLOCK, {"frequency": Figure(1.5321e9, "tt, RC"), "supply_current": Figure(2.5e-3, "ff, RC")})
    return signoff.report_data(BLOCK, lay, pre, post, {"layout + DRC + LVS + extraction": 812.4,
                                                       "schematic benches (short)": 95.1}, "short",
                               "octal_sampler.pex.rc.0123456789ab.spice")


def layout_report():
    ring = [f"r{i}" for i in range(8)]
    ports = [f"ph{i}" for i in range(8)]

    def stats(c):
        v = list(c.values())
        m = sum(v) / len(v)
        return {"caps_ff": c, "mean_ff": m, "min_ff": min(v), "max_ff": max(v), "spread_pct": 100 * (max(v) - min(v)) / m}

    def run(seed, f):
        return {"seed": seed, "mode": 3, "freq_hz": f, "spacing_err_deg": [0.12, -0.21], "duty": [0.491, 0.512],
                "idd_a": 2.134e-3}
    return {
        "block": BLOCK, "written": "2026-01-02 03:04", "host": "host", "design_dir": "build/layout/octal-sampler",
        "cell": "octal_sampler", "ports": ["vdd", "vss"] + ports + ["trim0", "trim1", "trim2"], "stages": 8,
        "path_fingers": [[1, 4], [4, 2], [6, 1]], "trim_segments": [1, 2, 4], "trim_path": 6, "wn": 0.45, "wp": 0.9,
        "l": 0.15, "l_sw_um": 0.5, "buffer": {"inv1": 2, "wn": 0.45, "wp": 0.9, "l": 0.15},
        "fingers": {"nfet": 171, "pfet": 171, "expected_nfet": 171, "expected_pfet": 171},
        "magic_errors": 0, "klayout_errors": 0,
        "guardring": {"ok": True, "p_rings": 1, "p_devices": 171, "n_rings": 2, "n_devices": 171, "messages": []},
        "lvs": {"final": "Circuits match uniquely.", "pins_match": True, "property_errors": False, "match": True,
                "summary": "MATCH (unique, pins equal, no property errors): Circuits match uniquely."},
        "area": {"width_um": 41.47, "height_um": 34.29, "um2": 1422.0, "mm2": 0.001422},
        "rc_netlist": "build/layout/octal-sampler/octal_sampler.pex.rc.spice",
        "c_netlist": "build/layout/octal-sampler/octal_sampler.pex.c.spice",
        "phase": stats({n: 12.0 + 0.11 * i for i, n in enumerate(ring)})
        | {"ports": stats({n: 3.0 + 0.07 * i for i, n in enumerate(ports)})},
        "breakdown": {n: {"total": 12.0 + i, "vss": 3.1, "vdd": 2.2, "trim": 1.3, "internal": 0.4,
                          "phases": {m: 0.1 * j for j, m in enumerate(ring) if m != n},
                          "outputs": {p: 0.2 * j for j, p in enumerate(ports)}, "own": f"ph{(i + 4) % 8}"}
                      for i, n in enumerate(ring)},
        "sims_cond": "tt/27C/1.80V", "code": 4,
        "sims": {"schematic": [run("op", 2.01e9), run("sym", 2.02e9)], "C only": [run("op", 1.71e9), run("sym", 1.72e9)],
                 "RC": [run("op", 1.61e9), run("sym", 1.63e9)]},
        "rcstats": {"tolerance": 1, "nets": ring + ports + ["vdd", "vss"], "resistors": 230, "substrate": "vss",
                    "floating_caps": 31, "floating_ff": 12.34, "substrate_ff": 5.67},
        "rc_scope": rc_scope("octal_sampler.pex.rc.spice"),
        "runtimes": {"C only": {"elements": 1200, "seconds": 2.5, "ok": True},
                     "RC": {"elements": 1500, "seconds": 6.25, "ok": True}},
        "routing": [{"layer": "li1", "area_um2": 0.512, "half_perimeter_um": 5.25, "spread_pct": 0.1},
                    {"layer": "met1", "area_um2": 1.5, "half_perimeter_um": 20.5, "spread_pct": 0.0}],
        "routing_ports": {"layers": ["li1", "met1"], "worst_layer": "met1", "worst_figure": "area_um2", "worst_pct": 1.25},
        "times": {"layout": 12.3, "Magic DRC": 40.1, "total": 300.2},
        "tools": {"magic": "8.3.489", "netgen": "Netgen 1.5.2", "klayout": "KLayout 0.29.0"},
    }


def throughput_report():
    from dervish.benches import throughput as tp

    def fig(f, s):
        return {"status": "oscillating", "mode": 3, "freq_hz": f, "duty": [0.5, 0.501], "spacing_deg": [45.0, s],
                "idd_a": 2.1e-3}
    rows = [{"deck": "RC start-up, tt/27/1.8", "today": {"cpu_s": 100.0, "sim_ns": 12.0, "ns_per_cpu_s": 0.12,
                                                         "fig": fig(1.6e9, 45.01)},
             "fast": {"cpu_s": 25.0, "sim_ns": 12.0, "ns_per_cpu_s": 0.48, "fig": fig(1.6001e9, 45.02)},
             "ratio": 4.0, "disagree": []},
            {"deck": "schematic period jitter, tt/27/1.8",
             "today": {"cpu_s": 300.0, "sim_ns": 300.0, "ns_per_cpu_s": 1.0,
                       "fig": {"jitter_s": 1.1e-13, "ci95_s": [1.0e-13, 1.2e-13], "periods": 540}},
             "fast": {"cpu_s": 100.0, "sim_ns": 300.0, "ns_per_cpu_s": 3.0,
                      "fig": {"jitter_s": 1.15e-13, "ci95_s": [1.05e-13, 1.25e-13], "periods": 540}},
             "ratio": 3.0, "disagree": []}]
    return tp.report_data(rows, 412.3)


def sizing_report():
    from dervish.studies import sizing
    fh, fc = sizing.FAST_HOT.label, sizing.FAST_COLD.label
    row = {"name": "antiphase inverter 2, wp 0.9", "why": "ph<i> = not r<i+4>", "f_tt": 1.75e9, "f_codes": [1.6e9, 1.9e9],
           "f_ss": 1.21e9, "idd_tt": 2.0e-3, "current": {fh: [5, 1.76e9, 2.9e-3, 1.1e-3], fc: [6, 1.74e9, 2.7e-3, math.nan]},
           "duty": [0.47, 0.53], "mc": 1.52, "mc_duty": [0.48, 0.52], "bad": [],
           "sym": {"status": "oscillating", "mode": 3}}
    return sizing.report_data([row], 1234.5)


def duty_report():
    rows = [{"cond": "sf/-40C/1.62V", "code": 7, "duty": 0.4612, "level_50": 0.79, "slope_per_v": -0.52, "vm": 0.77},
            {"cond": "tt/27C/1.80V", "code": 4, "duty": 0.5011, "level_50": 0.9, "slope_per_v": -0.41, "vm": 0.88}]
    return {"base": rows, "cand": [r | {"duty": 0.4987} for r in rows], "seconds": 88.0}


def wiring_report():
    return {"nominal_code": 4, "slow": "ss/125C/1.62V", "slow_code": 7, "fast": "ff/125C/1.98V",
            "rows": [{"wiring_ff": c, "f_tt": 2.0e9 - 1e7 * c, "f_ss": 1.3e9 - 5e6 * c, "ff_code": 6, "ff_freq": 2.0e9,
                      "ff_idd": 2.5e-3 + 1e-5 * c} for c in (0, 10, 30)],
            "modes": [["oscillating", 3]], "seconds": 321.0}


def mismatch_report():
    import numpy as np

    from dervish.studies import mismatch
    kit = {"nfet": {0.42: 0.031, 0.45: 0.03}, "pfet": {0.9: 0.006}, "nf4": 0.011, "four_nf1": 0.02}
    rng = np.random.default_rng(1)
    e = {k: rng.normal(0, 1.5, (40, 8)) for k in ("ports rising", "ring rising", "ring falling")}
    return mismatch.report_data(kit, {"schematic": e}, 600.0, {"wn": 0.7, "wp": 0.8})


def _strengths(codes) -> dict:
    """Measured path strengths per trim code as acceptance.trim_strengths gives them (made up)."""
    return {"codes": {str(k): {"realised_alpha": [1.0, 0.1, 0.02, 0.51, 0.03, 0.25 + 0.11 * k, 0.01],
                               "model_admittance": "3", "margin_admittance": 1.5 + 0.1 * k} for k in codes}}


def octal_datasheet():
    """octal_data from a made-up collection (block.yaml, spec.yaml and the summaries are the checkout's)."""
    from dervish.benches import conditions as C
    from dervish.blocks import load
    from dervish.views import datasheet
    b = load(BLOCK)
    codes = list(b.params.codes)
    run = {"status": "oscillating", "mode": 3, "duty": [0.49, 0.51]}
    tt = [run | {"vdd": v, "temp": t, "code": k, "freq_hz": 1.5e9 + 3e7 * k + 1e8 * (v - 1.8) - 1e6 * (t - 27),
                 "idd_a": 2e-3 + 1e-4 * k} for v in (1.62, 1.8, 1.98) for t in (-40, 27, 125) for k in codes]
    labels = [f"tt/{t}C/{v:.2f}V" for v in (1.62, 1.8, 1.98) for t in (-40, 27, 125)]
    from dervish.spec import check
    from dervish.spec.check import Figure
    vals = {"mode": 3, "model_margin": 1.31, "frequency": 1.7e9, "supply_current": 2.6e-3, "duty": (0.47, 0.53),
            "phase_step_error": 1.234, "area": 0.00142}
    rows, _ = check.table(BLOCK, {k: Figure(v, f"made-up condition of {k}") for k, v in vals.items()})
    va = [{"cond": c.label, "corner": c.corner, "f_tr_hz": 1.62e9, "f_va_hz": 1.63e9, "err_pct": 0.62, "tol_pct": 2.0,
           "order_va": [0, 5, 2, 7, 4, 1, 6, 3], "order_tr": [0, 5, 2, 7, 4, 1, 6, 3], "duty_tr": 0.5, "duty_va": 0.5,
           "idd_tr_a": 2.1e-3, "idd_va_a": 2.12e-3, "idd_err_pct": 0.95, "idd_load_a": 1.0e-3} for c in C.SHORT_SPEC]
    f = {"block": BLOCK, "laid_out": True, "gds": "build/layout/octal-sampler/octal_sampler.gds", "gds_sha": "abcdef012345",
         "gds_time": "2026-01-02 03:04", "area": {"width_um": 41.47, "height_um": 34.29, "um2": 1422.0, "mm2": 0.001422},
         "lef": {"path": "blocks/octal-sampler/octal_sampler.lef", "size": (41.47, 34.29),
                 "pins": {n: {"direction": "x", "use": "y", "layers": ["met2"]} for n in b.params.ports}, "problems": []},
         "char": {"netlist": "build/pex/octal_sampler.pex.rc.0123456789ab.spice",
                  "rc_scope": rc_scope("octal_sampler.pex.rc.0123456789ab.spice"),
                  "nominal": {"freq_hz": 1.62e9, "idd_a": 2.2e-3, "idd_load_a": 1.0e-3, "duty": [0.495, 0.505],
                              "swing_v": [1.79, 1.8], "trf": 0.08, "edge_order": [0, 5, 2, 7, 4, 1, 6, 3]},
                  "model": {"mode": 3, "margin": 1.31, "dcgain": 15.2, "fnorm": 0.1234},
                  "tt": tt, "picked": {lab: 4 for lab in labels}, "nominal_code": b.nominal_code,
                  "unit": {"ft_hz": 2.0e10}},
         "fit": {"terms": list(range(12)), "n": 216, "rms_pct": 0.21, "max_pct": 0.6, "loo_rms_pct": 0.25,
                 "loo_max_pct": 0.7, "proc": [{"name": "ss", "value": 0.81, "n": 36, "rms_pct": 0.3, "max_pct": 0.9,
                                               "ki": 0.85}, {"name": "tt", "value": 1.0, "n": 0}],
                 "idd": {"rms_pct": 0.4, "max_pct": 1.1}},
         "va": {"path": "blocks/octal-sampler/octal_sampler.va", "compare": va, "tol_tt": 1.0, "tol_corner": 3.0},
         "spec_sch": {"source": "build/results/check_octal-sampler_full.json", "form": "full", "rows": rows,
                      "notes": [], "written": "2026-01-02 03:04"},
         "spec_post": {"pending": "post-extraction run not done"},
         "mc": {"samples": 40, "cond": "tt_mm/27C/1.80V", "modes": [3] * 40, "freq_mean_hz": 1.7e9, "freq_std_hz": 4.2e6,
                "phase_step_rms_deg": 1.234, "phase_step_max_deg": 3.2, "duty_min": 0.48, "duty_max": 0.52},
         "jitter": {"tt/27C/1.80V": {"noise": {"jitter_rms_s": 1.1e-13}}},
         "modegrid_source": "build/results/modegrid_octal-sampler.json",
         "strengths": _strengths(codes[1:])}
    made = {"phases": True, "frequency": True, "montecarlo": True, "jitter": False, "layout": True}
    return datasheet.octal_data(BLOCK, f, made)


def schematic_datasheet():
    from dervish.benches import conditions as C
    from dervish.blocks import load
    from dervish.views import datasheet
    block = "quad-clock"
    b = load(block)

    def run(seed, ok=True):
        return {"seed": seed, "status": "oscillating" if ok else "latched", "mode": 1 if ok else 0, "freq_hz": 3.1e9,
                "idd_a": 1.9e-3, "duty": [0.49, 0.52], "notes": ["made up"], "edge_order": [0, 1, 2, 3]}
    f = {"starts": {c.label: [run("op"), run("sym", ok=c.corner != "ss")] + [run(s) for s in range(1, 9)]
                    for c in C.SHORT_SPEC},
         "trim": {k: run("op") | {"freq_hz": 3.1e9 + 1e7 * (k - b.nominal_code)} for k in b.params.codes},
         "unit": {"dcgain": 14.7}, "model": {k: {"mode": 1, "margin": 1.2 + 0.01 * k, "fnorm": 0.2} for k in b.params.codes},
         "strengths": _strengths(b.params.codes)}
    return datasheet.schematic_data(block, f, {"phases": True})


def _grid_row(x: float, y: float, i: int) -> dict:
    op = "3" if i % 7 else "L"
    return {"a4": x, "a6": y, "finger_alpha": [1.0, 0, 0, x, 0, y, 0], "static_latches": i % 2,
            "static_latch_margin": 0.1 * i, "static_latch_example": "01010101", "model_mfile": "3",
            "margin_mfile": 1.5 + i, "model_physical": "3" if i % 5 else "1", "margin_physical": 2e3 if i == 3 else 1.2,
            "gain_physical": [0.9, 0.2, 1.1, 0.3, 0.2, 0.1, 0.05], "f_norm_model": 0.1,
            "realised_alpha": [1.0, 0.01, 0.02, 0.9 * x, 0.01, 0.8 * y, 0.0], "dcgain_point": 12.0, "vm": 0.87,
            "model_realised": "3", "margin_realised": 1.31, "model_admittance": op, "margin_admittance": 1.234,
            "gain_admittance": [0.5] * 7, "rates_admittance": {str(m): (1e9 * m, 2e9) for m in range(1, 5)},
            "fit_rms": 0.01, "g": 1e-4, "c": 2e-14, "cf": {"1": 1e-15}, "cr": {"1": 2e-16},
            "measured_op": op, "measured_starts": [op, op, "3"], "seeds": ["op", "sym", "1"], "bistable": op != "3",
            "states": sorted({op, "3"}), "freq_hz": [1.6e9 + 1e7 * i, 1.6e9, 1.6e9],
            "agree_mfile": op == "3", "agree_physical": (i % 5 != 0) and op == "3", "agree_realised": op == "3",
            "agree_admittance": True,
            "linear": {str(m): {"rate": 1e9 * m, "freq": 2e9, "fit": 0.1} for m in range(1, 5)} | {"kick": {"x": 1}},
            "linear_fastest": op}


def modegrid_grid() -> dict:
    vals = (0.0, 1.0, 2.0)
    rows = [_grid_row(x, y, i) for i, (x, y) in enumerate((x, y) for x in vals for y in vals)]
    return {"block": BLOCK, "code": 0, "dcgain": 12.34, "unit_stage": {"vm": 0.871, "ft_hz": 2.1e10, "dcgain": 12.34},
            "keys": ["a4", "a6"], "values": list(vals), "seeds": 1, "symmetric": True, "rows": rows}


def modegrid_report():
    from dervish.benches import acceptance
    return acceptance.modegrid_data(modegrid_grid(), notes="A made-up note.")


def crossover_result() -> dict:
    seeds = ["op", "sym", "1"]
    rows = []
    for i, a in enumerate((0.3, 0.4, 0.5, 0.6)):
        meas = ["L" if a < 0.45 else "1", "L" if a < 0.55 else "1", "1" if a > 0.35 else "L"]
        rows.append({"a": a, "realised": a, "model": "L" if a < 0.5 else "1", "margin": 1.1, "gm_ratio": 0.9 * a + 0.01,
                     "model_realised": "L" if a < 0.5 else "1", "model_admittance": "L" if a < 0.45 else "1",
                     "margin_admittance": 1.0 + i, "cf": {"1": 1.1e-15}, "cr": {"1": 0.3e-15}, "c": 2.2e-14,
                     "dcgain_point": 11.5, "gain_admittance": [0.2 * i, 0.5], "measured": meas, "seeds": seeds,
                     "freq_hz": [2.5e9 + 1e8 * i] * 3})
    return {"block": "quad-clock", "fingers": 20, "rows": rows,
            "thresholds": {"op": 0.5, "sym": 0.6, "1": 0.4}, "thresholds_gm": {"op": 0.46, "sym": 0.55, "1": 0.37},
            "model_threshold_admittance": 0.43}


def crossover_report():
    from dervish.benches import acceptance
    return acceptance.crossover_data(crossover_result())


def modes_inputs():
    sweep = {"unit_stage": {"dcgain": 12.1, "ft_hz": 2.0e10, "vm": 0.9},
             "rows": [{"a": a, "model": "2" if a < 0.6 else "3", "model_measuredA": "3", "f_norm_A15": 0.12 + a / 10,
                       "measured": ["2" if a < 0.6 else "3"], "freq_hz": [2.2e9 + 1e8 * a]} for a in (0.0, 0.5, 1.5)]}
    run = {"seed": "op", "status": "oscillating", "mode": 2, "phases": 4, "freq_hz": 1.1e9, "edge_order": [0, 2, 4, 6],
           "step_deg": [0.0, 90.0], "notes": []}
    four = {"model": "2", "runs": [run, run | {"seed": 1}]}
    sign = [("plain 5-stage inverter ring", 2, run | {"mode": 2, "step_deg": [0.0, 144.0]}),
            ("octal-sampler", 3, run | {"mode": 3, "step_deg": [0.0, 135.0]})]
    codes = {str(k): {"finger_alpha": [1.0, 0, 0, 0.5, 0, 0.25 + 0.0625 * k, 0], "realised_alpha": [1.0, 0.01, 0.02, 0.45, 0.01, 0.2 + 0.06 * k, 0.0],
                      "gm": {"1": 1.2e-3}, "vm": 0.87, "dcgain_point": 12.0, "model_realised": "3",
                      "margin_realised": 1.3 if k else 2e3, "model_admittance": "3", "margin_admittance": 1.4}
             for k in range(8)}
    return sweep, four, sign, [{"block": BLOCK, "codes": codes}]


def modes_report():
    from dervish.benches import acceptance
    return acceptance.modes_data(*modes_inputs())


def attempts_report():
    from dervish.studies import phase_step
    row = {"name": "A1 wider nfet fingers, code 3", "why": "made up", "ring": {"wn": 0.7, "wp": 0.8},
           "bench": {"nominal_code": 3}, "netlist": "x.pex.rc.0123.spice", "area": {"um2": 1500.4},
           "f_tt_hz": 1.63e9, "f_codes_hz": [1.5e9 + 3e7 * k for k in range(8)], "idd_tt_a": 2.1e-3,
           "current": {"ff/125C/1.98V": {"code": 2, "freq_hz": 1.64e9, "idd_a": 2.8e-3},
                       "ff/-40C/1.98V": {"code": 1, "freq_hz": 1.62e9, "idd_a": 2.7e-3}},
           "duty": [0.47, 0.53], "systematic_deg": 0.21, "systematic_steps_deg": [0.1, -0.2, 0.3, 0, 0, 0, 0, -0.2],
           "mc_rc_deg": {"1..40": 1.61, "41..80": 1.66}, "mc_rc_max_deg": {"1..40": 4.1, "41..80": 4.4},
           "mc_schematic_deg": 1.2, "not_mode": [], "seconds": 1234.0}
    return {"block": phase_step.BLOCK, "target_deg": phase_step.TARGET_DEG, "rows": [row], "seconds": 1300.0}


def _cases():
    from dervish.benches import acceptance, throughput
    from dervish.signoff import report
    from dervish.spec import check, signoff
    from dervish.studies import duty, mismatch, phase_step, sizing, wiring
    from dervish.views import datasheet
    return [
        Case("spec", check.report_md, spec_report, ("rows", 2, "value")),
        Case("signoff", signoff.report_md, signoff_report, ("area", "width_um")),
        Case("layout", report.render, layout_report, ("area", "um2")),
        Case("throughput", throughput.render, throughput_report, ("rows", 0, "today", "cpu_s")),
        Case("sizing", sizing.render, sizing_report, ("rows", 0, "f_tt")),
        Case("duty", duty.render, duty_report, ("cand", 0, "level_50")),
        Case("wiring", wiring.render, wiring_report, ("rows", 1, "ff_idd")),
        Case("mismatch", mismatch.render, mismatch_report, ("kit", "nf4")),
        Case("attempts", phase_step.render, attempts_report, ("rows", 0, "mc_rc_deg", "1..40")),
        Case("modegrid", acceptance.render_modegrid, modegrid_report, ("grid", "rows", 0, "freq_hz", 0)),
        Case("crossover", acceptance.render_crossover, crossover_report, ("near", "cf")),
        Case("mode-acceptance", acceptance.render_modes, modes_report, ("sweep", "unit_stage", "ft_hz")),
        Case("datasheet-octal", datasheet.render, octal_datasheet, ("nominal", "idd_a")),
        Case("datasheet-schematic", datasheet.render, schematic_datasheet, ("trim", 3, "freq_hz")),
    ]


CASES = _cases()
