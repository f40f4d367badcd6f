"""Layout of octal-sampler and its sign-off: the positive flow once per session, and planted
faults (each on an edited copy under build/layout-faults/, never on the sources) that every
check must catch. Needs magic, netgen and klayout on PATH and the kit at $PDK_ROOT/$PDK."""
from __future__ import annotations

import dataclasses

import pytest

from dervish import BUILD
from dervish.blocks import load
from dervish.generators.params import OutputBuffer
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
    """The ring nodes (r<k> behind the output buffers) carry matched wiring capacitance; the ports
    (the buffers' outputs) are reported beside them."""
    p = load(BLOCK).params
    ph = signed["phase"]
    assert list(ph["caps_ff"]) == [p.ring_node(i) for i in range(p.stages)]
    assert all(v > 1.0 for v in ph["caps_ff"].values())
    print("ring-node wiring capacitance (fF):", {k: round(v, 3) for k, v in ph["caps_ff"].items()},
          f"spread {ph['spread_pct']:.2f} %")
    assert ph["spread_pct"] < 2.0
    if p.output_buffer is not None:
        pp = ph["ports"]
        assert list(pp["caps_ff"]) == [f"ph{i}" for i in range(p.stages)]
        print("port (buffer output) wiring capacitance (fF):", {k: round(v, 3) for k, v in pp["caps_ff"].items()},
              f"spread {pp['spread_pct']:.2f} %")
        assert all(0.1 < v < ph["min_ff"] for v in pp["caps_ff"].values())


def test_buffer_bank_adds_little_and_alike(signed):
    """The output-buffer bank's wiring on the ring nodes, measured against the same block drawn without
    output buffers (its ring nodes are then the ports ph<k>): a little over 1 fF per node, and the same on
    every node (measured 1.27 .. 1.33 fF), so the spread of the ring nodes does not grow."""
    p = load(BLOCK).params
    assert p.output_buffer is not None, "octal-sampler's block.yaml draws an output buffer per port"
    q = dataclasses.replace(p, output_buffer=None)
    out = BUILD / "layout-variants" / "unbuffered"
    build(BLOCK, params=q, out_dir=out, quiet=True)
    d = Design(cell=q.subckt, dir=out, block=BLOCK, p=q)
    base = extract.phase_caps(d)
    with_bank = signed["phase"]
    add = {k: with_bank["caps_ff"][p.ring_node(k)] - base["caps_ff"][f"ph{k}"] for k in range(p.stages)}
    print("added by the buffer bank (fF):", {p.ring_node(k): round(v, 3) for k, v in add.items()},
          f"unbuffered spread {base['spread_pct']:.2f} %, buffered {with_bank['spread_pct']:.2f} %")
    assert all(0 < v < 1.5 for v in add.values()), add
    assert max(add.values()) - min(add.values()) < 0.1, add
    assert with_bank["spread_pct"] <= base["spread_pct"] + 0.05



def test_rc_netlist_carries_every_nets_resistance_and_the_c_netlists_capacitance(signed):
    """The RC netlist (issue 36): resistance on every net, the supplies and trim lines included, so a
    device's source contacts are in it as its drain contacts are; every device terminal on a node of its
    net reached through the net's resistors (extract.rc_cleanup raises otherwise); and per net exactly
    the C netlist's capacitance (the RC netlist's capacitors are the C netlist's)."""
    import json
    p = load(BLOCK).params
    stats = json.loads((signed["design"].dir / "rc_stats.json").read_text())
    ring, ports = extract.ring_nodes(p), extract.port_nodes(p)
    per_net = {}
    for ln in signed["rc"].read_text().splitlines():
        if ln.startswith("R"):
            per_net[ln.split()[1].split(".")[0]] = per_net.get(ln.split()[1].split(".")[0], 0) + 1
    assert set(ring + ports + ["vdd", "vss"] + [f"trim{b}" for b in range(p.trim.bits)]) <= set(per_net), per_net
    assert stats["nets"] == sorted(per_net) and 0 < stats["resistors"] == sum(per_net.values()), stats
    for ln in signed["rc"].read_text().splitlines():         # every device terminal on a resistor node
        if ln.startswith("X"):
            assert all("." in n for n in ln.split()[1:5]), ln
    c = extract.node_caps(signed["c"])
    rc = extract.node_caps(signed["rc"])
    for net in set(c):
        total = sum(v for n, v in rc.items() if n == net or n.startswith(net + "."))
        assert abs(total - c[net]) <= extract.CAP_TOL_FF, (net, total, c[net])


