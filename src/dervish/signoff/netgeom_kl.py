# KLayout (pya): the drawn geometry of every labelled phase net, per layer, measured on the GDS.
#   klayout -b -r netgeom_kl.py -rd gds=<file> -rd cell=<top> -rd out=<json> -rd script=<this dir>
#     -rd nets=ph0,ph1,...
# For each net: area (um^2) and, for the routing layers, centre-line length (um, perimeter / 2 of the
# merged shapes, a fair length for long thin wires) - so "same layers and lengths" is measured.
import json
import sys

import pya

sys.path.insert(0, script)  # noqa: F821
import klnet  # noqa: E402

ly = pya.Layout()
ly.read(gds)  # noqa: F821
top = ly.cell(cell)  # noqa: F821
L = klnet.conductors(ly, top)
label_pts = {k: klnet.texts(ly, top, *v) for k, v in klnet.LABELS.items()}
um2 = ly.dbu * ly.dbu
res = {}
for name in nets.split(","):  # noqa: F821
    seeds = {}
    for layer, pts in label_pts.items():
        for s, x, y in pts:
            if s == name:
                seeds.setdefault(layer, pya.Region()).insert(pya.Box(x - 1, y - 1, x + 1, y + 1))
    if not seeds:
        res[name] = None
        continue
    net = klnet.grow_net(L, seeds)
    res[name] = {k: {"area_um2": r.area() * um2, "half_perimeter_um": r.perimeter() * ly.dbu / 2,
                     "shapes": r.count()} for k, r in net.items() if not r.is_empty()}
with open(out, "w") as fh:  # noqa: F821
    json.dump(res, fh, indent=1)
print("NETGEOM done")
