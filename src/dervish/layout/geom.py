"""Rectangles on Magic layers, affine placement (mirror/rotate by 180), and Tcl emission.

Coordinates are integer nm on the 5 nm grid. A `Canvas` collects rectangles and labels in
sections (one comment header per placed piece), so the Tcl it writes reads like a floorplan.
"""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Xform:
    """(x, y) -> (sx*x + tx, sy*y + ty); sx, sy in {+1, -1}."""
    sx: int = 1
    sy: int = 1
    tx: int = 0
    ty: int = 0

    def pt(self, x: int, y: int) -> tuple[int, int]:
        return self.sx * x + self.tx, self.sy * y + self.ty

    def box(self, x1, y1, x2, y2):
        ax, ay = self.pt(x1, y1)
        bx, by = self.pt(x2, y2)
        return min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)

    def then(self, outer: "Xform") -> "Xform":
        """self applied first, then outer."""
        return Xform(outer.sx * self.sx, outer.sy * self.sy,
                     outer.sx * self.tx + outer.tx, outer.sy * self.ty + outer.ty)


IDENT = Xform()


@dataclass(frozen=True)
class Rect:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        for v in (self.x1, self.y1, self.x2, self.y2):
            if v % 5:
                raise ValueError(f"off the 5 nm grid: {self}")
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise ValueError(f"empty rectangle: {self}")


@dataclass
class Label:
    text: str
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int
    port: int | None = None


@dataclass
class Section:
    title: str
    rects: list[Rect] = field(default_factory=list)
    calls: list[str] = field(default_factory=list)


class Canvas:
    def __init__(self):
        self.sections: list[Section] = []
        self.labels: list[Label] = []
        self.xf = IDENT
        self.section("(top)")

    def section(self, title: str) -> Section:
        self.sections.append(Section(title))
        return self.sections[-1]

    def rect(self, layer: str, x1, y1, x2, y2):
        bx = self.xf.box(x1, y1, x2, y2)
        self.sections[-1].rects.append(Rect(layer, *bx))

    def call(self, proc: str, layer_args: str, x: int, y: int):
        """A template piece (templates/magic/pieces.tcl) centred at (x, y)."""
        X, Y = self.xf.pt(x, y)
        self.sections[-1].calls.append(f"{proc} {X} {Y}{(' ' + layer_args) if layer_args else ''}")

    def label(self, text, layer, x1, y1, x2, y2, port=None):
        bx = self.xf.box(x1, y1, x2, y2)
        self.labels.append(Label(text, layer, *bx, port=port))

    def all_rects(self) -> list[Rect]:
        return [r for s in self.sections for r in s.rects]

    def bbox(self, layers=None) -> tuple[int, int, int, int]:
        rs = [r for r in self.all_rects() if layers is None or r.layer in layers]
        return (min(r.x1 for r in rs), min(r.y1 for r in rs), max(r.x2 for r in rs), max(r.y2 for r in rs))
