"""Simulation settings (issue 14): the FET-only library is the kit's own models (same figures, same
mismatch draws), the fast settings give the figures of the settings before them within the
benchmark's tolerances (the schematic deck run here; the RC decks read from the committed report of
`make bench-sim`, made on this checkout's extraction), and the benchmark's agreement gate and the report's
check fail just past each tolerance and on a damaged report."""
import copy
import json
from pathlib import Path

import pytest

from dervish.benches import runner
from dervish.benches import throughput as tp
from dervish.benches.runner import FAST, TODAY, Job, fet_lib_text, run_jobs
from dervish.spec.summary import extraction_key


def _devices_deck(lib: Path, section: str) -> str:
    """Three devices: the operating point as loaded, and after a seeded mismatch draw (setseed +
    mc_source, as every Monte Carlo sample of the benches is drawn)."""
    return f"""* fet lib check
.lib {lib} {section}
xn d g 0 0 sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
xn2 d2 g 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=4
xp d3 g2 vs vs sky130_fd_pr__pfet_01v8 w=0.9 l=0.15
vs vs 0 1.8
vd d 0 1
vd2 d2 0 1
vd3 d3 0 1
vg g 0 0.9
vg2 g2 0 0.9
.control
set wr_singlescale
option numdgt=12
op
print i(vd) i(vd2) i(vd3) > loaded.txt
setseed 5
mc_source
op
print i(vd) i(vd2) i(vd3) > seed5.txt
quit
.endc
.end
"""


def test_fet_library_is_the_kits_models_with_the_same_mismatch_draws():
    text = fet_lib_text()
    pdk = runner.PDK_ROOT / runner.PDK
    # every section of the kit's combined library, with its own parameters, and only kit files
    for sec in ("tt", "ff", "ss", "sf", "fs", "tt_mm", "ff_mm", "ss_mm", "sf_mm", "fs_mm"):
        assert f".lib {sec}\n" in text and f".endl {sec}\n" in text
    includes = [ln.split()[1] for ln in text.splitlines() if ln.startswith(".include")]
    assert includes and all(Path(f).is_relative_to(pdk) and Path(f).exists() for f in includes)
    assert not any("models_diodes" in f or "corners/" in f for f in includes)
    runner.ensure_model_lib()
    out = ["loaded.txt", "seed5.txt"]
    kit, fet, kit_mm, fet_mm = run_jobs(
        [Job(f"fet lib check, {lib.name} {sec}", _devices_deck(lib, sec), outputs=out)
         for sec in ("tt", "tt_mm") for lib in (runner.KIT_LIB, runner.MODEL_LIB)], what="fet lib", quiet=True)
    # nominal models: the same currents to 12 digits
    a, b = (kit / "loaded.txt").read_text(), (fet / "loaded.txt").read_text()
    assert a == b and "i(vd)" in a
    # mismatch: a seeded draw is the same (the FETs draw first); the draw at load is not seeded and
    # differs (the kit's other models draw too), which no bench uses: every sample is setseed + mc_source
    a, b = (kit_mm / "seed5.txt").read_text(), (fet_mm / "seed5.txt").read_text()
    assert a == b and a != (kit / "loaded.txt").read_text()


def test_every_job_records_its_cpu_time():
    (d,) = run_jobs([Job("cpu time", _devices_deck(runner.MODEL_LIB, "tt"), outputs=["loaded.txt"])],
                    what="cpu", quiet=True)
    assert 0 < float((d / "cpu_s").read_text()) < 600


@pytest.mark.sim
def test_fast_settings_give_the_figures_of_the_old_ones_on_the_schematic():
    """The schematic start-up at tt, both settings: every figure within the benchmark's tolerances (the
    speed-up itself is reported by `make bench-sim`, not tested)."""
    rows = tp.run([d for d in tp.DECKS if d.kind == "tran" and d.cond.corner == "tt" and not d.rc])
    assert len(rows) == 1
    for r in rows:
        assert r["today"]["fig"]["status"] == "oscillating" and r["today"]["fig"]["mode"] == 3
        assert r["disagree"] == [], (r["deck"], r["disagree"])
        assert r["today"]["sim_ns"] == r["fast"]["sim_ns"] > 0