def test_rc_scope_read_off_the_extraction_is_the_cleanups_own(signed):
    """Issue 47: the datasheet's words on the RC scope (views/rc_scope.read on the RC netlist) agree with what
    extract.rc_cleanup counted while it wrote the netlist: every net, its resistor count, the total; and the words
    say every net, the supplies and trim lines among them."""
    import json

    from dervish.views import rc_scope
    p = load(BLOCK).params
    stats = json.loads((signed["design"].dir / "rc_stats.json").read_text())
    s = rc_scope.read(signed["rc"], p.subckt)
    assert s["resistors"] == stats["resistors"] and sorted(s["resistor_nets"]) == stats["nets"]
    assert set(s["nets"]) == set(stats["per_net"])
    assert {n: v["resistors"] for n, v in stats["per_net"].items()} == {n: s["resistor_nets"].get(n, 0) for n in s["nets"]}
    assert s["ports"] == p.ports and s["bare_nets"] == []
    w = rc_scope.words(s)
    assert f"on every one of the netlist's {len(s['nets'])} nets" in w
    assert all(f"{n} {s['resistor_nets'][n]}" in w for n in ("vdd", "vss", "trim0"))
    print(w)


def test_rc_cleanup_refuses_a_netlist_it_cannot_account_for(signed, tmp_path):
    """Garbled inputs fail rc_cleanup: a resistor removed (a node no longer reached), a coupling that
    ext2spice wrote changed, the distributed capacitors gone (no substrate net)."""
    d = signed["design"]
    raw = d.dir / f"{d.cell}.pex.rc.raw.spice"
    c = signed["c"]
    text = raw.read_text().splitlines()
    cases = {}
    seen = {}
    for ln in text:
        if ln.startswith("R"):
            for n in ln.split()[1:3]:
                seen[n] = seen.get(n, 0) + 1
    r_at = next(i for i, ln in enumerate(text) if ln.startswith("R") and ln.split()[1].startswith("vdd.")
                and 1 in (seen[ln.split()[1]], seen[ln.split()[2]]))       # its removal cuts off a vdd node
    cases["resistor removed"] = text[:r_at] + text[r_at + 1:]
    c_at = next(i for i, ln in enumerate(text) if ln.startswith("C") and "FLOATING" not in ln
                and "vss" not in ln.split()[1:3])
    t = text[c_at].split()
    cases["coupling changed"] = text[:c_at] + [" ".join(t[:3] + ["%.5gf" % (extract._value_ff(t[3]) + 0.01)])] + \
        text[c_at + 1:]
    cases["no distributed capacitors"] = [ln for ln in text if "FLOATING" not in ln]
    for name, lines in cases.items():
        bad = tmp_path / f"{name.replace(' ', '_')}.spice"
        bad.write_text("\n".join(lines) + "\n")
        with pytest.raises(RuntimeError):
            extract.rc_cleanup(bad, tmp_path / "out.spice", c)
    extract.rc_cleanup(raw, tmp_path / "out.spice", c)        # the file itself passes


def test_area(signed):
    a = signed["area"]
    assert 0 < a["mm2"] < 0.01 and a["um2"] == pytest.approx(a["width_um"] * a["height_um"])


