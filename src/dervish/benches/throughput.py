"""`make bench-sim`: simulation throughput, the settings before issue 14 against today's, on a fixed set
of decks, with the difference in every figure (reports/sim-throughput.md).

Decks: octal-sampler's start-up from the operating point on the schematic at tt/27/1.8, on the RC-extracted
netlist (every net's wiring resistance, issue 36) at tt/27/1.8 and at ff/-40/1.98; one Monte Carlo sample
(seed 1, tt_mm) on the RC-extracted netlist; one period-jitter run (>= 500 periods) on the schematic at tt.
Each deck is simulated with `runner.TODAY` (the kit's combined library, Sparse solver, maximum step = the
2 ps print step) and with `runner.fast(netlist)` (FET-only library, KLU, maximum step 5 ps on the schematic,
6 ps on the extracted netlist). Throughput is simulated ns per CPU-second of the ngspice process (its own
user + system time, from wait4), so it does not depend on what else runs. The figures of both runs come
from the same measuring code, and each run's two measurement paths (Python edges and ngspice .meas) are
compared as in every bench.

Targets (issue 14): throughput ratio >= 3 on the RC decks; |df| <= 0.1 %, every edge-order spacing within
0.05 deg, every duty within 0.1 %-points, supply current within 0.2 %, and the two jitter figures equal
within their statistics: the ratio of the two sample variances inside the 95 % interval of the F
distribution with both runs' degrees of freedom (both settings play the same seeded noise file, issue 42;
the interval is the test of two runs whose time steps differ). `agreement()` holds them
(tests/test_throughput.py); the ratio is printed and reported, not tested (a count of seconds is not a
test's business). CI runs the schematic start-up in both settings and reads the RC decks' rows from the
committed report (report_problems): the old settings take 740-1200 CPU-s per RC deck on the every-net
extraction (reports/sim-throughput.md)."""
from __future__ import annotations

import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import REPO, blocks
from ..kit import require
from .conditions import FAST as FAST_COND
from .conditions import NOMINAL, Condition
from .runner import TODAY, Job, Speed, fast, run_jobs
from .tran import default_tstop_ns, result, starts, tran_job

REPORT = REPO / "reports" / "sim-throughput.md"
BLOCK = "octal-sampler"
TOL = {"freq_rel": 1e-3, "spacing_deg": 0.05, "duty_abs": 1e-3, "idd_rel": 2e-3}


@dataclass(frozen=True)
class Deck:
    name: str
    kind: str                  # "tran", "mc" or "jitter"
    cond: Condition
    rc: bool                   # on the RC-extracted netlist (else the schematic)


DECKS = (Deck("schematic start-up, tt/27/1.8", "tran", NOMINAL, False),
         Deck("RC start-up, tt/27/1.8", "tran", NOMINAL, True),
         Deck("RC start-up, ff/-40/1.98", "tran", FAST_COND, True),
         Deck("RC Monte Carlo sample 1, tt_mm/27/1.8", "mc", NOMINAL, True),
         Deck("schematic period jitter, tt/27/1.8", "jitter", NOMINAL, False))


def _netlist(rc: bool) -> Path | None:
    if not rc:
        return None
    from ..signoff.extract import frozen_netlist
    return frozen_netlist(BLOCK, rc=True)[0]


def _jobs(deck: Deck, speed: Speed, block) -> tuple[list[Job], float]:
    """The deck's job(s) in one setting, and the simulated time in ns."""
    net = _netlist(deck.rc)
    p = block.params
    tstop = default_tstop_ns(block, net)
    if deck.kind == "tran":
        op = starts(p.stages, deck.cond.vdd, 0, symmetric=False)[0]
        return [tran_job(block, p, deck.cond, op, netlist=net, speed=speed, label=f"bench-sim {deck.name}")], tstop
    if deck.kind == "mc":
        from dataclasses import replace

        from .montecarlo import mc_job
        return [mc_job(block, p, replace(deck.cond, mismatch=True), [1], netlist=net, speed=speed)], tstop
    from .jitter import noise_density, ring_jitter_jobs
    nd = noise_density(block, deck.cond)
    j = ring_jitter_jobs(block, nd, deck.cond, f_est=_f_est(block), netlist=net, speed=speed)[0]
    return [j], _deck_tstop_ns(j.deck)


