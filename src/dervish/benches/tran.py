"""Start-up transient bench: random / symmetric / operating-point starts, mode per start."""
from __future__ import annotations

import json
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import BUILD
from ..blocks import Block
from ..generators.jinja_backend import env
from ..generators.params import RingParams
from .conditions import NOMINAL, Condition
from .measure import DRIFTING, SYMMETRIC_EQ, UNSETTLED, MeasureMismatch, analyse_run, compare_meas, meas_figures, read_meas, read_wrdata
from .runner import fast, Job, Speed, run_jobs

NET_DIR = BUILD / "netlists"


@dataclass(frozen=True)
class Start:
    label: str
    seed: object
    ic: tuple[float, ...] | None = None
    uic: bool = False
    kick: str | None = None
    kick_t: str = "20p"


def starts(n: int, vdd: float, seeds: int = 8, symmetric: bool = True, op: bool = True) -> list[Start]:
    """Fixed-seed random starts (uniform 0..VDD per node), the symmetric start, the OP start.

    Start states are `.ic` without `uic`: ngspice solves the operating point with the phase nodes
    held at their start voltages, so every other node (trim stacks, loads, device internals) starts
    consistent with them; `uic` left those at 0 V and could abort the transient at t = 0."""
    out = []
    if op:
        out.append(Start("operating point + 1-node kick", "op", kick="50u"))
    if symmetric:
        out.append(Start("symmetric (all nodes 0 V)", "symmetric", ic=tuple([0.0] * n)))
    for s in range(1, seeds + 1):
        ic = np.random.default_rng(s).uniform(0.0, vdd, n)
        out.append(Start(f"random seed {s}", s, ic=tuple(float(x) for x in ic)))
    return out


def write_netlist(p: RingParams, separate_fingers: bool = False) -> Path:
    """The netlist a bench includes: written from the parameters (jinja backend) into build/;
    `separate_fingers`: the Monte Carlo view (a finger per instance, templates/netlist/stage.j2)."""
    from ..generators.jinja_backend import netlist
    text = netlist(p, separate_fingers=separate_fingers)
    import hashlib
    h = hashlib.sha256(text.encode()).hexdigest()[:12]
    path = NET_DIR / f"{p.name}{'_mc' if separate_fingers else ''}_{h}.spice"
    if not path.exists():
        NET_DIR.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return path


def ring_nodes(p: RingParams) -> list[str]:
    """Where a bench sets start states, kicks and injects noise: the ring's own nodes, seen from the
    top level (behind an output buffer they are internal nodes of the instance xdut)."""
    return [p.ring_node(i) if not p.output_buffer else f"xdut.{p.ring_node(i)}" for i in range(p.stages)]


def default_tstop_ns(block: Block, netlist: Path | None) -> float:
    """The first transient length: block.yaml's `tstop_ns` for the generated schematic, `tstop_extracted_ns`
    for any other netlist (an extracted one runs about half as fast). A run that has not settled by then is
    run again longer (`simulate`), so this sets the cost of the runs that settle, not a limit."""
    b = block.bench
    return float(b.get("tstop_ns", 12) if netlist is None else b.get("tstop_extracted_ns", b.get("tstop_ns", 12)))


def tran_job(block: Block, p: RingParams, cond: Condition, start: Start, code: int | None = None,
             netlist: Path | None = None, tstop_ns: float | None = None, label: str = "",
             speed: Speed | None = None) -> Job:
    speed = speed or fast(netlist)
    tstop = tstop_ns or default_tstop_ns(block, netlist)
    netlist = netlist or write_netlist(p)
    code = block.nominal_code if code is None else code
    deck = env().get_template("bench/tran.spice.j2").render(
        title=f"{p.name} start-up", cond=cond, start=start, model_lib=speed.model_lib, netlist=netlist, speed=speed,
        tstop_s=tstop * 1e-9, phase_ports=[f"ph{i}" for i in range(p.stages)],
        options="", load=block.load, load_rail=block.load.rail, ring_nodes=ring_nodes(p), trim_bits=p.trim.bits if p.trim else 0, code=code,
        # behind an output buffer the ring's own nodes are saved too (symmetric-equilibrium check)
        ring_saves="".join(f" v({r})" for r in ring_nodes(p)) if p.output_buffer else "",
        ports=p.ports, subckt=p.subckt, stages=p.stages,
        tstep=f"{block.bench.get('tstep_ps', 1)}p", tstop=f"{tstop}n")
    return Job(label=label or f"{p.name} {cond.label} code {code} start {start.seed}", deck=deck,
               includes=[netlist])


