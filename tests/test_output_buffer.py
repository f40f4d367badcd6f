"""The output-buffer candidate of octal-sampler (blocks/octal-sampler/candidate-buffered.yaml):
its configuration, netlist, bench wiring (start states on the ring nodes, sampler buffers on their
own rail) and the duty it fixes at sf/-40 C/1.62 V."""
from pathlib import Path

import pytest

from dervish import blocks
from dervish.benches.conditions import Condition
from dervish.benches.tran import Case, simulate, starts
from dervish.generators import netlist
from dervish.generators.params import OutputBuffer, ParamError

CANDIDATE = blocks.BLOCKS_DIR / "octal-sampler" / "candidate-buffered.yaml"
DUTY_CORNER = Condition("sf", 1.62, -40)       # where the signed-off block's duty fails (schematic)


@pytest.fixture(scope="module")
def cand():
    return blocks.load("octal-sampler", CANDIDATE)


def test_candidate_is_the_block_plus_its_overrides(cand):
    base = blocks.load("octal-sampler")
    assert cand.params.l == 0.22 and cand.params.output_buffer == OutputBuffer(inv1=3, inv2=6)
    assert cand.load.supply == "separate" and base.load.supply == "shared"
    for k in ("stages", "alpha", "wn", "wp", "fingers", "trim"):
        assert getattr(cand.params, k) == getattr(base.params, k), k
    assert cand.bench == base.bench and cand.intended_mode == base.intended_mode


def test_bad_buffer_and_supply_rejected():
    p = blocks.load("octal-sampler").params
    with pytest.raises(ParamError):
        type(p)(**{**p.__dict__, "output_buffer": OutputBuffer(inv1=0)})
    with pytest.raises(ParamError):
        type(p)(**{**p.__dict__, "output_buffer": OutputBuffer(wn=0.3)})
    with pytest.raises(ParamError):
        blocks.Load(wn=1, wp=2, l=0.15, cout_ff=10, supply="elsewhere")


def buffer_errors(text: str, p) -> list[str]:
    """What is wrong with a buffered netlist: each port ph<i> driven only by inv2 (input m<i>, its fingers),
    m<i> only by inv1 (input r<i>), and no device inside listening to a port."""
    devs = [ln.split() for ln in text.splitlines() if ln.startswith("x")]
    errs = []
    for i in range(p.stages):
        drivers = [d for d in devs if d[1] == f"ph{i}"]
        if sorted(d[0] for d in drivers) != [f"xon{i}_2", f"xop{i}_2"] or not all(d[2] == f"m{i}" and f"nf={p.output_buffer.inv2}" in d for d in drivers):
            errs.append(f"ph{i} drivers {[d[0] for d in drivers]}")
        first = [d for d in devs if d[1] == f"m{i}"]
        if sorted(d[0] for d in first) != [f"xon{i}_1", f"xop{i}_1"] or not all(d[2] == f"r{i}" for d in first):
            errs.append(f"m{i} drivers {[(d[0], d[2]) for d in first]}")
        if [d for d in devs if d[2] == f"ph{i}"]:
            errs.append(f"a gate listens to port ph{i}")
    return errs


def test_buffered_netlist_drives_ports_only_through_two_inverters(cand):
    p = cand.params
    text = netlist(p, backend="jinja")
    assert text.count(".subckt octal_sampler vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 trim0 trim1 trim2") == 1
    base = netlist(blocks.load("octal-sampler").params, backend="jinja")
    assert sum(ln.startswith("x") for ln in text.splitlines()) == sum(ln.startswith("x") for ln in base.splitlines()) + 4 * p.stages
    assert buffer_errors(text, p) == []


@pytest.mark.parametrize("fault", [("xon3_1 m3 r3 ", "xon3_1 m3 ph3 "), ("xop5_2 ph5 m5 ", "xop5_2 ph5 r5 ")])
def test_buffer_check_catches_planted_miswiring(cand, fault):
    text = netlist(cand.params, backend="jinja")
    assert fault[0] in text
    assert buffer_errors(text.replace(fault[0], fault[1]), cand.params)


def test_layout_generator_refuses_the_candidate(cand):
    from dervish.layout.floorplan import Floorplan
    with pytest.raises(ValueError, match="output buffers"):
        Floorplan(cand.params)


def test_bench_sets_ring_nodes_and_separates_the_sampler_rail(cand):
    op, rnd = starts(8, 1.8, 1)[0], starts(8, 1.8, 1)[2]
    d_op = Case(cand, cand.params, DUTY_CORNER, op).job().deck
    d_rnd = Case(cand, cand.params, DUTY_CORNER, rnd).job().deck
    assert "ikick 0 xdut.r0 " in d_op and ".ic v(xdut.r0)=" in d_rnd
    assert "xload0 ph0 vload vss sampler_load" in d_op and "\nvload vload 0 1.62\n" in d_op
    base = blocks.load("octal-sampler")
    d_base = Case(base, base.params, DUTY_CORNER, op).job().deck
    assert "ikick 0 ph0 " in d_base and "xload0 ph0 vdd vss sampler_load" in d_base and "vload" not in d_base


@pytest.mark.sim
def test_buffer_fixes_the_duty_where_the_signed_off_block_fails(cand):
    """Both at sf/-40 C/1.62 V, code 7 (the worst duty of the signed-off full form), OP start."""
    base = blocks.load("octal-sampler")
    op = starts(8, DUTY_CORNER.vdd, 0, symmetric=False)[0]
    rb, rc = simulate([Case(base, base.params, DUTY_CORNER, op, code=7),
                       Case(cand, cand.params, DUTY_CORNER, op, code=7)], what="output buffer duty")
    assert rb["status"] == rc["status"] == "oscillating" and rb["mode"] == rc["mode"] == 3
    assert min(rb["duty"]) < 0.45                              # the signed-off block fails here
    assert 0.47 <= min(rc["duty"]) and max(rc["duty"]) <= 0.53, rc["duty"]
    assert "idd_load_a" not in rb and 0 < rc["idd_load_a"] < rc["idd_a"]


def test_unit_stage_bench_loads_the_node_as_the_block_does(cand):
    """Behind an output buffer the ring node sees inv1, not the sampler buffer (gain, C, noise)."""
    from dervish.benches.conditions import NOMINAL
    from dervish.benches.unitstage import deck
    base = blocks.load("octal-sampler")
    d_c = deck(cand, cand.params, NOMINAL, 4, 0.8, "dc")
    d_b = deck(base, base.params, NOMINAL, 4, 0.8, "dc")
    assert "xon_1 bm out vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.22 nf=3" in d_c and "xload bo vdd vss sampler_load" in d_c
    assert "xload out vdd vss sampler_load" in d_b and "xon_1" not in d_b
