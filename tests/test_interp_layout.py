"""Layout of phase-interp and its sign-off (issue 19): the positive flow once per session, the matched
structures measured, and the planted faults (each on an edited copy under build/layout-faults/) that each
check must catch. Needs magic, netgen and klayout on PATH and the kit at $PDK_ROOT/$PDK."""
from __future__ import annotations

import json

import numpy as np
import pytest

from dervish import BUILD
from dervish.benches import interp as I
from dervish.layout.interp import EVEN_MUX, ODD_MUX, SHIELD_DX, leg_order
from dervish.layout.router import COL_PITCH, Column, route
from dervish.signoff import drc, extract, guardring, interp_faults as F, lvs
from dervish.signoff.flow import edited_copy, ensure_layout
from dervish.spec import interp_check
from dervish.spec.table import load as load_rows


BLOCK = "phase-interp"
FAULTS = BUILD / "layout-faults"


@pytest.fixture(scope="session")
def signed():
    """Build the layout fresh and run every sign-off step once."""
    d = ensure_layout(BLOCK, force=True)
    out = {"design": d, "magic": drc.magic_drc(d), "klayout": drc.klayout_drc(d), "guardring": guardring.check(d),
           "lvs": lvs.lvs(d)}
    out["c"], out["rc"] = extract.extract_pex(d)
    out["inputs"] = extract.input_caps(d)
    out["area"] = extract.area(d)
    return out


@pytest.fixture(scope="session")
def fp():
    return F.floorplan(BLOCK)


def fault(signed, name: str, tcl: str):
    return edited_copy(signed["design"], FAULTS / f"interp-{name}", tcl, why=name)


