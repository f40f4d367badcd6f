"""Output-buffer bank (one-inverter buffers, `output_buffer: {stages: 1}`): ph<i> = not r<(i + N/2) % N>.

Where and why (docs/layout.md, "Output buffers"): at the left end of the channel, one *strip* per
channel track, centred on the track's y. Track k (ring node r<k>) simply continues on met3 to the
left over its own strip; a via stack (via2, via1, mcon, licon) drops from it onto the gate pad of
the strip's NMOS and, further left, of its PMOS. So every ring node gets the same short addition (a
met3 run at its own y, two via stacks, the gates' poly), and nothing of another node runs beside it
except the neighbouring strips' identical tracks.

A strip's devices have *horizontal* gates (poly along x, the finger width along x): the f fingers of
one inverter are f / 2 diffusion stripes side by side in x, each stripe a pair of gates about the
output region at the strip centre ([rail] gate [out] gate [rail] in y; the gates cross every stripe).
The rail regions lie between strips and are shared by neighbouring strips, so all strips of one kind
form one island per stripe (a vertical diffusion column), with dummy poly at its two ends
(rows.dummy_offset). A strip's gates run on to one poly pad on the channel side of the stripes; the
dummies' contact pads sit in the same column, beyond the outer strips.

x, from the channel leftwards (y: the strips at the track ys; the bank spans the channel's height):
  NMOS gate and dummy pads | NMOS stripes | p-tap ring (the block's ring, its left side moved out)
  | n-well: n-tap ring | PMOS gate and dummy pads | PMOS stripes | n-tap ring | block edge (pins)
Output of strip k: li on the NMOS output region, mcon, a met1 jog OUT_DY below the track, via1, met2 to
the PMOS output region (via1, met1 jog, mcon) and on to the block's left edge, where the port label
ph<i> sits on the met2. The rails (and the dummies) leave on li to the ring side beyond the stripes (vss
to the p-tap ring, vdd to the bank's own n-tap ring, which met1 ties to the PMOS rows' n-tap rings).
Even finger counts only (a stripe holds a pair); the track pitch must hold a strip (two gates and a rail
contact between strips).
"""
from __future__ import annotations

from . import rules as R
from .geom import Canvas
from .rows import DIFF_END, SD_C, dummy_offset

PAD_HW = R.LICON // 2 + R.POLY_ENC              # gate pad: poly half width along x (licon.8)
PAD_HH = R.LICON // 2 + R.POLY_ENC_DIR          # gate pad: poly half height along y (licon.8a)
PC_GAP = 250                                    # diffusion edge -> poly-contact licon (>= licon.9 + psdm.5a)
DPAD_HW = R.LICON // 2 + R.POLY_ENC_DIR         # dummy pad: poly half width along x (licon.8a)
DPAD_HH = R.LICON // 2 + R.POLY_ENC             # dummy pad: poly half height along y (licon.8)
STRIPE_GAP = 300                                # between the diffusion stripes of one kind (>= diff/tap.3)
RAIL_SIDE = 300                                 # stripe -> tap ring on the rail side (>= diff/tap.3; the gate
                                                # end caps and dummy ends stop 130 / 170 nm past the stripe)
CONT_IN = R.DIFF_ENC_DIR                        # S/D contact inset from the stripe edges (licon.5c)
RING_W = 410
DUMMY_GAP = R.POLY_DIFF_SP + 4 * R.GRID         # diffusion end -> dummy poly, at least (as the rows)
OUT_DY = 420                                    # output line below the track (clears the pad stack's met2)
TRACK_HW = 170                                  # half width of a channel track (floorplan.TRACK_W)
SUPPLY_TIE_W = 330                              # met1 of the vdd tie (as the ring's met1)