def _variant(name: str):
    """Other sizes for the same generator (none of them octal-sampler's own): each must come out
    DRC clean in both tools and LVS clean, so nothing in the layout is typed in for one sizing.
    "short" and "long" have no output buffer (the ring nodes are the ports, drawn as before the
    buffers), "wide" keeps the block's buffers (at its own widths), "buffer4" has wider buffers of
    four fingers (two stripes per strip) with their own widths and length."""
    p0 = load(BLOCK).params
    al = list(p0.alpha)
    if name == "wide":              # wider nfet and pfet, switches at the unit length
        return dataclasses.replace(p0, wn=0.6, wp=2.0, trim=dataclasses.replace(p0.trim, switch_l=None))
    if name == "short":             # minimum channel, a one-finger path (a6 = 1/M), another switch length
        al[5] = 1.0 / p0.fingers
        return dataclasses.replace(p0, l=0.15, wn=0.42, wp=0.84, alpha=tuple(al),
                                   trim=dataclasses.replace(p0.trim, switch_l=0.3), output_buffer=None)
    if name == "long":              # the previous octal-sampler sizing: long channel, a6 = 2 fingers
        al[5] = 2.0 / p0.fingers
        return dataclasses.replace(p0, l=0.25, wn=0.45, wp=1.5, alpha=tuple(al),
                                   trim=dataclasses.replace(p0.trim, switch_l=0.75), output_buffer=None)
    if name == "buffer4":           # four-finger buffers, own widths and length
        return dataclasses.replace(p0, output_buffer=OutputBuffer(inv1=4, stages=1, wn=0.5, wp=1.2, l=0.18))
    raise ValueError(name)


@pytest.mark.parametrize("variant", ["wide", "short", "long", "buffer4"])
def test_layout_follows_the_parameters(variant):
    """Same generator, other sizes: DRC zero in Magic and KLayout, LVS a unique match without
    property errors, guard rings OK. Without output buffers the ports are the channel tracks (met3);
    with them, the buffers' outputs (met2, at the block's left edge)."""
    p = _variant(variant)
    if variant == "short":
        assert p.l == 0.15 and 1 in p.path_fingers.values() and p.trim.switch_length(p.l) not in (p.l, 0.5)
    out = BUILD / "layout-variants" / variant
    r = build(BLOCK, params=p, out_dir=out, quiet=True)
    tcl = r["tcl"].read_text()
    pin_layer = "metal3" if p.output_buffer is None else "metal2"
    assert all(f"pin ph{i} {i + 3} {pin_layer} " in tcl for i in range(p.stages))
    assert (r["floorplan"].bank is None) == (p.output_buffer is None)
    d = Design(cell=p.subckt, dir=out, block=BLOCK, p=p)
    m, k = drc.magic_drc(d, quiet=True), drc.klayout_drc(d, quiet=True)
    assert m.count == 0, m.summary()
    assert k.count == 0, k.summary()
    assert guardring.check(d).ok
    r = lvs.lvs(d, quiet=True)
    assert r.match and r.unique and not r.property_errors, r.summary()


def test_refuses_buffers_it_does_not_draw():
    """Two-inverter buffers and odd finger counts are refused with a clear error, never drawn."""
    from dervish.layout.floorplan import Floorplan
    p0 = load(BLOCK).params
    ob = p0.output_buffer or OutputBuffer(inv1=2, stages=1)
    with pytest.raises(ValueError, match="one-inverter output buffers only.*stages: 2"):
        Floorplan(dataclasses.replace(p0, output_buffer=dataclasses.replace(ob, stages=2)))
    with pytest.raises(ValueError, match="even number of fingers.*inv1 = 3"):
        Floorplan(dataclasses.replace(p0, output_buffer=dataclasses.replace(ob, inv1=3)))


# ------------------------------------------------------------------ planted faults
def test_fault_shorted_phases_fails_lvs(signed, fp):
    d = fault(signed, "short-ph0-ph1", faults.short_phases(fp, 0, 1))
    r = lvs.lvs(d)
    assert not r.match and not r.unique, r.summary()


def test_fault_open_net_fails_lvs(signed, fp):
    d = fault(signed, "open-ph0", faults.open_net(fp, 0, "out"))
    r = lvs.lvs(d)
    assert not r.match and not r.unique, r.summary()


def test_fault_buffer_on_wrong_track_fails_lvs(signed, fp):
    """ph0's output buffer fed from the track next to its own (its track cut at the bank, the bank's stub
    bridged on met4 to the other track): the buffer sees another ring node, LVS must fail."""
    assert fp.bank is not None, "octal-sampler's layout draws the output-buffer bank"
    tcl, what = faults.buffer_on_wrong_track(fp, 0)
    d = fault(signed, "buffer-wrong-track", tcl)
    r = lvs.lvs(d)
    assert not r.match and not r.unique, f"{what}: {r.summary()}"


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
                                       ("n", "broken"), ("n", "untied")])
