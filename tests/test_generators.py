"""Netlist generators: both backends, device content, sizing, equivalence (netgen), ngspice smoke
run, committed netlists, CLI errors.

The slow external runs (hdl21 subprocess, netgen, ngspice) are done once per session in fixtures
that run them in parallel (at most 3 at a time); the tests then check their results."""
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from dervish import blocks
from dervish.generators import RingParams, TrimParams, hdl21_available, netlist
from dervish.benches.runner import MODEL_LIB, write_spiceinit
from dervish.signoff.netgen import compare
from helpers import run_cli

BLOCKS = blocks.names()
BACKENDS = ("jinja", "hdl21")
DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
JOBS = 3   # other engineers share the machine


def test_hdl21_backend_is_installed():
    """`make test` installs .venv-hdl21 (`make hdl21`, an error when it fails): every hdl21 test below
    runs, none is skipped."""
    assert hdl21_available(), "the hdl21 backend is missing: run `make hdl21`"


def backends_param():
    return list(BACKENDS)


def pmap(fn, items):
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        return list(ex.map(fn, items))


# ---------------------------------------------------------------- parsing SPICE (both styles)
def cards(text: str) -> list[str]:
    """Logical cards: comments dropped, `+` continuation lines joined."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise AssertionError("continuation line before any card")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parse_value(v: str) -> float:
    return float(v.strip("'{}\""))


def parse_subckt(text: str) -> dict:
    """{'name', 'ports', 'devices': {inst: (nodes, model, {param: value})}, 'outside': [cards]}"""
    cs = cards(text)
    starts = [i for i, c in enumerate(cs) if c.lower().startswith(".subckt")]
    assert len(starts) == 1, f"expected exactly one .subckt, found {len(starts)}"
    s = starts[0]
    ends = [i for i, c in enumerate(cs) if c.lower().startswith(".ends")]
    assert len(ends) == 1 and ends[0] > s
    e = ends[0]
    head = cs[s].split()
    devices, others = {}, []
    for c in cs[s + 1:e]:
        toks = c.split()
        params = {}
        while toks and "=" in toks[-1]:
            k, v = toks.pop().split("=", 1)
            params[k.lower()] = v
        devices[toks[0].lower()] = (tuple(toks[1:-1]), toks[-1], params)
        others.append(c)
    return {"name": head[1], "ports": head[2:], "devices": devices, "cards": others,
            "outside": cs[:s] + cs[e + 1:]}


def canonical(parsed: dict) -> dict:
    """Device -> (nodes, model, w, l, nf), numbers as floats: backend-independent."""
    return {n: (nodes, model, parse_value(pr["w"]), parse_value(pr["l"]), int(parse_value(pr["nf"])))
            for n, (nodes, model, pr) in parsed["devices"].items()}


# ---------------------------------------------------------------- session fixtures (parallel)
@pytest.fixture(scope="session")
def params():
    return {b: blocks.load(b).params for b in BLOCKS}


@pytest.fixture(scope="session")
def netlists(params):
    """{(block, backend): text}; hdl21 generations run in parallel."""
    keys = [(b, be) for b in BLOCKS for be in BACKENDS]
    texts = pmap(lambda k: netlist(params[k[0]], backend=k[1]), keys)
    return dict(zip(keys, texts))


@pytest.fixture(scope="session")
def netlist_files(netlists, tmp_path_factory):
    d = tmp_path_factory.mktemp("netlists")
    out = {}
    for (b, be), text in netlists.items():
        out[(b, be)] = d / f"{b}.{be}.spice"
        out[(b, be)].write_text(text)
    return out


# ---------------------------------------------------------------- generation, content, sizes
@pytest.mark.parametrize("backend", backends_param())
@pytest.mark.parametrize("block", BLOCKS)
def test_generates_flat_subckt_with_ports(block, backend, netlists, params):
    p = params[block]
    s = parse_subckt(netlists[(block, backend)])
    assert s["name"].lower() == p.subckt
    assert s["ports"] == p.ports
    n_dev = 2 * p.stages * len(p.path_fingers) + (4 * p.stages * p.trim.bits + 2 * p.trim.bits if p.trim else 0)
    n_dev += 2 * p.stages * (p.output_buffer.stages if p.output_buffer else 0)
    assert len(s["devices"]) == n_dev


@pytest.mark.parametrize("backend", backends_param())
@pytest.mark.parametrize("block", BLOCKS)
def test_only_the_two_1v8_devices(block, backend, netlists):
    s = parse_subckt(netlists[(block, backend)])
    assert s["outside"] == [], f"cards outside the block subcircuit: {s['outside'][:3]}"
    for c in s["cards"]:
        assert c[0].lower() == "x", f"not a subcircuit device card (R/C/L/E/G/B/V/I/M...): {c}"
        assert not c.startswith("."), c
    models = {model for _, model, _ in s["devices"].values()}
    assert models == DEVICES
    for name, (nodes, model, pr) in s["devices"].items():
        assert len(nodes) == 4, name
        assert set(pr) == {"w", "l", "nf"}, f"{name}: unexpected instance parameters {sorted(pr)}"
        body = "vdd" if model.endswith("pfet_01v8") else "vss"
        assert nodes[3] == body, f"{name}: bulk on {nodes[3]}"
    text = netlists[(block, backend)].lower()
    assert ".model" not in text and ".include" not in text and ".lib" not in text


@pytest.mark.parametrize("backend", backends_param())
def test_sizes_are_plain_microns(backend, netlists, params):
    p = params["octal-sampler"]
    n = p.path_fingers[1]
    dev = parse_subckt(netlists[("octal-sampler", backend)])["devices"]
    _, model, pr = dev["xmn0_a1"]
    assert model == "sky130_fd_pr__nfet_01v8"
    assert parse_value(pr["w"]) == pytest.approx(n * p.wn, abs=1e-9)     # e.g. 1.8, not 1.8e-06
    assert parse_value(pr["l"]) == pytest.approx(p.l, abs=1e-9)
    assert int(parse_value(pr["nf"])) == n
    _, model, pr = dev["xmp0_a1"]
    assert model == "sky130_fd_pr__pfet_01v8" and parse_value(pr["w"]) == pytest.approx(n * p.wp, abs=1e-9)
    for name, (_, _, pr) in dev.items():        # every size within the kit range, in microns
        assert 0.42 - 1e-9 <= parse_value(pr["w"]) / int(parse_value(pr["nf"])) < 100, name
        assert 0.15 - 1e-9 <= parse_value(pr["l"]) < 100, name
        assert not re.search(r"[a-z]", pr["w"].strip("'")), f"{name}: w={pr['w']} has a unit/suffix"


@pytest.mark.parametrize("block", BLOCKS)
def test_backends_give_the_same_devices(block, netlists):
    """Stricter than netgen (which ignores nf and merges parallel devices): same instances, nets,
    models, w, l, nf."""
    j = canonical(parse_subckt(netlists[(block, "jinja")]))
    h = canonical(parse_subckt(netlists[(block, "hdl21")]))
    assert h == j


@pytest.mark.parametrize("ob", [None, {"inv1": 3, "inv2": 6, "stages": 2, "l": 0.2}])
def test_backends_give_the_same_buffered_devices(ob):
    """The output buffer through both backends: octal-sampler's own (one inverter from the antiphase
    node) and the two-inverter option with its own length."""
    from dataclasses import replace
    from dervish.generators.params import OutputBuffer
    c = blocks.load("octal-sampler").params
    if ob:
        c = replace(c, output_buffer=OutputBuffer(**ob))
    j = canonical(parse_subckt(netlist(c, backend="jinja")))
    h = canonical(parse_subckt(netlist(c, backend="hdl21")))
    assert h == j
    bwn, _ = c.output_buffer.widths(c)
    if ob:
        nodes, model, w, l, nf = j["xon0_2"]
        assert (nodes, model, l, nf) == (("ph0", "m0", "vss", "vss"), "sky130_fd_pr__nfet_01v8", 0.2, 6)
    else:
        nodes, model, w, l, nf = j["xon0_1"]
        assert (nodes, model, l, nf) == (("ph0", "r4", "vss", "vss"), "sky130_fd_pr__nfet_01v8", c.l, 2)
    assert w == pytest.approx(nf * bwn)


def test_auto_backend(params):
    text = netlist(params["quad-clock"], backend="auto")
    assert "hdl21 backend" in text and "jinja backend" not in text


def test_auto_backend_without_hdl21_is_an_error(params, monkeypatch, tmp_path):
    """No silent fall-back: without .venv-hdl21 "auto" refuses and names the way to the Jinja2 backend."""
    import dervish.generators as g
    from dervish.generators import ParamError
    monkeypatch.setattr(g, "HDL21_PYTHON", tmp_path / "no-venv" / "python")
    with pytest.raises(ParamError, match="--backend jinja"):
        g.netlist(params["quad-clock"], backend="auto")
    assert "jinja backend" in g.netlist(params["quad-clock"], backend="jinja")


def test_hdl21_not_in_main_venv():
    """hdl21 lives in .venv-hdl21 only (its wheel ships a top-level `tests` package)."""
    import importlib.util
    assert importlib.util.find_spec("hdl21") is None
    assert importlib.util.find_spec("sky130_hdl21") is None


# ---------------------------------------------------------------- realised alpha
ADHOC = [
    RingParams(name="a", stages=5, alpha=(1, 0.3, 0.7, 0.13), fingers=5, trim=None),
    RingParams(name="b", stages=8, alpha=(1, 0, 0, 0.46, 0, 1, 0), fingers=4, trim=TrimParams(path=6)),
    RingParams(name="c", stages=7, alpha=(1, 1.37, 0, 0.22, 0, 0), fingers=6, trim=TrimParams(bits=2, path=2)),
    RingParams(name="d", stages=4, alpha=(1, 0.6, 0), fingers=3, trim=None),
]


@pytest.mark.parametrize("p", [blocks.load(b).params for b in BLOCKS] + ADHOC, ids=lambda p: p.name)
def test_realised_alpha_within_quantisation(p):
    tol = 1 / (2 * p.fingers) + 1e-12
    real = p.realised_alpha(0)
    for a, r in zip(p.alpha, real):
        assert abs(a - r) <= tol
        assert (a == 0) == (r == 0)
    # and the netlist realises exactly that: fixed-path nfet width over path 1's width
    dev = canonical(parse_subckt(netlist(p, backend="jinja")))
    width = {}
    for name, (_, _, w, _, _) in dev.items():
        m = re.fullmatch(r"xmn0_a(\d+)", name)
        if m:
            width[int(m.group(1))] = w
    assert [width.get(k, 0.0) / width[1] for k in range(1, p.stages)] == pytest.approx(real, abs=1e-9)
    if p.trim:
        seg = sum(w for n, (_, _, w, _, _) in dev.items() if re.fullmatch(r"xtn0_b\d+_in", n))
        assert seg / p.wn == pytest.approx((1 << p.trim.bits) - 1)   # 1 + 2 + 4 ... unit fingers
        top = p.realised_alpha((1 << p.trim.bits) - 1)[p.trim.path - 1]
        assert top == pytest.approx(real[p.trim.path - 1] + p.trim.stack_factor * seg / p.wn / p.fingers)


def test_quantisation_bound_is_tight():
    """The bound is reached, so the check above is not vacuous: a = 1.125 with M = 4."""
    p = RingParams(name="q", stages=4, alpha=(1, 1.125, 0), fingers=4, trim=None)
    assert abs(p.realised_alpha(0)[1] - 1.125) == pytest.approx(1 / 8)


# ---------------------------------------------------------------- netgen equivalence
def _plant_resize(text: str, inst: str) -> str:
    """Double the width of one device (works on both one-line and hdl21's multi-line cards)."""
    lines = text.splitlines(keepends=True)
    for i, ln in enumerate(lines):
        if ln.split() and ln.split()[0].lower() == inst:
            for j in range(i, min(i + 4, len(lines))):
                m = re.search(r"\bw='?([0-9.]+)'?", lines[j])
                if m:
                    lines[j] = lines[j][:m.start(1)] + f"{2 * float(m.group(1)):g}" + lines[j][m.end(1):]
                    return "".join(lines)
    raise AssertionError(f"{inst} not found")


def _plant_rename(text: str, inst: str) -> str:
    """Move one device's drain to a new net (one-line Jinja card)."""
    out, done = [], False
    for ln in text.splitlines(keepends=True):
        t = ln.split()
        if t and t[0].lower() == inst:
            t[1] = t[1] + "_x"
            ln, done = " ".join(t) + "\n", True
        out.append(ln)
    assert done
    return "".join(out)


@pytest.fixture(scope="session")
def lvs(netlist_files, params, tmp_path_factory):
    """All netgen runs: hdl21 vs jinja per block, plus planted faults on quad-clock."""
    root = tmp_path_factory.mktemp("netgen")
    jobs = {}
    for b in BLOCKS:
        if (b, "hdl21") in netlist_files:
            jobs[b] = (netlist_files[(b, "hdl21")], netlist_files[(b, "jinja")])
    b = "quad-clock"
    hd = netlist_files.get((b, "hdl21"), netlist_files[(b, "jinja")])
    jd = netlist_files[(b, "jinja")]
    (root / "resized.spice").write_text(_plant_resize(hd.read_text(), "xmp1_a2"))
    (root / "renamed.spice").write_text(_plant_rename(jd.read_text(), "xmn2_a1"))
    (root / "internal.spice").write_text(jd.read_text().replace("tn0_b1", "tn0_b1_renamed"))
    jobs["fault:resized"] = (root / "resized.spice", jd)
    jobs["fault:renamed"] = (hd, root / "renamed.spice")
    jobs["ok:internal-renamed-everywhere"] = (hd, root / "internal.spice")

    def run(item):
        key, (a, c) = item
        cell = params[b if ":" in key else key].subckt
        return key, compare(a, cell, c, cell, root / key.replace(":", "_"))
    return dict(pmap(run, list(jobs.items())))


@pytest.mark.parametrize("block", BLOCKS)
def test_netgen_hdl21_equals_jinja(block, lvs):
    r = lvs[block]
    assert r.match and r.unique and r.pins_match and not r.property_errors, r.summary() + "\n" + "\n".join(r.details)
    assert r.summary().startswith("MATCH (unique, pins equal, no property errors)")


def test_netgen_catches_resized_device(lvs):
    # netgen either reports the w property error or, resolving the ring's rotational symmetry by
    # property value, fails to map the phase pins; both are a MISMATCH
    r = lvs["fault:resized"]
    assert not r.match and r.summary().startswith("MISMATCH"), r.summary()
    assert r.property_errors or not r.pins_match or not r.unique


def test_netgen_catches_moved_net(lvs):
    r = lvs["fault:renamed"]
    assert not r.match and not r.unique, r.summary()


def test_netgen_ignores_consistent_internal_rename(lvs):
    """Control for the two above: renaming an internal net everywhere is no fault."""
    assert lvs["ok:internal-renamed-everywhere"].match, lvs["ok:internal-renamed-everywhere"].summary()


# ---------------------------------------------------------------- ngspice .op smoke run
def _op(item):
    (block, backend), path, p, work = item
    work.mkdir(parents=True, exist_ok=True)
    write_spiceinit(work)
    shutil.copy(path, work / "block.spice")
    pins = " ".join("vdd" if q == "vdd" else "0" if q == "vss" or q.startswith("trim") else q
                    for q in p.ports)
    deck = work / "op.spice"
    deck.write_text(f"""* {block} ({backend}) .op smoke run
.lib {MODEL_LIB} tt
.include block.spice
vdd vdd 0 1.8
x1 {pins} {p.subckt}
.control
op
print i(vdd)
.endc
.end
""")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True, timeout=300)
    return (block, backend), proc


