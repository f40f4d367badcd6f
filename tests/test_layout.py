"""Layout of octal-sampler and its sign-off: the positive flow once per session, and planted
faults (each on an edited copy under build/layout-faults/, never on the sources) that every
check must catch. Needs magic, netgen and klayout on PATH and the sky130A kit."""
from __future__ import annotations

import dataclasses

import pytest

from dervish import BUILD
from dervish.blocks import load
from dervish.layout import build
from dervish.signoff import drc, extract, faults, guardring, lvs
from dervish.signoff.flow import Design, edited_copy, ensure_layout

BLOCK = "octal-sampler"
FAULTS = BUILD / "layout-faults"


@pytest.fixture(scope="session")
def signed():
    """Build the layout fresh and run every sign-off step once."""
    d = ensure_layout(BLOCK, force=True)
    out = {"design": d,
           "magic": drc.magic_drc(d), "klayout": drc.klayout_drc(d), "guardring": guardring.check(d),
           "lvs": lvs.lvs(d)}
    out["c"], out["rc"] = extract.extract_pex(d)
    out["phase"] = extract.phase_caps(d)
    out["area"] = extract.area(d)
    return out


@pytest.fixture(scope="session")
def fp():
    return faults.floorplan(BLOCK)


def fault(signed, name: str, tcl: str) -> Design:
    return edited_copy(signed["design"], FAULTS / name, tcl, why=name)


# ------------------------------------------------------------------ positive flow
def test_layout_has_every_finger(signed, fp):
    text = (signed["design"].dir / f"{signed['design'].cell}.lvs.spice").read_text()
    exp = fp.devices_expected()
    assert text.count("sky130_fd_pr__nfet_01v8 ") == exp["nfet"]
    assert text.count("sky130_fd_pr__pfet_01v8 ") == exp["pfet"]
    # only the kit's two core devices, nothing else (no ideal elements, no cells)
    body = [ln for ln in text.splitlines() if ln and ln[0] in "XxRrCcLlVvIiEeGgFfHhDdMmQq"]
    assert all(ln.split()[0][0] in "Xx" for ln in body)
    assert {ln.split()[5] for ln in body} <= {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}


def test_magic_drc_zero(signed):
    assert signed["magic"].count == 0, signed["magic"].summary()


def test_klayout_drc_zero(signed):
    assert signed["klayout"].count == 0, signed["klayout"].summary()


def test_guard_rings_ok(signed):
    g = signed["guardring"]
    assert g.ok, g.summary()
    assert g.data["p"]["outside"] == 0 and g.data["n"]["outside"] == 0


def test_lvs_matches(signed):
    r = signed["lvs"]
    assert r.match and r.unique and r.pins_match and not r.property_errors, r.summary()


def test_extracted_netlists(signed):
    p = load(BLOCK).params
    for rc in (True, False):
        path = extract.extracted_netlist(BLOCK, rc=rc)
        assert path.exists() and path.is_relative_to(BUILD)
        assert extract.subckt_ports(path, p.subckt) == p.ports
    text = signed["rc"].read_text()
    assert any(ln.startswith("R") for ln in text.splitlines()), "extresist put no resistor in the RC netlist"
    assert any(ln.startswith("C") for ln in signed["c"].read_text().splitlines())


def test_phase_capacitance_spread(signed):
    ph = signed["phase"]
    assert len(ph["caps_ff"]) == load(BLOCK).params.stages
    assert all(v > 1.0 for v in ph["caps_ff"].values())
    print("phase-node wiring capacitance (fF):", {k: round(v, 3) for k, v in ph["caps_ff"].items()},
          f"spread {ph['spread_pct']:.2f} %")
    assert ph["spread_pct"] < 2.0


# the layout's budget for the wiring of a phase node (docs/layout.md): at most this much extracted
# capacitance per node, the nodes within SPREAD_MAX_PCT of each other
WIRING_C_MAX_FF = 15.0
SPREAD_MAX_PCT = 2.0


