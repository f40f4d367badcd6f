"""Floorplan of the phase interpolator (blocks/phase-interp; docs/phase-interp-layout.md).

Every device comes from the block's own netlist (templates/netlist/interp.spice.j2 from the gate list),
drawn in slot rows (layout/slots.py) and routed by layout/router.py. Three tiers, bottom to top:

  tier 0, 1   the static code decoder (gate-list order, split where the two tiers are about equally
              wide); the code pins c0..c5 leave at the bottom edge
  tier 2      the signal path: the mux (one island of eight tri-state inverters, even and odd ports
              alternating me0 mo0 mo1 me1 me2 mo2 mo3 me3 so neighbours share their output or rail
              regions), the drivers, the 16 legs in one island in the order
              le1 lo1 lo2 le2 le3 lo3 lo4 le4 ... (ABBA: the even group's and the odd group's legs have
              one centroid, so a linear gradient moves both alike), the slew capacitor and the output
              inverter; the ports ph0..ph7 and out leave at the top edge

A tier is an NMOS zone (mirrored: rail side down, channel up) under a PMOS zone (channel down), each
in its own tap ring (p-tap tied to vss; n-tap in the n-well tied to vdd). vss runs on a met2 column
over the rings' left sides, vdd over their right sides; both are pins at the bottom edge.
The eight port routes are copies: each port's two gates (NMOS and PMOS of its mux inverter) sit on
one x, its met2 column runs straight up from there, and its straps are pads on the first track.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..generators.interp import LEGS, InterpParams
from ..generators.jinja_backend import interp_netlist
from .geom import Canvas, Xform
from .router import COL_PITCH, Column, Routing, route
from .slots import (END_CLEAR, RING_W, SLOT, Dev, Row, ZoneGeom, draw_zone, parse_devices, pins,
                    place_gate)

NP_GAP = 400            # p-tap band (vss) -> n-tap band (vdd): nwell enclosure 0.18 + tap to nwell 0.13, met1.2
TIER_GAP = 400
ODD_MUX = ("mo3", "mo2", "mo1", "mo0")      # ports ph3 ph1 ph7 ph5, left of the drivers
EVEN_MUX = ("me0", "me1", "me2", "me3")     # ports ph0 ph2 ph4 ph6, right of the drivers
MUX_ORDER = ODD_MUX + EVEN_MUX
MUX_PITCH = 6           # slots from one mux inverter to the next (each its own island: port columns equally
                        # spaced, a shield on each side, two enable columns between)
SHIELD_DX = COL_PITCH   # shield column (vss) either side of every port column
ISOLATE = ("m", "e", "o")   # the mixing node and the legs' two inputs: own tracks between shield straps, shielded columns (e-o coupling was 6 fF unshielded: 2.5 LSB steps at the sector edges)
EDGE_MARGIN = 300       # port columns run this far past the outer ring bands (pins on met2)


LEG_START = ("le1",)


def leg_order() -> list[str]:
    """le1 lo1 lo2 le2 le3 lo3 ...: the two groups alternate in pairs (common centroid)."""
    out = []
    for j in range(1, LEGS + 1):
        out += [f"le{j}", f"lo{j}"] if j % 2 else [f"lo{j}", f"le{j}"]
    return out


def tier_plan(p: InterpParams, devs: list[Dev]) -> list[list[list[str]]]:
    """Tiers (bottom to top) of groups of gate names; a group starts on a fresh, aligned island. A group
    (names, pitch) puts each gate on its own island, `pitch` slots after the previous one."""
    gates = [g.name for g in p.gates()]
    analog = set(MUX_ORDER) | {f"le{j}" for j in range(1, LEGS + 1)} | {f"lo{j}" for j in range(1, LEGS + 1)} \
        | {"de", "do", "cm", "xo"} | {f"pi{i}" for i in range(8)}
    logic = [g for g in gates if g not in analog]
    cnt = {}
    for d in devs:
        cnt[d.gate] = cnt.get(d.gate, 0) + 1
    half, acc, split = sum(cnt[g] for g in logic) / 2, 0, len(logic)
    for i, g in enumerate(logic):
        acc += cnt[g]
        if acc >= half:
            split = i + 1
            break
    sig = [[g for g in gates if g.startswith("pi")], (list(ODD_MUX), MUX_PITCH), [g for g in ("do", "de") if g in cnt],
           (list(EVEN_MUX), MUX_PITCH), leg_order(), ["cm", "xo"]]
    return [[logic[:split]], [logic[split:]], [grp for grp in sig if grp]]


@dataclass
class Tier:
    n: ZoneGeom
    p: ZoneGeom


class InterpFloorplan:
    def __init__(self, p: InterpParams):
        self.p = p
        self.netlist = interp_netlist(p)
        self.devs = parse_devices(self.netlist)
        by_gate: dict[str, list[Dev]] = {}
        for d in self.devs:
            by_gate.setdefault(d.gate, []).append(d)
        self.plan = tier_plan(p, self.devs)
        placed = [g for t in self.plan for grp in t for g in (grp[0] if isinstance(grp, tuple) else grp)]
        if sorted(placed) != sorted(by_gate):
            raise ValueError(f"tier plan misses {sorted(set(by_gate) - set(placed))} or repeats gates")
        self.rows: list[tuple[Row, Row]] = []
        for tier in self.plan:
            rn, rp = Row("n", "vss"), Row("p", "vdd")
            for grp in tier:
                grp, pitch = grp if isinstance(grp, tuple) else (grp, None)
                start = max(rn.next_slot(), rp.next_slot())
                for k, g in enumerate(grp):
                    ds = by_gate[g]
                    fresh = k == 0 or pitch is not None
                    mins = start + k * pitch if pitch else (start if fresh else max(rn.next_slot(), rp.next_slot()))
                    # the legs start on the supply: le1 [rail e .. m] lo1 [m .. o rail] lo2 [rail o .. m] ...: neighbours
                    # across a supply region share their input net, e and o gates are 4 slots apart with m between
                    rail = g in LEG_START
                    place_gate(rn, [d for d in ds if d.kind == "n"], mins, fresh, "vss" if rail else None)
                    place_gate(rp, [d for d in ds if d.kind == "p"], mins, fresh, "vdd" if rail else None)
            self.rows.append((rn, rp))
        # nets contacted: every net that occurs at more than one place, or is a port
        occ: dict[str, int] = {}
        for rn, rp in self.rows:
            for r in (rn, rp):
                for isl in r.islands:
                    for net in isl.regions + isl.gates:
                        occ[net] = occ.get(net, 0) + 1
        self.routed = {n for n, c in occ.items() if c > 1 or n in p.ports} - {"vdd", "vss"}
        self.slots = max(r.slots for pair in self.rows for r in pair)
        self.x0 = RING_W + END_CLEAR
        self.xl, self.xr = 0, self.x0 + self.slots * SLOT + END_CLEAR - SLOT + RING_W
        zone_pins = []
        for rn, rp in self.rows:
            for r in (rn, rp):
                zone_pins.append({n: [x for x, _ in v] for n, v in pins(r, self.x0, self.routed).items()})
        ports = {f"ph{i}": "top" for i in range(8)} | {"out": "top"} | {f"c{b}": "bottom" for b in range(6)}
        self.matched = [p.mux_in(i) for i in range(8)]
        # the port routes: every port's column on its mux gates' x, a vss shield column either side, from the
        # signal tier's NMOS channel to the top edge; the mux outputs' straps span the whole mux
        zs = 2 * (len(self.rows) - 1)
        px = {n: zone_pins[zs][n] for n in self.matched}
        for n, v in px.items():
            if len(set(v)) != 1 or zone_pins[zs + 1].get(n) != v:
                raise ValueError(f"port route {n}: its NMOS and PMOS gates are not on one x ({v}, {zone_pins[zs + 1].get(n)})")
        shields = [Column("vss", v[0] + s, zs, len(zone_pins), [zs], of=n) for n, v in px.items() for s in (-SHIELD_DX, SHIELD_DX)]
        mux = [i for i in self.rows[-1][0].islands if i.devs[0].gate in MUX_ORDER + ("do", "de")]
        span = (self.x0 + mux[0].slot * SLOT, self.x0 + mux[-1].last * SLOT)
        # the mux's x range in the signal tier belongs to the mux's own nets (ports, enables, outputs): every
        # port column then crosses the same straps
        own = {net for i in mux for net in i.regions + i.gates} | {net for i in self.rows[-1][1].islands
                                                                   if i.devs[0].gate in MUX_ORDER + ("do", "de")
                                                                   for net in i.regions + i.gates}
        self.routing: Routing = route(zone_pins, ports, self.matched, self.x0, self.xr - RING_W - END_CLEAR + SLOT,
                                      shields, (span[0], span[1] + SLOT, zs, zs + 1, own), ISOLATE,
                                      heavy={zs: 20.0, zs + 1: 20.0})
        self.tiers: list[Tier] = []
        for t, (rn, rp) in enumerate(self.rows):
            r = self.routing
            zn, zp = (ZoneGeom(row, self.x0, r.ntracks[z], r.zone_cols[z], shields=r.zone_shields[z])
                      for row, z in ((rn, 2 * t), (rp, 2 * t + 1)))
            self.tiers.append(Tier(zn, zp))
        # vertical placement: N zone mirrored (y -> yN - y), P zone as drawn (y -> yP + y)
        self.xforms: list[Xform] = []
        self.zone_y: list[tuple[int, int]] = []        # (bottom, top) of every zone
        base = 0
        for t in self.tiers:
            yn = base + t.n.y_hi
            self.xforms.append(Xform(1, -1, 0, yn))
            ntop = yn - t.n.y_lo
            yp = ntop + NP_GAP - t.p.y_lo
            self.xforms.append(Xform(1, 1, 0, yp))
            self.zone_y += [(base, ntop), (ntop + NP_GAP, yp + t.p.y_hi)]
            base = yp + t.p.y_hi + TIER_GAP
        self.y_bot = -EDGE_MARGIN
        self.y_top = self.zone_y[-1][1] + EDGE_MARGIN

    @property
    def zones(self) -> list[ZoneGeom]:
        return [z for t in self.tiers for z in (t.n, t.p)]

    def track_abs_y(self, z: int, net: str) -> int:
        zg = self.zones[z]
        return self.xforms[z].pt(0, zg.track_y(self.routing.tracks[z][net]))[1]

    def draw(self) -> Canvas:
        cv = Canvas()
        self.feat = {"zones": [], "columns": {}, "pins": {}, "supply": {}}
        for z, zg in enumerate(self.zones):
            cv.xf = self.xforms[z]
            t, kind = divmod(z, 2)
            self.feat["zones"].append(draw_zone(cv, zg, self.routing.tracks[z], self.routed, self.xl, self.xr,
                                                f"tier {t} {'PMOS' if kind else 'NMOS'}"))
        cv.xf = Xform()
        cv.section("met2 columns: nets between zones and the ports (via1 onto each zone's strap)")
        for net, c in sorted(self.routing.columns.items()):
            ys = [self.track_abs_y(z, net) for z in c.vias]
            lo = self.y_bot if c.z0 < 0 else min(ys)
            hi = self.y_top if c.z1 >= len(self.zones) else max(ys)
            cv.rect("metal2", c.x - 70, lo - (0 if c.z0 < 0 else 160), c.x + 70, hi + (0 if c.z1 >= len(self.zones) else 160))
            for y in ys:
                cv.call("via1", "", c.x, y)
            self.feat["columns"][net] = (c.x, lo, hi)
            if c.z0 < 0:
                self.feat["pins"][net] = (c.x - 70, self.y_bot, c.x + 70, self.y_bot + 300)
            elif c.z1 >= len(self.zones):
                self.feat["pins"][net] = (c.x - 70, self.y_top - 300, c.x + 70, self.y_top)
        cv.section("shields: vss met2 columns either side of every port column and every signal-path column, over "
                   "its length, via1 onto the p-tap ring's channel-side band it crosses")
        for c in self.routing.shields:
            zg = self.zones[c.z0]
            if c.z0 % 2:
                raise ValueError(f"shield of {c.of} must start in an NMOS zone (it ties to that zone's p-tap ring)")
            yb = self.xforms[c.z0].pt(0, sum(zg.chan_band) // 2)[1]
            own = self.routing.columns[c.of]
            ys = [self.track_abs_y(z, c.of) for z in own.vias]
            hi = self.y_top if c.z1 >= len(self.zones) else max(ys) + 160
            cv.rect("metal2", c.x - 70, min(ys) - 160, c.x + 70, hi)
            cv.call("via1", "", c.x, yb)
        self.feat["shields"] = [c.x for c in self.routing.shields]
        cv.section("supplies: vss on met2 over the p-tap rings' left sides, vdd over the n-tap rings' right sides")
        for net, x, kinds in (("vss", self.xl + RING_W // 2, 0), ("vdd", self.xr - RING_W // 2, 1)):
            ys = []
            for z in range(kinds, len(self.zones), 2):
                b, t = self.zone_y[z]
                ys += [b + 1000, (b + t) // 2, t - 1000]
            cv.rect("metal2", x - 130, self.y_bot, x + 130, max(ys) + 160)
            for y in ys:
                cv.call("via1v", "", x, y)
            self.feat["supply"][net] = x
            self.feat["pins"][net] = (x - 130, self.y_bot, x + 130, self.y_bot + 300)
        idx = {n: i + 1 for i, n in enumerate(self.p.ports)}
        for net, box in self.feat["pins"].items():
            cv.label(net, "metal2", *box, idx[net])
        # every routed internal net carries its schematic name (on its first strap): the extracted netlists
        # and the reports then name it as the schematic does
        for net in sorted(self.routed - set(idx)):
            z = next((z for z in range(len(self.zones)) if net in self.feat["zones"][z]["straps"]), None)
            if z is None:
                continue
            x1, y1, x2, y2 = self.feat["zones"][z]["straps"][net]
            cv.label(net, "metal1", x1 + 20, y1 + 20, min(x2, x1 + 200), y2 - 20)
        return cv

    def summary(self) -> str:
        w = (self.xr - self.xl) / 1000
        h = (self.y_top - self.y_bot) / 1000
        return (f"{len(self.devs)} devices in {len(self.tiers)} tiers, {self.slots} slots of {SLOT} nm; "
                f"{len(self.routing.columns)} met2 columns, tracks per zone {self.routing.ntracks}; "
                f"{w:.2f} x {h:.2f} um")


def build(block: str = "phase-interp", out_dir=None, quiet: bool = False) -> dict:
    """Paint the block with Magic into build/layout/<block>/ (the same steps as a ring block's layout)."""
    from pathlib import Path

    from ..benches.interp import load
    from . import NothingToJudge, layout_dir, nothing_in
    from .magic import Timer, build_script, run_magic
    p = load(block).params
    out = Path(out_dir or layout_dir(block))
    out.mkdir(parents=True, exist_ok=True)
    cell = p.subckt
    with Timer(f"layout {block}: placement and routing", quiet):
        fp = InterpFloorplan(p)
        cv = fp.draw()
    tcl = out / f"{cell}.build.tcl"
    mag, gds = out / f"{cell}.mag", out / f"{cell}.gds"
    for old in (mag, gds):
        old.unlink(missing_ok=True)
    tcl.write_text(build_script(cv, block, cell, mag, gds, p.ports, fp.summary()))
    with Timer(f"layout {block}: magic paints {sum(len(s.rects) + len(s.calls) for s in cv.sections)} pieces", quiet):
        run_magic(tcl, out, out / "build.log")
    why = nothing_in(cell, mag, gds)
    if why:
        raise NothingToJudge(f"layout {block}: Magic left nothing to judge ({why}); see {out / 'build.log'}")
    return {"tcl": tcl, "mag": mag, "gds": gds, "log": out / "build.log", "dir": out, "cell": cell, "floorplan": fp}
