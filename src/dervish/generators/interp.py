"""Typed parameters and gate list of the phase interpolator (blocks/phase-interp, issue 18).

Standard library only: the hdl21 generator (interp_hdl21_gen.py, in .venv-hdl21) imports it too.
The gate list is the one source of the block's structure; each backend expands the gates into
kit devices with its own code (templates/netlist/interp.spice.j2, generators/interp_hdl21_gen.py)
and tests/test_phase_interp.py holds the two expansions to the same devices.

Structure (docs/phase-interp.md):
- code c5..c0 (static logic levels): sector k = c5 c4 c3 picks the adjacent pair of phases
  (edge order e0..e7 = ph0, ph5, ph2, ph7, ph4, ph1, ph6, ph3, 45 deg apart), weight w = c2 c1 c0
  sets how many of the 8 legs follow the later phase of the pair. Output phase = 45 deg k + 5.625 deg w.
- the even group (e0, e2, e4, e6 = ph0, ph2, ph4, ph6) and the odd group (e1, e3, e5, e7 = ph5, ph7,
  ph1, ph3) each pass one port through a 4-way tri-state inverter mux (every port always loaded by
  one identical tri-state input, selected or not) and a pre-driver inverter: nodes `e` and `o`.
  Even index a = ((k + 1) >> 1) mod 4, odd index b = k >> 1, so e and o always hold e_k and e_k+1.
- 8 leg slices on the mixing node m: each slice one tri-state inverter from e and one from o, exactly
  one enabled. t_j (slice j follows o): t_j = u_j XOR c3 for j = 1..7 (u_j = w >= j), t_8 = c3; so
  n_o = w in an even sector and 8 - w in an odd one (the later phase of the pair is o in an even
  sector, e in an odd one), and the code -> phase map stays one step per code across sector edges.
- m carries MOS slew capacitors (kit fets, gate on m); one output inverter m -> out.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass, field

from .params import L_MIN_UM, W_MIN_UM, ParamError

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
EDGE_ORDER = (0, 5, 2, 7, 4, 1, 6, 3)      # port of edge-order slot j (j x 45 deg after ph0)
LEGS = 8
CODE_BITS = 6


@dataclass(frozen=True)
class Size:
    """One gate's devices: finger widths (um), length (um), fingers per device."""
    wn: float
    wp: float
    l: float = 0.15
    nf: int = 1

    def check(self, what: str):
        for nm, w in (("wn", self.wn), ("wp", self.wp)):
            if w < W_MIN_UM - 1e-9:
                raise ParamError(f"{what} {nm} = {w} um is below the kit minimum width {W_MIN_UM} um")
        if self.l < L_MIN_UM - 1e-9:
            raise ParamError(f"{what} l = {self.l} um is below the kit minimum length {L_MIN_UM} um")
        if self.nf < 1:
            raise ParamError(f"{what} nf must be >= 1")


@dataclass(frozen=True)
class Gate:
    kind: str                  # inv nand2 nand3 nor2 nor3 aoi21 oai21 aoi22 tinv mcap
    name: str
    pins: tuple                # ((pin, net), ...) in the kind's pin order, output last (mcap: g only)
    size: Size

    def net(self, pin: str) -> str:
        return dict(self.pins)[pin]


# pin order of every gate kind (the output y last); tinv: a input, en (nfet side), enb (pfet side). A
# tri-state inverter has its enable devices next to its output and its input devices at the rails: a
# disabled leg's (or unselected port's) input still switches its inner node, which the off enable
# device keeps off the shared node (with the input devices at the output, every disabled leg shared
# its inner node's charge with m at its own input's edge: measured, the interpolated edges leaned to the
# early phase, steps of 0.5-0.8 LSB and 3-4 LSB at the sector edges). The mux has the
# same kind: a tri-state with its input next to the output (`tinvi`, kept for the record) does not load its
# port differently when selected (with `tinv` a selected port's edge is 0.3 ps later at tt, 1.6 ps at ff:
# the enabled input device sees its inner node swing), but measured it moved the output by 0.7-1.7 LSB at
# the sector edges where a group changes its port (attempts.yaml)
PINS = {"inv": ("a", "y"), "nand2": ("a", "b", "y"), "nand3": ("a", "b", "c", "y"),
        "nor2": ("a", "b", "y"), "nor3": ("a", "b", "c", "y"), "aoi21": ("a", "b", "c", "y"),
        "oai21": ("a", "b", "c", "y"), "aoi22": ("a", "b", "c", "d", "y"), "tinv": ("a", "en", "enb", "y"),
        "tinvi": ("a", "en", "enb", "y"),
        "mcap": ("g",)}
