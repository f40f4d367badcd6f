"""LVS alone fails a damaged schematic (issue 39): two ports swapped on the .subckt line, vdd and vss swapped
on it, one device's W or L just past the kit's netgen tolerance (0.01 relative on W and L of nfet_01v8 /
pfet_01v8), and passes a W just inside it. Each damage is applied to a copy of the schematic netlist that the
current block.yaml generates (Design.schematic_text, the Jinja2 backend), for every laid-out block, and
compared with that block's layout extraction by the project's LVS compare (signoff.lvs.compare_with); the five
netlists handed over with the issue (tests/fixtures/c-lvs-damage/) are compared with octal-sampler's layout
with their README's verdicts; and garbled inputs (no .subckt line, an empty or missing layout netlist) fail.

The layout is extracted once per block and session, from a copy of its .mag under build/lvsdamage/<block>/
(so a concurrent rebuild of build/layout/<block> does not change it under these tests). Needs magic and
netgen on PATH and the kit at $PDK_ROOT/$PDK, like tests/test_layout.py."""
from __future__ import annotations

import re
import shutil
import time
from collections import Counter
from pathlib import Path

import pytest

from dervish import BUILD, REPO
from dervish.blocks import all_names
from dervish.signoff import lvs
from dervish.signoff.flow import Design, ensure_layout
from dervish.signoff.netgen import PortsUnreadable, compare, port_order_problem, subckt_ports
from dervish.spec.summary import judged_on

FIXTURES = Path(__file__).parent / "fixtures" / "c-lvs-damage"
OUT = BUILD / "lvsdamage"
FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")     # the devices the kit's setup gives tolerance 0.01


def laid_out_blocks() -> list[str]:
    """The blocks with a layout to sign off: those whose spec.yaml judges rows on an extracted netlist
    (`judged_on` naming rc or c; spec.summary.judged_on), which only a laid-out block has."""
    return [b for b in all_names() if (REPO / "blocks" / b / "spec.yaml").exists()
            and any(f["netlist"] != "schematic" for f in judged_on(b))]


BLOCKS = laid_out_blocks()
DAMAGES = ["none", "ports-swapped-signal", "ports-swapped-vdd-vss", "w-x1.011", "l-x1.011", "w-x1.009"]


# ------------------------------------------------------------------ damages, applied to text
def _subckt_index(lines: list[str], cell: str) -> int:
    hits = [i for i, ln in enumerate(lines) if ln.split()[:2] and ln.split()[0].lower() == ".subckt"
            and ln.split()[1].lower() == cell.lower()]
    assert len(hits) == 1, f"{len(hits)} .subckt {cell} lines"
    assert not lines[hits[0] + 1].lstrip().startswith("+"), "the generator now continues its .subckt line"
    return hits[0]


def swap_ports(text: str, cell: str, a: str, b: str) -> str:
    """Ports a and b swapped on the .subckt line of `cell` (nothing else changed)."""
    lines = text.splitlines(keepends=True)
    i = _subckt_index(lines, cell)
    tok = lines[i].split()
    ia, ib = tok.index(a, 2), tok.index(b, 2)
    tok[ia], tok[ib] = b, a
    lines[i] = " ".join(tok) + "\n"
    return "".join(lines)


def drop_subckt_line(text: str, cell: str) -> str:
    lines = text.splitlines(keepends=True)
    del lines[_subckt_index(lines, cell)]
    return "".join(lines)


def transistors(text: str) -> list[list[str]]:
    return [ln.split() for ln in text.splitlines()
            if ln[:1].lower() in "xm" and len(ln.split()) > 5 and ln.split()[5] in FETS]


def picked_device(text: str) -> str:
    """The first transistor line (file order) that no other device parallels: same model, gate and body,
    the same pair of drain/source nets. netgen adds the W of parallel devices before comparing, so a damage
    on one of two parallel devices would reach the comparison diluted; a lone device's W is compared as it is."""
    key = lambda t: (t[5], tuple(sorted((t[1], t[3]))), t[2], t[4])
    devs = transistors(text)
    count = Counter(key(t) for t in devs)
    lone = [t[0] for t in devs if count[key(t)] == 1]
    assert lone, "every transistor has a parallel twin"
    return lone[0]


def scale(text: str, inst: str, prop: str, factor: float) -> str:
    """Device `inst`'s property prop (w or l) multiplied by factor (one-line card, nothing else changed)."""
    out, done = [], False
    for ln in text.splitlines(keepends=True):
        if ln.split()[:1] and ln.split()[0] == inst:
            m = re.search(rf"\b{prop}=([0-9.eE+-]+)", ln)
            assert m, f"{inst} has no {prop}="
            new = format(round(float(m.group(1)) * factor, 9), ".9g")
            ln, done = ln[:m.start(1)] + new + ln[m.end(1):], True
        out.append(ln)
    assert done, f"{inst} not found"
    return "".join(out)