def test_fault_guard_ring_fails_rule(signed, fp, which, how):
    tcl = {"deleted": faults.ring_deleted, "broken": faults.ring_broken, "untied": faults.ring_untied}[how](fp, which)
    d = fault(signed, f"ring-{which}-{how}", tcl)
    g = guardring.check(d)
    assert not g.ok, g.summary()
    assert not g.data[which]["ok"]


def test_phase_routing_is_matched(signed):
    """Measured on the GDS: every ring node's net has the same drawn area and length on every layer."""
    p = load(BLOCK).params
    rt = extract.phase_routing(signed["design"])
    assert all(rt["nets"][p.ring_node(i)] for i in range(p.stages))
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
    within a column of the centre in x.

    A path with an odd number of fingers per stage (octal-sampler's a6: one finger) cannot be: its
    extra finger sits in half A, so stage i's centroid moves by exactly col_pitch * (nA - nB) / n per
    stage in x and lies (nA - nB) / n of the row's y off the centre line. For such a path the test
    requires exactly that and nothing more (the same cell in every column, no other offset), and the
    fingers that do pair up (nB in A with the nB in B) have one common centroid as above."""
    cents, paired = {}, {}
    for i in range(fp.n):
        for k in "np":
            paths = {}
            for h in "AB":
                for dev, net, (x1, y1, x2, y2) in fp.feat["gates"][(i, h, k)]:
                    if dev[1] == "a":
                        paths.setdefault(dev[1:], {"A": [], "B": []})[h].append(((x1 + x2) / 2, (y1 + y2) / 2))
            for path, hs in paths.items():
                pts = hs["A"] + hs["B"]
                cents.setdefault((k, path), []).append((sum(x for x, _ in pts) / len(pts), sum(y for _, y in pts) / len(pts),
                                                        len(hs["A"]), len(hs["B"])))
                if hs["B"]:
                    # pair the B fingers with as many A fingers, nearest the image of each (the A row order)
                    a = sorted(hs["A"])
                    nb = len(hs["B"])
                    best = None
                    for s in range(len(a) - nb + 1):
                        pp = a[s:s + nb] + hs["B"]
                        c = (sum(x for x, _ in pp) / len(pp), sum(y for _, y in pp) / len(pp))
                        if best is None or abs(c[0] - fp.xm) < abs(best[0] - fp.xm):
                            best = c
                    paired.setdefault((k, path), []).append(best)
    assert cents
    odd = 0
    for (k, path), cs in cents.items():
        assert len(cs) == fp.n, (k, path)
        xs, ys = [c[0] for c in cs], [c[1] for c in cs]
        na, nb = cs[0][2], cs[0][3]
        assert all((c[2], c[3]) == (na, nb) for c in cs), (k, path)
        assert na - nb in (0, 1), (k, path, na, nb)
        if na == nb:
            assert max(xs) - min(xs) < 1 and max(abs(y) for y in ys) < 1, (k, path, xs, ys)
            assert abs(xs[0] - fp.xm) < fp.col_pitch, (k, path, xs[0] - fp.xm)
        else:
            odd += 1
            step = fp.col_pitch * (na - nb) / (na + nb)
            assert all(abs(x - xs[0] - i * step) < 1 for i, x in enumerate(xs)), (k, path, xs)
            assert max(ys) - min(ys) < 1, (k, path, ys)
    for (k, path), cs in paired.items():
        assert len(cs) == fp.n, (k, path)
        xs, ys = [c[0] for c in cs], [c[1] for c in cs]
        assert max(xs) - min(xs) < 1 and max(abs(y) for y in ys) < 1, ("paired", k, path, xs, ys)
        assert abs(xs[0] - fp.xm) < fp.col_pitch, ("paired", k, path, xs[0] - fp.xm)
    p = load(BLOCK).params
    assert odd == 2 * sum(1 for n in p.path_fingers.values() if n % 2), "odd-finger paths miscounted"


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
