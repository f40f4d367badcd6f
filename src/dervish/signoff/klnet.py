# Connectivity helpers for the KLayout (pya) scripts of dervish.signoff (run inside `klayout -b`):
# layers of the SKY130 GDS, and a net grown from a seed through the contact stack.
import pya

CONDUCTORS = {"poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
              "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
              "met4": (71, 20)}
PAIRS = [("act", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
         ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4")]
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


def region(ly, top, l, d):
    return pya.Region(top.begin_shapes_rec(ly.layer(l, d))).merged()


def texts(ly, top, l, d):
    out = []
    it = top.begin_shapes_rec(ly.layer(l, d))
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((t.string, t.x, t.y))
        it.next()
    return out


def conductors(ly, top):
    """Conducting layers; 'act' is S/D diffusion (diff minus gates) plus taps."""
    diff, tap, poly = region(ly, top, 65, 20), region(ly, top, 65, 44), region(ly, top, 66, 20)
    L = {k: region(ly, top, *v) for k, v in CONDUCTORS.items()}
    L["act"] = (diff - poly) + tap
    return L


def grow_net(L, seeds):
    """seeds: {layer: Region}; returns {layer: Region} of the whole net."""
    net = {k: pya.Region() for k in L}
    for k, r in seeds.items():
        net[k] = L[k].interacting(r)
    changed = True
    while changed:
        changed = False
        for a, b in PAIRS:
            for x, y in ((a, b), (b, a)):
                grown = L[y].interacting(net[x]) + net[y]
                grown.merge()
                if grown.area() != net[y].area():
                    net[y] = grown
                    changed = True
    return net


def labels_on(net, label_pts):
    found = set()
    for layer, pts in label_pts.items():
        for s, x, y in pts:
            if not (net[layer] & pya.Region(pya.Box(x - 1, y - 1, x + 1, y + 1))).is_empty():
                found.add(s)
    return sorted(found)