def damaged(text: str, cell: str, ports: list[str], damage: str) -> tuple[str, str]:
    """(the damaged netlist, what was done)."""
    signal = [p for p in ports if p not in ("vdd", "vss")]
    if damage == "none":
        return text, "undamaged"
    if damage == "ports-swapped-signal":
        a, b = signal[1], signal[2]
        return swap_ports(text, cell, a, b), f"{a} and {b} swapped on the .subckt line"
    if damage == "ports-swapped-vdd-vss":
        return swap_ports(text, cell, "vdd", "vss"), "vdd and vss swapped on the .subckt line"
    m = re.fullmatch(r"([wl])-x([0-9.]+)", damage)
    assert m, damage
    inst = picked_device(text)
    return scale(text, inst, m.group(1), float(m.group(2))), f"{inst} {m.group(1).upper()} x{m.group(2)}"


# ------------------------------------------------------------------ the layout, extracted once per block
@pytest.fixture(scope="session")
def extracted():
    """block -> (Design of a private copy of its layout, the LVS extraction, seconds): the block's generated
    layout (ensure_layout: rebuilt only when stale), its .mag copied to build/lvsdamage/<block>/, extracted
    there (Magic `extract all`, `ext2spice lvs`, as `make lvs`)."""
    out = {}
    for block in BLOCKS:
        src = ensure_layout(block, quiet=True)
        dest = OUT / block / "layout"
        if dest.exists():
            shutil.rmtree(dest)
        dest.mkdir(parents=True)
        shutil.copy(src.mag, dest / src.mag.name)
        d = Design(cell=src.cell, dir=dest, block=block)
        t0 = time.monotonic()
        lay = lvs.extract_lvs(d, quiet=True)
        sec = time.monotonic() - t0
        print(f"{block}: Magic extraction for LVS {sec:.1f} s")
        out[block] = (d, lay, sec)
    return out


def run_lvs(extracted, block: str, text: str, name: str):
    d, lay, _ = extracted[block]
    work = OUT / block / name
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    sch = work / f"{d.cell}.schematic.spice"
    sch.write_text(text)
    t0 = time.monotonic()
    r = lvs.compare_with(d, lay, sch, work / "lvs")
    print(f"{block} {name}: {r.summary()} (netgen + port order {time.monotonic() - t0:.2f} s)")
    return r


def test_laid_out_blocks_are_found():
    """The list this file runs on comes from the blocks' spec.yaml; octal-sampler (the fixtures' block) is in it."""
    assert "octal-sampler" in BLOCKS, BLOCKS
    print("laid-out blocks:", BLOCKS)


# ------------------------------------------------------------------ damages on today's netlist, every laid-out block
@pytest.mark.parametrize("damage", DAMAGES)
@pytest.mark.parametrize("block", BLOCKS)
def test_damaged_schematic(extracted, block, damage):
    d = extracted[block][0]
    p = d.params
    text, what = damaged(d.schematic_text, p.subckt, p.ports, damage)
    if damage != "none":
        assert text != d.schematic_text
    r = run_lvs(extracted, block, text, damage)
    msg = f"{block}, {what}: {r.summary()}"
    if damage in ("none", "w-x1.009"):
        assert r.match and r.unique and r.pins_match and not r.property_errors and not r.port_problem, msg
        assert r.summary().startswith("MATCH (unique, pins equal, no property errors)"), msg
        return
    assert not r.match and r.summary().startswith("MISMATCH"), msg
    if damage.startswith("ports-swapped"):
        # netgen alone pairs the pins by name and calls this a unique match; the port order is what fails
        assert r.unique and not r.property_errors and r.netgen_pins, msg
        assert r.port_problem.startswith("port order differs"), msg
        sw = [p.ports.index(x) + 1 for x in (["vdd", "vss"] if "vdd" in damage else
                                              [q for q in p.ports if q not in ("vdd", "vss")][1:3])]
        for pos in sw:
            assert f"position {pos} " in r.port_problem, msg
        assert not r.pins_match
    else:
        assert r.property_errors and not r.port_problem, msg


def swap_port_indices(mag: str, a: str, b: str) -> str:
    """A .mag text with the `port <index>` lines of labels a and b exchanged (the label's line, then its port line)."""
    lines = mag.splitlines(keepends=True)
    at = {}
    for i, ln in enumerate(lines[:-1]):
        t = ln.split()
        if t and t[0] in ("rlabel", "flabel") and t[-1] in (a, b) and lines[i + 1].startswith("port "):
            assert t[-1] not in at, f"two port labels {t[-1]}"
            at[t[-1]] = i + 1
    assert set(at) == {a, b}, at
    ia, ib = lines[at[a]].split(), lines[at[b]].split()
    ia[1], ib[1] = ib[1], ia[1]
    lines[at[a]], lines[at[b]] = " ".join(ia) + "\n", " ".join(ib) + "\n"
    return "".join(lines)


