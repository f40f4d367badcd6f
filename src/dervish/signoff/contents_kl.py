# KLayout (pya): what the top cell of a GDS holds, before the KLayout DRC deck judges it. Run by
# dervish.signoff.drc in the deck's own process, as a module the deck's variables are set for:
#   klayout -b -rm contents_kl.py -r <deck> -rd input=<gds> -rd top_cell=<cell> ...
# Prints one line, DERVISH_CONTENTS cell=<1|0> shapes=<n> gates=<n>: the cell is in the file; its
# polygons on every layer (through the hierarchy); its transistor gates (diff 65/20 and poly 66/20 overlap).
# No line (an unreadable file) is a failure on the Python side, as is a missing cell or no gate.
import pya

ly = pya.Layout()
ly.read(input)  # noqa: F821  (set by -rd)
if not ly.has_cell(top_cell):  # noqa: F821
    print("DERVISH_CONTENTS cell=0 shapes=0 gates=0")
else:
    top = ly.cell(top_cell)  # noqa: F821
    shapes = sum(pya.Region(top.begin_shapes_rec(li)).count() for li in ly.layer_indexes())
    gates = pya.Region(top.begin_shapes_rec(ly.layer(65, 20))) & pya.Region(top.begin_shapes_rec(ly.layer(66, 20)))
    print(f"DERVISH_CONTENTS cell=1 shapes={shapes} gates={gates.count()}")
