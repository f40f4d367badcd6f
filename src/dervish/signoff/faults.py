"""Planted faults: Magic Tcl edits of a copy of the generated layout, each placed from the
floorplan's own features (never from typed coordinates), so they follow block.yaml too.
Used by tests/test_layout.py through dervish.signoff.flow.edited_copy."""
from __future__ import annotations

from ..blocks import load
from ..layout import rules as R
from ..layout.floorplan import TRACK_W, Floorplan


def floorplan(block: str = "octal-sampler") -> Floorplan:
    fp = Floorplan(load(block).params)
    fp.draw()
    return fp


def short_phases(fp: Floorplan, a: int = 0, b: int = 1) -> str:
    """A met4 bridge (via3 on each track) between the channel tracks of ring nodes a and b (ph<a>, ph<b>;
    r<a>, r<b> behind an output buffer), half a column into the channel: shorts exactly those two nodes,
    wherever their tracks lie."""
    ya, yb = sorted((fp.track_y(a), fp.track_y(b)))
    x = fp.channel_x0 + fp.col_pitch // 2
    return (f"via3 {x} {ya}\nvia3 {x} {yb}\n"
            f"rect metal4 {x - 200} {ya} {x + 200} {yb}   ;# short {fp.p.ring_node(a)} to {fp.p.ring_node(b)}")


def poly_spacing(fp: Floorplan, gap: int = 100) -> str:
    """A poly line on field beside the left dummy of stage 1's NMOS phase row, `gap` nm away (< poly.2)."""
    x1, y1, x2, y2 = fp.feat["dummies"][(1, "A", "n")][0]
    if gap >= R.POLY_SP:
        raise ValueError("the planted gap must be below the rule")
    return f"rect poly {x1 - gap - R.POLY_W} {y1} {x1 - gap} {y2}   ;# poly {gap} nm from a dummy (rule {R.POLY_SP})"


def narrow_metal(fp: Floorplan, away: int = 20000) -> str:
    """One met1 strip 40 nm narrower than met1.1, `away` nm left of the p-tap ring (outside the drawn
    block, on nothing else): exactly one DRC error, met1.1 in Magic and m1.1 in KLayout."""
    x = fp.ring_x[0] - away
    y = fp.track_y(0)
    return f"rect metal1 {x} {y} {x + R.M1_W - 40} {y + 1000}   ;# met1 {R.M1_W - 40} nm wide (rule {R.M1_W})"


def _ring_bands(fp: Floorplan, which: str):
    return fp.ring_bands(which)


def ring_deleted(fp: Floorplan, which: str = "p") -> str:
    """Remove the tap ring (tap diffusion and its contacts) on every side; metals stay."""
    tap, tapc = ("psd", "psc") if which == "p" else ("nsd", "nsc")
    return "\n".join(f"erase_rect {{{tap} {tapc}}} {x1} {y1} {x2} {y2}" for x1, y1, x2, y2 in _ring_bands(fp, which))


def ring_broken(fp: Floorplan, which: str = "p") -> str:
    """Cut a 1 um gap through the left side of the ring (all of its layers): no longer closed."""
    x1, y1, x2, y2 = _ring_bands(fp, which)[2]
    ym = (y1 + y2) // 2
    return f"erase_rect {{psd psc nsd nsc li metal1 mcon}} {x1 - 50} {ym - 500} {x2 + 50} {ym + 500}"


def ring_untied(fp: Floorplan, which: str = "p") -> str:
    """Remove the ring's tap contacts: the ring diffusion stays closed but reaches no metal."""
    tapc = "psc" if which == "p" else "nsc"
    return "\n".join(f"erase_rect {{{tapc}}} {x1} {y1} {x2} {y2}" for x1, y1, x2, y2 in _ring_bands(fp, which))


def open_net(fp: Floorplan, stage: int = 0, role: str = "out") -> str:
    """Cut stage <stage> half A's channel stub of a role (its output by default) between its track and
    the row: that half's devices lose the node."""
    x1, y1, x2, y2 = fp.feat["stubs"][(stage, "A", role)]
    layer = fp.feat["stub_layer"][(stage, "A", role)]
    net = fp.net(role, stage, "n")
    yt = fp.track_y(fp.node_index(net))
    y = yt + TRACK_W // 2 + 300
    if y + 300 > y2:
        raise ValueError("the stub is too short to cut between its track and the row")
    return f"erase_rect {{{layer}}} {x1 - 10} {y} {x2 + 10} {y + 300}   ;# open {net} ({role} stub of stage {stage} A)"


def missize(fp: Floorplan, stage: int = 0, dev: str = "na1", extra: int = 100) -> tuple[str, str]:
    """Widen one finger of a key device (stage 0's direct-path NMOS by default) by `extra` nm of
    diffusion on its source/drain side. Returns (tcl, device description)."""
    for name, net, (x1, y1, x2, y2) in fp.feat["gates"][(stage, "A", "n")]:
        if name == dev:
            tcl = f"rect ndiff {x1 - 100} {y2} {x2 + 100} {y2 + extra}   ;# widen one {dev} finger of stage {stage}"
            return tcl, f"stage {stage} {dev} finger (gate {net}) W + {extra} nm"
    raise KeyError(dev)


def buffer_on_wrong_track(fp: Floorplan, port: int = 0, to: int | None = None) -> tuple[str, str]:
    """Wire the output buffer of ph<port> to the wrong ring node: cut its track (met3) between the buffer
    bank's NMOS gate pads and the channel, so the buffer keeps only the stub left of the cut, and bridge
    that stub (met4, via3 on both) to the track of ring node `to` (default: the track next to it).
    Returns (tcl, description)."""
    bank = fp.bank
    if bank is None:
        raise ValueError("this layout has no output buffers")
    k = (port + fp.n // 2) % fp.n                     # the ring node the buffer should see
    ys = sorted(fp.track_ys.values())
    yk = fp.track_y(k)
    if to is None:
        j = ys.index(yk)
        to = bank.node_of(ys[j + 1] if j + 1 < len(ys) else ys[j - 1])
    if to == k:
        raise ValueError("the wrong track must be another node's")
    yj = fp.track_y(to)
    xc = bank.x["n"]["pad"] + 200                    # cut: right of the NMOS pad stack's met3 (+-165)
    xb = (fp.ring_x[0] + fp.ring_x[1]) // 2           # bridge: over the p-tap ring's left side
    y1, y2 = sorted((yk, yj))
    tcl = (f"erase_rect {{metal3}} {xc} {yk - 200} {xc + 150} {yk + 200}   ;# cut {fp.p.ring_node(k)} right of ph{port}'s buffer\n"
           f"via3 {xb} {yk}\nvia3 {xb} {yj}\n"
           f"rect metal4 {xb - 150} {y1} {xb + 150} {y2}   ;# ph{port}'s buffer onto {fp.p.ring_node(to)}")
    return tcl, f"ph{port}'s buffer input moved from {fp.p.ring_node(k)} to {fp.p.ring_node(to)}"