@pytest.mark.parametrize("block", BLOCKS)
def test_layout_port_indices_swapped_fail(extracted, block):
    """The other side of the same check: the layout's ports are ordered by their `port make` index (set from
    the block's ports in draw_pins), not by label name or position. A copy of the layout with two signal ports'
    indices exchanged, extracted, against the undamaged schematic: MISMATCH on the port order."""
    d0 = extracted[block][0]
    p = d0.params
    a, b = [q for q in p.ports if q not in ("vdd", "vss")][1:3]
    dest = OUT / block / "layout-port-index-swapped"
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    (dest / d0.mag.name).write_text(swap_port_indices(d0.mag.read_text(), a, b))
    d = Design(cell=d0.cell, dir=dest, block=block)
    lay = lvs.extract_lvs(d, quiet=True)
    assert subckt_ports(lay, d.cell) == [b if q == a else a if q == b else q for q in p.ports]
    sch = dest / "schematic.spice"
    sch.write_text(d.schematic_text)
    r = lvs.compare_with(d, lay, sch, dest / "lvs")
    ia, ib = p.ports.index(a) + 1, p.ports.index(b) + 1
    assert not r.match and r.port_problem == (f"port order differs: position {ia} layout {b}, schematic {a}; "
                                              f"position {ib} layout {a}, schematic {b}"), r.summary()
    print(f"{block} layout {a}/{b} port indices swapped: {r.summary()}")


# ------------------------------------------------------------------ the netlists handed over with the issue
def fixture_table() -> list[tuple[str, str, str]]:
    """README.md's rows: (file, damage, expected verdict PASS|FAIL)."""
    rows = []
    for ln in (FIXTURES / "README.md").read_text().splitlines():
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) == 3 and cells[0].endswith(".spice"):
            assert cells[2] in ("PASS", "FAIL"), ln
            rows.append((cells[0], cells[1], cells[2]))
    return rows


FIXTURE_ROWS = fixture_table()


def test_fixture_table_lists_every_file():
    assert len(FIXTURE_ROWS) == 5
    assert sorted(f for f, *_ in FIXTURE_ROWS) == sorted(p.name for p in FIXTURES.glob("*.spice"))


@pytest.mark.parametrize("name,damage,expect", FIXTURE_ROWS, ids=[r[0] for r in FIXTURE_ROWS])
def test_handed_over_damage(extracted, name, damage, expect):
    block = "octal-sampler"
    d = extracted[block][0]
    text = (FIXTURES / name).read_text()
    # the files are bdb8f57's netlist with one line damaged: the comparison with today's layout means what the
    # README says only while today's generated netlist is that netlist
    diff = [(a, b) for a, b in zip(text.splitlines(), d.schematic_text.splitlines()) if a != b]
    assert len(text.splitlines()) == len(d.schematic_text.splitlines()) and len(diff) == 1, (
        f"{name} differs from the netlist block.yaml now generates in {len(diff)} lines, not only its damage: "
        "octal-sampler's schematic changed since bdb8f57; cut the fixtures again from the new netlist")
    r = run_lvs(extracted, block, text, "fixture-" + name.removesuffix(".spice"))
    msg = f"{name} ({damage}): {r.summary()}"
    if expect == "PASS":
        assert r.match and not r.port_problem, msg
    else:
        assert not r.match, msg
        if ".subckt line" in damage:
            assert r.unique and r.port_problem.startswith("port order differs"), msg
        else:
            assert r.property_errors and not r.port_problem, msg


# ------------------------------------------------------------------ garbled or missing inputs fail
def test_schematic_without_subckt_line_fails(extracted):
    d = extracted["octal-sampler"][0]
    r = run_lvs(extracted, "octal-sampler", drop_subckt_line(d.schematic_text, d.params.subckt), "no-subckt")
    assert not r.match and not r.pins_match, r.summary()
    assert r.port_problem.startswith("schematic ports unreadable") and "no .subckt" in r.port_problem, r.summary()


@pytest.mark.parametrize("how", ["empty", "missing"])
def test_layout_netlist_empty_or_missing_fails(extracted, how):
    d = extracted["octal-sampler"][0]
    work = OUT / "octal-sampler" / f"layout-{how}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    lay = work / f"{d.cell}.lvs.spice"
    if how == "empty":
        lay.write_text("")
    sch = work / "schematic.spice"
    sch.write_text(d.schematic_text)
    r = lvs.compare_with(d, lay, sch, work / "lvs")
    assert not r.match and not r.unique and not r.pins_match, r.summary()
    assert r.summary().startswith("MISMATCH") and r.port_problem.startswith("layout ports unreadable"), r.summary()
    print(f"layout netlist {how}: {r.summary()}")


