"""Run ngspice decks in parallel across cores, cache results by deck content, print progress.

A job is a deck text plus the files it includes; its key is the hash of all of them, so the
same simulation is never run twice (the result directory is reused)."""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import BUILD
from ..kit import PDK, PDK_ROOT

SIM_ROOT = BUILD / "sim"
# the kit's combined library: every device of the process (loading it takes ~8 s of every run)
KIT_LIB = PDK_ROOT / PDK / "libs.tech" / "combined" / "sky130.lib.spice"
# what the benches load: the same library sections with only the kit files that the MOSFETs need
# (fet_lib_text); the same model cards and the same mismatch draws (tests/test_throughput.py), in 0.1 s
MODEL_LIB = BUILD / "models" / "sky130_fet.lib.spice"
SPINIT = PDK_ROOT / PDK / "libs.tech" / "ngspice" / "spinit"
# the kit files a MOSFET-only deck needs, per library section: the corner's parameters (the global
# model file reads the resistor and capacitor parameters too), the global models and the FET models
_FET_INCLUDES = re.compile(r"^continuous/(parameters_(fet|res|cap)_\w+|models_global|models_fet)\.spice$")


@lru_cache(maxsize=1)
def fet_lib_text() -> str:
    """Every `.lib` section of the kit's combined library, keeping its parameters and the includes that
    the 1.8 V MOSFETs need (by absolute path into the kit); bipolar, diode, resistor, capacitor and the
    legacy discrete models are left out. Derived from the kit at run time, never committed."""
    src = KIT_LIB.read_text()
    out = [f"* derived by dervish (benches/runner.py fet_lib_text) from {KIT_LIB}: MOSFET models only\n"]
    for m in re.finditer(r"^\.lib (\S+)\n(.*?)^\.endl \1", src, flags=re.S | re.M):
        keep = []
        for ln in m.group(2).splitlines():
            if ln.startswith(".include"):
                f = ln.split()[1].strip("\"'")
                if not _FET_INCLUDES.match(f):
                    continue
                ln = f".include {KIT_LIB.parent / f}"
            keep.append(ln)
        out.append(f".lib {m.group(1)}\n" + "\n".join(keep) + f"\n.endl {m.group(1)}\n")
    if len(out) < 6:
        raise RuntimeError(f"{KIT_LIB}: found {len(out) - 1} library sections, expected the corners tt .. fs and *_mm")
    return "\n".join(out)


def ensure_model_lib() -> Path:
    """Write MODEL_LIB (build/models/) when it is missing or differs from what the kit gives now."""
    text = fet_lib_text()
    if not MODEL_LIB.exists() or MODEL_LIB.read_text() != text:
        MODEL_LIB.parent.mkdir(parents=True, exist_ok=True)
        tmp = MODEL_LIB.with_suffix(f".tmp{os.getpid()}")
        tmp.write_text(text)
        tmp.replace(MODEL_LIB)
    return MODEL_LIB


@dataclass(frozen=True)
class Speed:
    """How a bench deck is simulated (issue 14, reports/sim-throughput.md): the model library, solver
    options and the maximum time step of the transient (None: ngspice's default, min(tstep, span/50))."""
    model_lib: Path
    options: str
    tmax_ps: float | None

    def tran(self, tstep: str, tstop: str) -> str:
        """The deck's transient statement."""
        return f"tran {tstep} {tstop}" + (f" 0 {self.tmax_ps:g}p" if self.tmax_ps else "")


# before issue 14: the kit's combined library, the Sparse solver, maximum step = the 2 ps print step
TODAY = Speed(model_lib=KIT_LIB, options="", tmax_ps=None)
# now: FET-only library, KLU and a maximum step of about T/50 or less at the fastest period a netlist
# runs at: the trapezoidal rule shortens an oscillator's period by ~(2 pi h / T)^2 / 12 (measured -0.055 %
# at h/T = 1/61, -0.084 % at 1/51). 5 ps on the schematic (up to 4.4 GHz), 6 ps on an extracted netlist
# (up to 2.9 GHz); reports/sim-throughput.md. A faster ring (a high trim code at a fast corner) whose phases
# do not settle is run again at half the step (benches/tran.STEPS_PER_PERIOD)
FAST = Speed(model_lib=MODEL_LIB, options="klu", tmax_ps=5.0)
FAST_EXTRACTED = Speed(model_lib=MODEL_LIB, options="klu", tmax_ps=6.0)


def fast(netlist: Path | None) -> Speed:
    """The setting for a deck of the generated schematic (netlist None) or of another netlist (an
    extracted one, or an edited copy, which runs no faster than the schematic)."""
    return FAST if netlist is None else FAST_EXTRACTED
# ngspice built with OpenMP evaluates devices on 2 threads unless told otherwise; two busy-waiting
# threads per job on a machine we already fill with one job per core made 8 parallel jobs 4x slower
# and 2 jobs on 2 cores 3.4x slower (measured). One thread per job, jobs in parallel instead.
ONE_THREAD = "set num_threads=1\n"


def write_spiceinit(dest_dir: Path) -> None:
    """The kit's spinit beside a deck, plus one OpenMP thread per ngspice process."""
    (dest_dir / ".spiceinit").write_text(SPINIT.read_text() + ONE_THREAD)


