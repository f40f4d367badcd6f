"""Planted faults of the phase interpolator's layout (issue 19): Magic Tcl edits of a copy, each placed from
the floorplan's own features (layout/interp.py), never from typed coordinates. Each returns (tcl, what);
tests/test_interp_layout.py applies them with dervish.signoff.flow.edited_copy and runs the check that must
catch them:

    swap_inputs        two port pins exchanged (their routes crossed)     -> LVS (pins)
    open_leg           one leg's output cut from the mixing node          -> LVS
    spacing_cut        a poly line 100 nm from a dummy (poly.2 0.21 um)   -> DRC (Magic and KLayout)
    ring_deleted       one NMOS zone's p-tap ring removed                 -> guard-ring rule
    missize_leg        one leg device's diffusion 100 nm wider            -> LVS property error
"""
from __future__ import annotations

from ..layout import rules as R
from ..layout.interp import InterpFloorplan


def floorplan(block: str = "phase-interp") -> InterpFloorplan:
    from ..benches.interp import load
    fp = InterpFloorplan(load(block).params)
    fp.draw()
    return fp


def swap_inputs(fp: InterpFloorplan, a: str = "ph0", b: str = "ph2") -> tuple[str, str]:
    """The pins of two ports exchanged at the top edge: the route that reaches port a's mux now ends in pin b."""
    idx = {n: i + 1 for i, n in enumerate(fp.p.ports)}
    ba, bb = fp.feat["pins"][a], fp.feat["pins"][b]
    tcl = "\n".join([f"box values [um {ba[0]}] [um {ba[1]}] [um {ba[2]}] [um {ba[3]}]\nerase labels",
                     f"box values [um {bb[0]}] [um {bb[1]}] [um {bb[2]}] [um {bb[3]}]\nerase labels",
                     f"pin {b} {idx[b]} metal2 {ba[0]} {ba[1]} {ba[2]} {ba[3]}   ;# {b}'s pin on {a}'s route",
                     f"pin {a} {idx[a]} metal2 {bb[0]} {bb[1]} {bb[2]} {bb[3]}   ;# {a}'s pin on {b}'s route"])
    return tcl, f"pins {a} and {b} exchanged"


def _zone_of_gate(fp: InterpFloorplan, dev: str) -> int:
    for z, zf in enumerate(fp.feat["zones"]):
        if any(name == dev for name, _, _ in zf["gates"]):
            return z
    raise KeyError(dev)


def open_leg(fp: InterpFloorplan, leg: str = "le1") -> tuple[str, str]:
    """Cut the li from leg's NMOS output region (its enable device's drain on m) to the channel, just outside
    the diffusion: that region, and with it the leg's pull-down, no longer reaches m."""
    dev = f"{leg}_ne"
    z = _zone_of_gate(fp, dev)
    zg, xf = fp.zones[z], fp.xforms[z]
    for isl in zg.row.islands:
        for j, d in enumerate(isl.devs):
            if d.name != dev:
                continue
            # the enable device's m side: the region before or after its gate, whichever is m
            for r in (j, j + 1):
                if isl.regions[r] == "m":
                    x = zg.x(isl.slot + 2 * r)
                    x1, y1, x2, y2 = xf.box(x - 120, -160, x + 120, -60)
                    return (f"erase_rect {{li}} {x1} {y1} {x2} {y2}   ;# cut {leg}'s output from m",
                            f"{leg}'s NMOS output region cut from m")
    raise KeyError(dev)


def spacing_cut(fp: InterpFloorplan, gap: int = 100) -> tuple[str, str]:
    """A poly line on field `gap` nm left of the first dummy of the bottom NMOS row (< poly.2)."""
    if gap >= R.POLY_SP:
        raise ValueError("the planted gap must be below the rule")
    x1, y1, x2, y2 = fp.feat["zones"][0]["dummies"][0]
    return (f"rect poly {x1 - gap - R.POLY_W} {y1} {x1 - gap} {y2}   ;# poly {gap} nm from a dummy (rule {R.POLY_SP})",
            f"a poly line {gap} nm from a dummy (poly.2 {R.POLY_SP} nm)")


def ring_deleted(fp: InterpFloorplan, zone: int = 0) -> tuple[str, str]:
    """Remove the tap diffusion and contacts of one zone's ring (every side); the metals stay."""
    x1, y1, x2, y2 = fp.feat["zones"][zone]["ring"]
    tap, tapc = ("psd", "psc") if zone % 2 == 0 else ("nsd", "nsc")
    # the ring's inside keeps no tap: erasing over the ring's box removes exactly the four bands
    return (f"erase_rect {{{tap} {tapc}}} {x1} {y1} {x2} {y2}   ;# the tap ring of zone {zone} removed",
            f"the {'p' if zone % 2 == 0 else 'n'}-tap ring of zone {zone} removed")


def missize_leg(fp: InterpFloorplan, leg: str = "le1", role: str = "na", extra: int = 100) -> tuple[str, str]:
    """Widen one leg device by `extra` nm of diffusion on its rail side (beyond the contacts' CY inset)."""
    dev = f"{leg}_{role}"
    z = _zone_of_gate(fp, dev)
    name, net, (x1, y1, x2, y2) = next(g for g in fp.feat["zones"][z]["gates"] if g[0] == dev)
    diff = "ndiff" if z % 2 == 0 else "pdiff"
    # N zones are mirrored (rail side down), P zones are not (rail side up)
    box = (x1 - 100, y1 - extra, x2 + 100, y1) if z % 2 == 0 else (x1 - 100, y2, x2 + 100, y2 + extra)
    return (f"rect {diff} {box[0]} {box[1]} {box[2]} {box[3]}   ;# widen {dev} (gate {net}) by {extra} nm",
            f"{dev} (gate {net}) W + {extra} nm")
