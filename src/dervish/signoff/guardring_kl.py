# KLayout (pya) part of the project's guard-ring rule; run by dervish.signoff.guardring as
#   klayout -b -r guardring_kl.py -rd gds=<file> -rd cell=<top> -rd out=<json> -rd script=<this dir>
# Rule (SKY130 GDS layers):
#  1. every NMOS gate (diff & poly outside nwell) lies inside a closed p-substrate tap ring
#     (tap & psdm outside nwell: a merged polygon with a hole), and the ring's li and met1 are
#     closed rings around the same gates;
#  2. every PMOS gate (diff & poly inside nwell) lies inside a closed n-well tap ring (tap & nsdm
#     inside nwell), with closed li and met1 rings likewise;
#  3. each such ring is tied to its supply: the net grown from the ring's tap through
#     licon/li/mcon/met1/via/met2/via2/met3 carries the label vss (p ring) or vdd (n ring).
# A missing ring, a ring with a gap (no hole), or an untied ring fails the rule; so does a layout with
# nothing to judge: no cell of that name, no NMOS gate or no PMOS gate.
import json
import sys

import pya

ly = pya.Layout()
ly.read(gds)  # noqa: F821  (set by -rd)
no_cell = not ly.has_cell(cell)  # noqa: F821
top = ly.create_cell(cell) if no_cell else ly.cell(cell)  # noqa: F821  (an empty stand-in: no gates below)


sys.path.insert(0, script)  # noqa: F821  (set by -rd: the directory of this file, for klnet)
import klnet  # noqa: E402

nwell, diff, tap, poly = (klnet.region(ly, top, *ld) for ld in ((64, 20), (65, 20), (65, 44), (66, 20)))
nsdm, psdm = klnet.region(ly, top, 93, 44), klnet.region(ly, top, 94, 20)
L = klnet.conductors(ly, top)
label_pts = {k: klnet.texts(ly, top, *v) for k, v in klnet.LABELS.items()}

gates = diff & poly
ngates = gates - nwell
pgates = gates & nwell
ptap = (tap & psdm) - nwell
ntap = (tap & nsdm) & nwell


def rings_of(reg):
    """Polygons with at least one hole, each with its enclosed area (hull minus the polygon)."""
    out = []
    for p in reg.each():
        if p.holes() > 0:
            hull = pya.Region(pya.Polygon(list(p.each_point_hull())))
            out.append((p, hull - pya.Region(p)))
    return out


def check(kind, taps, devs, supply):
    res = {"kind": kind, "supply": supply, "devices": devs.count(), "rings": [], "ok": True, "messages": []}
    if devs.is_empty():
        res["ok"] = False
        res["messages"].append(f"no {kind} gates: nothing to judge"
                               + (f" (no cell {cell} in {gds})" if no_cell else ""))  # noqa: F821
        return res
    covered = pya.Region()
    for poly_, inside in rings_of(taps):
        encl = devs & inside
        if encl.is_empty():
            continue
        seed = pya.Region(poly_)
        net = klnet.grow_net(L, {"act": seed})
        # li and met1 of the ring's net must be closed around the same gates
        closed = {}
        for layer in ("li", "met1"):
            ok_l = False
            for p2, inside2 in rings_of(net[layer]):
                if (encl - inside2).is_empty():
                    ok_l = True
                    break
            closed[layer] = ok_l
        labels = klnet.labels_on(net, label_pts)
        tied = supply in labels
        bb = poly_.bbox()
        ring = {"bbox_um": [bb.left * ly.dbu, bb.bottom * ly.dbu, bb.right * ly.dbu, bb.top * ly.dbu],
                "gates_inside": encl.count(), "li_closed": closed["li"], "met1_closed": closed["met1"],
                "labels": labels, "tied": tied}
        res["rings"].append(ring)
        if not tied:
            res["ok"] = False
            res["messages"].append(f"{kind} ring at {ring['bbox_um']} is not tied to {supply} (net labels {labels})")
        for layer in ("li", "met1"):
            if not closed[layer]:
                res["ok"] = False
                res["messages"].append(f"{kind} ring at {ring['bbox_um']}: its {layer} is not a closed ring")
        covered += inside
    outside = devs - covered
    res["outside"] = outside.count()
    if not outside.is_empty():
        res["ok"] = False
        bb = outside.bbox()
        res["messages"].append(f"{outside.count()} {kind} gate(s) not inside a closed {kind} tap ring "
                               f"(e.g. within {bb.left * ly.dbu:.2f},{bb.bottom * ly.dbu:.2f} .. "
                               f"{bb.right * ly.dbu:.2f},{bb.top * ly.dbu:.2f} um)")
    if not res["rings"]:
        res["ok"] = False
        res["messages"].append(f"no closed {kind} tap ring around the {kind} devices")
    return res


result = {"p": check("nmos", ptap, ngates, "vss"), "n": check("pmos", ntap, pgates, "vdd")}
result["ok"] = result["p"]["ok"] and result["n"]["ok"]
with open(out, "w") as fh:  # noqa: F821
    json.dump(result, fh, indent=1)
print("GUARDRING", "OK" if result["ok"] else "FAIL")
