"""SKY130 layout rules the generator draws to, in integer nanometres (grid 5 nm).

Every number here is a kit rule (name in the comment) or a rule plus a stated margin; the
generator never places a shape from any other number. Magic's own DRC deck (drc(full)) and
the kit's KLayout deck are the judges: these constants only make the first try land clean.
"""
from __future__ import annotations

GRID = 5

# poly
POLY_W = 150            # poly.1a
POLY_SP = 210           # poly.2
POLY_DIFF_SP = 75       # poly.4
POLY_ENDCAP = 130       # poly.8  gate extension beyond diffusion
DIFF_EXT = 250          # poly.7  diffusion extension beyond gate
# licon (drawn in Magic at cut size)
LICON = 170             # licon.1
LICON_SP = 170          # licon.2
LICON_GATE = 55         # licon.11 diffusion contact to gate
DIFF_ENC = 40           # licon.5a
DIFF_ENC_DIR = 60       # licon.5c (one direction)
POLY_ENC = 50           # licon.8
POLY_ENC_DIR = 80       # licon.8a (one direction)
PC_PDIFF_SP = 235       # licon.9 + psdm.5a (poly contact to p diffusion)
TAP_ENC_DIR = 120       # licon.7 (tap, one direction)
# local interconnect
LI_W = 170              # li.1
LI_SP = 170             # li.3
LI_ENC_DIR = 80         # li.5 (one direction)
LI_AREA = 56100         # li.6 nm^2
# mcon / met1
MCON = 170              # ct.1
MCON_SP = 190           # ct.2
M1_ENC = 30             # ct.4
M1_ENC_DIR = 60         # ct.4 (one direction)
M1_W = 140              # met1.1
M1_SP = 140             # met1.2
# via1 (Magic draws it at cut 0.15 + 2 x 0.055 = 0.26)
VIA1 = 260
VIA1_SP = 60            # drawn spacing (via.2 - 2 x via.4a)
M12_ENC_DIR = 30        # via.5a / met2.5: extra enclosure in one direction, beyond the drawn via
M2_W = 140              # met2.1
M2_SP = 140             # met2.2
# via2 (Magic draws it at cut 0.2 + 2 x 0.04 = 0.28)
VIA2 = 280
M2_ENC_VIA2_DIR = 45    # via2.5 extra, one direction
M3_ENC_VIA2 = 25        # met3.4 beyond the drawn via2
M3_W = 300              # met3.1
M3_SP = 300             # met3.2
# wells and taps
NWELL_W = 840           # nwell.1
NWELL_ENC_PDIFF = 180   # diff/tap.8
NWELL_ENC_NTAP = 180    # diff/tap.10
NWELL_NDIFF_SP = 340    # diff/tap.9
PTAP_NWELL_SP = 130     # diff/tap.11
DIFF_SP = 270           # diff/tap.3


def snap(v: float) -> int:
    """nm, rounded to the 5 nm grid."""
    return int(round(v / GRID)) * GRID


def um(v: float) -> int:
    """microns -> nm on the grid."""
    return snap(v * 1000.0)