def test_phase_capacitance_budget(signed):
    """Every phase node's extracted wiring capacitance (to the substrate, the supplies and every other
    net) within the budget, and the nodes matched."""
    ph = signed["phase"]
    over = {k: round(v, 2) for k, v in ph["caps_ff"].items() if v > WIRING_C_MAX_FF}
    assert not over, f"wiring capacitance above {WIRING_C_MAX_FF} fF: {over}"
    assert ph["spread_pct"] <= SPREAD_MAX_PCT, f"spread {ph['spread_pct']:.2f} % > {SPREAD_MAX_PCT} %"


def test_rc_netlist_is_small_and_faithful(signed):
    """The RC netlist: resistance on the phase nodes only, a few hundred resistors, every resistor node
    reached from its port, and the same capacitance per phase node as the C netlist (extract.rc_cleanup
    raises otherwise; its statistics are checked here)."""
    import json
    stats = json.loads((signed["design"].dir / "rc_stats.json").read_text())
    assert 0 < stats["resistors"] <= 500, stats
    assert stats["nets"] == [f"ph{i}" for i in range(load(BLOCK).params.stages)]
    c = extract.node_caps(signed["c"])
    rc = extract.node_caps(signed["rc"])
    for net in stats["nets"]:
        total = sum(v for n, v in rc.items() if n == net or n.startswith(net + "."))
        assert abs(total - c[net]) <= 0.02 * c[net], (net, total, c[net])


def test_area(signed):
    a = signed["area"]
    assert 0 < a["mm2"] < 0.01 and a["um2"] == pytest.approx(a["width_um"] * a["height_um"])


def test_layout_follows_the_parameters(tmp_path_factory):
    """Same generator, other sizes (wider nfet, longer pfet, no long trim switch): still LVS clean,
    so nothing in the layout is typed in for octal-sampler's numbers."""
    p0 = load(BLOCK).params
    trim = dataclasses.replace(p0.trim, switch_l=None) if hasattr(p0.trim, "switch_l") else p0.trim
    p = dataclasses.replace(p0, wn=0.6, wp=2.0, trim=trim)
    out = BUILD / "layout-variants" / "wide"
    build(BLOCK, params=p, out_dir=out, quiet=True)
    d = Design(cell=p.subckt, dir=out, block=BLOCK, p=p)
    assert drc.magic_drc(d, quiet=True).count == 0
    assert lvs.lvs(d, quiet=True).match


# ------------------------------------------------------------------ planted faults
def test_fault_shorted_phases_fails_lvs(signed, fp):
    d = fault(signed, "short-ph0-ph1", faults.short_phases(fp, 0, 1))
    r = lvs.lvs(d)
    assert not r.match and not r.unique, r.summary()


def test_fault_open_net_fails_lvs(signed, fp):
    d = fault(signed, "open-ph0", faults.open_net(fp, 0, "out"))
    r = lvs.lvs(d)
    assert not r.match and not r.unique, r.summary()


def test_fault_missized_device_is_a_property_error(signed, fp):
    tcl, what = faults.missize(fp, 0, "na1", 100)
    d = fault(signed, "missized-a1", tcl)
    r = lvs.lvs(d)
    assert not r.match and r.property_errors, f"{what}: {r.summary()}"


def test_fault_poly_spacing_fails_drc(signed, fp):
    d = fault(signed, "poly-spacing", faults.poly_spacing(fp, 100))
    m = drc.magic_drc(d)
    assert m.count > 0 and any("poly.2" in rule for rule in m.rules), m.summary()
    k = drc.klayout_drc(d)
    assert k.count > 0 and any(c.startswith("poly.2") for c in k.rules), k.summary()


@pytest.mark.parametrize("which,how", [("p", "deleted"), ("p", "broken"), ("p", "untied"), ("n", "deleted"),
                                       ("n", "untied")])