@pytest.fixture(scope="session")
def op_runs(netlist_files, params, tmp_path_factory):
    root = tmp_path_factory.mktemp("ngspice")
    items = [(k, f, params[k[0]], root / f"{k[0]}.{k[1]}") for k, f in netlist_files.items()]
    return dict(pmap(_op, items))


def _idd(proc) -> float:
    m = re.search(r"^i\(vdd\)\s*=\s*(\S+)", proc.stdout, flags=re.M)
    assert m, proc.stdout[-2000:] + proc.stderr[-2000:]
    return float(m.group(1))


@pytest.mark.parametrize("backend", backends_param())
@pytest.mark.parametrize("block", BLOCKS)
def test_ngspice_op_converges(block, backend, op_runs):
    proc = op_runs[(block, backend)]
    log = proc.stdout + proc.stderr
    assert proc.returncode == 0, log[-3000:]
    for bad in ("no convergence", "singular matrix", "error", "unknown subckt", "could not find"):
        assert bad not in log.lower(), f"{bad!r} in ngspice output:\n{log[-3000:]}"
    idd = _idd(proc)
    assert math.isfinite(idd) and 1e-6 < -idd < 0.1, idd     # the ring sits at its DC point drawing current


@pytest.mark.parametrize("block", BLOCKS)
def test_ngspice_backends_same_current(block, op_runs):
    """Same circuit for the simulator too (catches instance parameters that differ from the kit defaults)."""
    assert _idd(op_runs[(block, "hdl21")]) == pytest.approx(_idd(op_runs[(block, "jinja")]), rel=1e-6)