# devices per gate kind (each expansion, Jinja and hdl21, must give this many)
DEVICES = {"inv": 2, "nand2": 4, "nand3": 6, "nor2": 4, "nor3": 6, "aoi21": 6, "oai21": 6, "aoi22": 8,
           "tinv": 4, "tinvi": 4, "mcap": 2}


@dataclass(frozen=True)
class InterpParams:
    name: str
    port: Size                 # the mux tri-state inverters (one per port)
    driver: Size | None        # the drivers eb -> e, ob -> o (None: the mux drives e, o itself)
    leg: Size                  # every leg tri-state inverter
    cap: Size                  # slew capacitor on m: an nfet (gate m, s/d vss) and a pfet (gate m, s/d vdd)
    out: Size                  # output inverter m -> out
    logic: Size = field(default_factory=lambda: Size(0.42, 0.42))   # the static code decoder
    pre: Size | None = None    # an always-on inverter per port before the mux (None: the mux takes the port)
    select: Size | None = None  # the decoder's last gates, which drive the mux and leg enables (None: `logic`)

    def __post_init__(self):
        for nm in ("port", "driver", "leg", "cap", "out", "logic", "pre", "select"):
            if getattr(self, nm) is not None:
                getattr(self, nm).check(nm)
        if (self.pre is None) == (self.driver is None):
            raise ParamError("one of `pre` (an inverter per port before the mux) and `driver` (after it): the path "
                             "port -> out must invert an even number of times, so out rises with the ports")

    @property
    def mux_out(self) -> tuple[str, str]:
        """The mux's output nodes (even, odd): eb, ob before the drivers, or e, o themselves."""
        return ("eb", "ob") if self.driver is not None else ("e", "o")

    def mux_in(self, port: int) -> str:
        return f"pb{port}" if self.pre is not None else f"ph{port}"

    @property
    def subckt(self) -> str:
        return self.name.replace("-", "_")

    @property
    def ports(self) -> list[str]:
        return ["vdd", "vss"] + [f"ph{i}" for i in range(8)] + [f"c{b}" for b in range(CODE_BITS)] + ["out"]

    def to_dict(self) -> dict:
        return asdict(self)

    # ------------------------------------------------------------ the gate list
    def gates(self) -> list[Gate]:
        g: list[Gate] = []

        def add(kind, name, size, **pins):
            order = PINS[kind]
            if set(pins) != set(order):
                raise AssertionError(f"{name}: pins {sorted(pins)} for a {kind} ({order})")
            g.append(Gate(kind, name, tuple((p, pins[p]) for p in order), size))

        lg = self.logic
        sl = self.select or lg
        # code decoder (static): complements of the six code bits
        for b in range(CODE_BITS):      # the complements drive select gates (cb3 also slice 8's enables)
            add("inv", f"ci{b}", sl, a=f"c{b}", y=f"cb{b}")
        # weight thermometer u_j = (w >= j), w = c2 c1 c0, made as its complement ub_j, then u_j
        add("nor3", "ub1", lg, a="c0", b="c1", c="c2", y="ub1")
        add("nor2", "ub2", lg, a="c1", b="c2", y="ub2")
        add("aoi21", "ub3", lg, a="c1", b="c0", c="c2", y="ub3")
        add("oai21", "ub5", lg, a="c1", b="c0", c="c2", y="ub5")
        add("nand2", "ub6", lg, a="c2", b="c1", y="ub6")
        add("nand3", "ub7", lg, a="c2", b="c1", c="c0", y="ub7")
        for j in (1, 2, 3, 5, 6, 7):
            add("inv", f"u{j}", lg, a=f"ub{j}", y=f"u{j}")
        # slice select t_j = u_j xor c3 (its complement tb_j = aoi22(u_j, cb3, ub_j, c3)), t_8 = c3
        for j in range(1, LEGS):
            u, ub = self.u(j)
            add("aoi22", f"tb{j}", sl, a=u, b="cb3", c=ub, d="c3", y=f"tb{j}")
            add("inv", f"t{j}", sl, a=f"tb{j}", y=f"t{j}")
        # mux selects: odd index b = (c5 c4), even index a = b + c3 (mod 4), one-hot with complements
        add("aoi22", "a0b", lg, a="c4", b="cb3", c="cb4", d="c3", y="a0b")     # not (c4 xor c3)
        add("inv", "a0", lg, a="a0b", y="a0")
        add("nand2", "gb", lg, a="c4", b="c3", y="gb")
        add("inv", "g", lg, a="gb", y="g")
        add("aoi22", "a1b", lg, a="c5", b="gb", c="cb5", d="g", y="a1b")       # not (c5 xor c4 c3)
        add("inv", "a1", lg, a="a1b", y="a1")
        for i in range(4):
            hi, lo = i >> 1, i & 1
            add("nor2", f"so{i}", sl, a="cb5" if hi else "c5", b="cb4" if lo else "c4", y=f"so{i}")
            add("inv", f"sob{i}", sl, a=f"so{i}", y=f"sob{i}")
            add("nor2", f"se{i}", sl, a="a1b" if hi else "a1", b="a0b" if lo else "a0", y=f"se{i}")
            add("inv", f"seb{i}", sl, a=f"se{i}", y=f"seb{i}")
        # the ports' own inverters (every port one identical load, every edge sharpened)
        if self.pre is not None:
            for i in range(8):
                add("inv", f"pi{i}", self.pre, a=f"ph{i}", y=f"pb{i}")
        # the mux: one tri-state inverter per port onto the even / odd node, then the drivers
        ye, yo = self.mux_out
        for i in range(4):
            add("tinv", f"me{i}", self.port, a=self.mux_in(EDGE_ORDER[2 * i]), en=f"se{i}", enb=f"seb{i}", y=ye)
            add("tinv", f"mo{i}", self.port, a=self.mux_in(EDGE_ORDER[2 * i + 1]), en=f"so{i}", enb=f"sob{i}", y=yo)
        if self.driver is not None:
            add("inv", "de", self.driver, a="eb", y="e")
            add("inv", "do", self.driver, a="ob", y="o")
        # the legs: slice j follows o when t_j, e otherwise
        for j in range(1, LEGS + 1):
            t, tb = self.t(j)
            add("tinv", f"le{j}", self.leg, a="e", en=tb, enb=t, y="m")
            add("tinv", f"lo{j}", self.leg, a="o", en=t, enb=tb, y="m")
        add("mcap", "cm", self.cap, g="m")
        add("inv", "xo", self.out, a="m", y="out")
        return g

    @staticmethod
    def u(j: int) -> tuple[str, str]:
        """(u_j, its complement) nets: u_4 is c2 itself."""
        return ("c2", "cb2") if j == 4 else (f"u{j}", f"ub{j}")

    @staticmethod
    def t(j: int) -> tuple[str, str]:
        """(t_j, its complement) nets of slice j: t_8 is c3 itself."""
        return ("c3", "cb3") if j == LEGS else (f"t{j}", f"tb{j}")

    def device_count(self) -> int:
        return sum(DEVICES[x.kind] for x in self.gates())


# ---------------------------------------------------------------- the code -> phase map (ideal)
def sector_weight(code: int) -> tuple[int, int]:
    if not 0 <= code < 1 << CODE_BITS:
        raise ParamError(f"code {code} out of range 0..63")
    return code >> 3, code & 7


def selected(code: int) -> dict:
    """What the decoder selects for a code (the logic above, as integers): the even and odd ports,
    the number of slices on o, and the ideal phase in degrees."""
    k, w = sector_weight(code)
    a, b = ((k + 1) >> 1) % 4, k >> 1
    n_o = w if k % 2 == 0 else 8 - w
    return {"sector": k, "weight": w, "even_port": EDGE_ORDER[2 * a], "odd_port": EDGE_ORDER[2 * b + 1],
            "n_o": n_o, "phase_deg": 360.0 * code / 64}


def params_from_dict(name: str, d: dict) -> InterpParams:
    d = dict(d)
    d.setdefault("driver", None)
    try:
        return InterpParams(name=name, **{k: Size(**v) if v is not None else None for k, v in d.items()})
    except TypeError as e:
        raise ParamError(f"{name}: interp section: {e}") from None
