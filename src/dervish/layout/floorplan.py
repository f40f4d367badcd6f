"""Floorplan of a trimmed FRO/MFRO block, every count and size taken from its RingParams.

Pattern (docs/layout.md has the drawing and the reasons):
- Each stage is split into two *half slices* A and B: the fixed paths (a1, a4, a6 ...) finger by
  finger (A gets ceil(n/2), B floor(n/2)); the switched trim segments stay whole (one internal node
  each) and are dealt to the halves, largest first, to the half with fewer fingers.
- A half slice is a column of four device rows. The *phase rows* (NMOS and PMOS) hold only the
  devices whose terminals are phase nodes (fixed fingers and the input devices of the trim stacks);
  the *switch rows* beside them hold the trim switches (gates on the static trim lines). So a column
  is as narrow as the phase devices allow, and every track that crosses the block is short.
- In a phase row every gate of one input net is joined by one poly bar at the row edge and
  contacted once (a riser to one pad); the output regions drop in li across the bars to one met1
  output strap; supply and stack-node regions leave on the other side. Nothing of a phase node
  lies beside the output strap except the bars it crosses at right angles.
- Top row: half A of stage i in column i. Bottom row: the point image (rotation by 180 degrees
  about the block centre) of a row of B halves, so stage i's B half sits at the image of its A
  half: all stages share one centroid per path, and linear gradients cancel for every phase alike.
- Central channel: one met3 track per phase node, all the full width of the columns, in an order in
  which neighbouring tracks carry phases 3 apart (45 degrees apart in mode 3). Each half slice has
  one met2 line per role (its output and each input net) from its PMOS contact through its NMOS
  contact into the channel, continuing on met1 (from the NMOS contact's via1) or (via2 + via3) on
  met4 - half of a half's roles on each, the other half the other way round - down (top row) or up
  (bottom row) to the net's track. A phase node has every role in one A and one B half, so its line
  lengths per layer are the same for every track. The order of the input groups along the phase
  rows, the pad gates, the output line and the layer grouping are chosen for the least
  phase-weighted coupling between neighbouring lines (weight 1 - cos of their phase difference):
  neighbours are mostly phases 3 apart (45 degrees, weight 0.29) or the same node.
- Trim inverters sit at the right end of each half row, with the trim pins; guard rings: one
  p-tap ring (vss) around all NMOS rows and the channel, one n-tap ring (vdd) around each PMOS band.
- Output buffers (output_buffer stages: 1): the tracks carry the ring nodes r<k> and run on over a
  bank at the channel's left end, one inverter per track at the track's y (layout/bank.py); the ports
  ph<i> are the buffers' outputs, at the block's left edge. Without buffers the tracks are the ports.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from itertools import product
from math import ceil

from ..generators.params import RingParams
from . import rules as R
from .bank import BufferBank
from .geom import Canvas, Xform
from .rows import DIFF_END, SD_C, Island, draw_ring_band, dummy_offset, gate_mid

# ---------------------------------------------------------------- derived dimensions (nm)
REGION = 2 * R.LICON_GATE + R.LICON                              # contacted S/D region between gates
END_EXT = DIFF_END                                               # diffusion beyond an outer gate
CONT_IN = R.DIFF_ENC_DIR                                         # S/D contact inset from the diffusion edge
DUMMY_GAP = R.POLY_DIFF_SP + 4 * R.GRID                          # diffusion end -> dummy poly, at least (rows.dummy_offset)
BAR_GAP = 100                                                    # diffusion edge -> poly bar (>= poly.4)
BAR_W = R.POLY_W                                                 # poly bar width
PAD_H = R.LICON + 2 * R.POLY_ENC_DIR                             # poly / li pad height around a contact
PAD_HW = R.LICON // 2 + R.POLY_ENC                               # poly pad half width
OUT_Y = 450                                                      # out strap centre below a phase row
PAD_Y = OUT_Y + R.LICON // 2 + R.LI_SP + PAD_H // 2 + 15         # input pad centre below a phase row
CONN = PAD_Y + PAD_H // 2                                        # depth of the contact zone
STRAP_W = 260                                                    # met1 straps
Z3_FIRST = R.PC_PDIFF_SP + R.LICON // 2 + 10                     # phase row top -> rail strap (dummy contacts)
Z3_PITCH = 400                                                   # stack-node strap pitch
Z3_RAIL = 420                                                    # rail strap -> stack-node strap (dummy pads)
TRIM_PAD0 = BAR_GAP + BAR_W + PAD_H // 2 - 35                    # switch row top -> first trim pad
TRIM_PAD_STEP = PAD_H + R.POLY_SP + 10                           # between trim pad levels
RING_W = 410
TRACK_W = 340                                                    # met3 track width: encloses a via2 pad (met3.4)
VIA_MIN_SEP = 400                                                # role lines: via pads must clear each other
M4_W = 300                                                       # met4 stub width (met4.1)
LINE_HW = 70                                                     # half width of the met2 role lines (met2.1)
M4_SEP = 630                                                     # met4 stubs: centre distance (via3 pads 330 + met4.2)
M3_PAD_EXT = 320                                                 # met3 of a via2/via3 stack, extended (met3.6)
TRACK_LEAD = 1500                                                # tracks run on this far left of the first role line
                                                                 # (the leftmost stub sees the same with or without
                                                                 # the buffer bank beyond; docs/layout.md)
PAD_SEP = max(2 * PAD_HW + R.POLY_SP, 320 + R.M1_SP)             # input pads of one half: poly.2, met1.2 (via1 met1)
# Magic's sidewall coupling model of the sky130A extraction deck (defaultsidewall: aF/um * um, offset um):
# two parallel lines at edge gap g couple with cap / (g + offset) per um of common length
SIDEWALL = {"metal1": (44.0, 0.25), "metal2": (50.0, 0.30), "metal3": (74.0, 0.40), "metal4": (94.0, 0.57)}
LINE_W = {"metal1": 140, "metal2": 2 * LINE_HW, "metal4": M4_W}  # drawn widths of role lines and stubs
# defaults chosen on octal-sampler (docs/layout.md, "Role lines and channel"): the input groups' order
# along each half's phase row, and the channel layers of the stubs (first: the top half's output group)
INPUT_ORDER = {"A": ("in1", "in4", "in6"), "B": ("in4", "in1", "in6")}
STUB_LAYERS = ("metal1", "metal4")


@dataclass
class RowPlan:
    regions: list[str]          # generic nets: rail, out, tn<b>
    gates: list[str]            # generic nets: in<k>, t<b>
    devs: list[str]             # a<k>, b<b>_in, b<b>_sw

    def groups(self) -> list[tuple[int, int, str]]:
        """Maximal runs of consecutive gates on one net: (first, last, net)."""
        out = []
        for j, g in enumerate(self.gates):
            if out and out[-1][2] == g and out[-1][1] == j - 1:
                out[-1] = (out[-1][0], j, g)
            else:
                out.append((j, j, g))
        return out


@dataclass
class Half:
    """One half slice of one stage: phase-row and switch-row sequences (same for NMOS and PMOS)."""
    half: str
    ph: RowPlan
    sw: RowPlan
    bits: list[int]
    segments: list[int] = field(default_factory=list)
    sw_alts: list = field(default_factory=list)     # equivalent switch-row sequences to choose from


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


def _chain(items: list[tuple[str, str, str]], starts: list[str]) -> tuple[list[str], list[str], list[str]] | None:
    """Regions of a gate sequence. items: (gate net, device, region pair 'a|b'); the region after a
    gate is the other member of its pair. Tries each start region; None if none is valid."""
    best = None
    for s in starts:
        regions, gates, devs, cur, ok = [s], [], [], s, True
        for g, d, pair in items:
            a, b = pair.split("|")
            if cur == a:
                cur = b
            elif cur == b:
                cur = a
            else:
                ok = False
                break
            regions.append(cur)
            gates.append(g)
            devs.append(d)
        if ok and (best is None or regions.count("out") < best[0].count("out")):
            best = (regions, gates, devs)
    return best


def phase_row_plans(p: RingParams, half: str) -> list[RowPlan]:
    """Every phase-row sequence of a half with the fewest output regions (the drain area of the node)
    and each input net's gates contiguous. Blocks: the odd trim finger, the trim pairs, the fixed
    fingers of the trim path (together: the trim path's gates), the other fixed paths one block each,
    in every order. The first is the sequence of the original rule ([trim single] [trim pairs] [fixed
    trim-path fingers] [other fixed paths], or the first permutation of these blocks with the fewest
    output regions)."""
    from itertools import permutations
    T = p.trim.path
    seg = p.trim.segment_fingers
    bits = trim_split(p)[half]
    fixed = {k: (ceil(n / 2) if half == "A" else n // 2) for k, n in p.path_fingers.items()}
    singles = [b for b in bits if seg[b] % 2]
    if len(singles) > 1:
        raise ValueError(f"half {half}: more than one odd trim segment ({singles}) needs a second island")
    tin = lambda b: (f"in{T}", f"b{b}_in", f"out|tn{b}")
    s_items = [tin(b) for b in singles]
    pair_items = [tin(b) for b in bits for _ in range(2 * (seg[b] // 2))]
    fix_T = [(f"in{T}", f"a{T}", "rail|out")] * fixed.get(T, 0)
    others = [(f"in{k}", f"a{k}", "rail|out") for k in sorted(fixed) if k != T for _ in range(fixed[k])]
    starts = ["rail", "out"] + [f"tn{b}" for b in bits]
    # a pair of trim fingers shares its stack node: [out] in [tn] in [out]
    first = None
    for blocks in permutations([s_items, pair_items, fix_T, others]):
        r = _chain([it for blk in blocks for it in blk], starts)
        if r and (first is None or r[0].count("out") < first[0].count("out")):
            first = r
    if first is None:
        raise ValueError(f"half {half}: no valid phase-row sequence")
    found = [RowPlan(*first)]
    groups = [[(f"in{k}", f"a{k}", "rail|out")] * fixed[k] for k in sorted(fixed) if k != T and fixed[k]]
    tblocks = [b for b in (s_items, pair_items, fix_T) if b]
    for og in permutations(groups):
        for bt in permutations(tblocks):
            tb = [it for b in bt for it in b]
            for pos in range(len(og) + 1):
                r = _chain([it for g in (list(og[:pos]) + [tb] + list(og[pos:])) for it in g], starts)
                if r and RowPlan(*r) not in found:
                    found.append(RowPlan(*r))
    least = min(rp.regions.count("out") for rp in found)
    contiguous = lambda rp: len({g for _, _, g in rp.groups()}) == len(rp.groups())
    return [rp for j, rp in enumerate(found) if rp.regions.count("out") == least and (j == 0 or contiguous(rp))]


def input_order(rp: RowPlan) -> tuple[str, ...]:
    """The input nets of a phase row in the order of their gate groups along the row"""
    return tuple(g for _, _, g in rp.groups() if g.startswith("in"))


def half_plan(p: RingParams, half: str, inputs: tuple[str, ...] | None = None) -> Half:
    """Phase row: the sequence of phase_row_plans whose input groups lie in the order `inputs` (when
    one does), else the first (the original rule). Switch row: pairs of switch fingers, then the
    single finger (its stack node at the island end)."""
    seg = p.trim.segment_fingers
    bits = trim_split(p)[half]
    singles = [b for b in bits if seg[b] % 2]
    plans = phase_row_plans(p, half)
    ph = next((rp for rp in plans if inputs is not None and input_order(rp) == tuple(inputs)), plans[0])
    pairs_sw = [(f"t{b}", f"b{b}_sw", f"rail|tn{b}") for b in bits for _ in range(2 * (seg[b] // 2))]
    singles_sw = [(f"t{b}", f"b{b}_sw", f"rail|tn{b}") for b in singles]
    alts = []
    for items in (pairs_sw + singles_sw, singles_sw + pairs_sw):
        sw = _chain(items, ["rail"] + [f"tn{b}" for b in bits])
        if sw is not None and RowPlan(*sw) not in alts:
            alts.append(RowPlan(*sw))
    if not alts:
        raise ValueError(f"half {half}: no valid switch-row sequence")
    return Half(half=half, ph=ph, sw=alts[0], bits=bits, segments=[seg[b] for b in bits], sw_alts=alts)


def input_paths(p: RingParams) -> list[int]:
    ks = set(p.path_fingers)
    if p.trim is not None:
        ks.add(p.trim.path)
    return sorted(ks)


def track_order(n: int, mode: int) -> list[int]:
    """Phase nodes from the top track down: neighbours `step` apart, where step is the index
    distance whose phase difference in the intended mode is closest to zero (45 degrees for
    octal-sampler in mode 3: steps 3 and 5; a tie goes to the smaller step, 0 3 6 1 4 7 2 5).
    (Until the layout rework of the role lines a rounding difference picked step 5, the same
    order read from the bottom but for the first node.)"""
    from math import cos, gcd, pi
    best = None
    for step in range(1, n):
        if gcd(step, n) != 1:
            continue
        dphi = 2 * pi * ((n - mode) * step % n) / n
        score = round(-cos(dphi), 9)
        if best is None or score < best[0]:
            best = (score, step)
    step = best[1]
    return [(k * step) % n for k in range(n)]


_ROLE_SEARCH: dict = {}      # role-line choices per (parameters, phase rows, column pitch), per process
_ROLE_RANK: dict = {}        # the same ranked by phase-weighted coupling, per channel geometry


class Floorplan:
    def __init__(self, p: RingParams, track_pitch: int = 1300, track_edge: int = 500, mode: int = 3,
                 order: list[int] | None = None, role_rank: int = 0, edge_pitch: int | None = 1650,
                 inputs: dict[str, tuple[str, ...]] | None = INPUT_ORDER,
                 stub_layers: tuple[str, str] = STUB_LAYERS):
        """track_pitch: channel track pitch (nm); track_edge: outer track -> contact zone margin;
        mode: the intended mode (track order, phase weights); order: track order override; edge_pitch:
        pitch between the outer tracks and their neighbours (None: track_pitch); inputs: per half, the
        order of the input groups along the phase row (when a sequence with the fewest output regions
        has it; None: the original rule); stub_layers: the channel layers of the stubs (the top half's
        output group on the first); role_rank: which of the role-line choices, ranked by phase-weighted
        coupling, to use. The defaults of the last four and of edge_pitch were chosen with the
        frequency and phase-error models of docs/layout.md ("Role lines and channel", "Matching,
        measured") on octal-sampler; any value gives a clean, matched layout."""
        if p.trim is None:
            raise ValueError("the layout generator draws trimmed rings (trim in block.yaml)")
        if p.output_buffer is not None and p.output_buffer.stages != 1:
            raise ValueError(f"the layout generator draws one-inverter output buffers only (output_buffer stages: 1, "
                             f"ph<i> = not r<i + N/2>); stages: {p.output_buffer.stages} is not drawn")
        self.p = p
        self.n = p.stages
        self.bits = p.trim.bits
        self.paths = input_paths(p)
        self.inputs = inputs
        self.plans = {h: half_plan(p, h, (inputs or {}).get(h)) for h in "AB"}
        self.l = R.um(p.l)
        self.l_lo = self.l // 2 // R.GRID * R.GRID        # centre -> left poly edge of a centred gate (on the grid)
        self.l_sw = R.um(p.trim.switch_length(p.l))
        self.wn, self.wp = R.um(p.wn), R.um(p.wp)
        self.roles = ["out"] + [f"in{k}" for k in self.paths]
        self.mode = mode
        self.role_rank = role_rank
        self.stub_layers = tuple(stub_layers)
        self.edge_pitch = edge_pitch
        self.order = list(order) if order else track_order(self.n, mode)
        self.track_pitch, self.track_edge = track_pitch, track_edge
        # switch-row rails leave upward to the ring band between the trim pads when the switch gates
        # are long enough (li of a rail line clears li of a trim pad); otherwise down to a zone strap
        self.rails_up = gate_mid(0, self.l_sw) + SD_C - R.LI_W >= R.LI_SP
        self.bank = None
        if p.output_buffer is not None:
            BufferBank.check(p)
        self._x_layout()
        self._y_layout()
        self._rank_by_coupling()
        self._y_layout()

    # ------------------------------------------------------------------ nets
    def net(self, generic: str, stage: int, kind: str) -> str:
        if generic == "rail":
            return "vss" if kind == "n" else "vdd"
        if generic == "out":
            return self.p.ring_node(stage)
        if generic.startswith("in"):
            return self.p.ring_node((stage - int(generic[2:])) % self.n)
        if generic.startswith("tn"):
            return f"{'tn' if kind == 'n' else 'tp'}{stage}_b{generic[2:]}"
        if generic.startswith("t"):
            return f"{'trim' if kind == 'n' else 'trimb'}{generic[1:]}"
        raise ValueError(generic)

    def node_index(self, net: str) -> int:
        """k of a ring node's net name (r<k>, or ph<k> without an output buffer)"""
        for k in range(self.n):
            if self.p.ring_node(k) == net:
                return k
        raise ValueError(f"{net} is not a ring node")

    def lengths(self, gates: list[str]) -> list[int]:
        return [self.l_sw if g.startswith("t") else self.l for g in gates]

    @staticmethod
    def span(lengths: list[int]) -> int:
        return sum(lengths) + (len(lengths) - 1) * REGION

    def island_len(self, rp: RowPlan) -> int:
        return self.span(self.lengths(rp.gates)) + 2 * END_EXT

    @property
    def dummy_off(self) -> int:
        """outer gate poly edge -> dummy centre: the dummy poly DUMMY_GAP beyond the diffusion end, and
        the dummy's contact (licon, li pad, mcon on the rail strap, at the level where the outer S/D
        region's li line and mcon lie) clear of that region's contact column (mcon.2 / ct.2, li.3) and
        its poly pad clear of the outer gate (poly.2). For short gates the contact rules set it."""
        return dummy_offset(self.l, DUMMY_GAP, PAD_HW)

    @property
    def dummy_room(self) -> int:
        """x between two neighbouring islands whose end dummies coincide (diffusion to diffusion)"""
        return 2 * (self.dummy_off - END_EXT)

    # ------------------------------------------------------------------ x layout
    def _x_layout(self):
        lens = [self.island_len(pl.ph) for pl in self.plans.values()] + \
               [self.island_len(pl.sw) for pl in self.plans.values()]
        self.col_pitch = R.snap(max(lens) + self.dummy_room + 10)
        if self.col_pitch % 10:
            self.col_pitch += 5
        self.XL = 0
        self.xm = self.n * self.col_pitch // 2
        # per half: island x (left poly edge of the first gate) relative to the column, role lines
        self.cell = {}
        cp = self.col_pitch
        slack = {h: cp - self.island_len(pl.ph) - self.dummy_room for h, pl in self.plans.items()}
        centred = {h: R.snap((cp - self.island_len(pl.ph)) // 2 + END_EXT) for h, pl in self.plans.items()}

        def pad_sets(h, ph_x):
            rp = self.plans[h].ph
            edges = self.gate_edges(rp.gates, ph_x)
            rx = self.region_x(edges)
            groups = [g for g in rp.groups() if g[2].startswith("in")]
            outs = [x for x, r in zip(rx, rp.regions) if r == "out"]
            mid = lambda j: gate_mid(*edges[j])
            for pick in product(*[range(a, b + 1) for a, b, _ in groups]):
                yield {net: mid(j) for (a, b, net), j in zip(groups, pick)}, \
                      {net: j for (a, b, net), j in zip(groups, pick)}, (min(outs), max(outs))

        def min_gap(xs):
            xs = sorted(xs)
            return min([b - a for a, b in zip(xs, xs[1:])] + [xs[0] + cp - xs[-1]])

        # Channel stubs: with an even number of roles, half of a top (A) half's roles run on the first
        # stub layer (met1) and the other half on the second (met4), and the bottom (B) half the other way
        # round, so every node has the same lengths on each, and each layer holds only half the lines of a
        # column.
        roles = self.roles
        if len(roles) % 2 == 0:
            from itertools import combinations
            groupings = [set(("out",) + c) for c in combinations([r for r in roles if r != "out"], len(roles) // 2 - 1)]
        else:
            groupings = [set(roles)]

        def cost_of(ra, rb, g2):
            """negative of the narrowest spacing of a choice's parallel lines: the four joins of each
            half in its rows, and each channel layer's lines of a column (top half's lines at x, the
            rotated bottom half's at column pitch - x); met4 lines need M4_SEP. None if too close, or if two
            input pads of a half sit on neighbouring gates."""
            rowa = [x for x in ra.values()]
            rowb = [cp - x for x in rb.values()]
            first = [ra[r] for r in ra if r in g2] + [cp - rb[r] for r in rb if r not in g2]
            second = [ra[r] for r in ra if r not in g2] + [cp - rb[r] for r in rb if r in g2]
            # met4 stubs need M4_SEP (their via3 pads), the others VIA_MIN_SEP
            gaps = [(min_gap(xs) - ((M4_SEP - VIA_MIN_SEP) if layer == "metal4" else 0)) if xs else 10 ** 6
                    for xs, layer in ((first, self.stub_layers[0]), (second, self.stub_layers[1]))]
            worst = min(min_gap(rowa), min_gap(rowb), *gaps)
            # input pads of one half on neighbouring gates: their poly pads (poly.2) and the met1 of their
            # via stacks (met1.2) would be too close
            pads = [sorted(x for r, x in rx.items() if r != "out") for rx in (ra, rb)]
            if any(b - a < PAD_SEP for xs in pads for a, b in zip(xs, xs[1:])):
                return None
            return None if worst < VIA_MIN_SEP else -worst

        key = (self.p, tuple((tuple(pl.ph.regions), tuple(pl.ph.gates)) for pl in self.plans.values()), cp,
               self.stub_layers)
        ranked = _ROLE_SEARCH.get(key)
        if ranked is None:
            ranked = _ROLE_SEARCH[key] = self._rank_roles(pad_sets, cost_of, groupings, slack, centred)
        if not ranked:
            raise ValueError("role lines of the two halves do not fit side by side in a column")
        # provisional: the widest spacing (sets the zones and the y levels); _rank_by_coupling chooses
        self._roles_key, self._admissible, self._groupings, self._centred = key, ranked, groupings, centred
        best = ranked[0]
        self._apply_roles((best[0], best[1], best[2], best[3], set(best[4])), roles, groupings, centred)

    def phase_weight(self, a: int, b: int) -> float:
        """Frequency weight of a capacitance between ring nodes a and b: 1 - cos(phase difference) in the
        intended mode (a capacitance to a quiet net weighs 1). Measured on octal-sampler (2 fF between
        r0 and r<d> against 2 fF to vss, tt, code 4): 0.25, 0.97, 1.71, 1.99 for d = 1 .. 4 (45, 90,
        135, 180 degrees), i.e. 1 - cos within 0.04; the quadrature part of a coupling shifts phases but
        does not slow the ring."""
        from math import cos, pi
        return 1.0 - cos(2 * pi * self.mode * (a - b) / self.n)

    def _line_segments(self, ra: dict, rb: dict, g2) -> dict:
        """Vertical role lines of a choice, per (region, layer): (x, y1, y2, node). Regions: the joins of
        the top and the bottom rows (met2) and the channel (the stub layers)."""
        cp = self.col_pitch
        layer = self._stub_layers_of(g2)
        yt = self.track_ys
        out: dict = {}
        for i in range(self.n):
            for h, rx in (("A", ra), ("B", rb)):
                s = 1 if h == "A" else -1
                for r, x in rx.items():
                    X = i * cp + x if h == "A" else 2 * self.xm - (i * cp + x)
                    k = self.node_index(self.net(r, i, "n"))
                    yn = self.yN["out"] if r == "out" else self.yN["pad"]
                    yp = self.yP["out"] if r == "out" else self.yP["pad"]
                    out.setdefault(("j" + h, "metal2"), []).append((X, min(s * yn, s * yp), max(s * yn, s * yp), k))
                    out.setdefault(("ch", layer[h][r]), []).append((X, min(s * yn, yt[k]), max(s * yn, yt[k]), k))
        return out

    def line_coupling(self, ra: dict, rb: dict, g2) -> float:
        """Phase-weighted sidewall coupling (fF per node, Magic's model) between neighbouring parallel role
        lines of a choice: joins and channel stubs, each line coupled to its nearest neighbour on its layer
        on either side wherever both run (a line between two others shields them from each other)."""
        total = 0.0
        for (_, layer), segs in self._line_segments(ra, rb, g2).items():
            cap, off = SIDEWALL[layer]
            w = LINE_W[layer]
            ys = sorted({y for _, y1, y2, _ in segs for y in (y1, y2)})
            for ya, yb in zip(ys, ys[1:]):
                act = sorted((x, k) for x, y1, y2, k in segs if y1 <= ya and y2 >= yb)
                for (xa, ka), (xb, kb) in zip(act, act[1:]):
                    if ka != kb:
                        total += self.phase_weight(ka, kb) * cap / ((xb - xa - w) / 1000 + off) * (yb - ya) / 1e6
        return 2 * total / self.n

    def _rank_by_coupling(self):
        """Rank the admissible role-line choices by phase-weighted coupling of their lines (line_coupling),
        lowest first, and apply the role_rank-th."""
        key = (self._roles_key, tuple(sorted(self.track_ys.items())), self.yN["pad"], self.yP["pad"], self.mode)
        ranked = _ROLE_RANK.get(key)
        if ranked is None:
            ranked = sorted(self._admissible, key=lambda t: (round(self.line_coupling(t[2][0], t[3][0], set(t[4])), 6),
                                                             -t[0][0], -t[0][1]))
            _ROLE_RANK[key] = ranked
        best = ranked[min(self.role_rank, len(ranked) - 1)]
        self._apply_roles((best[0], best[1], best[2], best[3], set(best[4])), self.roles, self._groupings,
                          self._centred)

    @staticmethod
    def _rank_roles(pad_sets, cost_of, groupings, slack, centred):
        """Every admissible role-line choice (bottom half's offset, pad gates, output-line x, channel
        layer grouping), widest narrowest spacing first (ties: the smaller offset, then the order of
        enumeration)."""
        ranked = []
        shifts = range(-(slack["B"] // 2) // 40 * 40, slack["B"] // 2 + 1, 40) if slack["B"] > 0 else [0]
        for sh in shifts:
            for pa, ga, (loa, hia) in pad_sets("A", centred["A"]):
                outs_a = [x for x in range(loa, hia + 1, 120) if all(abs(x - p) >= VIA_MIN_SEP for p in pa.values())]
                for pb, gb, (lob, hib) in pad_sets("B", centred["B"] + sh):
                    outs_b = [x for x in range(lob, hib + 1, 120) if all(abs(x - p) >= VIA_MIN_SEP for p in pb.values())]
                    for g2 in groupings:
                        for xa in outs_a:
                            for xb in outs_b:
                                ra, rb = {**pa, "out": xa}, {**pb, "out": xb}
                                c = cost_of(ra, rb, g2)
                                if c is None:
                                    continue
                                score = (-c, -abs(sh))
                                ranked.append((score, sh, (ra, ga), (rb, gb), tuple(sorted(g2))))
        ranked.sort(key=lambda t: t[0], reverse=True)
        return ranked

    def _stub_layers_of(self, g2) -> dict:
        """Channel layer of every role's stub per half: the top half's group g2 on the first stub layer, its
        other roles on the second, the bottom half the other way round (one layer when the roles are odd)."""
        one, two = self.stub_layers
        split = len(g2) < len(self.roles)
        return {"A": {r: (one if r in g2 else two) for r in self.roles},
                "B": {r: (two if r in g2 and split else one) for r in self.roles}}

    def _apply_roles(self, best, roles, groupings, centred):
        self.stub_layer = self._stub_layers_of(best[4])
        for h, x0, (role_x, pad_gate) in (("A", centred["A"], best[2]), ("B", centred["B"] + best[1], best[3])):
            edges = self.gate_edges(self.plans[h].ph.gates, x0)
            self.cell[h] = {"ph_x": x0, "ph_edges": edges, "ph_rx": self.region_x(edges), "role_x": role_x,
                            "pad_gate": pad_gate}
        self._zone_plan()

    def gate_edges(self, gates: list[str], x0: int) -> list[tuple[int, int]]:
        out, x = [], x0
        for L in self.lengths(gates):
            out.append((x, x + L))
            x += L + REGION
        return out

    @staticmethod
    def region_x(edges) -> list[int]:
        return [edges[0][0] - R.LICON_GATE - R.LICON // 2] + [b + R.LICON_GATE + R.LICON // 2 for a, b in edges]

    def _role_candidates(self, rp: RowPlan, edges, rx) -> list:
        """Every admissible set of role lines of a half: inputs at one gate of their group (the pad),
        the output on one output region; returns (min gap inside the column, role x, pad gate)."""
        groups = [g for g in rp.groups() if g[2].startswith("in")]
        outs = [x for x, r in zip(rx, rp.regions) if r == "out"]
        mid = lambda j: gate_mid(*edges[j])
        out = []
        for pick in product(*[range(a, b + 1) for a, b, _ in groups]):
            pads = [mid(j) for j in pick]
            for xo in outs:
                if any(abs(xo - x) < VIA_MIN_SEP for x in pads):
                    continue
                xs = sorted(pads + [xo])
                gap = min([b - a for a, b in zip(xs, xs[1:])] + [xs[0] + self.col_pitch - xs[-1]])
                role_x = {"out": xo}
                pad_gate = {}
                for (a, b, net), j in zip(groups, pick):
                    role_x[net] = mid(j)
                    pad_gate[net] = j
                out.append((gap, role_x, pad_gate))
        if not out:
            raise ValueError("no room for the role lines in a half slice")
        return out

    # ------------------------------------------------------------------ zone between phase and switch rows
    def _zone_plan(self):
        """Straps between a phase row and its switch row: rail (phase side), the half's stack nodes,
        rail (switch side, unless the switch rows' rails leave upward). Stack nodes whose lines lie in
        disjoint x ranges share one strap level. li lines from the two rows must not meet: the
        levels, their order and the switch row's x offset are chosen so that they do not."""
        from itertools import permutations

        def partitions(items):
            if not items:
                yield []
                return
            first, rest = items[0], items[1:]
            for p in partitions(rest):
                for i in range(len(p)):
                    yield p[:i] + [(first,) + p[i]] + p[i + 1:]
                yield [(first,)] + p

        found = {}
        for h, pl in self.plans.items():
            tns = [f"tn{b}" for b in pl.bits]
            cands = sorted(partitions(tns), key=len)
            for part in cands:
                hit = None
                for sw in pl.sw_alts:
                    pl.sw = sw
                    for order in permutations(part):
                        straps = ["rail_lo", *order] + ([] if self.rails_up else ["rail_hi"])
                        off = self._sw_offset(pl, h, straps)
                        if off is not None:
                            hit = (straps, off)
                            break
                    if hit:
                        break
                if hit:
                    found[h] = hit
                    break
            if h not in found:
                raise ValueError(f"half {h}: no conflict-free zone between phase and switch rows")
        nz = max(len(v[0]) for v in found.values())
        self.zone_straps = {}
        for h, pl in self.plans.items():
            straps, off = found[h]
            if len(straps) < nz:                       # same zone height in both rows
                straps = straps[:-1 if not self.rails_up else len(straps)] + [None] * (nz - len(straps)) + \
                    ([] if self.rails_up else ["rail_hi"])
            self.zone_straps[h] = straps
            c = self.cell[h]
            c["sw_x"] = off
            c["sw_edges"] = self.gate_edges(pl.sw.gates, off)
            c["sw_rx"] = self.region_x(c["sw_edges"])
            # a switch-row line close to a phase-row line of the same net meets it in li on the strap
            # (one contact for the two): {switch-row region index: phase-row line x}
            c["bridges"] = {}
            for js, (xs, rs) in enumerate(zip(c["sw_rx"], pl.sw.regions)):
                for xp, rp in zip(c["ph_rx"], pl.ph.regions):
                    if rp == rs and rs != "rail" and abs(xp - xs) < R.LI_W + R.MCON_SP:
                        c["bridges"][js] = xp

    @staticmethod
    def _strap_index(straps, net: str, side: str) -> int:
        if net == "rail":
            return straps.index("rail_lo" if side == "ph" else "rail_hi")
        for k, lv in enumerate(straps):
            if lv == net or (isinstance(lv, tuple) and net in lv):
                return k
        raise ValueError(f"{net} has no strap")

    def _sw_offset(self, pl: Half, h: str, straps) -> int | None:
        """x of the switch row's first gate (relative to the column): nearest to centred such that no
        li line of the phase row meets one of the switch row (lines to different straps overlap in y
        only when the switch-row line goes to a lower strap than the phase-row line)."""
        ph_rx = self.region_x(self.gate_edges(pl.ph.gates, self.cell[h]["ph_x"]))
        ph_stubs = [(x, self._strap_index(straps, r, "ph"), r) for x, r in zip(ph_rx, pl.ph.regions) if r != "out"]
        centre = R.snap((self.col_pitch - self.island_len(pl.sw)) / 2 + END_EXT)
        reach = self.col_pitch // 3 // 10 * 10
        for x0 in sorted(range(centre - reach, centre + reach, 10), key=lambda x: abs(x - centre)):
            sw_rx = self.region_x(self.gate_edges(pl.sw.gates, x0))
            sw_stubs = [(x, self._strap_index(straps, r, "sw"), r) for x, r in zip(sw_rx, pl.sw.regions)
                        if not (r == "rail" and self.rails_up)]
            if not all(np_ == ns or ks > kp or abs(xp - xs) >= R.LI_W + R.LI_SP
                       for xp, kp, np_ in ph_stubs for xs, ks, ns in sw_stubs):
                continue
            # stack nodes sharing a level: their straps (met1) must stay apart
            ok = True
            for lv in straps:
                if isinstance(lv, tuple) and len(lv) > 1:
                    spans = []
                    for net in lv:
                        xs_ = [x for x, _, r in ph_stubs if r == net] + [x for x, _, r in sw_stubs if r == net]
                        spans.append((min(xs_) - 170, max(xs_) + 170))
                    spans.sort()
                    if any(b[0] - a[1] < R.M1_SP + 20 for a, b in zip(spans, spans[1:])):
                        ok = False
            if ok:
                return x0
        return None

    # ------------------------------------------------------------------ y layout (top half, absolute)
    def _y_layout(self):
        nz = len(next(iter(self.zone_straps.values())))
        levels = max(len(pl.bits) for pl in self.plans.values())
        n = self.n
        ys = [((n - 1) / 2 - k) * self.track_pitch for k in range(n)]
        if self.edge_pitch is not None:          # the outermost tracks closer to (or farther from) their neighbour
            ys[0] = ys[1] + self.edge_pitch
            ys[-1] = ys[-2] - self.edge_pitch
        self.track_ys = {ph: R.snap(y) for ph, y in zip(self.order, ys)}
        self.ch_top = max(self.track_ys.values()) + self.track_edge
        # NMOS band
        y = self.ch_top + CONN
        self.yN = self._band(y, self.wn, nz, levels)
        top = self.yN["trim_top"]
        c1 = top - PAD_H // 2 + R.LICON // 2 + R.PC_PDIFF_SP + RING_W // 2 + 10   # p-tap ring band centre (licon.9)
        self.c_ptap = R.snap(c1)
        ntap_bot = self.c_ptap + RING_W // 2 + R.PTAP_NWELL_SP + R.NWELL_ENC_NTAP
        self.c_nbot = ntap_bot + RING_W // 2
        pad_c = self.c_nbot + 165 + R.LI_SP + PAD_H // 2 + 5
        self.yP = self._band(R.snap(pad_c + PAD_Y), self.wp, nz, levels)
        self.c_ntop = R.snap(self.yP["trim_top"] + R.LI_SP + 165 + 5)

    def _band(self, yd: int, w: int, nz: int, levels: int) -> dict:
        """y levels of one device band (phase row at yd, its zone, its switch row, the trim pads)."""
        d = {"ph": yd, "ph_top": yd + w, "out": yd - OUT_Y, "pad": yd - PAD_Y, "conn_bot": yd - CONN}
        st = [yd + w + Z3_FIRST]
        for k in range(1, nz):
            st.append(st[-1] + (Z3_RAIL if k == 1 or (k == nz - 1 and not self.rails_up) else Z3_PITCH))
        d["straps"] = st
        d["sw"] = st[-1] + (300 if self.rails_up else Z3_FIRST)
        d["sw_top"] = d["sw"] + w
        d["levels"] = [d["sw_top"] + TRIM_PAD0 + m * TRIM_PAD_STEP for m in range(levels)]
        d["trim_top"] = d["levels"][-1] + PAD_H // 2 if levels else d["sw_top"] + BAR_GAP + BAR_W
        return d

    def ring_centre(self, kind: str) -> int:
        """centre y (top row) of the tap-ring band beyond a band's switch row"""
        return self.c_ptap if kind == "n" else self.c_ntop

    def strap_y(self, band: dict, net: str, side: str, half: str = "A") -> int:
        return band["straps"][self._strap_index(self.zone_straps[half], net, side)]

    def track_y(self, ph: int) -> int:
        return self.track_ys[ph]

    # ------------------------------------------------------------------ drawing
    def draw(self) -> Canvas:
        cv = Canvas()
        self.feat = {"gates": {}, "dummies": {}, "stubs": {}, "stub_layer": {}, "roles": {}}
        self.dummies = {}                       # (row, kind, 'ph'|'sw') -> list of (x abs, xform)
        self.pads_abs = {}                      # (row, net) -> abs x of trim-bus pads
        for i in range(self.n):
            for h in "AB":
                self.draw_half(cv, i, h)
        self.draw_trim_cells(cv)
        self.draw_dummies(cv)
        if self.p.output_buffer is not None:
            # buffer bank at the left end of the channel: its NMOS gate pads 290 nm beyond the channel's left
            # end (TRACK_LEAD left of the leftmost role line), bare track between (where a planted fault cuts a
            # track: faults.buffer_on_wrong_track)
            xr = min(x for (x, net) in self.feat["roles"].values())
            self.bank = BufferBank(self, R.snap(xr - TRACK_LEAD - 290))
        self.ring_geometry()
        if self.bank is not None:
            self.bank.place_pmos(self.ring_x[0])
        self.draw_straps(cv)
        self.draw_channel(cv)
        self.draw_rings(cv)
        if self.bank is not None:
            (xl1, xl2, xr1, xr2), pb, nb, nt = self.ring_boxes()
            self.feat["bank"] = self.bank.draw(cv, {"n": (xl1 + xl2) // 2, "p": sum(self.bank.nring_l) // 2},
                                               (nb[0] + nb[1]) // 2, self.ring_x)
        self.draw_pins(cv)
        cv.xf = Xform()
        return cv

    def half_xform(self, half: str) -> Xform:
        return Xform() if half == "A" else Xform(-1, -1, 2 * self.xm, 0)

    def draw_half(self, cv: Canvas, i: int, half: str):
        pl = self.plans[half]
        c = self.cell[half]
        outer = self.half_xform(half)
        col = self.XL + i * self.col_pitch
        row = "top" if half == "A" else "bot"
        where = f"stage {i} half {half} ({'top row, column %d' % i if half == 'A' else 'bottom row, column %d' % (self.n - 1 - i)})"
        cv.xf = outer
        self.feat["gates"][(i, half, "n")] = []
        self.feat["gates"][(i, half, "p")] = []
        for kind, band, w in (("n", self.yN, self.wn), ("p", self.yP, self.wp)):
            nm = lambda gen: self.net(gen, i, kind)
            cv.section(f"{where}: {'NMOS' if kind == 'n' else 'PMOS'} phase row")
            self.draw_ph_row(cv, kind, band, w, col + c["ph_x"], pl.ph, nm, {r: c["pad_gate"][r] for r in c["pad_gate"]},
                             (i, half, kind), row)
            cv.section(f"{where}: {'NMOS' if kind == 'n' else 'PMOS'} switch row")
            self.draw_sw_row(cv, kind, band, w, col + c["sw_x"], pl.sw, nm, (i, half, kind), row, half)
        # role lines: met2 from the PMOS contact through the NMOS contact to the channel; there on
        # met2 (via2 onto the track) or, for the half's met4 roles, via2 + via3 up to a met4 stub
        cv.section(f"{where}: role lines (met2) and channel stubs (met2 or met4) to the tracks")
        for r, x in c["role_x"].items():
            X = col + x
            yn = self.yN["out"] if r == "out" else self.yN["pad"]
            yp = self.yP["out"] if r == "out" else self.yP["pad"]
            net = self.net(r, i, "n")
            yt = outer.sy * self.track_y(self.node_index(net))        # local y of the absolute track
            layer = self.stub_layer[half][r]
            if r == "out":
                cv.call("via1", "", X, yn)
                cv.call("via1", "", X, yp)
            if layer == "metal2":
                cv.rect("metal2", X - LINE_HW, yt - 185, X + LINE_HW, yp + 160)
                cv.call("via2", "", X, yt)
                stub = (X - 130, yt - 185, X + 130, yn - 160)
            elif layer == "metal1":
                # the met2 line ends on the NMOS contact's via1; a met1 stub runs from its met1 to the track,
                # via1 + via2 stacked there
                cv.rect("metal2", X - LINE_HW, yn - 160, X + LINE_HW, yp + 160)
                cv.rect("metal1", X - 70, yt - 130, X + 70, yn)
                cv.call("via1", "", X, yt)
                cv.call("via2", "", X, yt)
                stub = (X - 70, yt - 130, X + 70, yn - 130)
            else:
                # via2 + via3 stacked on the NMOS contact; the met4 stub runs from there to the track
                cv.rect("metal2", X - LINE_HW, yn - 160, X + LINE_HW, yp + 160)
                cv.rect("metal3", X - 190, yn - 165, X + 190, yn + 165 + M3_PAD_EXT)   # met3.6 minimum area
                cv.call("via2", "", X, yn)
                cv.call("via3", "", X, yn)
                cv.rect("metal4", X - M4_W // 2, yt - M4_W // 2, X + M4_W // 2, yn + M4_W // 2)
                cv.call("via3", "", X, yt)
                stub = (X - M4_W // 2, yt - M4_W // 2, X + M4_W // 2, yn - M4_W // 2)
            self.feat["stubs"][(i, half, r)] = outer.box(*stub)
            self.feat["stub_layer"][(i, half, r)] = layer
            self.feat["roles"][(i, half, r)] = (outer.pt(X, 0)[0], net)
        cv.xf = Xform()

    # -------------------------------------------------------------- rows
    def draw_ph_row(self, cv, kind, band, w, x0, rp: RowPlan, nm, pad_gate: dict, key, row):
        diff, cont = ("ndiff", "ndc") if kind == "n" else ("pdiff", "pdc")
        y0 = band["ph"]
        edges = self.gate_edges(rp.gates, x0)
        rx = self.region_x(edges)
        cv.rect(diff, edges[0][0] - END_EXT, y0, edges[-1][1] + END_EXT, y0 + w)
        # one contact per input net: a riser from the group's poly bar to a pad under the role line
        # (a pad per gate would cost more capacitance than its contact resistance saves; measured)
        pads = {j: g for g, j in pad_gate.items()}
        for j, ((a, b), g, dev) in enumerate(zip(edges, rp.gates, rp.devs)):
            ybot = y0 - PAD_Y - PAD_H // 2 if j in pads else y0 - BAR_GAP - BAR_W
            cv.rect("poly", a, ybot, b, y0 + w + R.POLY_ENDCAP)
            self.feat["gates"][key].append((f"{kind}{dev}", nm(g), cv.xf.box(a, y0, b, y0 + w)))
        for j1, j2, g in rp.groups():
            if j2 > j1:
                cv.rect("poly", edges[j1][0], y0 - BAR_GAP - BAR_W, edges[j2][1], y0 - BAR_GAP)
        for j in pads:
            x = gate_mid(*edges[j])
            yp = band["pad"]
            cv.rect("poly", x - PAD_HW, yp - PAD_H // 2, x + PAD_HW, yp + PAD_H // 2)
            cv.rect("pc", x - 85, yp - 85, x + 85, yp + 85)
            cv.rect("li", x - 85, yp - PAD_H // 2, x + 85, yp + PAD_H // 2)
            cv.call("mcon", "", x, yp)
            cv.call("via1", "", x, yp)
        cy1, cy2 = y0 + CONT_IN, y0 + w - CONT_IN
        outs = []
        for x, r in zip(rx, rp.regions):
            cv.rect(cont, x - 85, cy1, x + 85, cy2)
            if r == "out":
                cv.rect("li", x - 85, band["out"] - 85, x + 85, cy2 + R.LI_ENC_DIR)
                cv.call("mcon", "", x, band["out"])
                outs.append(x)
            else:
                s = self.strap_y(band, r, "ph", "A" if row == "top" else "B")
                cv.rect("li", x - 85, cy1 - R.LI_ENC_DIR, x + 85, s + 85)
                cv.call("mcon", "", x, s)
                self._strap_pts(row, kind, nm(r), s, cv.xf.pt(x, s)[0])
        if outs:
            cv.rect("metal1", min(outs) - 145, band["out"] - STRAP_W // 2, max(outs) + 145, band["out"] + STRAP_W // 2)
        self._dummy(cv, row, kind, "ph", edges)

    def draw_sw_row(self, cv, kind, band, w, x0, rp: RowPlan, nm, key, row, half):
        diff, cont = ("ndiff", "ndc") if kind == "n" else ("pdiff", "pdc")
        y0 = band["sw"]
        edges = self.gate_edges(rp.gates, x0)
        rx = self.region_x(edges)
        cv.rect(diff, edges[0][0] - END_EXT, y0, edges[-1][1] + END_EXT, y0 + w)
        groups = rp.groups()
        bits_here = self.row_bits(half)
        pad_of = {}
        for j1, j2, g in groups:
            pad_of[(j1 + j2) // 2] = g
        for j, ((a, b), g, dev) in enumerate(zip(edges, rp.gates, rp.devs)):
            lvl = band["levels"][bits_here.index(int(g[1:]))]
            ytop = lvl + PAD_H // 2 if j in pad_of else y0 + w + BAR_GAP + BAR_W
            cv.rect("poly", a, y0 - R.POLY_ENDCAP, b, ytop)
            self.feat["gates"][key].append((f"{kind}{dev}", nm(g), cv.xf.box(a, y0, b, y0 + w)))
        for j1, j2, g in groups:
            if j2 > j1:
                cv.rect("poly", edges[j1][0], y0 + w + BAR_GAP, edges[j2][1], y0 + w + BAR_GAP + BAR_W)
        for j, g in pad_of.items():
            x = gate_mid(*edges[j])
            yl = band["levels"][bits_here.index(int(g[1:]))]
            cv.rect("poly", x - PAD_HW, yl - PAD_H // 2, x + PAD_HW, yl + PAD_H // 2)
            cv.rect("pc", x - 85, yl - 85, x + 85, yl + 85)
            cv.rect("li", x - 85, yl - PAD_H // 2, x + 85, yl + PAD_H // 2)
            cv.call("mcon", "", x, yl)
            self.pads_abs.setdefault((row, kind, nm(g)), []).append(cv.xf.pt(x, yl)[0])
        cy1, cy2 = y0 + CONT_IN, y0 + w - CONT_IN
        bridges = self.cell[half]["bridges"]
        ring_li = self.ring_centre(kind) - 165
        for js, (x, r) in enumerate(zip(rx, rp.regions)):
            cv.rect(cont, x - 85, cy1, x + 85, cy2)
            if r == "rail" and self.rails_up:
                cv.rect("li", x - 85, cy1 - R.LI_ENC_DIR, x + 85, ring_li + 100)
                continue
            s = self.strap_y(band, r, "sw", half)
            cv.rect("li", x - 85, s - 85, x + 85, cy2 + R.LI_ENC_DIR)
            if js in bridges:
                xp = bridges[js] - self.cell[half]["ph_x"] + (x0 - self.cell[half]["sw_x"]) + self.cell[half]["ph_x"]
                cv.rect("li", min(x, xp) - 85, s - 85, max(x, xp) + 85, s + 85)
                continue
            cv.call("mcon", "", x, s)
            self._strap_pts(row, kind, nm(r), s, cv.xf.pt(x, s)[0])
        self._dummy(cv, row, kind, "sw", edges)

    def row_bits(self, half: str) -> list[int]:
        return sorted(self.plans[half].bits, reverse=True)

    def _strap_pts(self, row, kind, net, y, x_abs):
        """Stack-node straps are local (drawn per half from their points); rails are full width."""
        if net in ("vss", "vdd"):
            return
        self.__dict__.setdefault("tn_pts", {}).setdefault((row, kind, net, y), []).append(x_abs)

    def _dummy(self, cv, row, kind, which, edges):
        for x in (edges[0][0] - self.dummy_off, edges[-1][1] + self.dummy_off):
            X = cv.xf.pt(x, 0)[0]
            self.dummies.setdefault((row, kind, which), []).append(X)

    # -------------------------------------------------------------- trim inverters
    def draw_trim_cells(self, cv: Canvas):
        """Per half row: one inverter per trim bit of that row (trim<b> -> trimb<b>), at the right end
        (the bottom row's cell is drawn at the left end of its canonical row, i.e. the right after
        rotation). Each bit has a trim line (met2: both gates, the switch-gate bus, the pin) and a
        trimb line (met2: both drains, the PMOS switch-gate bus)."""
        self.trim_lines = {}
        TB = 2300
        for half in "AB":
            bits = self.row_bits(half)
            outer = self.half_xform(half)
            row = "top" if half == "A" else "bot"
            x_start = self.n * self.col_pitch if half == "A" else -TB * len(bits)
            cv.xf = outer
            for m, b in enumerate(bits):
                xg = x_start + m * TB + 800
                xd = xg - self.l_lo + self.l + R.LICON_GATE + R.LICON // 2
                xtb = xd + 800
                cv.section(f"trim inverter for bit {b} ({row} row)")
                for kind, band, w in (("n", self.yN, self.wn), ("p", self.yP, self.wp)):
                    diff, cont = ("ndiff", "ndc") if kind == "n" else ("pdiff", "pdc")
                    rail = "vss" if kind == "n" else "vdd"
                    y0 = band["ph"]
                    a, bb = xg - self.l_lo, xg - self.l_lo + self.l
                    cv.rect(diff, a - END_EXT, y0, bb + END_EXT, y0 + w)
                    cv.rect("poly", a, band["pad"] - PAD_H // 2, bb, y0 + w + R.POLY_ENDCAP)
                    self.feat["gates"].setdefault(("trim", b, kind), []).append(
                        (f"{kind}inv{b}", f"trim{b}", cv.xf.box(a, y0, bb, y0 + w)))
                    yp = band["pad"]
                    cv.rect("poly", xg - PAD_HW, yp - PAD_H // 2, xg + PAD_HW, yp + PAD_H // 2)
                    cv.rect("pc", xg - 85, yp - 85, xg + 85, yp + 85)
                    cv.rect("li", xg - 85, yp - PAD_H // 2, xg + 85, yp + PAD_H // 2)
                    cv.call("mcon", "", xg, yp)
                    cv.call("via1", "", xg, yp)
                    cy1, cy2 = y0 + CONT_IN, y0 + w - CONT_IN
                    xs = a - R.LICON_GATE - R.LICON // 2
                    cv.rect(cont, xs - 85, cy1, xs + 85, cy2)
                    s = self.strap_y(band, "rail", "ph")
                    cv.rect("li", xs - 85, cy1 - R.LI_ENC_DIR, xs + 85, s + 85)
                    cv.call("mcon", "", xs, s)
                    cv.rect(cont, xd - 85, cy1, xd + 85, cy2)
                    cv.rect("li", xd - 85, band["out"] - 85, xd + 85, cy2 + R.LI_ENC_DIR)
                    cv.call("mcon", "", xd, band["out"])
                    cv.rect("metal1", xd - 145, band["out"] - STRAP_W // 2, xtb + 160, band["out"] + STRAP_W // 2)
                    cv.call("via1", "", xtb, band["out"])
                    self._dummy(cv, row, kind, "ph", [(a, bb)])
                lvl_n = self.yN["levels"][m]
                lvl_p = self.yP["levels"][m]
                cv.section(f"trim lines for bit {b} ({row} row): trim (gates, NMOS switch bus, pin) and trimb")
                cv.rect("metal2", xg - 130, self.yN["pad"] - 160, xg + 130, self.yP["pad"] + 160)
                cv.call("via1", "", xg, lvl_n)
                cv.rect("metal2", xtb - 130, self.yN["out"] - 160, xtb + 130, lvl_p + 160)
                cv.call("via1", "", xtb, lvl_p)
                self.pads_abs.setdefault((row, "n", f"trim{b}"), []).append(cv.xf.pt(xg, 0)[0])
                self.pads_abs.setdefault((row, "p", f"trimb{b}"), []).append(cv.xf.pt(xtb, 0)[0])
                self.trim_lines[b] = {"x": cv.xf.pt(xg, 0)[0], "y": cv.xf.pt(0, (self.yN["ph_top"] + self.yN["sw"]) // 2)[1],
                                      "row": row, "xb": cv.xf.pt(xtb, 0)[0]}
        cv.xf = Xform()

    # -------------------------------------------------------------- dummies
    def draw_dummies(self, cv: Canvas):
        """Dummy poly on field at every island end (merged where two ends meet), tied to the rail strap
        of its zone (phase rows: the strap beside the phase row; switch rows: the one beside the switch row)."""
        self.feat["dummies"] = {}
        lo, hi = self.l_lo, self.l - self.l_lo       # poly edges about the dummy centre (on the grid)
        for (row, kind, which), xs in sorted(self.dummies.items()):
            band = self.yN if kind == "n" else self.yP
            w = self.wn if kind == "n" else self.wp
            sgn = 1 if row == "top" else -1
            xs = sorted(xs)
            merged: list[int] = []
            for d in xs:
                if merged and d - merged[-1] < 2 * PAD_HW + R.POLY_SP:
                    merged[-1] = R.snap((merged[-1] + d) / 2)
                else:
                    merged.append(d)
            rail = "vss" if kind == "n" else "vdd"
            cv.section(f"dummy poly, {row} row {'NMOS' if kind == 'n' else 'PMOS'} {which} row, tied to {rail}")
            for d in merged:
                if which == "ph":
                    s = self.strap_y(band, "rail", "ph")
                    y1, y2 = band["ph"] - R.POLY_ENDCAP - 40, s + PAD_H // 2
                elif not self.rails_up:
                    s = self.strap_y(band, "rail", "sw")
                    y1, y2 = s - PAD_H // 2, band["sw_top"] + R.POLY_ENDCAP + 40
                else:
                    # up through the trim zone to a contact below the ring band; li joins the band's li
                    rc = self.ring_centre(kind)
                    s = rc - RING_W // 2 - R.PC_PDIFF_SP - R.LICON // 2
                    y1, y2 = band["sw"] - R.POLY_ENDCAP - 40, s + PAD_H // 2
                box = lambda x1, a, x2, b: (x1, min(sgn * a, sgn * b), x2, max(sgn * a, sgn * b))
                cv.rect("poly", *box(d - lo, y1, d + hi, y2))
                cv.rect("poly", *box(d - PAD_HW, s - PAD_H // 2, d + PAD_HW, s + PAD_H // 2))
                cv.rect("pc", *box(d - 85, s - 85, d + 85, s + 85))
                if which == "sw" and self.rails_up:
                    cv.rect("li", *box(d - 85, s - PAD_H // 2, d + 85, rc - 165 + 100))
                else:
                    cv.rect("li", *box(d - 85, s - PAD_H // 2, d + 85, s + PAD_H // 2))
                    cv.call("mcon", "", d, sgn * s)
                self.feat["dummies"].setdefault((row, kind, which), []).append(
                    box(d - lo, band["ph"] if which == "ph" else band["sw"], d + hi,
                        band["ph_top"] if which == "ph" else band["sw_top"]))
        # per stage: the phase-row dummies beside each half's island (faults look them up)
        for i in range(self.n):
            for h in "AB":
                row = "top" if h == "A" else "bot"
                for kind in "np":
                    c = self.cell[h]
                    col = self.XL + i * self.col_pitch
                    edges = self.gate_edges(self.plans[h].ph.gates, col + c["ph_x"])
                    outer = self.half_xform(h)
                    lo = outer.pt(edges[0][0], 0)[0]
                    hi = outer.pt(edges[-1][1], 0)[0]
                    lo, hi = min(lo, hi), max(lo, hi)
                    ds = self.feat["dummies"][(row, kind, "ph")]
                    left = max((d for d in ds if d[2] <= lo), key=lambda d: d[2])
                    right = min((d for d in ds if d[0] >= hi), key=lambda d: d[0])
                    self.feat["dummies"][(i, h, kind)] = [left, right]

    # -------------------------------------------------------------- straps and buses
    def draw_straps(self, cv: Canvas):
        xl, xr = self.ring_x[1], self.ring_x[2]        # inner edges of the ring sides
        xc_l, xc_r = (self.ring_x[0] + self.ring_x[1]) // 2, (self.ring_x[2] + self.ring_x[3]) // 2
        cv.section("rail straps (met1, full width, ending on the ring sides) beside every phase and switch row")
        for kind, band in (("n", self.yN), ("p", self.yP)):
            for side in ("ph",) if self.rails_up else ("ph", "sw"):
                s = self.strap_y(band, "rail", side)
                for sgn in (1, -1):
                    cv.rect("metal1", xc_l - 165, sgn * s - STRAP_W // 2, xc_r + 165, sgn * s + STRAP_W // 2)
        cv.section("stack-node straps (met1), one per stack node per half")
        for (row, kind, net, y), xs in sorted(self.__dict__.get("tn_pts", {}).items()):
            sgn = 1 if row == "top" else -1
            if xs:
                cv.rect("metal1", min(xs) - 170, sgn * y - STRAP_W // 2, max(xs) + 170, sgn * y + STRAP_W // 2)
                cv.label(net, "metal1", min(xs) - 60, sgn * y - 60, min(xs) + 60, sgn * y + 60)
        cv.section("trim buses (met1, full width): trim<b> over the NMOS switch rows, trimb<b> over the PMOS switch rows")
        for (row, kind, net), xs in sorted(self.pads_abs.items()):
            half = "A" if row == "top" else "B"
            band = self.yN if kind == "n" else self.yP
            b = int(net.lstrip("trimb"))
            y = band["levels"][self.row_bits(half).index(b)]
            sgn = 1 if row == "top" else -1
            cv.rect("metal1", min(xs) - 170, sgn * y - STRAP_W // 2, max(xs) + 170, sgn * y + STRAP_W // 2)

    # ------------------------------------------------------------------ channel, rings, pins
    def draw_channel(self, cv: Canvas):
        cv.section("channel: one met3 track per phase node, neighbours 3 apart in index")
        xs = [x for (x, net) in self.feat["roles"].values()]
        self.track_x = (min(xs) - TRACK_LEAD, max(xs) + 300)
        self.channel_x0 = self.label_x = self.track_x[0]      # the channel's left end (labels of the tracks)
        if self.bank is not None:           # the tracks run on over the buffer bank (its gate pads)
            self.track_x = (self.bank.track_left, self.track_x[1])
        for ph, y in self.track_ys.items():
            cv.rect("metal3", self.track_x[0], y - TRACK_W // 2, self.track_x[1], y + TRACK_W // 2)

    def ring_geometry(self):
        """x of the ring sides (outer left, inner left, inner right, outer right), from what is drawn."""
        xs = [d for v in self.dummies.values() for d in v]
        x_lo = min(xs) - PAD_HW - 500
        if self.bank is not None:
            x_lo = min(x_lo, self.bank.ring_inner_max)
        x_hi = max(max(xs) + PAD_HW, max(v["x"] for v in self.trim_lines.values()) + 2000) + 500
        x_lo, x_hi = R.snap(x_lo), R.snap(x_hi)
        self.ring_x = (x_lo - RING_W, x_lo, x_hi, x_hi + RING_W)

    def ring_boxes(self):
        """(x1, x2, x3, x4) of the ring sides and the y bands (centre) of the p ring and the top n ring."""
        return self.ring_x, (self.c_ptap - RING_W // 2, self.c_ptap + RING_W // 2), \
            (self.c_nbot - RING_W // 2, self.c_nbot + RING_W // 2), (self.c_ntop - RING_W // 2, self.c_ntop + RING_W // 2)

    def ring_bands(self, which: str) -> list[tuple[int, int, int, int]]:
        """The four sides of the p-tap ring (which='p') or of the top n-tap ring ('n')."""
        (xl1, xl2, xr1, xr2), pb, nb, nt = self.ring_boxes()
        if which == "p":
            return [(xl1, pb[0], xr2, pb[1]), (xl1, -pb[1], xr2, -pb[0]), (xl1, -pb[1], xl2, pb[1]), (xr1, -pb[1], xr2, pb[1])]
        return [(xl1, nb[0], xr2, nb[1]), (xl1, nt[0], xr2, nt[1]), (xl1, nb[0], xl2, nt[1]), (xr1, nb[0], xr2, nt[1])]

    def draw_rings(self, cv: Canvas):
        (xl1, xl2, xr1, xr2), pb, nb, nt = self.ring_boxes()
        m = 600
        cv.section("guard ring: p-substrate taps (vss) around all NMOS rows and the channel")
        draw_ring_band(cv, "psd", "psc", xl1, pb[0], xr2, pb[1], True, m)
        draw_ring_band(cv, "psd", "psc", xl1, -pb[1], xr2, -pb[0], True, m)
        draw_ring_band(cv, "psd", "psc", xl1, -pb[1], xl2, pb[1], False, m)
        draw_ring_band(cv, "psd", "psc", xr1, -pb[1], xr2, pb[1], False, m)
        for sgn, name in ((1, "top"), (-1, "bottom")):
            y1, y2 = sorted((sgn * nb[0], sgn * nt[1]))
            b1 = sorted((sgn * nb[0], sgn * nb[1]))
            b2 = sorted((sgn * nt[0], sgn * nt[1]))
            cv.section(f"guard ring: n-well taps (vdd) around the {name} PMOS rows")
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
        idx = {n: j + 1 for j, n in enumerate(self.p.ports)}
        xm = (xl1 + xr2) // 2
        cv.label("vdd", "metal1", xm - 500, nt[0] + 40, xm + 500, nt[1] - 40, idx["vdd"])
        cv.label("vss", "metal1", xm - 500, pb[0] + 40, xm + 500, pb[1] - 40, idx["vss"])
        x0 = self.label_x
        for j in range(self.n):
            y = self.track_y(j)
            node = self.p.ring_node(j)
            cv.label(node, "metal3", x0 + 20, y - 130, x0 + 220, y + 130, idx.get(node))
        if self.bank is not None:           # the ports are the buffers' outputs, at the block's left edge
            for i, (x1, y1, x2, y2) in sorted(self.feat["bank"]["pins"].items()):
                cv.label(f"ph{i}", "metal2", x1 + 20, y1 + 20, x2 - 20, y2 - 20, idx[f"ph{i}"])
        for b, t in self.trim_lines.items():
            cv.label(f"trim{b}", "metal2", t["x"] - 100, t["y"] - 100, t["x"] + 100, t["y"] + 100, idx[f"trim{b}"])
            cv.label(f"trimb{b}", "metal2", t["xb"] - 60, t["y"] - 60, t["xb"] + 60, t["y"] + 60)

    # ------------------------------------------------------------------ facts
    def devices_expected(self) -> dict[str, int]:
        """Device (gate) counts per type the layout must contain: one per finger."""
        p = self.p
        per_stage = sum(p.path_fingers.values()) + 2 * sum(p.trim.segment_fingers)
        if p.output_buffer is not None:
            per_stage += sum(f for _, _, _, f in p.output_buffer.inverters(p, 0))
        return {"nfet": self.n * per_stage + self.bits, "pfet": self.n * per_stage + self.bits}