# ---------------------------------------------------------------- committed netlists
def committed_diff(committed: str, fresh: str) -> list[str]:
    """Lines that differ between a committed netlist and a fresh regeneration ([] = up to date)."""
    import difflib
    return [ln for ln in difflib.unified_diff(committed.splitlines(), fresh.splitlines(), "committed", "fresh",
                                              lineterm="", n=0)]


@pytest.fixture(scope="session")
def fresh_jinja():
    res = pmap(lambda b: run_cli("netlist", b, "--backend", "jinja"), BLOCKS)
    return dict(zip(BLOCKS, res))


@pytest.mark.parametrize("block", BLOCKS)
def test_committed_netlist_is_fresh(block, fresh_jinja):
    proc = fresh_jinja[block]
    assert proc.returncode == 0, proc.stderr
    committed = blocks.load(block).netlist_path.read_text()
    diff = committed_diff(committed, proc.stdout)
    assert diff == [], (f"blocks/{block}/{block}.spice is stale; regenerate with "
                        f"`dervish netlist {block} --backend jinja -o blocks/{block}/{block}.spice`:\n"
                        + "\n".join(diff[:20]))


def test_committed_check_catches_planted_change(fresh_jinja, tmp_path):
    fresh = fresh_jinja["quad-clock"].stdout
    planted = tmp_path / "quad-clock.spice"
    planted.write_text(_plant_resize(fresh, "xmn0_a1"))
    diff = committed_diff(planted.read_text(), fresh)
    assert any(d.startswith("-xmn0_a1") for d in diff) and any(d.startswith("+xmn0_a1") for d in diff)
    assert committed_diff(fresh, fresh) == []


