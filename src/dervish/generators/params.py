"""Typed parameters of an FRO/MFRO block and the sizing rule that realises alpha.

Sizing rule (one source: `RingParams.realise`):
- A *unit finger* is one nfet of width wn and one pfet of width wp, both of length l.
- The direct path (a1 = 1) of every stage has `fingers` unit fingers (M).
- A path of ratio a_k gets n_k = round(a_k * M) fingers; its realised ratio is n_k / M, so the
  quantisation error is at most 1 / (2M). A nonzero a_k that rounds to 0 is an error.
- Trim: `trim.bits` binary-weighted switched segments (1, 2, 4 ... unit fingers) on path
  `trim.path`. A segment finger stacks a switch device in series with the input device (same
  W; length `trim.switch_l`, default l) on both sides, so its drive is `trim.stack_factor` of a
  unit finger (the nominal figure used for realised alpha; the unit-stage bench measures it). Realised a_trim(code) = (n_path + stack_factor * code) / M.
- Output buffer (optional), `stages` 1 or 2:
  - 1 (antiphase inverter): ph<i> = not r<i + N/2>, one inverter of `inv1` fingers. In an odd mode of
    an even ring node i + N/2 is node i's antiphase, so ph<i> runs in phase with r<i>; for any mode
    the offset is the same for every phase, so the mode read from the ports is the ring's. The
    inverter switches at its own switching point, which tracks the ring's centre (same devices and
    n/p ratio), so the port has a near-50 % duty while the ring node's crossing follows the corner's
    n/p strength (docs/duty.md). One stage: least current and one device pair's mismatch per phase.
  - 2: ph<i> = r<i> through inv1 (`inv1` fingers) then inv2 (`inv2` fingers); the two skews cancel
    only near one fan-out ratio (reports/octal-sampler-sizing.md).
  Unit fingers wn/wp/l (or the buffer's own wn/wp/l). Without a buffer the ring nodes are the ports.
- Kit minimum: W >= 0.42 um, L >= 0.15 um (sky130_fd_pr__nfet_01v8 / pfet_01v8).
"""
from __future__ import annotations

from dataclasses import asdict, dataclass, field
from math import gcd

W_MIN_UM = 0.42
L_MIN_UM = 0.15


class ParamError(ValueError):
    """Parameters no generator should accept."""


@dataclass(frozen=True)
class TrimParams:
    bits: int = 3
    path: int = 6                 # which a_k the trim adds to (1-based path index)
    stack_factor: float = 0.5     # drive of a stacked segment finger relative to a unit finger
    switch_l: float | None = None # switch-device length (None = the unit l); longer = weaker segment

    def switch_length(self, l: float) -> float:
        return self.switch_l if self.switch_l is not None else l

    @property
    def segment_fingers(self) -> list[int]:
        return [1 << b for b in range(self.bits)]