class BufferBank:
    """Geometry of the bank from the floorplan (tracks, ring) and the buffer's parameters; all nm."""

    @staticmethod
    def check(p):
        """Refuse what the bank does not draw (before anything is placed)."""
        ob = p.output_buffer
        if ob.stages != 1:
            raise ValueError(f"the layout generator draws one-inverter output buffers only (output_buffer stages: 1); "
                             f"stages: {ob.stages} is not drawn")
        if ob.inv1 % 2:
            raise ValueError(f"the layout generator draws output-buffer inverters of an even number of fingers "
                             f"(pairs of gates about the output region); output_buffer inv1 = {ob.inv1} is not drawn")

    def __init__(self, fp, x_pad_n: int):
        p = fp.p
        ob = p.output_buffer
        self.check(p)
        self.fp = fp
        self.n = p.stages
        self.f = ob.inv1
        self.stripes = self.f // 2
        wn, wp = ob.widths(p)
        self.w = {"n": R.um(wn), "p": R.um(wp)}
        self.l = R.um(ob.length(p))
        self.g_in = SD_C                               # strip centre -> inner gate edge (output contact + licon.11)
        self.g_out = self.g_in + self.l                # strip centre -> outer gate edge
        self.dummy_off = dummy_offset(self.l, DUMMY_GAP, DPAD_HH)
        self.lo = self.l // 2 // R.GRID * R.GRID       # dummy centre -> its lower poly edge (on the grid)
        ys = sorted(fp.track_ys.values())
        need = 2 * self.g_out + 2 * SD_C
        if min(b - a for a, b in zip(ys, ys[1:])) < need:
            raise ValueError(f"output buffers: channel tracks {min(b - a for a, b in zip(ys, ys[1:]))} nm apart, "
                             f"a strip of two gates of L = {self.l} nm and a rail contact needs {need} nm")
        self.y_lo, self.y_hi = ys[0], ys[-1]
        # y of the rail contacts: between neighbouring strips and past the outer gates
        self.rail_ys = [self.y_lo - self.g_out - SD_C] + [(a + b) // 2 // R.GRID * R.GRID for a, b in zip(ys, ys[1:])] + \
            [self.y_hi + self.g_out + SD_C]
        self.diff_y = (self.y_lo - self.g_out - DIFF_END, self.y_hi + self.g_out + DIFF_END)
        self.dummy_y = (self.y_lo - self.g_out - self.dummy_off, self.y_hi + self.g_out + self.dummy_off)
        self.x = {"n": self._column(x_pad_n, "n")}
        # the block's p-tap ring must have its inner left edge at or left of this
        self.ring_inner_max = self.x["n"]["ring"]

    def _column(self, x_pad: int, kind: str) -> dict:
        """x of one kind's gate pads, stripes (left, right), output tap and dummy pads."""
        w = self.w[kind]
        right = x_pad - PC_GAP - R.LICON // 2
        stripes = [(right - j * (w + STRIPE_GAP) - w, right - j * (w + STRIPE_GAP)) for j in range(self.stripes)]
        left = stripes[-1][0]
        # output tap: on the stripe nearest the PMOS (NMOS: the leftmost; PMOS: the rightmost)
        s_out = stripes[-1] if kind == "n" else stripes[0]
        x_out = (s_out[0] + s_out[1]) // 2 // R.GRID * R.GRID
        return {"pad": x_pad, "stripes": stripes, "left": left, "right": right, "out": x_out,
                "dummy_pad": x_pad, "ring": left - RAIL_SIDE}

    def place_pmos(self, ring_x0: int):
        """The PMOS column and the bank's n-tap ring, left of the p-tap ring's outer edge ring_x0."""
        nw_right = ring_x0 - R.PTAP_NWELL_SP
        self.nring_r = (nw_right - R.NWELL_ENC_NTAP - RING_W, nw_right - R.NWELL_ENC_NTAP)
        x_pad = self.nring_r[0] - R.PC_PDIFF_SP - R.LICON // 2
        self.x["p"] = self._column(x_pad, "p")
        inner_l = self.x["p"]["ring"]
        self.nring_l = (inner_l - RING_W, inner_l)
        yb = self.dummy_y[1] + R.LICON // 2 + R.PC_PDIFF_SP
        self.nring_t = (yb, yb + RING_W)
        yb = self.dummy_y[0] - R.LICON // 2 - R.PC_PDIFF_SP
        self.nring_b = (yb - RING_W, yb)
        self.nwell = (self.nring_l[0] - R.NWELL_ENC_NTAP, self.nring_b[0] - R.NWELL_ENC_NTAP, nw_right,
                      self.nring_t[1] + R.NWELL_ENC_NTAP)
        self.x_edge = self.nwell[0]
        self.track_left = x_pad - 170

    # ------------------------------------------------------------------ drawing
    def draw(self, cv: Canvas, ring_cx: dict[str, int], c_nbot: int, ring_x: tuple):
        """ring_cx: centre x of the ring side each kind's rails and dummies run to (n: the p-tap ring's
        left side, p: the bank's own n-tap ring's left side); c_nbot: centre y of the PMOS rows'
        n-tap ring band nearest the channel (the vdd tie lands on it)."""
        self.feat = {"gates": {}, "out_y": {}, "in_y": {}, "pins": {}, "dummies": []}
        for kind in "np":
            self._draw_column(cv, kind, ring_cx[kind])
        self._draw_outputs(cv)
        self._draw_edge_lines(cv, ring_x)
        self._draw_nring(cv, c_nbot, ring_x)
        self.feat["x"] = self.x
        return self.feat

    def node_of(self, y: int) -> int:
        return {v: k for k, v in self.fp.track_ys.items()}[y]

    def _draw_column(self, cv: Canvas, kind: str, ring_cx: int):
        fp = self.fp
        X = self.x[kind]
        w = self.w[kind]
        diff, cont = ("ndiff", "ndc") if kind == "n" else ("pdiff", "pdc")
        rail = "vss" if kind == "n" else "vdd"
        name = "NMOS" if kind == "n" else "PMOS"
        cv.section(f"output buffers: {name} stripes ({self.stripes} x 2 fingers per strip, gates along x), "
                   f"one diffusion column per stripe from y {self.diff_y[0]} to {self.diff_y[1]}")
        for xl, xr in X["stripes"]:
            cv.rect(diff, xl, self.diff_y[0], xr, self.diff_y[1])
        for k, y in sorted(fp.track_ys.items(), key=lambda t: -t[1]):
            i = (k + self.n // 2) % self.n               # the port this ring node drives
            cv.section(f"output buffer ph{i} = not r{k}: {name} strip at the r{k} track (y {y}): gates, pad stack "
                       f"onto the track, output contact")
            gates = []
            for g1, g2 in ((y + self.g_in, y + self.g_out), (y - self.g_out, y - self.g_in)):
                cv.rect("poly", X["left"] - R.POLY_ENDCAP, g1, X["pad"] + PAD_HW, g2)
                for xl, xr in X["stripes"]:
                    gates.append((f"{kind}buf{i}", fp.p.ring_node(k), (xl, g1, xr, g2)))
            self.feat["gates"][(i, kind)] = gates
            xp = X["pad"]
            cv.rect("poly", xp - PAD_HW, y - PAD_HH, xp + PAD_HW, y + PAD_HH)
            cv.rect("pc", xp - 85, y - 85, xp + 85, y + 85)
            cv.rect("li", xp - 85, y - PAD_HH, xp + 85, y + PAD_HH)
            cv.call("mcon", "", xp, y)
            cv.call("via1", "", xp, y)
            cv.call("via2", "", xp, y)
            self.feat["in_y"][i] = y
            # output region: contact across every stripe, one li strip, mcon at the output tap
            for xl, xr in X["stripes"]:
                cv.rect(cont, xl + CONT_IN, y - 85, xr - CONT_IN, y + 85)
            cv.rect("li", X["left"] + CONT_IN - R.LI_ENC_DIR, y - 85, X["right"] - CONT_IN + R.LI_ENC_DIR, y + 85)
            cv.call("mcon", "", X["out"], y)
        cv.section(f"output buffers: {name} rail regions, contacted, li to the ring side at x {ring_cx} ({rail})")
        for yr in self.rail_ys:
            for xl, xr in X["stripes"]:
                cv.rect(cont, xl + CONT_IN, yr - 85, xr - CONT_IN, yr + 85)
            cv.rect("li", ring_cx, yr - 85, X["right"] - CONT_IN + R.LI_ENC_DIR, yr + 85)
        cv.section(f"output buffers: {name} dummy poly at the two column ends, contacted in the pad column, li to {rail}")
        hi = self.l - self.lo
        xd = X["dummy_pad"]
        for yd in self.dummy_y:
            cv.rect("poly", X["left"] - R.POLY_ENDCAP - 40, yd - self.lo, xd, yd + hi)
            cv.rect("poly", xd - DPAD_HW, yd - DPAD_HH, xd + DPAD_HW, yd + DPAD_HH)
            cv.rect("pc", xd - 85, yd - 85, xd + 85, yd + 85)
            cv.rect("li", ring_cx, yd - 85, xd + DPAD_HW, yd + 85)
            self.feat["dummies"].append((kind, (X["left"], yd - self.lo, X["right"], yd + hi)))

    def _draw_edge_lines(self, cv: Canvas, ring_x: tuple):
        """Over the bank an outer track would lack the neighbour every inner track has (and see more
        substrate instead): a vss line on met3 one track pitch beyond each outer track, over the bank's
        width, gives it one. Measured: the bank then adds the same to the outer nodes as to the inner ones
        (without it 0.07 fF less). It ends at the NMOS gate pads, 400 nm or more clear of the channel's
        met3 pads; a via stack ties it to the p-tap ring's left side (met1)."""
        fp = self.fp
        xr = ring_x[0] + RING_W // 2
        cv.section("output buffers: vss lines (met3) one track pitch beyond the outer tracks, over the bank")
        self.edge_ys = (self.y_hi + fp.track_pitch, self.y_lo - fp.track_pitch)
        for y in self.edge_ys:
            cv.rect("metal3", self.track_left, y - TRACK_HW, self.x["n"]["pad"], y + TRACK_HW)
            cv.call("via2", "", xr, y)
            cv.call("via1", "", xr, y)

    def _draw_outputs(self, cv: Canvas):
        xn, xp = self.x["n"]["out"], self.x["p"]["out"]
        cv.section(f"output buffers: outputs ph<i>, met1 jogs {OUT_DY} nm below the track, met2 to the block's "
                   f"left edge at x {self.x_edge} (the pins)")
        for k, y in sorted(self.fp.track_ys.items(), key=lambda t: -t[1]):
            i = (k + self.n // 2) % self.n
            yo = y - OUT_DY
            for x in (xn, xp):
                cv.rect("metal1", x - 130, yo, x + 130, y)
                cv.call("via1", "", x, yo)
            cv.rect("metal2", self.x_edge, yo - 70, xn + 130, yo + 70)
            self.feat["out_y"][i] = yo
            self.feat["pins"][i] = (self.x_edge, yo - 70, self.x_edge + 300, yo + 70)

    def _draw_nring(self, cv: Canvas, c_nbot: int, ring_x: tuple):
        from .rows import draw_ring_band
        (xl1, xl2), (xr1, xr2) = self.nring_l, self.nring_r
        (yb1, yb2), (yt1, yt2) = self.nring_b, self.nring_t
        cv.section("output buffers: n-well and its n-tap ring (vdd) around the buffers' PMOS")
        cv.rect("nwell", *self.nwell)
        m = 600
        draw_ring_band(cv, "nsd", "nsc", xl1, yb1, xr2, yb2, True, m)
        draw_ring_band(cv, "nsd", "nsc", xl1, yt1, xr2, yt2, True, m)
        draw_ring_band(cv, "nsd", "nsc", xl1, yb1, xl2, yt2, False, m)
        draw_ring_band(cv, "nsd", "nsc", xr1, yb1, xr2, yt2, False, m)
        cv.section("output buffers: vdd tie (met1) from the bank's n-tap ring to the PMOS rows' n-tap rings: up (down) "
                   "its left side to the band of the top (bottom) ring nearest the channel, along that band to the ring")
        xc = (xl1 + xl2) // 2
        h = SUPPLY_TIE_W // 2
        for y_band, y_ring in (((yt1 + yt2) // 2, c_nbot), ((yb1 + yb2) // 2, -c_nbot)):
            ya, yb = sorted((y_band, y_ring))
            cv.rect("metal1", xc - h, ya - h, xc + h, yb + h)
            cv.rect("metal1", xc - h, y_ring - h, ring_x[0] + RING_W, y_ring + h)