def _report() -> dict:
    from dervish.views.trace import data_path
    return json.loads(data_path(tp.REPORT).read_text())["data"]


def test_fast_settings_give_the_figures_of_the_old_ones_on_this_extraction():
    """The RC decks (start-up at tt and ff, one Monte Carlo sample), both settings, from the committed
    report of `make bench-sim` (the old settings take 740-1200 CPU-s per deck on the every-net
    extraction, reports/sim-throughput.md): made on this checkout's extraction sources and today's settings, every figure within the
    tolerances (recomputed from the stored figures)."""
    assert tp.report_problems(_report(), extraction_key()) == []


def _moved(rows, deck, **fig):
    out = copy.deepcopy(rows)
    for r in out:
        if r["deck"] == deck:
            r["fast"]["fig"].update(fig)
    return out


@pytest.mark.parametrize("damage", ["missing", "garbled", "other extraction", "other settings", "other tol",
                                    "RC deck left out", "tt frequency 0.101 % off", "ff current 0.201 % off",
                                    "MC mode 2", "figures cut"])
def test_the_report_check_fails_on_each_damage(damage):
    d = _report()
    key = extraction_key()
    assert tp.report_problems(d, key) == []
    rows = d["rows"]
    tt, ff, mc = tp.RC_DECKS
    if damage == "missing":
        d = None
    elif damage == "garbled":
        d = {"rows": "x"}
    elif damage == "other extraction":
        key = "0" * 16
    elif damage == "other settings":
        d = d | {"settings": d["settings"] | {"fast_extracted": d["settings"]["fast_extracted"] | {"tmax_ps": 12.0}}}
    elif damage == "other tol":
        d = d | {"tol": d["tol"] | {"freq_rel": 1e-2}}
    elif damage == "RC deck left out":
        d = d | {"rows": [r for r in rows if r["deck"] != ff]}
    elif damage == "tt frequency 0.101 % off":
        f = next(r for r in rows if r["deck"] == tt)["today"]["fig"]["freq_hz"]
        d = d | {"rows": _moved(rows, tt, freq_hz=f * 1.00101)}
    elif damage == "ff current 0.201 % off":
        i = next(r for r in rows if r["deck"] == ff)["today"]["fig"]["idd_a"]
        d = d | {"rows": _moved(rows, ff, idd_a=i * (1 - 0.00201))}
    elif damage == "MC mode 2":
        d = d | {"rows": _moved(rows, mc, mode=2)}
    else:
        d = d | {"rows": [{k: v for k, v in r.items() if k != "fast"} if r["deck"] == mc else r for r in rows]}
    assert tp.report_problems(d, key), damage


def test_the_report_check_passes_just_inside_each_tolerance():
    d = _report()
    tt = tp.RC_DECKS[0]
    a = next(r for r in d["rows"] if r["deck"] == tt)["today"]["fig"]
    rows = _moved(d["rows"], tt, freq_hz=a["freq_hz"] * 1.00099, idd_a=a["idd_a"] * 1.00199,
                  duty=list(a["duty"]), spacing_deg=list(a["spacing_deg"]))
    assert tp.report_problems(d | {"rows": rows}, extraction_key()) == []


BASE = {"status": "oscillating", "mode": 3, "freq_hz": 1.6e9, "duty": [0.5] * 8, "spacing_deg": [45.0] * 8,
        "idd_a": 2e-3}


