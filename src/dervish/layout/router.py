"""Routing of the slot-row blocks (layout/slots.py): met1 straps on channel tracks, met2 columns between zones.

Zones are stacked bottom to top (index 0 at the bottom). In a zone every net's pins drop on li to one
met1 strap on one track of the zone's channel. A net with pins in more than one zone, or that is a port,
gets one vertical met2 column that crosses every zone between its lowest and highest (a port's runs on
to the block's top or bottom edge); a via1 joins it to the net's strap in each zone with pins. Nothing
else is on met2, so the only conflicts are:
- columns whose zone ranges overlap must lie COL_PITCH apart (via1 pads 0.26 + met2.2 0.14);
- straps on one track must not touch (met1.2); left-edge packing per zone keeps them apart.
A column sits where its straps need the least extension (so it costs the least met1); the nets listed as
matched are placed first (every one of them on its own pins' x where it can) and their straps share the
zone's first track, so their routes are copies of one another.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .slots import STRAP_EXT

COL_PITCH = 400
STRAP_SP = 140                  # met1.2
GRID = 10                       # column candidates (the slot pins lie on it: x0 and SLOT are multiples of 10)


@dataclass
class Column:
    net: str
    x: int
    z0: int                     # lowest zone with a via (-1: runs to the bottom edge)
    z1: int                     # highest zone with a via (len(zones): runs to the top edge)
    vias: list[int] = field(default_factory=list)      # zones with a via1
    of: str = ""                # a shield: the net it runs beside


@dataclass
class Routing:
    columns: dict[str, Column]
    shields: list[Column]
    tracks: list[dict[str, int]]        # per zone: net -> track
    ntracks: list[int]
    zone_cols: list[dict[str, list[int]]]   # per zone: net -> via1 x
    zone_shields: list[list]                # per zone: shield straps [track, x1, x2, x of its met2 tie] beside
                                            # the isolated nets


def route(zone_pins: list[dict[str, list[int]]], ports: dict[str, str], matched: list[str], xmin: int, xmax: int,
          shields: list[Column] = (),
          reserve: tuple[int, int, int, int, set[str]] | None = None, isolate: tuple[str, ...] = (),
          shield_net: str = "vss", heavy: dict[int, float] | None = None) -> Routing:
    """zone_pins: per zone, net -> pin x's; ports: net -> 'top' | 'bottom'; matched: nets routed as copies;
    shields: supply columns fixed beforehand (nothing else comes within COL_PITCH of them);
    reserve: (x1, x2, z_lo, z_hi, nets): no other net's column comes within COL_PITCH of [x1, x2] where its
    zone range meets z_lo..z_hi (so nothing else runs or has a strap there); isolate: nets whose straps get
    tracks of their own with the tracks either side left empty over their length (no met1 beside them), and
    whose columns get a shield column (net `shield_net`) either side over their length; heavy: zone -> weight
    of a strap's extension there in a column's cost (1 elsewhere): columns sit nearest the pins of those zones."""
    heavy = heavy or {}
    nz = len(zone_pins)
    where: dict[str, list[int]] = {}
    for z, zp in enumerate(zone_pins):
        for net in zp:
            where.setdefault(net, []).append(z)
    for net in ports:
        where.setdefault(net, [])
    for net, zs in where.items():
        n = sum(len(zone_pins[z][net]) for z in zs)
        if n < 2 and net not in ports:
            raise ValueError(f"net {net} has a single pin and is no port")
    need = [n for n, zs in where.items() if len(zs) > 1 or n in ports]
    order = sorted(need, key=lambda n: (n not in matched, -(max(where[n] + [0]) - min(where[n] + [0])), n))
    xs = np.arange(xmin - xmin % GRID, xmax + 1, GRID)
    cols: dict[str, Column] = {}
    fixed = list(shields)
    for net in order:
        zs = where[net]
        z0 = -1 if ports.get(net) == "bottom" else min(zs)
        z1 = nz if ports.get(net) == "top" else max(zs)
        ok = np.ones(len(xs), bool)
        keep = 2 * COL_PITCH if net in isolate else COL_PITCH
        for c in list(cols.values()) + fixed:
            if c.z0 <= z1 and z0 <= c.z1:
                ok &= np.abs(xs - c.x) >= keep
        cost = np.zeros(len(xs))
        allx = []
        for z in zs:
            px = zone_pins[z][net]
            allx += px
            cost += heavy.get(z, 1.0) * np.maximum(0, np.maximum(min(px) - xs, xs - max(px)))
        if allx:
            cost += 0.01 * np.abs(xs - float(np.median(allx)))
        if not ok.any():
            raise ValueError(f"no free column for {net} in zones {z0}..{z1}")
        if reserve is not None and net not in reserve[4] and z0 <= reserve[3] and reserve[2] <= z1:
            ok &= (xs <= reserve[0] - COL_PITCH) | (xs >= reserve[1] + COL_PITCH)
            if not ok.any():
                raise ValueError(f"no free column for {net} outside the reserved x range")
        cost[~ok] = np.inf
        x = int(xs[int(np.argmin(cost))])
        cols[net] = Column(net, x, z0, z1, sorted(zs))
        if net in isolate:
            fixed += [Column(shield_net, x + s, z0, z1, [z0], of=net) for s in (-COL_PITCH, COL_PITCH)]
    tracks, ntracks, zone_cols, zone_shields = [], [], [], []
    for z, zp in enumerate(zone_pins):
        iv = {}
        zc = {}
        for net, px in zp.items():
            v = list(px)
            if net in cols:
                v.append(cols[net].x)
                zc[net] = [cols[net].x]
            iv[net] = (min(v) - STRAP_EXT, max(v) + STRAP_EXT)
        occ: list[list[tuple[int, int]]] = []
        tr: dict[str, int] = {}

        def put(net, k):
            while len(occ) <= k:
                occ.append([])
            occ[k].append(iv[net])
            tr[net] = k

        def free(k, a, b):
            return k >= len(occ) or all(b + STRAP_SP <= c or d + STRAP_SP <= a for c, d in occ[k])

        for net in sorted((n for n in iv if n in matched), key=lambda n: iv[n]):
            if not free(0, *iv[net]):
                raise ValueError(f"matched net {net} does not fit on the first track of zone {z}")
            put(net, 0)
        sh: list[list] = []             # shield straps [track, x1, x2]

        def covered(k, a, b):
            return any(s[0] == k and s[1] <= a and b <= s[2] for s in sh)

        for net in [n for n in isolate if n in iv]:
            a, b = iv[net]
            k = 0
            while not (free(k, a, b) and free(k + 1, a, b) and (k == 0 or free(k - 1, a, b) or covered(k - 1, a, b))):
                k += 1
            put(net, k)
            for j in (k - 1, k + 1):
                if j >= 0 and not covered(j, a, b):
                    while len(occ) <= j:
                        occ.append([])
                    occ[j].append((a, b))
                    sh.append([j, a, b])
        # each shield strap is tied by its own met2 stub to the ring's channel-side band, at an x inside the
        # strap clear of every column through the zone and of the other stubs
        taken = [c.x for c in list(cols.values()) + fixed if c.z0 <= z <= c.z1]
        for s_ in sh:
            cand = xs[(xs >= s_[1] + STRAP_EXT) & (xs <= s_[2] - STRAP_EXT)]
            for x in taken:
                cand = cand[np.abs(cand - x) >= COL_PITCH]
            if not len(cand):
                raise ValueError(f"no x for the tie of the shield strap on track {s_[0]} of zone {z}")
            s_.append(int(cand[np.argmin(np.abs(cand - (s_[1] + s_[2]) / 2))]))
            taken.append(s_[3])
        zone_shields.append(sh)
        for net in sorted((n for n in iv if n not in matched and n not in isolate), key=lambda n: (iv[n][0], iv[n][1], n)):
            k = 0
            while not free(k, *iv[net]):
                k += 1
            put(net, k)
        tracks.append(tr)
        ntracks.append(max(max(list(tr.values()) + [s[0] for s in sh], default=0) + 1, 1))
        zone_cols.append(zc)
    return Routing(cols, fixed, tracks, ntracks, zone_cols, zone_shields)