# ------------------------------------------------------------------ positive flow
def test_layout_has_every_device_and_nothing_else(signed):
    p = I.load(BLOCK).params
    text = (signed["design"].dir / f"{signed['design'].cell}.lvs.spice").read_text()
    body = [ln for ln in text.splitlines() if ln and ln[0] in "XxRrCcLlVvIiEeGgFfHhDdMmQq"]
    assert all(ln.split()[0][0] in "Xx" for ln in body)
    models = [ln.split()[5] for ln in body]
    assert set(models) <= {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
    assert len(models) == p.device_count() == 304


def test_magic_drc_zero(signed):
    assert signed["magic"].count == 0, signed["magic"].summary()


def test_klayout_drc_zero(signed):
    assert signed["klayout"].count == 0, signed["klayout"].summary()


def test_guard_rings_ok(signed):
    g = signed["guardring"]
    assert g.ok, g.summary()
    assert g.data["p"]["devices"] == 152 and g.data["n"]["devices"] == 152


def test_lvs_matches(signed):
    r = signed["lvs"]
    assert r.match and r.unique and r.pins_match and not r.property_errors, r.summary()


def test_extracted_netlists_have_the_schematic_ports_and_rc_on_every_net(signed):
    """The RC netlist carries every net's resistance (issue 36: the supplies, the ports and the nets Magic
    names itself included) and, per net, the C netlist's capacitance."""
    p = I.load(BLOCK).params
    for path in (signed["c"], signed["rc"]):
        assert path.is_relative_to(BUILD)
        assert extract.subckt_ports(path, p.subckt) == p.ports
    stats = json.loads((signed["design"].dir / "rc_stats.json").read_text())
    assert set(p.ports) | {"eb", "ob", "e", "o", "m"} <= set(stats["nets"])
    assert any(n.startswith("a_") for n in stats["nets"]) and stats["resistors"] > 0
    for net, c in stats["per_net"].items():        # the RC netlist keeps the C netlist's capacitance per net
        assert c["rc_ff"] == pytest.approx(c["c_ff"], abs=extract.CAP_TOL_FF), net


def test_rc_scope_read_off_the_extraction_is_the_cleanups_own(signed):
    """Issue 47: views/rc_scope.read on the RC netlist (the datasheet's words) agrees with what extract.rc_cleanup
    counted while it wrote it, the nets Magic named itself included."""
    from dervish.views import rc_scope
    p = I.load(BLOCK).params
    stats = json.loads((signed["design"].dir / "rc_stats.json").read_text())
    s = rc_scope.read(signed["rc"], p.subckt)
    assert s["resistors"] == stats["resistors"] and sorted(s["resistor_nets"]) == stats["nets"]
    assert set(s["nets"]) == set(stats["per_net"])
    assert {n: v["resistors"] for n, v in stats["per_net"].items()} == {n: s["resistor_nets"].get(n, 0) for n in s["nets"]}
    magic = [n for n in s["nets"] if rc_scope.magic_named(n)]
    assert magic and f"{len(magic)} nets Magic named itself" in rc_scope.words(s)


def test_area_within_the_limit_and_the_row_reads_the_layout(signed):
    limit = {r.id: r for r in load_rows(BLOCK)}["area"].limit["max"]
    assert 0 < signed["area"]["mm2"] <= limit
    fig = interp_check.layout_area(BLOCK)
    assert not fig.estimate and fig.value == pytest.approx(signed["area"]["mm2"])


# ------------------------------------------------------------------ matched structures
def test_port_routes_are_copies_between_shields(fp):
    """Every port's NMOS and PMOS mux gates on one x, its column there, a vss shield column at +-SHIELD_DX,
    no other column within 2 x COL_PITCH over the column's length, and the same track in every zone."""
    p = fp.p
    cols = fp.routing.columns
    sh = {}
    for c in fp.routing.shields:
        sh.setdefault(c.of, []).append(c.x)
    zs = 2 * (len(fp.tiers) - 1)
    for i in range(8):
        n = p.mux_in(i)
        x = cols[n].x
        assert fp.routing.tracks[zs][n] == fp.routing.tracks[zs + 1][n] == 0
        assert sorted(sh[n]) == [x - SHIELD_DX, x + SHIELD_DX]
        near = [m for m, c in cols.items() if m != n and abs(c.x - x) < 2 * COL_PITCH and c.z1 >= zs]
        assert not near, (n, near)
    caps = extract.input_caps(BLOCK)
    print(f"port input wiring: {caps['caps_ff']}; spread {caps['spread_pct']:.2f} %")
    assert caps["spread_pct"] < 10.0


def test_legs_share_one_centroid_and_the_mux_alternates(fp):
    """ABBA legs: the even group's leg gates and the odd group's have one centroid in both rows."""
    assert leg_order()[:4] == ["le1", "lo1", "lo2", "le2"]
    zs = 2 * (len(fp.tiers) - 1)
    for z in (zs, zs + 1):
        gx = {}
        for name, net, (x1, _, x2, _) in fp.feat["zones"][z]["gates"]:
            g = name.rsplit("_", 1)[0]
            if g[:2] in ("le", "lo") and g[2:].isdigit():
                gx.setdefault(g[:2], []).append((x1 + x2) / 2)
        assert len(gx["le"]) == len(gx["lo"]) == 16
        assert np.mean(gx["le"]) == pytest.approx(np.mean(gx["lo"]), abs=1.0)
    muxes = [i.devs[0].gate for i in fp.rows[-1][0].islands if i.devs[0].gate in ODD_MUX + EVEN_MUX]
    assert muxes == list(ODD_MUX + EVEN_MUX)


def test_signal_path_nets_are_shielded(fp):
    for net in ("m", "e", "o"):
        assert sum(c.of == net for c in fp.routing.shields) == 2, net
        for z, tr in enumerate(fp.routing.tracks):
            if net not in tr:
                continue
            k = tr[net]
            sh = [s for s in fp.routing.zone_shields[z] if s[0] in (k - 1, k + 1)]
            assert any(s[0] == k + 1 for s in sh), (net, z)


def test_router_keeps_columns_apart_and_refuses_an_impossible_case():
    pins = [{"a": [1000, 3000], "b": [1500]}, {"a": [2000], "b": [2500]}]
    r = route(pins, {}, [], 0, 6000)
    xa, xb = r.columns["a"].x, r.columns["b"].x
    assert abs(xa - xb) >= COL_PITCH
    with pytest.raises(ValueError):
        route(pins, {}, [], 0, 300, shields=[Column("vss", 150, 0, 1, [0])])


# ------------------------------------------------------------------ planted faults
def test_fault_swapped_inputs_fails_lvs(signed, fp):
    tcl, what = F.swap_inputs(fp, "ph0", "ph2")
    r = lvs.lvs(fault(signed, "swap-ph0-ph2", tcl), quiet=True)
    assert not r.match and not r.pins_match, (what, r.summary())


def test_fault_open_leg_fails_lvs(signed, fp):
    tcl, what = F.open_leg(fp, "le1")
    r = lvs.lvs(fault(signed, "open-le1", tcl), quiet=True)
    assert not r.match and not r.unique, (what, r.summary())


def test_fault_spacing_cut_fails_drc(signed, fp):
    tcl, what = F.spacing_cut(fp, 100)
    d = fault(signed, "poly-spacing", tcl)
    m, k = drc.magic_drc(d, quiet=True), drc.klayout_drc(d, quiet=True)
    assert m.count > 0 and any("poly.2" in r for r in m.rules), m.summary()
    assert k.count > 0 and any("poly.2" in r for r in k.rules), k.summary()


def test_fault_guard_ring_deleted_fails_the_rule(signed, fp):
    tcl, what = F.ring_deleted(fp, 0)
    g = guardring.check(fault(signed, "ring-deleted", tcl), quiet=True)
    assert not g.ok, what


def test_fault_missized_leg_is_a_property_error(signed, fp):
    tcl, what = F.missize_leg(fp, "le1", "na", 100)
    r = lvs.lvs(fault(signed, "missized-le1", tcl), quiet=True)
    assert r.unique and r.property_errors and not r.match, (what, r.summary())


def test_design_keys_cover_each_blocks_own_layout_sources(tmp_path):
    """A change of the interpolator's layout generator changes its design key and not octal-sampler's (whose
    committed full-form summaries stay valid), and the other way round."""
    import shutil

    from dervish import REPO
    from dervish.spec.summary import design_key
    for rel in ("blocks", "src/dervish/layout", "templates/magic"):
        shutil.copytree(REPO / rel, tmp_path / rel, ignore=shutil.ignore_patterns("__pycache__"))
    ring0, pi0 = design_key("octal-sampler", tmp_path), design_key(BLOCK, tmp_path)
    assert (ring0, pi0) == (design_key("octal-sampler"), design_key(BLOCK))
    with open(tmp_path / "src/dervish/layout/slots.py", "a") as fh:
        fh.write("\n# edited\n")
    assert design_key("octal-sampler", tmp_path) == ring0 and design_key(BLOCK, tmp_path) != pi0
    with open(tmp_path / "src/dervish/layout/floorplan.py", "a") as fh:
        fh.write("\n# edited\n")
    assert design_key("octal-sampler", tmp_path) != ring0
    pi1 = design_key(BLOCK, tmp_path)
    with open(tmp_path / "src/dervish/layout/rows.py", "a") as fh:     # shared by both
        fh.write("\n# edited\n")
    assert design_key(BLOCK, tmp_path) != pi1


def test_one_circuit_is_one_frozen_copy(tmp_path):
    """Magic writes one extracted circuit as different texts (element names, the order of lines and of an R's or
    C's two nodes): extract.circuit() is equal for them, so frozen_netlist reuses the copy already simulated; a
    changed value or node is a different circuit."""
    from dervish.signoff.extract import circuit
    a = tmp_path / "a.spice"
    a.write_text("* x\n.subckt t p q\nC1 p q 1.5f\nC2 q 0 2f\nR1 p n1 12.5\nX1 n1 q inv\n.ends\n")
    b = tmp_path / "b.spice"
    b.write_text("* x\n.subckt t p q\nC9 0 q 2f\nR4 n1 p 12.5\nC3 q p 1.5f\nX7 n1 q inv\n.ends\n")
    assert circuit(a) == circuit(b)
    c = tmp_path / "c.spice"
    c.write_text(b.read_text().replace("2f", "2.1f"))
    assert circuit(a) != circuit(c)
    d = tmp_path / "d.spice"
    d.write_text(b.read_text().replace("C3 q p", "C3 q n1"))
    assert circuit(a) != circuit(d)