def test_fault_guard_ring_fails_rule(signed, fp, which, how):
    tcl = {"deleted": faults.ring_deleted, "broken": faults.ring_broken, "untied": faults.ring_untied}[how](fp, which)
    d = fault(signed, f"ring-{which}-{how}", tcl)
    g = guardring.check(d)
    assert not g.ok, g.summary()
    assert not g.data[which]["ok"]


def test_phase_routing_is_matched(signed):
    """Measured on the GDS: every phase net has the same drawn area and length on every layer."""
    rt = extract.phase_routing(signed["design"])
    assert all(rt["nets"][f"ph{i}"] for i in range(load(BLOCK).params.stages))
    assert {"met2", "met3"} <= set(rt["layers"])
    worst = max(rt["spread_pct"].values())
    assert worst < 0.5, {k: v for k, v in rt["spread_pct"].items() if v >= 0.5}


def test_netgen_counts_shorted_dummies():
    """Why the dummies are poly on field: netgen keeps a transistor with all four pins on one net
    as a device, so dummy transistors would break the match (see docs/layout.md)."""
    from dervish.signoff.netgen import compare
    d = BUILD / "layout-variants" / "netgen-dummy"
    d.mkdir(parents=True, exist_ok=True)
    inv = ("X0 y a vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.25\n"
           "X1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25\n")
    dummies = ("X2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.25\n"
               "X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25\n")
    (d / "lay.spice").write_text(f".subckt inv vdd vss a y\n{inv}{dummies}.ends\n")
    (d / "sch.spice").write_text(f".subckt inv vdd vss a y\n{inv}.ends\n")
    (d / "lay0.spice").write_text(f".subckt inv vdd vss a y\n{inv}.ends\n")
    assert not compare(d / "lay.spice", "inv", d / "sch.spice", "inv", d / "with").match
    assert compare(d / "lay0.spice", "inv", d / "sch.spice", "inv", d / "without").match


def test_fixed_paths_are_common_centroid(fp):
    """Every stage's fixed-path fingers have one common centroid, per path and device type (NMOS and
    PMOS apart): a linear gradient in any direction shifts every stage's paths alike. The halves are
    point images about the block centre, so the common centroid lies on the centre line (y = 0) and
    within a column of the centre in x."""
    cents = {}
    for i in range(fp.n):
        for k in "np":
            paths = {}
            for h in "AB":
                for dev, net, (x1, y1, x2, y2) in fp.feat["gates"][(i, h, k)]:
                    if dev[1] == "a":
                        paths.setdefault(dev[1:], []).append(((x1 + x2) / 2, (y1 + y2) / 2))
            for path, pts in paths.items():
                cents.setdefault((k, path), []).append((sum(x for x, _ in pts) / len(pts), sum(y for _, y in pts) / len(pts)))
    assert cents
    for (k, path), cs in cents.items():
        assert len(cs) == fp.n, (k, path)
        xs, ys = [c[0] for c in cs], [c[1] for c in cs]
        assert max(xs) - min(xs) < 1 and max(abs(y) for y in ys) < 1, (k, path, xs, ys)
        assert abs(xs[0] - fp.xm) < fp.col_pitch, (k, path, xs[0] - fp.xm)


def test_inverter_unit_is_clean():
    """First rung: one inverter from the same row/ring code is DRC clean (both tools), has its
    guard rings, and matches its two-transistor netlist."""
    from dervish.layout.unit import build_inverter
    from dervish.signoff.netgen import compare
    p = load(BLOCK).params
    r = build_inverter(p, BUILD / "layout-variants" / "inverter")
    d = Design(cell="inv", dir=r["dir"], block=BLOCK)
    assert drc.magic_drc(d).count == 0
    assert drc.klayout_drc(d).count == 0
    assert guardring.check(d).ok
    lay = lvs.extract_lvs(d)
    res = compare(lay, "inv", r["schematic"], "inv", r["dir"] / "lvs")
    assert res.match, res.summary()