# ---------------------------------------------------------------- CLI
def test_cli_writes_file(tmp_path):
    out = tmp_path / "sub" / "r.spice"
    p = run_cli("netlist", "--stages", "5", "--alpha", "1,1.5,0,0", "--wn", "0.42", "--wp", "1.5", "--l", "0.25",
                "--backend", "jinja", "-o", str(out))
    assert p.returncode == 0, p.stderr
    assert "realised alpha [1.0, 1.5, 0.0, 0.0]" in p.stdout
    s = parse_subckt(out.read_text())
    assert s["name"] == "ring" and s["ports"] == ["vdd", "vss"] + [f"ph{i}" for i in range(5)]


@pytest.mark.parametrize("args, words", [
    (("--stages", "4", "--alpha", "1,1"), "needs 3"),
    (("--stages", "4", "--alpha", "0.5,1,0"), "a1"),
    (("--stages", "4", "--alpha", "1,1,0", "--wn", "0.3"), "minimum width"),
    (("--stages", "4", "--alpha", "1,1,0", "--wp", "0.41"), "minimum width"),
    (("--stages", "4", "--alpha", "1,1,0", "--l", "0.1"), "minimum length"),
    (("no-such-block",), "unknown block"),
    (("quad-clock", "--backend", "verilog"), "unknown backend"),
], ids=["alpha-length", "a1", "wn", "wp", "l", "unknown-block", "unknown-backend"])
def test_cli_errors(args, words):
    p = run_cli("netlist", *args)
    assert p.returncode == 2, (p.returncode, p.stderr)
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("dervish: error:") and words in lines[0], p.stderr
    assert "Traceback" not in p.stderr and p.stdout == ""