def test_netgen_time_out_or_no_setup_fails(extracted):
    """netgen stopped by the time-out, or the kit's setup file missing: a MISMATCH saying so, not an exception
    and not a pass."""
    d, lay, _ = extracted["octal-sampler"]
    work = OUT / "octal-sampler" / "time-out"
    sch = work / "schematic.spice"
    work.mkdir(parents=True, exist_ok=True)
    sch.write_text(d.schematic_text)
    r = compare(lay, d.cell, sch, d.params.subckt, work / "lvs", timeout=0.01)
    assert not r.match and "timed out" in r.final, r.summary()
    r = compare(lay, d.cell, sch, d.params.subckt, work / "lvs", setup=work / "no_setup.tcl")
    assert not r.match and "no_setup.tcl missing" in r.final, r.summary()


def test_netgen_alone_misses_the_swap_the_port_check_catches(extracted):
    """The case of the issue, taken apart: netgen's own verdict on ph1/ph2 swapped is a unique match with
    pins equal; only the port order makes it a MISMATCH."""
    r = compare(extracted["octal-sampler"][1], "octal_sampler", FIXTURES / "ports-swapped-ph1-ph2.spice",
                "octal_sampler", OUT / "octal-sampler" / "netgen-alone")
    assert r.final.startswith("Circuits match uniquely") and r.netgen_pins and not r.property_errors
    assert not r.match and r.port_problem == ("port order differs: position 4 layout ph1, schematic ph2; "
                                              "position 5 layout ph2, schematic ph1"), r.port_problem


# ------------------------------------------------------------------ the port-list reader (no tools)
def test_subckt_ports_reader(tmp_path):
    f = tmp_path / "n.spice"
    f.write_text("* hdl21 style\n.SUBCKT top\n+ vdd vss\n* a comment\n+ a y \n* No parameters\nX1 a y vss vss nfet\n"
                 ".ENDS\n.subckt other q\n.ends\n")
    assert subckt_ports(f, "top") == ["vdd", "vss", "a", "y"]
    assert subckt_ports(f, "TOP") == ["vdd", "vss", "a", "y"]
    f.write_text(".subckt top vdd vss a y w=1 l=2\n.ends\n")
    assert subckt_ports(f, "top") == ["vdd", "vss", "a", "y"]
    f.write_text(".subckt top vdd vss a y params: w=1\n.ends\n")
    assert subckt_ports(f, "top") == ["vdd", "vss", "a", "y"]
    for text, why in [("", "empty"), (".subckt other a\n.ends\n", "no .subckt top"),
                      (".subckt top a\n.ends\n.subckt top a\n.ends\n", "2 times"),
                      (".subckt top\n.ends\n", "no ports")]:
        f.write_text(text)
        with pytest.raises(PortsUnreadable, match=why):
            subckt_ports(f, "top")
    with pytest.raises(PortsUnreadable, match="missing"):
        subckt_ports(tmp_path / "none.spice", "top")


def test_port_order_problem_names_positions():
    assert port_order_problem(["vdd", "vss", "a"], ["VDD", "vss", "a"]) == ""
    assert port_order_problem(["vdd", "vss", "a"], ["vss", "vdd", "a"]) == (
        "port order differs: position 1 layout vdd, schematic vss; position 2 layout vss, schematic vdd")
    assert port_order_problem(["vdd", "vss"], ["vdd", "vss", "a"]) == (
        "port lists differ (2 ports in the layout, 3 in the schematic): position 3 layout (none), schematic a")
    many = port_order_problem(list("abcdef"), list("fedcba"))
    assert many.endswith("; 2 more") and many.count("position") == 4


# ------------------------------------------------------------------ the layout report's verdict
@pytest.mark.parametrize("gate", ["none", "magic", "klayout", "guardring", "lvs port order", "lvs property"])
def test_layout_report_verdict_reads_each_gate(gate):
    """`make layout-report`'s verdict comes from the gates' results, not from words in its text: each failing
    gate alone fails it (a port swap or a property error prints no "FAIL" or "MISMATCH" word of its own)."""
    import copy

    from dervish.signoff.report import verdict
    from trace_cases import layout_report
    d = copy.deepcopy(layout_report())
    if gate == "magic":
        d["magic_errors"] = 1
    elif gate == "klayout":
        d["klayout_errors"] = 1
    elif gate == "guardring":
        d["guardring"]["ok"] = False
    elif gate.startswith("lvs"):
        d["lvs"]["match"] = False
    assert verdict(d) is (gate == "none")
