"""Slot rows: logic-style device rows on one pitch, for blocks drawn from a gate list (phase-interp).

A row is a sequence of *slots* SLOT nm apart. A slot holds a gate (vertical poly, length L), a
contacted source/drain region, or a dummy poly line on field between islands:

    D  R G R G R  D  R G R  D          (D dummy, R region, G gate)

so every gate has its regions SLOT from its centre and every island (continuous diffusion of one
width) ends in a region with a dummy SLOT beyond it. With SLOT = 340 nm every slot can carry one
vertical li line (li.1 0.17 + li.3 0.17): gate contacts and region contacts leave on li side by side.

Canonical zone (one row and its routing channel; the floorplan places it mirrored or not):
- diffusion at y in [0, W] (W per island), the *rail side* above (y > W): supply regions rise on li
  to the tap-ring band there, dummies are contacted there;
- the *channel* below (y < 0): gate poly pads, then met1 tracks (one strap per net on a track);
  signal regions and gates drop on li to their net's track (an mcon there). Nets that leave the
  zone do so on met2 columns (dervish.layout.router) through a via1 on their strap.
- a closed tap ring (p-tap for NMOS, n-tap in the n-well for PMOS) around the row and its channel.
Regions whose net appears nowhere else (a series stack's inner node, shared in diffusion) are not
contacted.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from itertools import permutations, product

from . import rules as R
from .geom import Canvas
from .rows import draw_ring_band

SLOT = 340                      # slot pitch (nm): li line + li space; gate (150) + contact clearance
HALF_DIFF = R.LICON // 2 + R.DIFF_ENC_DIR      # end region: diffusion beyond the contact centre (licon.5c)
CY = R.DIFF_ENC_DIR             # region contact inset from the diffusion's top and bottom (licon.5c)
PC_GAP = 250                    # diffusion edge -> gate poly contact (licon.9 + psdm.5a, as rows.py)
PAD_HW = R.LICON // 2 + R.POLY_ENC              # gate pad half width (licon.8)
PAD_Y2 = -PC_GAP + R.POLY_ENC_DIR               # gate pad top (-170)
PAD_Y1 = -PC_GAP - R.LICON - R.POLY_ENC_DIR     # gate pad bottom (-500)
TRACK0 = 800                    # first channel track below the diffusion edge
TRACK_PITCH = 400               # met1 strap 260 + met1.2 140
STRAP_HW = 130
STRAP_EXT = 170                 # strap beyond its outermost contact (the mcon/via1 pads, 160 / 145 half)
RAIL_GAP = 680               # tallest diffusion -> rail-side ring band: dummy pc to tap (licon.9 + psdm.5a 0.235, licon.14)
RING_W = 410
RING_CLEAR = 330                # last track centre -> channel-side ring band (strap half + li/met1 space)
END_CLEAR = 600                 # ring band inner edge -> first dummy centre


@dataclass(frozen=True)
class Dev:
    name: str
    kind: str           # "n" or "p"
    d: str
    g: str
    s: str
    w: int              # nm
    l: int              # nm
    gate: str           # the gate (instance of the gate list) it belongs to


def parse_devices(netlist: str) -> list[Dev]:
    """Every transistor of a flat .subckt (x<gate>_<role> d g s b model w= l= nf=1)."""
    out = []
    for ln in netlist.splitlines():
        if not ln.startswith("x"):
            continue
        t = ln.split()
        kv = dict(re.findall(r"(\w+)=(\S+)", ln))
        if int(kv.get("nf", 1)) != 1:
            raise ValueError(f"{t[0]}: the slot rows draw one finger per device")
        kind = "n" if "nfet" in t[5] else "p"
        out.append(Dev(t[0][1:], kind, t[1], t[2], t[3], R.um(float(kv["w"])), R.um(float(kv["l"])),
                       t[0][1:].rsplit("_", 1)[0]))
    return out


@dataclass
class Island:
    slot: int                   # slot of the first region
    w: int
    regions: list[str] = field(default_factory=list)
    gates: list[str] = field(default_factory=list)
    devs: list[Dev] = field(default_factory=list)

    @property
    def last(self) -> int:
        return self.slot + 2 * len(self.gates)


@dataclass
class Row:
    kind: str
    rail: str
    islands: list[Island] = field(default_factory=list)

    def next_slot(self) -> int:
        """First region slot of a new island (one dummy slot after the last island)."""
        return self.islands[-1].last + 2 if self.islands else 1

    def end_net(self) -> tuple[str, int] | None:
        if not self.islands:
            return None
        i = self.islands[-1]
        return i.regions[-1], i.w

    @property
    def slots(self) -> int:
        return self.islands[-1].last + 2 if self.islands else 0


def best_chain(devs: list[Dev], start: str | None, w_start: int | None) -> list[list[tuple[Dev, bool]]]:
    """Order and orient a gate's devices of one kind into islands: fewest islands, then the first
    island starting on `start` (so it continues the row's last island), then the fewest regions of
    one net repeated. Returns islands as [(dev, flipped)], flipped: source first."""
    best, best_key = None, None
    for perm in permutations(devs):
        for flips in product((False, True), repeat=len(perm)):
            isl, cur = [], None
            for dv, f in zip(perm, flips):
                a, b = (dv.s, dv.d) if f else (dv.d, dv.s)
                if isl and cur == a and isl[-1][-1][0].w == dv.w:
                    isl[-1].append((dv, f))
                else:
                    isl.append([(dv, f)])
                cur = b
            first = isl[0][0]
            fa = first[0].s if first[1] else first[0].d
            cont = 0 if (start is not None and fa == start and (w_start is None or first[0].w == w_start)) else 1
            regions = []
            for i in isl:
                d0, f0 = i[0]
                regions.append(d0.s if f0 else d0.d)
                regions += [(dv.d if f else dv.s) for dv, f in i]
            key = (len(isl) + cont, len(regions) - len(set(regions)))
            if best_key is None or key < best_key:
                best, best_key = isl, key
    return best


def place_gate(row: Row, devs: list[Dev], min_slot: int, fresh: bool = False, start: str | None = None) -> None:
    """Append one gate's devices of this row's kind: continue the last island where it can, else new
    islands from slot max(next free, min_slot); a fresh island starts on net `start` where it can."""
    if not devs:
        return
    end = None if fresh else row.end_net()
    chain = best_chain(devs, end[0] if end else start, end[1] if end else None)
    for k, isl in enumerate(chain):
        d0, f0 = isl[0]
        first = d0.s if f0 else d0.d
        if k == 0 and end and first == end[0] and d0.w == end[1]:
            target = row.islands[-1]
        else:
            target = Island(max(row.next_slot(), min_slot), d0.w, [first])
            row.islands.append(target)
        for dv, f in isl:
            target.gates.append(dv.g)
            target.devs.append(dv)
            target.regions.append(dv.d if f else dv.s)


# ---------------------------------------------------------------- geometry of a zone (canonical)
@dataclass
class ZoneGeom:
    row: Row
    x0: int                     # x of slot 0
    ntracks: int = 1
    cols: dict = field(default_factory=dict)    # net -> x of its met2 columns' via1s in this zone
    shields: list = field(default_factory=list)  # shield straps [track, x1, x2, tie x] (the ring's supply)

    @property
    def wmax(self) -> int:
        return max(i.w for i in self.row.islands)

    def x(self, slot: int) -> int:
        return self.x0 + slot * SLOT

    @staticmethod
    def track_y(k: int) -> int:
        return -(TRACK0 + k * TRACK_PITCH)

    @property
    def rail_band(self) -> tuple[int, int]:
        return self.wmax + RAIL_GAP, self.wmax + RAIL_GAP + RING_W

    @property
    def chan_band(self) -> tuple[int, int]:
        top = self.track_y(max(self.ntracks, 1) - 1) - RING_CLEAR
        return top - RING_W, top

    @property
    def y_lo(self) -> int:      # outer edge on the channel side
        return self.chan_band[0]

    @property
    def y_hi(self) -> int:      # outer edge on the rail side
        return self.rail_band[1]


def pins(row: Row, x0: int, routed: set[str]) -> dict[str, list[tuple[int, str]]]:
    """net -> [(x, 'g' | 'r')] of every gate and every contacted signal region of the row."""
    out: dict[str, list[tuple[int, str]]] = {}
    for isl in row.islands:
        for j, net in enumerate(isl.regions):
            if net != row.rail and net in routed:
                out.setdefault(net, []).append((x0 + (isl.slot + 2 * j) * SLOT, "r"))
        for j, net in enumerate(isl.gates):
            out.setdefault(net, []).append((x0 + (isl.slot + 2 * j + 1) * SLOT, "g"))
    return out


def draw_zone(cv: Canvas, z: ZoneGeom, tracks: dict[str, int], routed: set[str], xl: int, xr: int,
              title: str) -> dict:
    """Draw a row, its pins to the channel tracks, the straps and the tap ring, through cv.xf.
    tracks: net -> track index; routed: nets that are contacted (the others are inner stack nodes).
    xl, xr: outer x of the ring. Returns the features the checks and reports use (absolute boxes)."""
    row = z.row
    diff, cont = ("ndiff", "ndc") if row.kind == "n" else ("pdiff", "pdc")
    tap, tapc = ("psd", "psc") if row.kind == "n" else ("nsd", "nsc")
    rb1, rb2 = z.rail_band
    rail_c = (rb1 + rb2) // 2
    feat = {"gates": [], "dummies": [], "straps": {}, "pins": []}
    slot_w = {}
    for isl in row.islands:
        for s in range(isl.slot - 1, isl.last + 2):
            slot_w[s] = max(slot_w.get(s, 0), isl.w)
    for isl in row.islands:
        W = isl.w
        xa, xb = z.x(isl.slot), z.x(isl.last)
        cv.section(f"{title}: island at slot {isl.slot} (W {W} nm): regions {' '.join(isl.regions)}; "
                   f"gates {' '.join(d.name for d in isl.devs)}")
        cv.rect(diff, xa - HALF_DIFF, 0, xb + HALF_DIFF, W)
        for j, (net, dv) in enumerate(zip(isl.gates, isl.devs)):
            x = z.x(isl.slot + 2 * j + 1)
            lo, hi = x - dv.l // 2 // R.GRID * R.GRID, x - dv.l // 2 // R.GRID * R.GRID + dv.l
            cv.rect("poly", lo, PAD_Y2 - 10, hi, W + R.POLY_ENDCAP)
            cv.rect("poly", min(lo, x - PAD_HW), PAD_Y1, max(hi, x + PAD_HW), PAD_Y2)
            cv.rect("pc", x - 85, -PC_GAP - R.LICON, x + 85, -PC_GAP)
            yt = z.track_y(tracks[net])
            cv.rect("li", x - 85, yt - 85, x + 85, PAD_Y2)
            cv.call("mcon", "", x, yt)
            feat["gates"].append((dv.name, net, cv.xf.box(lo, 0, hi, W)))
            feat["pins"].append((net, x, "g"))
        for j, net in enumerate(isl.regions):
            x = z.x(isl.slot + 2 * j)
            if net == row.rail:
                cv.rect(cont, x - 85, CY, x + 85, W - CY)
                cv.rect("li", x - 85, CY - R.LI_ENC_DIR, x + 85, rail_c)
            elif net in routed:
                cv.rect(cont, x - 85, CY, x + 85, W - CY)
                yt = z.track_y(tracks[net])
                cv.rect("li", x - 85, yt - 85, x + 85, W - CY + R.LI_ENC_DIR)
                cv.call("mcon", "", x, yt)
                feat["pins"].append((net, x, "r"))
    cv.section(f"{title}: dummy poly on field at the island ends, contacted on the rail side, li to {row.rail}")
    dummies = sorted({i.slot - 1 for i in row.islands} | {i.last + 1 for i in row.islands})
    for s in dummies:
        x, Wd = z.x(s), slot_w[s]
        cv.rect("poly", x - 75, -R.POLY_ENDCAP - 40, x + 75, Wd + PC_GAP + R.LICON)
        cv.rect("poly", x - PAD_HW, Wd + PC_GAP - R.POLY_ENC_DIR, x + PAD_HW, Wd + PC_GAP + R.LICON + R.POLY_ENC_DIR)
        cv.rect("pc", x - 85, Wd + PC_GAP, x + 85, Wd + PC_GAP + R.LICON)
        cv.rect("li", x - 85, Wd + PC_GAP - R.LI_ENC_DIR, x + 85, rail_c)
        feat["dummies"].append(cv.xf.box(x - 75, -R.POLY_ENDCAP - 40, x + 75, Wd))
    cv.section(f"{title}: met1 straps on the channel tracks")
    for net, (k, x1, x2) in sorted(straps_of(z, tracks, feat["pins"]).items()):
        y = z.track_y(k)
        cv.rect("metal1", x1, y - STRAP_HW, x2, y + STRAP_HW)
        feat["straps"][net] = cv.xf.box(x1, y - STRAP_HW, x2, y + STRAP_HW)
    cb1, cb2 = z.chan_band
    if z.shields:
        sup = "vss" if row.kind == "n" else "vdd"
        cv.section(f"{title}: shield straps ({sup}) beside the isolated nets, each tied on met2 to the ring band")
        yc = (cb1 + cb2) // 2
        for k, x1, x2, xt in z.shields:
            y = z.track_y(k)
            cv.rect("metal1", x1, y - STRAP_HW, x2, y + STRAP_HW)
            cv.call("via1", "", xt, y)
            cv.rect("metal2", xt - 70, yc - 160, xt + 70, y + 160)
            cv.call("via1", "", xt, yc)
        feat["shields"] = [cv.xf.box(x1, z.track_y(k) - STRAP_HW, x2, z.track_y(k) + STRAP_HW) for k, x1, x2, _ in z.shields]
    cv.section(f"{title}: tap ring ({'p-tap, vss' if row.kind == 'n' else 'n-tap in the n-well, vdd'})")
    if row.kind == "p":
        cv.rect("nwell", xl - R.NWELL_ENC_NTAP, cb1 - R.NWELL_ENC_NTAP, xr + R.NWELL_ENC_NTAP, rb2 + R.NWELL_ENC_NTAP)
    m = 600
    draw_ring_band(cv, tap, tapc, xl, rb1, xr, rb2, True, m)
    draw_ring_band(cv, tap, tapc, xl, cb1, xr, cb2, True, m)
    draw_ring_band(cv, tap, tapc, xl, cb1, xl + RING_W, rb2, False, m)
    draw_ring_band(cv, tap, tapc, xr - RING_W, cb1, xr, rb2, False, m)
    feat["ring"] = cv.xf.box(xl, cb1, xr, rb2)
    return feat


def straps_of(z: ZoneGeom, tracks: dict[str, int], pin_list) -> dict:
    """net -> (track, x1, x2) of its strap: over its pins in the zone and its via1 columns (z.cols)."""
    xs: dict[str, list[int]] = {}
    for net, x, _ in pin_list:
        xs.setdefault(net, []).append(x)
    for net, cols in z.cols.items():
        xs.setdefault(net, []).extend(cols)
    return {net: (tracks[net], min(v) - STRAP_EXT, max(v) + STRAP_EXT) for net, v in xs.items()}