# ---------------------------------------------------------------- Monte Carlo view: a finger per instance
def test_monte_carlo_view_has_a_device_per_finger(params):
    from dervish.generators.jinja_backend import netlist as jinja_netlist
    p = params["octal-sampler"]
    merged = canonical(parse_subckt(jinja_netlist(p)))
    sep = canonical(parse_subckt(jinja_netlist(p, separate_fingers=True)))
    assert all(nf == 1 for *_, nf in sep.values())
    # every merged device nf=n, width n w, becomes n instances <name>_0 .. <name>_<n-1> of width w, same nets
    want = {f"{name}_{f}": (nodes, model, w / nf, l, 1) for name, (nodes, model, w, l, nf) in merged.items()
            for f in range(nf)}
    assert sep.keys() == want.keys()
    for k, v in want.items():
        assert sep[k][:2] == v[:2] and sep[k][2] == pytest.approx(v[2]) and sep[k][3:] == v[3:], k


def test_monte_carlo_view_is_the_same_circuit_for_netgen(params, tmp_path):
    from dervish.generators.jinja_backend import netlist as jinja_netlist
    p = params["octal-sampler"]
    a, b = tmp_path / "merged.spice", tmp_path / "separate.spice"
    a.write_text(jinja_netlist(p))
    b.write_text(jinja_netlist(p, separate_fingers=True))
    r = compare(a, p.subckt, b, p.subckt, tmp_path / "netgen")
    assert r.match and not r.property_errors, r.summary()