def _deck_tstop(job_dir: Path) -> float | None:
    import re
    deck = job_dir / "deck.spice"
    if not deck.exists():
        deck = job_dir.parent / "deck.spice"
    m = re.search(r"^tran\s+\S+\s+(\S+)", deck.read_text(), flags=re.M) if deck.exists() else None
    if not m:
        return None
    v = m.group(1).lower()
    scale = {"n": 1e-9, "p": 1e-12, "u": 1e-6}.get(v[-1], 1.0)
    return float(v[:-1] if v[-1] in "npu" else v) * scale


def _measure_key() -> str:
    """Hash of the code that measures a waveform (benches/measure.py and this module): a result cached
    under another key was measured by other code and is measured again."""
    import hashlib
    h = hashlib.sha256()
    for f in (Path(__file__).with_name("measure.py"), Path(__file__)):
        h.update(f.read_bytes())
    return h.hexdigest()[:16]


MEASURE_KEY = _measure_key()


def result(job_dir: Path, vdd: float, n: int, seed) -> dict:
    """Measure a finished tran job (cached as result.json beside the waveform, keyed on MEASURE_KEY). Every
    oscillating run is measured twice, by the Python edge code and by ngspice's .meas in the deck
    (meas.txt); a disagreement beyond measure.MEAS_TOL raises MeasureMismatch."""
    cache = job_dir / "result.json"
    if cache.exists():
        d = json.loads(cache.read_text())
        if d.pop("measure_key", None) == MEASURE_KEY:
            d["seed"] = seed
            return d
    names, data = read_wrdata(job_dir / "out.txt")
    t = data[:, 0]
    tstop = _deck_tstop(job_dir)
    if tstop and t[-1] < 0.999 * tstop:
        raise RuntimeError(f"transient in {job_dir} stopped at {t[-1]:.3e} s of {tstop:.3e} s (see ngspice.log)")
    col = {nm.lower(): j for j, nm in enumerate(names)}
    v = data[:, [col[f"v(ph{i})"] for i in range(n)]]
    idd = data[:, col["i(vdd)"]]
    ring = [col.get(f"v(xdut.r{i})") for i in range(n)]
    v_ring = data[:, ring] if all(j is not None for j in ring) else None
    r = analyse_run(t, v, idd, vdd, seed=seed, v_ring=v_ring).to_json()
    supplies = ["vdd"]
    if "i(vload)" in col and r.get("window_s"):      # the sampler buffers' own rail (load supply "separate")
        w = (t >= r["window_s"][0]) & (t <= r["window_s"][1])
        r["idd_load_a"] = float(-np.trapezoid(data[w, col["i(vload)"]], t[w]) / (t[w][-1] - t[w][0]))
        supplies.append("vload")
    r["meas"] = None
    if r["status"] == "oscillating":
        m = read_meas(job_dir / "meas.txt")
        if m is None:
            raise MeasureMismatch(f"{job_dir}: the run oscillates (python) but its deck wrote no .meas results")
        try:
            mf = meas_figures(m, n, supplies)
        except KeyError as e:
            raise MeasureMismatch(f"{job_dir}: the run oscillates (python) but {e}") from None
        bad = compare_meas(r, mf, supplies, {"vdd": r["idd_a"], "vload": r.get("idd_load_a")})
        if bad:
            raise MeasureMismatch(f"{job_dir}: python edge code and ngspice .meas disagree:\n  " + "\n  ".join(bad))
        r["meas"] = mf
    cache.write_text(json.dumps(r | {"measure_key": MEASURE_KEY}))
    return r