def _f_est(block) -> float:
    """The jitter deck's length follows the frequency: the schematic start-up's (FAST) figure."""
    p = block.params
    op = starts(p.stages, NOMINAL.vdd, 0, symmetric=False)[0]
    (d,) = run_jobs([tran_job(block, p, NOMINAL, op)], what="bench-sim", quiet=True)
    return result(d, NOMINAL.vdd, p.stages, "op")["freq_hz"]


def _deck_tstop_ns(deck: str) -> float:
    import re
    from .runner import _seconds
    return _seconds(re.search(r"^tran\s+\S+\s+(\S+)", deck, flags=re.M).group(1)) * 1e9


def _figures(deck: Deck, d: Path, block) -> dict:
    p = block.params
    if deck.kind == "tran":
        r = result(d, deck.cond.vdd, p.stages, "op")
    elif deck.kind == "mc":
        sub = d / "sample_1"
        sub.mkdir(exist_ok=True)
        for name, target in (("out.txt", "mc_1.txt"), ("meas.txt", "meas_1.txt")):
            if not (sub / name).is_symlink():
                (sub / name).symlink_to(d / target)
        r = result(sub, deck.cond.vdd, p.stages, 1)
    else:
        from .jitter import jitter_from_file
        j = jitter_from_file(d / "jitter.txt", deck.cond, p.stages)
        return {"jitter_s": j["jitter_rms_s"], "ci95_s": j["ci95_s"], "periods": j["periods"]}
    return {"status": r["status"], "mode": r["mode"], "freq_hz": r["freq_hz"], "duty": r["duty"],
            "spacing_deg": r["spacing_deg"], "idd_a": r["idd_a"]}


def f_interval(n_a: int, n_b: int, level: float = 0.95) -> tuple[float, float]:
    """95 % interval of s_b^2 / s_a^2 for two samples of n_b and n_a periods of equal variance."""
    from scipy import stats
    q = (1 - level) / 2
    return float(stats.f.ppf(q, n_b - 1, n_a - 1)), float(stats.f.ppf(1 - q, n_b - 1, n_a - 1))


def agreement(a: dict, b: dict) -> list[str]:
    """Where the figures of two settings of one deck differ beyond TOL (empty: they agree)."""
    bad = []
    if "jitter_s" in a:
        lo, hi = f_interval(a["periods"], b["periods"])
        ratio = (b["jitter_s"] / a["jitter_s"]) ** 2
        if not lo <= ratio <= hi:
            bad.append(f"jitter variance ratio {ratio:.3f} outside the 95 % F interval {lo:.3f}..{hi:.3f}")
        return bad
    if (a["status"], a["mode"]) != (b["status"], b["mode"]):
        return [f"status/mode {a['status']}/{a['mode']} vs {b['status']}/{b['mode']}"]
    if abs(b["freq_hz"] / a["freq_hz"] - 1) > TOL["freq_rel"]:
        bad.append(f"frequency {100 * (b['freq_hz'] / a['freq_hz'] - 1):+.3f} %")
    ds = np.abs(np.subtract(a["spacing_deg"], b["spacing_deg"]))
    if len(a["spacing_deg"]) != len(b["spacing_deg"]) or np.max(ds) > TOL["spacing_deg"]:
        bad.append(f"spacing differs by up to {np.max(ds):.3f} deg")
    dd = np.abs(np.subtract(a["duty"], b["duty"]))
    if np.max(dd) > TOL["duty_abs"]:
        bad.append(f"duty differs by up to {100 * np.max(dd):.3f} %-points")
    if abs(b["idd_a"] / a["idd_a"] - 1) > TOL["idd_rel"]:
        bad.append(f"supply current {100 * (b['idd_a'] / a['idd_a'] - 1):+.3f} %")
    return bad


