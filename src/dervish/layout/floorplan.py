"""Floorplan of a trimmed FRO/MFRO block, every count and size taken from its RingParams.

Pattern (docs/layout.md has the drawing):
- Each stage is split into two *half slices* A and B. The fixed paths (a1, a4, a6 ...) are split
  finger by finger (A gets ceil(n/2), B floor(n/2)); each switched trim segment is one stacked
  device with one internal node, so it stays whole and the segments are dealt to the halves,
  largest first, to the half with fewer stacked fingers.
- Top row: half A of stage i in column i. Bottom row: the point image (rotation by 180 degrees
  about the block centre) of the top row, holding half B of stage i - so stage i's halves sit at
  point-symmetric positions and every stage has its centroid at the block centre: linear
  gradients in x and y cancel for every phase node alike.
- A half slice is an NMOS row (next to the central channel) and a PMOS row (outside), each one
  diffusion island with every S/D region contacted; dummy poly on field at both island ends.
- Central channel: one met3 track per phase node, all the full width of the stage columns, plus
  a vss shield track at each side. Each half slice drops one met2 stub per role (its output and
  each input net) to the tracks. Every phase node has the same roles in every half, so with R roles
  each node gets R stubs from the top row and R from the bottom row: the sum of its stub lengths is
  R x (channel height) for every track (octal-sampler: R = 4, each track crossed by 28 stubs).
- Trim inverters and the trim/trimb lines sit in a column at the right end.
- Guard rings: one p-tap ring (vss) around both NMOS rows and the channel; one n-tap ring (vdd) in
  the n-well around each PMOS row.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from math import ceil

from ..generators.params import RingParams
from . import rules as R
from .geom import Canvas, Xform
from .rows import Island, RowGeom, draw_ring_band, draw_row, draw_strap

CH_PITCH = 700          # channel track pitch (met3 0.40 wide, 0.30 space)
CH_W = 400
VERT_PITCH = 700        # met2 stub pitch inside a slice
VERT_X0 = 1000          # first stub, from the column's left edge


@dataclass
class Half:
    """One half slice of one stage: the same sequence for the NMOS and the PMOS row."""
    stage: int
    half: str                                   # "A" or "B"
    regions: list[str]                          # generic nets: rail, out, tn<b>
    gates: list[str]                            # generic nets: in<k>, t<b>
    devs: list[str]
    segments: list[int] = field(default_factory=list)


def trim_split(p: RingParams) -> dict[str, list[int]]:
    """Deal the trim segments (whole) to halves A/B: largest first to the lighter half."""
    out = {"A": [], "B": []}
    if p.trim is None:
        return out
    load = {"A": 0, "B": 0}
    for b in sorted(range(p.trim.bits), key=lambda b: -p.trim.segment_fingers[b]):
        h = "A" if load["A"] <= load["B"] else "B"
        out[h].append(b)
        load[h] += p.trim.segment_fingers[b]
    return out


def half_plan(p: RingParams, half: str) -> Half:
    """Region/gate sequence of one half slice in generic nets."""
    cur = "rail"
    regions, gates, devs = ["rail"], [], []
    other = {"rail": "out", "out": "rail"}
    for k, n in sorted(p.path_fingers.items()):
        nh = ceil(n / 2) if half == "A" else n // 2
        for _ in range(nh):
            gates.append(f"in{k}")
            devs.append(f"a{k}")
            cur = other[cur]
            regions.append(cur)
    segs = trim_split(p)[half]
    for b in segs:
        for _ in range(p.trim.segment_fingers[b]):
            if cur == "rail":
                gates += [f"t{b}", f"in{p.trim.path}"]
                regions += [f"tn{b}", "out"]
                cur = "out"
            else:
                gates += [f"in{p.trim.path}", f"t{b}"]
                regions += [f"tn{b}", "rail"]
                cur = "rail"
            devs += [f"b{b}_sw" if gates[-2].startswith("t") else f"b{b}_in",
                     f"b{b}_in" if gates[-2].startswith("t") else f"b{b}_sw"]
    return Half(stage=-1, half=half, regions=regions, gates=gates, devs=devs, segments=segs)


def input_paths(p: RingParams) -> list[int]:
    """Path indices whose input net reaches a slice (fixed paths and the trim path), sorted."""
    ks = set(p.path_fingers)
    if p.trim is not None:
        ks.add(p.trim.path)
    return sorted(ks)


class Floorplan:
    def __init__(self, p: RingParams):
        if p.trim is None:
            raise ValueError("the layout generator draws trimmed rings (trim in block.yaml)")
        self.p = p
        self.n = p.stages
        self.bits = p.trim.bits
        self.paths = input_paths(p)
        self.plans = {h: half_plan(p, h) for h in "AB"}
        n_gate = max(len(self.paths), self.bits) + self.bits
        multi = max(sum(1 for b in range(self.bits) if pl.regions.count(f"tn{b}") > 1) for pl in self.plans.values())
        n_sd = max(1 + multi, self.bits)
        self.gn = RowGeom(w=R.um(p.wn), l=R.um(p.l), n_gate_tracks=n_gate, n_sd_tracks=n_sd)
        self.gp = RowGeom(w=R.um(p.wp), l=R.um(p.l), n_gate_tracks=n_gate, n_sd_tracks=n_sd)
        self.l = R.um(p.l)
        self.l_sw = R.um(p.trim.switch_length(p.l) if hasattr(p.trim, "switch_length") else p.l)
        # gate tracks: input nets first (by path), then the trim buses
        self.gate_track_of = {f"in{k}": j for j, k in enumerate(self.paths)}
        for b in range(self.bits):
            self.gate_track_of[f"t{b}"] = max(len(self.paths), self.bits) + b
        # x: column pitch from the widest half
        span = max(self.gn.span(self.lengths(pl.gates)) for pl in self.plans.values())
        self.first_gate = self.gn.dummy_off + 135 + 245            # column edge -> first gate's left poly edge
        self.col_pitch = R.snap(2 * self.first_gate + span)
        self.roles = ["out"] + [f"in{k}" for k in self.paths]
        self.vert_x = {r: VERT_X0 + j * VERT_PITCH for j, r in enumerate(self.roles)}
        if max(self.vert_x.values()) > self.col_pitch // 2 - 300:
            raise ValueError("stubs do not fit in the left half of a column")
        self.XL = 0
        self.xm = self.XL + self.n * self.col_pitch // 2             # rotation centre (x)
        # y: channel centred on 0, NMOS row above it, PMOS row above the rings
        ntr = self.n + 2
        self.ch_y = {t: R.snap((t - (ntr - 1) / 2) * CH_PITCH) for t in range(ntr)}
        ch_top = self.ch_y[ntr - 1] + CH_W // 2
        gz_low = self.gn.gate_track(self.gn.n_gate_tracks - 1) - self.gn.strap_w // 2
        self.y0n = R.snap(ch_top + 500 - gz_low)
        ptap_top = self.y0n + self.gn.ring_sd + self.gn.ring_w
        ntap_bot = ptap_top + R.PTAP_NWELL_SP + R.NWELL_ENC_NTAP
        # P row canonical -> absolute: y_abs = y0p + wp - y_canonical; its S/D-side ring band lower edge:
        # y0p + wp - (ring_sd + ring_w) = ntap_bot
        self.y0p = ntap_bot - self.gp.w + self.gp.ring_sd + self.gp.ring_w
        self.xf_n = Xform(1, 1, 0, self.y0n)
        self.xf_p = Xform(1, -1, 0, self.y0p + self.gp.w)

    def lengths(self, generic_gates: list[str]) -> list[int]:
        """Gate length per gate: trim switches may be longer than the unit length."""
        return [self.l_sw if g.startswith("t") else self.l for g in generic_gates]

    # ------------------------------------------------------------------ nets
    def net(self, generic: str, stage: int, kind: str) -> str:
        p = self.p
        if generic == "rail":
            return "vss" if kind == "n" else "vdd"
        if generic == "out":
            return f"ph{stage}"
        if generic.startswith("in"):
            return f"ph{(stage - int(generic[2:])) % self.n}"
        if generic.startswith("tn"):
            return f"{'tn' if kind == 'n' else 'tp'}{stage}_b{generic[2:]}"
        if generic.startswith("t"):
            return f"{'trim' if kind == 'n' else 'trimb'}{generic[1:]}"
        raise ValueError(generic)

    def track_y(self, ph: int) -> int:
        """Absolute y of the channel track of phase node ph (tracks 1..n; 0 and n+1 are shields)."""
        return self.ch_y[ph + 1]

    # ------------------------------------------------------------------ drawing
    def draw(self) -> Canvas:
        cv = Canvas()
        # features the sign-off faults and reports look up (absolute nm)
        self.feat = {"gates": {}, "dummies": {}, "stubs": {}}
        self.bus_pts: dict[tuple[str, str], list[int]] = {}      # (row 'top'/'bot', net) -> abs x
        for i in range(self.n):
            self.draw_half(cv, i, "A")
            self.draw_half(cv, i, "B")
        self.draw_trim_column(cv)
        self.draw_buses(cv)
        self.draw_channel(cv)
        self.draw_rings(cv)
        self.draw_pins(cv)
        return cv

    def half_xform(self, stage: int, half: str) -> Xform:
        """Top-row coordinates of column `stage`; half B is the 180-degree image of it."""
        if half == "A":
            return Xform()
        return Xform(-1, -1, 2 * self.xm, 0)

    def draw_half(self, cv: Canvas, i: int, half: str):
        plan = self.plans[half]
        outer = self.half_xform(i, half)
        col = self.XL + i * self.col_pitch
        x0 = col + self.first_gate
        sd_track_of = {"out": 0}
        k = 1
        for b in range(self.bits):
            if plan.regions.count(f"tn{b}") > 1:
                sd_track_of[f"tn{b}"] = k
                k += 1
        vx = {r: col + x for r, x in self.vert_x.items()}
        where = f"stage {i} half {half} ({'top row, column %d' % i if half == 'A' else 'bottom row, column %d' % (self.n - 1 - i)})"
        y_abs = {}
        for kind, g, xf in (("n", self.gn, self.xf_n), ("p", self.gp, self.xf_p)):
            cv.xf = xf.then(outer)
            nm = lambda gen: self.net(gen, i, kind)
            isl = Island(regions=[nm(r) for r in plan.regions], gates=[nm(x) for x in plan.gates], x=x0,
                         lengths=self.lengths(plan.gates), devs=[f"{kind}{d}" for d in plan.devs])
            gt = {nm(gen): t for gen, t in self.gate_track_of.items()}
            st = {nm(gen): t for gen, t in sd_track_of.items()}
            ro = draw_row(cv, g, [isl], kind, nm("rail"), gt, st,
                          f"{where}: {'NMOS' if kind == 'n' else 'PMOS'} row")
            self.feat["gates"][(i, half, kind)] = ro.gate_boxes
            self.feat["dummies"][(i, half, kind)] = ro.dummy_boxes
            cv.section(f"{where}: {'NMOS' if kind == 'n' else 'PMOS'} straps")
            for gen, t in self.gate_track_of.items():
                net = nm(gen)
                if gen.startswith("t"):
                    # trim buses are drawn once per row by draw_buses
                    row = "top" if half == "A" else "bot"
                    self.bus_pts.setdefault((row, net), []).extend(cv.xf.pt(x, 0)[0] for x in ro.gate_pts.get(net, []))
                    continue
                draw_strap(cv, g, "gate", t, ro.gate_pts.get(net, []) + [vx[gen]])
                y_abs[(kind, gen)] = g.gate_track(t)
            for gen, t in sd_track_of.items():
                net = nm(gen)
                extra = [vx["out"]] if gen == "out" else []
                draw_strap(cv, g, "sd", t, ro.sd_pts[net] + extra)
            # vias from the straps to the stubs
            for r in self.roles:
                y = g.sd_track(0) if r == "out" else g.gate_track(self.gate_track_of[r])
                cv.call("via1", "", vx[r], y)
        # stubs: met2 from the PMOS strap down to the channel track of the net
        cv.xf = outer
        cv.section(f"{where}: met2 stubs to the channel")
        for r in self.roles:
            ytop = self.xf_p.pt(0, self.gp.sd_track(0) if r == "out" else self.gp.gate_track(self.gate_track_of[r]))[1]
            net = self.net(r, i, "n")
            ph = int(net[2:])
            yt = outer.sy * self.track_y(ph)         # local y of the absolute track
            cv.rect("metal2", vx[r] - 140, yt - 185, vx[r] + 140, ytop + 165)
            self.feat["stubs"][(i, half, r)] = outer.box(vx[r] - 140, yt - 185, vx[r] + 140, ytop + 165)
            cv.call("via2", "", vx[r], yt)
        cv.xf = Xform()

    # ------------------------------------------------------------------ trim column
    def trim_islands(self, kind: str, x0: int) -> list[Island]:
        """Trim inverters (one finger each, unit size): bits paired on islands [trimb b] [rail] [trimb b+1]."""
        rail = "vss" if kind == "n" else "vdd"
        isl = []
        b = 0
        x = x0
        L = self.l
        while b < self.bits:
            if b + 1 < self.bits:
                isl.append(Island([f"trimb{b}", rail, f"trimb{b + 1}"], [f"trim{b}", f"trim{b + 1}"], x, [L, L],
                                  devs=[f"{kind}inv{b}", f"{kind}inv{b + 1}"]))
                b += 2
            else:
                isl.append(Island([rail, f"trimb{b}"], [f"trim{b}"], x, [L], devs=[f"{kind}inv{b}"]))
                b += 1
            x += self.gn.span(isl[-1].lengths) + 2 * self.gn.dummy_off + 900
        return isl

    def draw_trim_column(self, cv: Canvas):
        XT = self.XL + self.n * self.col_pitch
        x0 = XT + self.first_gate
        islands = self.trim_islands("n", x0)
        right = max(i.gate_x(self.gn.region)[-1][1] for i in islands)
        xv0 = right + self.gn.dummy_off + 135 + 600
        self.trim_vx = {}
        for b in range(self.bits):
            self.trim_vx[f"trim{b}"] = xv0 + (2 * b) * VERT_PITCH
            self.trim_vx[f"trimb{b}"] = xv0 + (2 * b + 1) * VERT_PITCH
        self.XR = max(self.trim_vx.values()) + 700          # inner edge of the right ring side
        nin = max(len(self.paths), self.bits)
        # N row: gates on the trim buses, outputs on S/D tracks b
        cv.xf = self.xf_n
        gtn = {f"trim{b}": nin + b for b in range(self.bits)}
        sdt = {f"trimb{b}": b for b in range(self.bits)}
        ro = draw_row(cv, self.gn, self.trim_islands("n", x0), "n", "vss", gtn, sdt, "trim inverters: NMOS row")
        cv.section("trim inverters: NMOS straps and vias")
        for b in range(self.bits):
            self.bus_pts.setdefault(("top", f"trim{b}"), []).extend(ro.gate_pts.get(f"trim{b}", []))
            draw_strap(cv, self.gn, "sd", b, ro.sd_pts[f"trimb{b}"] + [self.trim_vx[f"trimb{b}"]])
            cv.call("via1", "", self.trim_vx[f"trimb{b}"], self.gn.sd_track(b))
            cv.call("via1", "", self.trim_vx[f"trim{b}"], self.gn.gate_track(nin + b))
        # P row: gates on local straps (gate tracks b), outputs on S/D tracks b, trimb buses pass by
        cv.xf = self.xf_p
        gtp = {f"trim{b}": b for b in range(self.bits)}
        ro = draw_row(cv, self.gp, self.trim_islands("p", x0), "p", "vdd", gtp, sdt, "trim inverters: PMOS row")
        cv.section("trim inverters: PMOS straps and vias")
        for b in range(self.bits):
            draw_strap(cv, self.gp, "gate", b, ro.gate_pts[f"trim{b}"] + [self.trim_vx[f"trim{b}"]])
            cv.call("via1", "", self.trim_vx[f"trim{b}"], self.gp.gate_track(b))
            draw_strap(cv, self.gp, "sd", b, ro.sd_pts[f"trimb{b}"] + [self.trim_vx[f"trimb{b}"]])
            cv.call("via1", "", self.trim_vx[f"trimb{b}"], self.gp.sd_track(b))
            cv.call("via1", "", self.trim_vx[f"trimb{b}"], self.gp.gate_track(nin + b))
        cv.xf = Xform()
        # bottom-row vias onto the buses and the long met2 lines
        cv.section("trim lines: met2 from the top rows to the bottom rows")
        for b in range(self.bits):
            x = self.trim_vx[f"trim{b}"]
            ytop = self.xf_p.pt(0, self.gp.gate_track(b))[1]
            ybot = -self.xf_n.pt(0, self.gn.gate_track(nin + b))[1]
            cv.rect("metal2", x - 140, ybot - 165, x + 140, ytop + 165)
            cv.call("via1", "", x, ybot)
            x = self.trim_vx[f"trimb{b}"]
            ytop = self.xf_p.pt(0, self.gp.gate_track(nin + b))[1]
            cv.rect("metal2", x - 140, -ytop - 165, x + 140, ytop + 165)
            cv.call("via1", "", x, -ytop)

    def draw_buses(self, cv: Canvas):
        nin = max(len(self.paths), self.bits)
        cv.section("trim buses (met1, full width): trim<b> on the NMOS gate zones, trimb<b> on the PMOS gate zones")
        h = self.gn.strap_w // 2
        for b in range(self.bits):
            for row, sgn in (("top", 1), ("bot", -1)):
                for net, y in ((f"trim{b}", self.xf_n.pt(0, self.gn.gate_track(nin + b))[1]),
                               (f"trimb{b}", self.xf_p.pt(0, self.gp.gate_track(nin + b))[1])):
                    xs = self.bus_pts.get((row, net), []) + [self.trim_vx[net]]
                    cv.rect("metal1", min(xs) - 170, sgn * y - h, max(xs) + 170, sgn * y + h)

    # ------------------------------------------------------------------ channel, rings, pins
    def draw_channel(self, cv: Canvas):
        cv.section("channel: one met3 track per phase node, vss shields at both sides")
        x1 = self.XL + 300
        x2 = self.XL + self.n * self.col_pitch - 300
        ntr = self.n + 2
        for t in range(ntr):
            y = self.ch_y[t]
            if t in (0, ntr - 1):
                xs = self.XL - 205
                cv.rect("metal3", xs - 165, y - CH_W // 2, x2, y + CH_W // 2)
                cv.call("via2", "", xs, y)
                cv.call("via1v", "", xs, y)
            else:
                cv.rect("metal3", x1, y - CH_W // 2, x2, y + CH_W // 2)

    def ring_boxes(self):
        """(x1, x2) of the ring sides and the y bands, absolute."""
        xl1, xl2 = self.XL - self.gn.ring_w, self.XL
        xr1, xr2 = self.XR, self.XR + self.gn.ring_w
        ptop = self.y0n + self.gn.ring_sd
        p_band = (ptop, ptop + self.gn.ring_w)
        nb = self.xf_p.pt(0, self.gp.ring_sd + self.gp.ring_w)[1]
        nt = self.xf_p.pt(0, self.gp.ring_gate)[1]
        n_bot = (nb, nb + self.gp.ring_w)
        n_top = (nt, nt + self.gp.ring_w)
        return (xl1, xl2, xr1, xr2), p_band, n_bot, n_top

    def draw_rings(self, cv: Canvas):
        (xl1, xl2, xr1, xr2), pb, nb, nt = self.ring_boxes()
        m = 600
        cv.section("guard ring: p-substrate taps (vss) around both NMOS rows and the channel")
        draw_ring_band(cv, "psd", "psc", xl1, pb[0], xr2, pb[1], True, m)
        draw_ring_band(cv, "psd", "psc", xl1, -pb[1], xr2, -pb[0], True, m)
        draw_ring_band(cv, "psd", "psc", xl1, -pb[1], xl2, pb[1], False, m)
        draw_ring_band(cv, "psd", "psc", xr1, -pb[1], xr2, pb[1], False, m)
        for sgn, name in ((1, "top"), (-1, "bottom")):
            y1, y2 = sorted((sgn * nb[0], sgn * nt[1]))
            b1 = sorted((sgn * nb[0], sgn * nb[1]))
            b2 = sorted((sgn * nt[0], sgn * nt[1]))
            cv.section(f"guard ring: n-well taps (vdd) around the {name} PMOS row")
            cv.rect("nwell", xl1 - R.NWELL_ENC_NTAP, y1 - R.NWELL_ENC_NTAP, xr2 + R.NWELL_ENC_NTAP, y2 + R.NWELL_ENC_NTAP)
            draw_ring_band(cv, "nsd", "nsc", xl1, b1[0], xr2, b1[1], True, m)
            draw_ring_band(cv, "nsd", "nsc", xl1, b2[0], xr2, b2[1], True, m)
            draw_ring_band(cv, "nsd", "nsc", xl1, y1, xl2, y2, False, m)
            draw_ring_band(cv, "nsd", "nsc", xr1, y1, xr2, y2, False, m)
        cv.section("vdd: met2 over the right ring side joins the two n-well rings")
        xc = (xr1 + xr2) // 2
        yc = (nb[0] + nb[1]) // 2
        cv.rect("metal2", xc - 140, -yc - 165, xc + 140, yc + 165)
        cv.call("via1", "", xc, yc)
        cv.call("via1", "", xc, -yc)

    def draw_pins(self, cv: Canvas):
        (xl1, xl2, xr1, xr2), pb, nb, nt = self.ring_boxes()
        ports = self.p.ports
        idx = {n: j + 1 for j, n in enumerate(ports)}
        xm = (xl1 + xr2) // 2
        cv.label("vdd", "metal1", xm - 500, nt[0] + 40, xm + 500, nt[1] - 40, idx["vdd"])
        cv.label("vss", "metal1", xm - 500, pb[0] + 40, xm + 500, pb[1] - 40, idx["vss"])
        for j in range(self.n):
            y = self.track_y(j)
            cv.label(f"ph{j}", "metal3", self.XL + 300, y - 150, self.XL + 700, y + 150, idx[f"ph{j}"])
        for b in range(self.bits):
            x = self.trim_vx[f"trim{b}"]
            cv.label(f"trim{b}", "metal2", x - 100, -300, x + 100, 300, idx[f"trim{b}"])

    # ------------------------------------------------------------------ facts
    def devices_expected(self) -> dict[str, int]:
        """Device (gate) counts per type the layout must contain: one per finger."""
        p = self.p
        per_stage = sum(p.path_fingers.values()) + 2 * sum(p.trim.segment_fingers)
        return {"nfet": self.n * per_stage + self.bits, "pfet": self.n * per_stage + self.bits}
