"""octal-sampler's output buffer (block.yaml `output_buffer: {inv1: 2, stages: 1}`): its netlist (each
port one inverter fed from the antiphase ring node), the two-inverter option, the bench wiring (start
states and kicks on the ring nodes, the sampler buffers on their own rail) and the duty it fixes at
sf/-40 C/1.62 V, where the unbuffered ring fails."""
from dataclasses import replace

import pytest

from dervish import blocks
from dervish.benches.conditions import NOMINAL, Condition
from dervish.benches.tran import Case, simulate, starts
from dervish.generators import netlist
from dervish.generators.jinja_backend import fmt
from dervish.generators.params import OutputBuffer, ParamError

DUTY_CORNER = Condition("sf", 1.62, -40)       # where the unbuffered ring's duty fails (schematic)


@pytest.fixture(scope="module")
def octal():
    return blocks.load("octal-sampler")


@pytest.fixture(scope="module")
def unbuffered(octal):
    return replace(octal, params=replace(octal.params, output_buffer=None))


def test_block_takes_the_antiphase_buffer(octal):
    p = octal.params
    ob = octal.raw["ring"]["output_buffer"]          # block.yaml: one inverter of two fingers, its own finger
    assert (p.output_buffer.inv1, p.output_buffer.stages) == (2, 1) == (ob["inv1"], ob["stages"])
    assert p.output_buffer.widths(p) == (ob.get("wn", p.wn), ob.get("wp", p.wp))
    assert octal.load.supply == "separate"
    assert [p.output_buffer.inverters(p, i)[0][1] for i in range(8)] == [f"r{(i + 4) % 8}" for i in range(8)]


def test_bad_buffer_and_supply_rejected(octal):
    p = octal.params
    for ob in (OutputBuffer(inv1=0), OutputBuffer(wn=0.3), OutputBuffer(stages=3), OutputBuffer(l=0.1)):
        with pytest.raises(ParamError):
            replace(p, output_buffer=ob)
    with pytest.raises(ParamError, match="N must be even"):
        replace(p, stages=5, alpha=(1, 1.5, 0, 0), trim=None, output_buffer=OutputBuffer(stages=1))
    with pytest.raises(ParamError):
        blocks.Load(wn=1, wp=2, l=0.15, cout_ff=10, supply="elsewhere")


def buffer_errors(text: str, p) -> list[str]:
    """What is wrong with a buffered netlist: each port driven only by its buffer's last inverter (the
    right input and fingers), a two-inverter chain's mid node only by its first inverter, and no
    device inside listening to a port."""
    devs = [ln.split() for ln in text.splitlines() if ln.startswith("x")]
    errs = []
    for i in range(p.stages):
        chain = p.output_buffer.inverters(p, i)
        for inv, a, y, f in chain:
            drivers = [d for d in devs if d[1] == y]
            if sorted(d[0] for d in drivers) != [f"xon{i}_{inv}", f"xop{i}_{inv}"] or \
                    not all(d[2] == a and f"nf={f}" in d for d in drivers):
                errs.append(f"{y} drivers {[(d[0], d[2]) for d in drivers]}")
        if [d for d in devs if d[2] == f"ph{i}"]:
            errs.append(f"a gate listens to port ph{i}")
    return errs


def test_buffered_netlist_drives_each_port_from_the_antiphase_node(octal, unbuffered):
    p = octal.params
    text = netlist(p, backend="jinja")
    assert text.count(".subckt octal_sampler vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 trim0 trim1 trim2") == 1
    base = netlist(unbuffered.params, backend="jinja")
    assert sum(ln.startswith("x") for ln in text.splitlines()) == sum(ln.startswith("x") for ln in base.splitlines()) + 2 * p.stages
    assert buffer_errors(text, p) == []
    bwn, _ = p.output_buffer.widths(p)
    assert f"xon0_1 ph0 r4 vss vss sky130_fd_pr__nfet_01v8 w={fmt(2 * bwn)} l={fmt(p.output_buffer.length(p))} nf=2" in text
    # the committed netlist is this one
    assert octal.netlist_path.read_text() == text


def test_two_inverter_option(octal):
    p = replace(octal.params, output_buffer=OutputBuffer(inv1=3, inv2=6, stages=2, l=0.2))
    text = netlist(p, backend="jinja")
    assert buffer_errors(text, p) == []
    assert f"xon3_1 m3 r3 vss vss sky130_fd_pr__nfet_01v8 w={fmt(3 * p.wn)} l=0.2 nf=3" in text
    assert f"xop3_2 ph3 m3 vdd vdd sky130_fd_pr__pfet_01v8 w={fmt(6 * p.wp)} l=0.2 nf=6" in text