@dataclass(frozen=True)
class Case:
    """One start-up transient: a ring, its conditions, trim code and start state."""
    block: Block
    p: RingParams
    cond: Condition
    start: Start
    code: int | None = None
    tstop_ns: float | None = None
    netlist: Path | None = None
    tag: str = ""
    tmax_ps: float | None = None        # None: the netlist's setting (runner.fast)

    @property
    def speed(self) -> Speed:
        s = fast(self.netlist)
        return s if self.tmax_ps is None else replace(s, tmax_ps=self.tmax_ps)

    def job(self) -> Job:
        label = f"{self.tag or self.p.name} {self.cond.label} code {self.code_used} start {self.start.seed}"
        if self.tmax_ps is not None:
            label += f" step {self.tmax_ps:g} ps"
        return tran_job(self.block, self.p, self.cond, self.start, code=self.code_used, netlist=self.netlist,
                        tstop_ns=self.tstop_ns, label=label, speed=self.speed)

    @property
    def code_used(self) -> int:
        return self.block.nominal_code if self.code is None else self.code


MAX_EXTENSIONS = 3     # a run that has not settled is run again 2x longer, at most three times
# a run whose period has settled but whose phases have not, at fewer than this many maximum steps a period,
# is run again at half the step instead of longer: at ff/-40C/1.98V code 7 (schematic, 5.74 GHz, 174 ps =
# 35 steps of 5 ps) the lags scattered 0.061 deg rms from step to step at 6 ns and at 48 ns alike, past the
# 0.05 deg settling tolerance; at 2.5 ps 0.003 deg, settled in mode 3 at 6 ns
STEPS_PER_PERIOD = 50


def still_settling(r: dict) -> bool:
    """Not settled yet: the period or the phase order still moves (measured: the extracted netlist at
    ss/27 C/1.62 V, codes 5 and 6, drifted 2.2-2.5 deg in the 12 ns window and ran in mode 3 at 36 ns),
    or every node still sits at the symmetric equilibrium (a noiseless deck's start can take ~20 ns to
    leave it). A static latch pattern is final and is not extended."""
    if r["status"] == "irregular":
        return any(UNSETTLED in n or DRIFTING in n for n in r["notes"])
    return r["status"] == "latched" and any(SYMMETRIC_EQ in n for n in r["notes"])


def simulate(cases: list[Case], what: str = "tran") -> list[dict]:
    """Run every case in one parallel batch (cached) and measure each. Settling is judged from the
    period, not a fixed time: a run whose period (or phase order) has not settled by the end is simulated again
    with twice the length (up to MAX_EXTENSIONS times) before it is called irregular."""
    cases = list(cases)
    dirs = run_jobs([c.job() for c in cases], what=what)
    res = [result(d, c.cond.vdd, c.p.stages, c.start.seed) for d, c in zip(dirs, cases)]
    for _ in range(MAX_EXTENSIONS):
        redo = [i for i, r in enumerate(res) if still_settling(r)]
        if not redo:
            break
        longer = []
        for i in redo:
            c = cases[i]
            h = c.speed.tmax_ps
            if DRIFTING in " ".join(res[i]["notes"]) and h and res[i]["period_s"] < STEPS_PER_PERIOD * h * 1e-12:
                cases[i] = replace(c, tmax_ps=h / 2)             # the step cannot resolve the lags: finer, not longer
            else:
                t = c.tstop_ns or default_tstop_ns(c.block, c.netlist)
                cases[i] = replace(c, tstop_ns=2 * t)
            longer.append(cases[i])
        dd = run_jobs([c.job() for c in longer], what=f"{what} (not settled: 2x longer, or a finer step)")
        for i, d in zip(redo, dd):
            res[i] = result(d, cases[i].cond.vdd, cases[i].p.stages, cases[i].start.seed)
    return res


def run_starts(block: Block, cond: Condition = NOMINAL, seeds: int = 8, code: int | None = None,
               p: RingParams | None = None, what: str = "startup", netlist: Path | None = None,
               tstop_ns: float | None = None) -> list[dict]:
    p = p or block.params
    cases = [Case(block, p, cond, s, code=code, netlist=netlist, tstop_ns=tstop_ns)
             for s in starts(p.stages, cond.vdd, seeds)]
    return simulate(cases, what=what)