def run(decks=DECKS) -> list[dict]:
    block = blocks.load(BLOCK)
    plan = []
    for deck in decks:
        for name, speed in (("today", TODAY), ("fast", fast(_netlist(deck.rc)))):
            jobs, ns = _jobs(deck, speed, block)
            plan.append((deck, name, jobs[0], ns))
    dirs = run_jobs([j for *_, j, _ in plan], what="bench-sim")
    rows = []
    for i in range(0, len(plan), 2):
        deck = plan[i][0]
        row = {"deck": deck.name}
        for (_, name, _, ns), d in zip(plan[i:i + 2], dirs[i:i + 2]):
            cpu = float((d / "cpu_s").read_text())
            row[name] = {"cpu_s": cpu, "sim_ns": ns, "ns_per_cpu_s": ns / cpu, "fig": _figures(deck, d, block)}
        row["ratio"] = row["fast"]["ns_per_cpu_s"] / row["today"]["ns_per_cpu_s"]
        row["disagree"] = agreement(row["today"]["fig"], row["fast"]["fig"])
        rows.append(row)
    return rows


def _diff_text(a: dict, b: dict, f95=None) -> str:
    if "jitter_s" in a:
        lo, hi = f95
        return (f"jitter {a['jitter_s'] * 1e12:.4f} -> {b['jitter_s'] * 1e12:.4f} ps ({a['periods']} / {b['periods']} "
                f"periods; variance ratio {(b['jitter_s'] / a['jitter_s']) ** 2:.3f}, 95 % F interval {lo:.3f}..{hi:.3f})")
    return (f"f {a['freq_hz'] / 1e9:.5f} -> {b['freq_hz'] / 1e9:.5f} GHz ({100 * (b['freq_hz'] / a['freq_hz'] - 1):+.3f} %); "
            f"spacing max |d| {np.max(np.abs(np.subtract(a['spacing_deg'], b['spacing_deg']))):.4f} deg; "
            f"duty max |d| {100 * np.max(np.abs(np.subtract(a['duty'], b['duty']))):.3f} %-pt; "
            f"current {100 * (b['idd_a'] / a['idd_a'] - 1):+.3f} %")


def settings() -> dict:
    """The two settings as plain data (what the report records and report_problems compares)."""
    def one(s: Speed) -> dict:
        return {"model_lib": Path(s.model_lib).name, "options": s.options, "tmax_ps": s.tmax_ps}
    from .runner import FAST, FAST_EXTRACTED
    return {"today": one(TODAY), "fast": one(FAST), "fast_extracted": one(FAST_EXTRACTED)}


def report_data(rows: list[dict], seconds: float) -> dict:
    """What reports/sim-throughput.md shows: run()'s rows (a jitter deck with the 95 % F interval of its
    variance ratio), the wall time, the tolerances, both settings, and which extraction the RC decks ran on
    (the RC netlist's name and the extraction sources' key, spec.summary.extraction_key)."""
    from ..spec.summary import extraction_key
    rows = [r | ({"f_interval": f_interval(r["today"]["fig"]["periods"], r["fast"]["fig"]["periods"])}
                 if "jitter_s" in r["today"]["fig"] else {}) for r in rows]
    from ..views import rc_scope
    net = _netlist(True)
    return {"rows": rows, "seconds": seconds, "tol": dict(TOL), "settings": settings(),
            "rc_netlist": net.name, "extraction_key": extraction_key(),
            # what the RC decks' netlist holds, read off it (issue 47): the report's words on its scope come from this
            "rc_scope": rc_scope.read(net, blocks.load(BLOCK).params.subckt)}


RC_DECKS = tuple(d.name for d in DECKS if d.rc)


