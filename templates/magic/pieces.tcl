# Repeated pieces of the dervish layout generator (src/dervish/layout/). Coordinates: integer nm.
# Sourced by every generated build script; the generator writes calls to these procs.
# Enclosures follow the kit rules used in src/dervish/layout/rules.py (Magic draws vias
# at cut size plus the minimum enclosure: via1 0.26 um, via2 0.28 um; licon and mcon at cut size).

proc um {v} { return [format "%.3fum" [expr {$v / 1000.0}]] }

# one rectangle of one Magic layer
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# mcon (li -> met1) centred at (x, y); met1 pad longer in x (ct.4 one-direction enclosure)
proc mcon {x y} {
    rect li     [expr {$x-85}]  [expr {$y-85}]  [expr {$x+85}]  [expr {$y+85}]
    rect metal1 [expr {$x-145}] [expr {$y-115}] [expr {$x+145}] [expr {$y+115}]
    rect mcon   [expr {$x-85}]  [expr {$y-85}]  [expr {$x+85}]  [expr {$y+85}]
}

# via1 (met1 -> met2); met1 extends along x (horizontal strap), met2 along y (vertical line)
proc via1 {x y} {
    rect metal1 [expr {$x-160}] [expr {$y-130}] [expr {$x+160}] [expr {$y+130}]
    rect metal2 [expr {$x-130}] [expr {$y-160}] [expr {$x+130}] [expr {$y+160}]
    rect via    [expr {$x-130}] [expr {$y-130}] [expr {$x+130}] [expr {$y+130}]
}

# via1 on a vertical met1 line (met1 extends along y, met2 along x)
proc via1v {x y} {
    rect metal1 [expr {$x-130}] [expr {$y-160}] [expr {$x+130}] [expr {$y+160}]
    rect metal2 [expr {$x-160}] [expr {$y-130}] [expr {$x+160}] [expr {$y+130}]
    rect via    [expr {$x-130}] [expr {$y-130}] [expr {$x+130}] [expr {$y+130}]
}

# via2 (met2 -> met3) at the end of a vertical met2 line
proc via2 {x y} {
    rect metal2 [expr {$x-140}] [expr {$y-185}] [expr {$x+140}] [expr {$y+185}]
    rect metal3 [expr {$x-165}] [expr {$y-165}] [expr {$x+165}] [expr {$y+165}]
    rect via2   [expr {$x-140}] [expr {$y-140}] [expr {$x+140}] [expr {$y+140}]
}

# a label made a port (pin) on a metal layer; index gives the subcircuit port order
proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# a label naming an internal net (no port)
proc netlabel {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# erase layers (a list) inside a rectangle: used by the planted faults of the sign-off tests
proc erase_rect {layers x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    foreach l $layers { erase $l }
}

# via3 (met3 -> met4) centred at (x, y): met3 pad longer in x (via3.5 one-direction enclosure),
# met4 pad at the via (met4.3); stacks on a via2 or lands on a met3 track
proc via3 {x y} {
    rect metal3 [expr {$x-190}] [expr {$y-160}] [expr {$x+190}] [expr {$y+160}]
    rect metal4 [expr {$x-165}] [expr {$y-165}] [expr {$x+165}] [expr {$y+165}]
    rect via3   [expr {$x-160}] [expr {$y-160}] [expr {$x+160}] [expr {$y+160}]
}
