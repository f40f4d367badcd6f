"""One device row drawn with the project's own transistors, in canonical orientation.

Canonical row: diffusion spans y in [0, W]; the *gate zone* (poly contacts, gate straps) is
below (y < 0), the *source/drain zone* (S/D straps, the rail tap ring) is above (y > W).
Gates are vertical poly (each with its own length) at a fixed S/D spacing; every S/D region is contacted (licon + li), so
fingers of one device and the series stacks of the trim segments share diffusion.

A row is a list of islands (continuous diffusion); each island is a region/gate sequence.
Every island end gets a dummy poly line on field oxide (no diffusion under it, so it is not a
device and LVS sees nothing), tied to the row's rail through a poly contact and li.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from math import ceil

from . import rules as R
from .geom import Canvas


def ceil_grid(v: float) -> int:
    """nm, rounded up to the 5 nm grid."""
    return -(-int(ceil(v)) // R.GRID) * R.GRID


def gate_mid(a: int, b: int) -> int:
    """centre line of a gate from poly edge a to b, on the grid (pads and contacts are drawn about it)"""
    return a + (b - a) // 2 // R.GRID * R.GRID


SD_C = R.LICON_GATE + R.LICON // 2          # gate poly edge -> centre of the next S/D contact
DIFF_END = max(R.DIFF_EXT, SD_C + R.LICON // 2 + R.DIFF_ENC_DIR)   # diffusion beyond an outer gate


def dummy_offset(l: int, diff_gap: int, pad_hw: int = 135) -> int:
    """Outer gate poly edge -> centre of the dummy poly line at an island end, for gate length l (nm).
    The dummy lies diff_gap (>= poly.4) beyond the diffusion end, and its contact (licon in a poly pad
    of half width pad_hw, li, an mcon) sits at the level where the outer S/D region's li line (and its
    mcon) run, so it must clear that contact column: mcon.2 (ct.2) and li.3 between the two columns,
    poly.2 between its pad and the outer gate. For long gates the first term sets it, for short gates
    (L = 0.15 um) the contact rules do."""
    return ceil_grid(max(DIFF_END + diff_gap + l / 2,
                         SD_C + max(R.MCON + R.MCON_SP, R.LI_W + R.LI_SP),
                         pad_hw + R.POLY_SP))


@dataclass
class Island:
    regions: list[str]          # nets of the S/D regions, len = len(gates) + 1
    gates: list[str]            # gate nets
    x: int                      # left edge of the first gate's poly
    lengths: list[int]          # gate lengths (nm), one per gate
    devs: list[str] = field(default_factory=list)   # a device name per gate (for the Tcl comments)

    def __post_init__(self):
        if len(self.regions) != len(self.gates) + 1 or len(self.lengths) != len(self.gates):
            raise ValueError("an island has one more region than gates and one length per gate")
        for a, b in zip(self.regions, self.regions[1:]):
            if a == b:
                raise ValueError(f"gate between two regions of net {a}: a shorted device")

    def gate_x(self, region: int) -> list[tuple[int, int]]:
        """(left, right) poly edges of every gate."""
        out, x = [], self.x
        for L in self.lengths:
            out.append((x, x + L))
            x += L + region
        return out


@dataclass
class RowGeom:
    """Dimensions of a canonical row, all nm, derived from W, L and the rules."""
    w: int
    l: int
    n_gate_tracks: int
    n_sd_tracks: int
    track_pitch: int = 400
    strap_w: int = 260

    @property
    def region(self) -> int:            # contacted S/D region width
        return 2 * R.LICON_GATE + R.LICON

    def span(self, lengths: list[int]) -> int:
        """Poly-to-poly extent of an island's gates."""
        return sum(lengths) + (len(lengths) - 1) * self.region

    @property
    def end_ext(self) -> int:           # diffusion beyond the outer gate
        return DIFF_END

    @property
    def dummy_off(self) -> int:         # outer gate poly edge -> dummy centre at an island end
        return dummy_offset(self.l, R.POLY_DIFF_SP + R.GRID)

    # y levels
    pc_gap = 250                        # diffusion edge -> poly-contact licon (>= licon.9 + psdm.5a)

    @property
    def sd_contact(self) -> tuple[int, int]:
        """contact y range: li (contact +- li.5) stays 40 nm inside the diffusion on the gate side,
        so it clears the gate-contact li by li.3; diffusion enclosure licon.5c on the other side."""
        return 40 + R.LI_ENC_DIR, self.w - R.DIFF_ENC_DIR

    def gate_track(self, k: int) -> int:
        return -(800 + k * self.track_pitch)

    def sd_track(self, k: int) -> int:
        return self.w + 500 + k * self.track_pitch

    @property
    def ring_sd(self) -> int:           # lower edge of the tap ring band on the S/D side
        return self.sd_track(self.n_sd_tracks - 1) + self.strap_w // 2 + 200

    @property
    def ring_gate(self) -> int:         # upper edge (toward the row) of a ring band on the gate side
        return self.gate_track(self.n_gate_tracks - 1) - self.strap_w // 2 - 200

    ring_w = 410