def report_problems(data: dict | None, key: str) -> list[str]:
    """Why the committed report does not show that today's settings agree with the old ones on the RC
    decks of this extraction (empty: it does). CI runs the schematic deck in both settings itself; the RC
    decks' old-settings runs (740-1200 CPU-s each on the every-net extraction) are run by `make bench-sim`
    and read from its report. Every RC row's agreement is recomputed from its stored figures."""
    if not isinstance(data, dict):
        return ["no report data"]
    bad = []
    if data.get("extraction_key") != key:
        bad.append(f"made on extraction {data.get('extraction_key')!r}, this checkout's is {key!r}: run `make bench-sim`")
    if data.get("settings") != settings():
        bad.append(f"made with settings {data.get('settings')!r}, today's are {settings()!r}: run `make bench-sim`")
    if data.get("tol") != TOL:
        bad.append(f"tolerances {data.get('tol')!r}, the benchmark's are {TOL!r}")
    rows = {r.get("deck"): r for r in data.get("rows") or [] if isinstance(r, dict)}
    for name in RC_DECKS:
        r = rows.get(name)
        if r is None:
            bad.append(f"{name}: not in the report")
            continue
        try:
            d = agreement(r["today"]["fig"], r["fast"]["fig"])
        except (KeyError, TypeError, ValueError) as e:
            bad.append(f"{name}: figures unreadable ({type(e).__name__}: {e})")
            continue
        if d:
            bad.append(f"{name}: " + "; ".join(d))
    return bad


def render(data: dict) -> str:
    """reports/sim-throughput.md from report_data's dict (pure)."""
    from ..views import rc_scope
    rows, seconds, tol = data["rows"], data["seconds"], data["tol"]
    L = ["# Simulation throughput: the settings before issue 14 against today's", "",
         "Generated by `make bench-sim` (src/dervish/benches/throughput.py; the module docstring names the "
         "decks and settings). Throughput = simulated ns per CPU-second of the ngspice process (wait4 "
         "user + system time). *before* = `runner.TODAY` (combined kit library, Sparse, max step 2 ps); "
         "*now* = `runner.fast(netlist)` (FET-only library derived from the kit's, KLU, max step 5 ps on the "
         "schematic, 6 ps on the extracted netlist).", "",
         "| deck | CPU s before | CPU s now | ns / CPU-s before | ns / CPU-s now | ratio | figures (before -> now) | agree |",
         "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        a, b = r["today"], r["fast"]
        L.append(f"| {r['deck']} | {a['cpu_s']:.1f} | {b['cpu_s']:.1f} | {a['ns_per_cpu_s']:.3f} | {b['ns_per_cpu_s']:.3f} | "
                 f"{r['ratio']:.2f} | {_diff_text(a['fig'], b['fig'], r.get('f_interval'))} | "
                 f"{'yes' if not r['disagree'] else 'NO: ' + '; '.join(r['disagree'])} |")
    rc = [r["ratio"] for r in rows if r["deck"].startswith("RC")]
    rc_cpu = [r["today"]["cpu_s"] for r in rows if r["deck"].startswith("RC")]
    L += ["", f"Targets: ratio >= 3 on the RC decks (worst here {min(rc):.2f}); |df| <= {100 * tol['freq_rel']:.1f} %, "
          f"spacing within {tol['spacing_deg']} deg, duty within {100 * tol['duty_abs']:.1f} %-points, current within "
          f"{100 * tol['idd_rel']:.1f} %, jitter variance ratio inside its 95 % F interval: "
          f"{'met on every deck' if all(not r['disagree'] for r in rows) else 'NOT met (see the table)'}.",
          "", f"RC decks on `{data['rc_netlist']}` (extraction sources key `{data['extraction_key']}`; "
          f"{rc_scope.read_off(data.get('rc_scope'), data['rc_netlist'])}: {rc_scope.short_words(data.get('rc_scope'))})."
          f"{rc_scope.note(data.get('rc_scope'), data['rc_netlist'])} CI (tests/test_throughput.py) runs the schematic "
          "start-up in both settings and reads the RC rows from this report's data; the old settings took "
          f"{min(rc_cpu):.0f} .. {max(rc_cpu):.0f} CPU-s per RC deck here.",
          "", f"Wall time of the run that published this report: {seconds:.0f} s (both settings of every deck, in "
          "parallel; a result already in build/sim is reused, not run again, so only the CPU seconds above time the "
          "settings).", ""]
    return "\n".join(L)


def main() -> int:
    require()          # no process kit: one line on stderr, exit 2
    t0 = time.time()
    rows = run()
    from ..views.trace import publish
    text = publish(REPORT, render, report_data(rows, time.time() - t0))
    print(text)
    return 0 if all(not r["disagree"] for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