@dataclass
class Job:
    label: str                       # printed in progress lines: block, corner, seed
    deck: str                        # deck text; refer to outputs by bare file names
    includes: list[Path] = field(default_factory=list)   # files whose content makes the key
    outputs: list[str] = field(default_factory=lambda: ["out.txt"])
    timeout: float = 3600

    def __post_init__(self):
        # the key is fixed when the job is made: an include rewritten later cannot move its result
        h = hashlib.sha256(self.deck.encode())
        for p in self.includes:
            h.update(Path(p).read_bytes())
        if MODEL_LIB.as_posix() in self.deck:      # the derived library: its content is part of the key
            h.update(fet_lib_text().encode())
        h.update(MODEL_LIB.as_posix().encode())
        self._key = h.hexdigest()[:20]

    @property
    def key(self) -> str:
        return self._key

    @property
    def dir(self) -> Path:
        return SIM_ROOT / self.key


def ncores() -> int:
    env = os.environ.get("DERVISH_JOBS")
    if env:
        return max(1, int(env))
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1


def _done(job: Job) -> bool:
    return (job.dir / "done").exists() and all((job.dir / o).exists() for o in job.outputs)


def _run_one(job: Job) -> Path:
    d = job.dir
    if _done(job):
        return d
    tmp = d.with_name(d.name + f".tmp{os.getpid()}_{id(job)}")
    shutil.rmtree(tmp, ignore_errors=True)
    tmp.mkdir(parents=True)
    write_spiceinit(tmp)
    (tmp / "deck.spice").write_text(job.deck)
    with open(tmp / "ngspice.log", "w") as log:
        # one thread per job: jobs run in parallel across cores instead
        env = {**os.environ, "OMP_NUM_THREADS": "1"}
        proc = subprocess.Popen(["ngspice", "-b", "deck.spice"], cwd=tmp, stdout=log, stderr=subprocess.STDOUT,
                                env=env)
        timer = threading.Timer(job.timeout, proc.kill)
        timer.start()
        try:
            # wait4: the exit status and the job's own CPU time (user + system), whatever else the machine
            # runs; CPU seconds are the throughput benchmark's unit (reports/sim-throughput.md)
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
    (tmp / "cpu_s").write_text(f"{usage.ru_utime + usage.ru_stime:.3f}\n")
    missing = [o for o in job.outputs if not (tmp / o).exists()]
    logtext = (tmp / "ngspice.log").read_text(errors="replace")
    aborted = ("simulation(s) aborted" in logtext or "Timestep too small" in logtext) and not _aborted_at_stop(logtext, job.deck)
    if proc.returncode != 0 or missing or aborted:
        tail = (tmp / "ngspice.log").read_text(errors="replace").splitlines()[-15:]
        raise RuntimeError(f"ngspice failed for {job.label} (rc {proc.returncode}, missing {missing}, "
                           f"aborted {aborted}) in {tmp}:\n"
                           + "\n".join(tail))
    (tmp / "done").write_text("ok\n")
    if d.exists():
        shutil.rmtree(tmp)           # another process finished the same job
    else:
        tmp.rename(d)
    return d


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _seconds(v: str) -> float:
    v = v.lower().rstrip("s")
    return float(v[:-1]) * _SCALE[v[-1]] if v and v[-1] in _SCALE else float(v)


def _aborted_at_stop(logtext: str, deck: str) -> bool:
    """ngspice 45 sometimes reports "Timestep too small" on the very last time point (time = tstop)
    after writing the whole run (seen: a buffered ring at sf/-40 C/1.62 V, 24 ns). Only that case is
    not an abort; the caller's measure still checks that the waveform reaches tstop."""
    import re
    m = re.findall(r"Timestep too small; time = ([0-9.eE+-]+)", logtext)
    t = re.search(r"^tran\s+\S+\s+(\S+)", deck, flags=re.M)
    if len(m) != 1 or not t or logtext.count("simulation(s) aborted") > 1:
        return False
    return float(m[0]) >= 0.9999 * _seconds(t.group(1))


def run_jobs(jobs: list[Job], what: str = "sim", quiet: bool = False) -> list[Path]:
    """Run jobs (cached ones are skipped) on all cores; returns result directories in order."""
    SIM_ROOT.mkdir(parents=True, exist_ok=True)
    if any(MODEL_LIB.as_posix() in j.deck for j in jobs):
        ensure_model_lib()
    todo = [j for j in jobs if not _done(j)]
    uniq = {}
    for j in todo:
        uniq.setdefault(j.key, j)
    n = len(uniq)
    if not quiet and len(jobs) > n:
        print(f"[{what}] {len(jobs) - n} of {len(jobs)} results reused from {SIM_ROOT}", flush=True)
    t0 = time.time()
    if n:
        workers = min(ncores(), n)
        if not quiet:
            print(f"[{what}] running {n} ngspice job(s) on {workers} core(s)", flush=True)
        with ThreadPoolExecutor(max_workers=workers) as ex:
            futs = {ex.submit(_timed, j): j for j in uniq.values()}
            for i, f in enumerate(as_completed(futs), 1):
                j = futs[f]
                dt = f.result()
                if not quiet:
                    print(f"[{what}] {i}/{n} done ({n - i} left): {j.label}  {dt:.1f} s", flush=True)
        if not quiet:
            print(f"[{what}] {n} job(s) in {time.time() - t0:.1f} s wall", flush=True)
    return [j.dir for j in jobs]


def _timed(job: Job) -> float:
    t = time.time()
    _run_one(job)
    return time.time() - t


def log(msg: str):
    print(msg, file=sys.stderr, flush=True)