@pytest.mark.parametrize("change,ok", [
    ({"freq_hz": 1.6e9 * 1.00099}, True), ({"freq_hz": 1.6e9 * 1.00101}, False), ({"freq_hz": 1.6e9 * 0.99899}, False),
    ({"spacing_deg": [45.049] + [45.0] * 7}, True), ({"spacing_deg": [45.051] + [45.0] * 7}, False),
    ({"spacing_deg": [44.949] + [45.0] * 7}, False),
    ({"duty": [0.5] * 7 + [0.50099]}, True), ({"duty": [0.5] * 7 + [0.50101]}, False), ({"duty": [0.49899] + [0.5] * 7}, False),
    ({"idd_a": 2e-3 * 1.00199}, True), ({"idd_a": 2e-3 * 1.00201}, False), ({"idd_a": 2e-3 * 0.99799}, False),
    ({"mode": 2}, False), ({"status": "latched"}, False),
])
def test_agreement_gate_fails_just_past_each_tolerance(change, ok):
    assert (tp.agreement(BASE, BASE | change) == []) is ok


@pytest.mark.parametrize("scale,ok", [(1.0, True), (1.08, True), (1.10, False), (0.91, False), (0.93, True)])
def test_jitter_agreement_is_an_f_test(scale, ok):
    a = {"jitter_s": 1e-13, "ci95_s": (0.9e-13, 1.1e-13), "periods": 550}
    b = {"jitter_s": 1e-13 * scale, "ci95_s": (0, 1), "periods": 550}
    lo, hi = tp.f_interval(550, 550)
    assert 0.84 < lo < 0.85 and 1.18 < hi < 1.19          # F(549, 549) at 95 %
    assert (tp.agreement(a, b) == []) is ok


def test_fast_settings_are_the_documented_ones():
    assert FAST.options == "klu" and FAST.tmax_ps == 5.0 and runner.FAST_EXTRACTED.tmax_ps == 6.0
    assert FAST.model_lib == runner.MODEL_LIB and TODAY.model_lib == runner.KIT_LIB and TODAY.tmax_ps is None
    assert runner.fast(None) is FAST and runner.fast(Path("x.spice")) is runner.FAST_EXTRACTED
    assert FAST.tran("2p", "12n") == "tran 2p 12n 0 5p" and TODAY.tran("2p", "12n") == "tran 2p 12n"


@pytest.mark.sim
def test_a_ring_faster_than_its_step_resolves_is_rerun_at_a_finer_step_not_longer():
    """octal-sampler's schematic at ff/-40C/1.98V, code 7, runs at ~5.7 GHz: 35 steps of 5 ps a period.
    There the lags scatter past the 0.05 deg settling tolerance however long the run (measured 0.061 deg
    rms at 6 and at 48 ns), so simulate() runs it again at 2.5 ps, as long as before, and it settles in
    mode 3; the same case held at 5 ps with no re-run stays unsettled ('phase order drifts')."""
    from dervish.benches import tran
    from dervish.benches.conditions import Condition
    from dervish.benches.measure import DRIFTING
    from dervish.blocks import load
    b = load("octal-sampler")
    c = Condition("ff", 1.98, -40)
    case = tran.Case(b, b.params, c, tran.starts(b.params.stages, c.vdd, 0, symmetric=False)[0], code=max(b.params.codes))
    (d,) = run_jobs([case.job()], what="test: 5 ps")
    first = tran.result(d, c.vdd, b.params.stages, case.start.seed)
    assert first["status"] == "irregular" and any(DRIFTING in n for n in first["notes"]), first["notes"]
    assert first["period_s"] < tran.STEPS_PER_PERIOD * FAST.tmax_ps * 1e-12
    (r,) = tran.simulate([case], what="test: finer step")
    assert r["status"] == "oscillating" and r["mode"] == 3, r["notes"]
    assert 1 / r["freq_hz"] == pytest.approx(first["period_s"], rel=3e-3)


def test_the_finer_step_rule_is_the_documented_one():
    from dervish.benches import tran
    assert tran.STEPS_PER_PERIOD == 50 and tran.MAX_EXTENSIONS == 3 and FAST.tmax_ps == 5.0