@dataclass
class RowOut:
    gate_pts: dict[str, list[int]]      # net -> x of mcons on its gate-zone track
    sd_pts: dict[str, list[int]]        # net -> x of mcons on its S/D-zone track
    xspan: tuple[int, int]              # x extent of everything drawn
    gates: list[tuple[str, str, int]]   # (device, gate net, x)
    gate_boxes: list[tuple[str, str, tuple[int, int, int, int]]] = field(default_factory=list)  # absolute
    dummy_boxes: list[tuple[int, int, int, int]] = field(default_factory=list)                  # absolute


def draw_row(cv: Canvas, g: RowGeom, islands: list[Island], kind: str, rail: str,
             gate_tracks: dict[str, int], sd_tracks: dict[str, int], title: str) -> RowOut:
    """Draw islands in canonical coordinates through cv.xf."""
    diff, cont = ("ndiff", "ndc") if kind == "n" else ("pdiff", "pdc")
    W = g.w
    lo = g.l // 2 // R.GRID * R.GRID              # dummy centre -> its left poly edge (on the grid)
    hi = g.l - lo
    cy1, cy2 = g.sd_contact
    li_lo, li_hi = cy1 - R.LI_ENC_DIR, cy2 + R.LI_ENC_DIR
    pc_y2 = -g.pc_gap
    pc_y1 = pc_y2 - R.LICON
    pad_y1, pad_y2 = pc_y1 - R.POLY_ENC_DIR, pc_y2 + R.POLY_ENC_DIR
    ring_li = g.ring_sd + 40
    gate_pts: dict[str, list[int]] = {}
    sd_pts: dict[str, list[int]] = {}
    gates_out = []
    gate_boxes = []
    dummy_boxes = []
    xs = []
    dummies: list[int] = []
    for isl in sorted(islands, key=lambda i: i.x):
        edges = isl.gate_x(g.region)
        ax, ay = cv.xf.pt(isl.x, 0)
        cv.section(f"{title}: island from the gate edge at ({ax}, {ay}): regions {' '.join(isl.regions)}; gates {' '.join(isl.gates)}")
        dx1 = edges[0][0] - g.end_ext
        dx2 = edges[-1][1] + g.end_ext
        cv.rect(diff, dx1, 0, dx2, W)
        xs += [dx1, dx2]
        # gates: poly over the diffusion, pad + poly contact + li in the gate zone, li down to the track
        for j, ((a, b), net) in enumerate(zip(edges, isl.gates)):
            x = gate_mid(a, b)
            dev = isl.devs[j] if isl.devs else net
            gates_out.append((dev, net, x))
            gate_boxes.append((dev, net, cv.xf.box(a, 0, b, W)))
            cv.rect("poly", a, pad_y2 - 10, b, W + R.POLY_ENDCAP)
            cv.rect("poly", min(a, x - 135), pad_y1, max(b, x + 135), pad_y2)
            cv.rect("pc", x - 85, pc_y1, x + 85, pc_y2)
            if net not in gate_tracks:
                raise ValueError(f"{title}: gate net {net} has no gate track")
            yt = g.gate_track(gate_tracks[net])
            cv.rect("li", x - 85, yt - 85, x + 85, pad_y2)
            cv.call("mcon", "", x, yt)
            gate_pts.setdefault(net, []).append(x)
        # S/D regions: contact over the width, li over it, li up to a strap track or the rail ring
        rx = [edges[0][0] - R.LICON_GATE - R.LICON // 2] + [b + R.LICON_GATE + R.LICON // 2 for a, b in edges]
        for x, net in zip(rx, isl.regions):
            cv.rect(cont, x - 85, cy1, x + 85, cy2)
            top = li_hi
            if net == rail:
                top = ring_li + 100
            elif net in sd_tracks:
                yt = g.sd_track(sd_tracks[net])
                top = yt + 85
                cv.call("mcon", "", x, yt)
                sd_pts.setdefault(net, []).append(x)
            elif sum(1 for n in isl.regions if n == net) > 1:
                raise ValueError(f"{title}: net {net} has several regions and no strap track")
            cv.rect("li", x - 85, li_lo, x + 85, top)
        dummies += [edges[0][0] - g.dummy_off, edges[-1][1] + g.dummy_off]
    # dummy poly at island ends: two dummies too close for poly/li spacing merge into one
    dummies.sort()
    merged: list[int] = []
    for d in dummies:
        if merged and d - merged[-1] < g.l + R.POLY_SP + 300:
            merged[-1] = R.snap((merged[-1] + d) / 2)
        else:
            merged.append(d)
    cv.section(f"{title}: dummy poly on field at the island ends, tied to {rail}")
    for d in merged:
        cv.rect("poly", d - lo, -R.POLY_ENDCAP - 40, d + hi, W + 250 + R.LICON)
        cv.rect("poly", d - 135, W + 250 - R.POLY_ENC_DIR, d + 135, W + 250 + R.LICON + R.POLY_ENC_DIR)
        cv.rect("pc", d - 85, W + 250, d + 85, W + 250 + R.LICON)
        cv.rect("li", d - 85, W + 250 - R.LI_ENC_DIR, d + 85, ring_li + 100)
        xs += [d - 135, d + 135]
        dummy_boxes.append(cv.xf.box(d - lo, -R.POLY_ENDCAP - 40, d + hi, W))
    return RowOut(gate_pts, sd_pts, (min(xs), max(xs)), gates_out, gate_boxes, dummy_boxes)


def draw_strap(cv: Canvas, g: RowGeom, zone: str, track: int, xs: list[int], ext: int = 170):
    """A met1 strap on a track of the gate zone or the S/D zone over [min xs - ext, max xs + ext]."""
    y = g.gate_track(track) if zone == "gate" else g.sd_track(track)
    h = g.strap_w // 2
    cv.rect("metal1", min(xs) - ext, y - h, max(xs) + ext, y + h)


def draw_ring_band(cv: Canvas, tap: str, tapc: str, x1: int, y1: int, x2: int, y2: int, horizontal: bool,
                   cont_margin: int = 0):
    """One side of a tap ring: tap diffusion, a contact strip, li and met1 over it, mcons along.
    cont_margin keeps the contact strips off the corners (no L-shaped contact areas)."""
    cv.rect(tap, x1, y1, x2, y2)
    if horizontal:
        yc = (y1 + y2) // 2
        cv.rect("li", x1, yc - 165, x2, yc + 165)
        cv.rect("metal1", x1, yc - 165, x2, yc + 165)
        cx1, cx2 = x1 + cont_margin, x2 - cont_margin
        cv.rect(tapc, cx1, yc - 85, cx2, yc + 85)
        n = (cx2 - cx1 - 170) // 500
        for k in range(n + 1):
            cv.call("mcon", "", cx1 + 85 + k * 500, yc)
    else:
        xc = (x1 + x2) // 2
        cv.rect("li", xc - 165, y1, xc + 165, y2)
        cv.rect("metal1", xc - 165, y1, xc + 165, y2)
        cy1, cy2 = y1 + cont_margin, y2 - cont_margin
        cv.rect(tapc, xc - 85, cy1, xc + 85, cy2)
        n = (cy2 - cy1 - 170) // 500
        for k in range(n + 1):
            cv.call("mcon", "", xc, cy1 + 85 + k * 500)