@dataclass(frozen=True)
class OutputBuffer:
    inv1: int = 1                 # fingers of the first inverter (its gate loads the ring node)
    inv2: int = 2                 # fingers of the second (drives the port); unused when stages = 1
    stages: int = 2               # 1: ph<i> = not r<i + N/2>; 2: ph<i> = r<i> through two inverters
    wn: float | None = None       # finger widths, um (None = the ring's unit finger)
    wp: float | None = None
    l: float | None = None        # channel length, um (None = the ring's l)

    def widths(self, p: "RingParams") -> tuple[float, float]:
        return (self.wn if self.wn is not None else p.wn, self.wp if self.wp is not None else p.wp)

    def length(self, p: "RingParams") -> float:
        return self.l if self.l is not None else p.l

    def inverters(self, p: "RingParams", i: int) -> list[tuple[str, str, str, int]]:
        """(name suffix, input, output, fingers) of phase i's buffer inverters, input to port."""
        if self.stages == 1:
            return [("1", p.ring_node((i + p.stages // 2) % p.stages), f"ph{i}", self.inv1)]
        return [("1", p.ring_node(i), f"m{i}", self.inv1), ("2", f"m{i}", f"ph{i}", self.inv2)]


@dataclass(frozen=True)
class RingParams:
    name: str
    stages: int
    alpha: tuple[float, ...]      # requested [a1 .. a_{N-1}], a1 = 1
    wn: float = 0.84              # unit finger nfet width, um
    wp: float = 1.68              # unit finger pfet width, um
    l: float = 0.15               # channel length, um
    fingers: int = 4              # direct-path fingers M
    trim: TrimParams | None = field(default_factory=TrimParams)
    output_buffer: OutputBuffer | None = None

    def __post_init__(self):
        object.__setattr__(self, "alpha", tuple(float(a) for a in self.alpha))
        if self.stages < 3:
            raise ParamError("stages must be >= 3")
        if len(self.alpha) != self.stages - 1:
            raise ParamError(f"alpha has {len(self.alpha)} entries; a {self.stages}-stage ring needs "
                             f"{self.stages - 1} (a1 .. a{self.stages - 1})")
        if abs(self.alpha[0] - 1.0) > 1e-12:
            raise ParamError("a1 (the direct path) must be 1")
        if any(a < 0 for a in self.alpha):
            raise ParamError("feedforward ratios must be >= 0")
        for nm, w in (("wn", self.wn), ("wp", self.wp)):
            if w < W_MIN_UM - 1e-9:
                raise ParamError(f"{nm} = {w} um is below the kit minimum width {W_MIN_UM} um")
        if self.l < L_MIN_UM - 1e-9:
            raise ParamError(f"l = {self.l} um is below the kit minimum length {L_MIN_UM} um")
        if self.fingers < 1:
            raise ParamError("fingers must be >= 1")
        if self.trim is not None:
            if not 1 <= self.trim.path <= self.stages - 1:
                raise ParamError(f"trim path a{self.trim.path} is not a path of this ring")
            if self.trim.bits < 1:
                raise ParamError("trim bits must be >= 1")
            if self.trim.switch_l is not None and self.trim.switch_l < L_MIN_UM - 1e-9:
                raise ParamError(f"trim switch_l = {self.trim.switch_l} um is below the kit minimum length")
        if self.output_buffer is not None:
            ob = self.output_buffer
            if ob.stages not in (1, 2):
                raise ParamError("output_buffer stages must be 1 (antiphase inverter) or 2")
            if ob.stages == 1 and self.stages % 2:
                raise ParamError("a one-inverter output buffer takes the antiphase node i + N/2: N must be even")
            if ob.inv1 < 1 or (ob.stages == 2 and ob.inv2 < 1):
                raise ParamError("output buffer inverters need at least one finger each")
            for nm, w in zip(("output_buffer wn", "output_buffer wp"), ob.widths(self)):
                if w < W_MIN_UM - 1e-9:
                    raise ParamError(f"{nm} = {w} um is below the kit minimum width {W_MIN_UM} um")
            if ob.length(self) < L_MIN_UM - 1e-9:
                raise ParamError(f"output_buffer l = {ob.length(self)} um is below the kit minimum length {L_MIN_UM} um")
        for k, a in enumerate(self.alpha, start=1):
            if a > 0 and round(a * self.fingers) == 0:
                raise ParamError(f"a{k} = {a} rounds to zero fingers with M = {self.fingers}; raise fingers")

    # ---------------------------------------------------------------- sizing rule
    @property
    def path_fingers(self) -> dict[int, int]:
        """{path k: unit fingers} for the fixed (untrimmed) paths with nonzero alpha."""
        return {k: int(round(a * self.fingers)) for k, a in enumerate(self.alpha, start=1) if a > 0}

    def realised_alpha(self, code: int = 0) -> list[float]:
        """Realised [a1 .. a_{N-1}] for a trim code (fixed fingers plus enabled segments)."""
        out = [0.0] * (self.stages - 1)
        for k, n in self.path_fingers.items():
            out[k - 1] = n / self.fingers
        if self.trim is not None:
            out[self.trim.path - 1] += self.trim.stack_factor * code / self.fingers
        elif code:
            raise ParamError("this ring has no trim")
        return out

    @property
    def codes(self) -> range:
        return range(1 << self.trim.bits) if self.trim else range(1)

    @property
    def subckt(self) -> str:
        return self.name.replace("-", "_")

    @property
    def ports(self) -> list[str]:
        return ["vdd", "vss"] + [f"ph{i}" for i in range(self.stages)] + \
            ([f"trim{b}" for b in range(self.trim.bits)] if self.trim else [])

    def ring_node(self, i: int) -> str:
        """The ring's own node of stage i: the port itself, or r<i> behind the output buffer."""
        return f"r{i}" if self.output_buffer else f"ph{i}"

    def phase_order(self, mode: int) -> list[int]:
        """Rising-edge order of the phases in mode k (docs/mode-model.md (b))."""
        n = self.stages
        lag = [((n - mode) * i) % n for i in range(n)]      # rising-edge time in units of T/N
        return sorted(range(n), key=lambda i: lag[i])

    def distinct_phases(self, mode: int) -> int:
        return self.stages // gcd(mode, self.stages)

    def to_dict(self) -> dict:
        return asdict(self)

    def with_alpha(self, **paths: float) -> "RingParams":
        """Copy with some a_k replaced, e.g. with_alpha(a4=0.5)."""
        al = list(self.alpha)
        for nm, v in paths.items():
            k = int(nm.lstrip("a"))
            if not 2 <= k <= self.stages - 1:
                raise ParamError(f"{nm} is not a feedforward path of this ring")
            al[k - 1] = float(v)
        return RingParams(**{**self.__dict__, "alpha": tuple(al)})