@pytest.mark.parametrize("fault", [("xon3_1 ph3 r7 ", "xon3_1 ph3 r3 "), ("xop5_1 ph5 r1 ", "xop5_1 ph5 ph1 ")])
def test_buffer_check_catches_planted_miswiring(octal, fault):
    text = netlist(octal.params, backend="jinja")
    assert fault[0] in text
    assert buffer_errors(text.replace(fault[0], fault[1]), octal.params)


def test_bench_sets_ring_nodes_and_separates_the_sampler_rail(octal, unbuffered):
    op, sym = starts(8, 1.8, 1)[0], starts(8, 1.8, 1)[1]
    d_op = Case(octal, octal.params, DUTY_CORNER, op).job().deck
    d_sym = Case(octal, octal.params, DUTY_CORNER, sym).job().deck
    assert "ikick 0 xdut.r0 " in d_op and ".ic v(xdut.r0)=0.0000" in d_sym
    assert "xload0 ph0 vload vss sampler_load" in d_op and "\nvload vload 0 1.62\n" in d_op
    assert "v(xdut.r7)" in d_sym.split("wrdata")[1]        # ring nodes saved: symmetric-equilibrium check
    shared = replace(unbuffered, load=replace(unbuffered.load, supply="shared"))
    d_base = Case(shared, shared.params, DUTY_CORNER, op).job().deck
    assert "ikick 0 ph0 " in d_base and "xload0 ph0 vdd vss sampler_load" in d_base and "vload" not in d_base


@pytest.mark.sim
def test_buffer_fixes_the_duty_where_the_unbuffered_ring_fails(octal, unbuffered):
    """Both at sf/-40 C/1.62 V, code 7 (the worst duty of the unbuffered full form), OP start."""
    op = starts(8, DUTY_CORNER.vdd, 0, symmetric=False)[0]
    rb, rc = simulate([Case(unbuffered, unbuffered.params, DUTY_CORNER, op, code=7),
                       Case(octal, octal.params, DUTY_CORNER, op, code=7)], what="output buffer duty")
    assert rb["status"] == rc["status"] == "oscillating" and rb["mode"] == rc["mode"] == 3
    assert min(rb["duty"]) < 0.45                              # the unbuffered ring fails here
    assert 0.47 <= min(rc["duty"]) and max(rc["duty"]) <= 0.53, rc["duty"]
    assert 0 < rc["idd_load_a"] < rc["idd_a"]


def test_unit_stage_bench_loads_the_node_as_the_block_does(octal, unbuffered):
    """Behind an output buffer the ring node sees the buffer inverter, not the sampler buffer."""
    from dervish.benches.unitstage import deck
    d_c = deck(octal, octal.params, NOMINAL, 4, 0.8, "dc")
    d_b = deck(unbuffered, unbuffered.params, NOMINAL, 4, 0.8, "dc")
    p = octal.params
    bwn, _ = p.output_buffer.widths(p)
    assert f"xon_1 bo out vss vss sky130_fd_pr__nfet_01v8 w={fmt(2 * bwn)} l={fmt(p.output_buffer.length(p))} nf=2" in d_c
    assert "xload bo vdd vss sampler_load" in d_c
    assert "xon_2" not in d_c
    assert "xload out vdd vss sampler_load" in d_b and "xon_1" not in d_b


@pytest.mark.sim
def test_planted_fault_strong_port_nfet_fails_duty_row(octal, tmp_path):
    """One port's buffer nfet made 3x wider: that port's high time shrinks and the duty row fails, while
    the ring keeps mode 3 and the other ports keep their duty."""
    from dervish.faults import strengthen_port_nfet
    from dervish.spec.table import load
    text = octal.netlist_path.read_text()
    bad = tmp_path / "port_nfet_strong.spice"
    bad.write_text(strengthen_port_nfet(text, 2))
    import re
    (w, l, nf), = re.findall(r"^xon2_1 ph2 r6 vss vss sky130_fd_pr__nfet_01v8 w=(\S+) l=(\S+) nf=(\d+)$", text, re.M)
    assert f"xon2_1 ph2 r6 vss vss sky130_fd_pr__nfet_01v8 w={3 * float(w):g} l={l} nf={3 * int(nf)}" in bad.read_text()
    assert bad.read_text().count("\n") == text.count("\n") and sum(
        a != b for a, b in zip(text.splitlines(), bad.read_text().splitlines())) == 1      # that one line alone
    op = starts(8, NOMINAL.vdd, 0, symmetric=False)[0]
    r = simulate([Case(octal, octal.params, NOMINAL, op, netlist=bad)], what="fault: port nfet strengthened")[0]
    assert r["status"] == "oscillating" and r["mode"] == 3
    row = [x for x in load("octal-sampler") if x.id == "duty"][0]
    assert not row.judge((min(r["duty"]), max(r["duty"])))[0], r["duty"]
    assert min(r["duty"]) == r["duty"][2] and all(0.45 <= d <= 0.55 for i, d in enumerate(r["duty"]) if i != 2)