@pytest.mark.sim
def test_monte_carlo_view_simulates_like_the_merged_netlist():
    """Without mismatch the two forms are one circuit: the same frequency, duty and current at tt."""
    from dervish.benches.conditions import NOMINAL
    from dervish.benches.runner import FAST, run_jobs
    from dervish.benches.tran import result, starts, tran_job, write_netlist
    b = blocks.load("octal-sampler")
    op = starts(b.params.stages, NOMINAL.vdd, 0, symmetric=False)[0]
    jobs = [tran_job(b, b.params, NOMINAL, op, netlist=net, speed=FAST, tstop_ns=b.bench["tstop_ns"], label=lab)
            for lab, net in (("merged", write_netlist(b.params)),
                             ("separate", write_netlist(b.params, separate_fingers=True)))]
    ra, rb = [result(d, NOMINAL.vdd, b.params.stages, "op") for d in run_jobs(jobs, what="MC view")]
    assert ra["status"] == rb["status"] == "oscillating" and ra["mode"] == rb["mode"] == 3
    assert rb["freq_hz"] == pytest.approx(ra["freq_hz"], rel=2e-4)
    assert rb["idd_a"] == pytest.approx(ra["idd_a"], rel=2e-4)
    assert max(abs(x - y) for x, y in zip(ra["duty"], rb["duty"])) < 2e-4
