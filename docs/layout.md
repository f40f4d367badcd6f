# Layout of a trimmed FRO/MFRO block (octal-sampler)

The layout is generated, never drawn by hand: `src/dervish/layout/` computes every rectangle from the
block's `RingParams` (blocks/<name>/block.yaml: stages, alpha -> `path_fingers`, `fingers`, `wn`, `wp`,
`l`, `trim.bits`, `trim.segment_fingers`, `trim.path`, `trim.switch_l`) and the SKY130 rules in
`src/dervish/layout/rules.py`, writes a readable Magic Tcl script (pieces in `templates/magic/pieces.tcl`,
script template `templates/magic/build.tcl.j2`) and Magic paints it:

    make layout BLOCK=octal-sampler     # build/layout/octal-sampler/octal_sampler.{build.tcl,mag,gds}
    make drc    BLOCK=octal-sampler     # Magic drc(full) + KLayout sky130A_mr.drc + guard-ring rule
    make lvs    BLOCK=octal-sampler     # Magic extraction + netgen vs. the Jinja2 schematic
    make pex    BLOCK=octal-sampler     # extracted netlists (C, RC), area, phase-node capacitance
    make layout-report BLOCK=octal-sampler   # all of it, fresh, into reports/octal-sampler-layout.md

Only the kit's `sky130_fd_pr__nfet_01v8` and `pfet_01v8` appear, made of the project's own
diffusion, poly, licon, li, mcon, met1-3 and vias. No kit cell, macro or Magic device generator is
used; the block is one flat cell (`octal_sampler`), so LVS sees no black box of ours.

## Floorplan

Not to scale; x to the right, y up; `Ai` = half A of stage i, `Bi` = half B of stage i.

```
            column:  0      1      2      3      4      5      6      7      trim
   n-tap ring (vdd) +-------------------------------------------------------------+
   n-well           | P: A0     A1     A2     A3     A4     A5     A6     A7   inv |  PMOS row, top
                    +-------------------------------------------------------------+
   p-tap ring (vss) +-------------------------------------------------------------+
                    | N: A0     A1     A2     A3     A4     A5     A6     A7   inv |  NMOS row, top
                    |     |      |  stubs (met2) down to the tracks  |      |   | |
                    | ==== vss shield ==================================== (met3)| |
                    | ==== ph0 ...                                       ====  | |  channel:
                    | ==== ...  one full-width met3 track per phase node ====  | |  8 tracks
                    | ==== ph7 ...                                       ====  | |
                    | ==== vss shield ====================================     | |
                    |     |      |  stubs (met2) up to the tracks    |      |   | |  trim lines
                    | N: B7     B6     B5     B4     B3     B2     B1     B0     | |  (met2)
                    +-------------------------------------------------------------+
   n-tap ring (vdd) +-------------------------------------------------------------+
   n-well           | P: B7     B6     B5     B4     B3     B2     B1     B0       |  PMOS row, bottom
                    +-------------------------------------------------------------+
```

The bottom half is the top half rotated by 180 degrees about the block centre (the centre of the
eight stage columns and of the channel). Half B of stage i is the image of half A of stage i.

## Common-centroid stage placement

Each stage is split into two half slices, A and B (`floorplan.half_plan`):

- fixed paths (the direct path a1 and the feedforward paths, here a4 and a6): `ceil(n/2)` fingers in A,
  `floor(n/2)` in B, in the same slots of both halves;
- trim segments: a segment is a stack of input device and switch with one internal node
  (tn<i>_b<b> / tp<i>_b<b>), and the schematic has one such node per segment, so a segment stays whole
  (splitting it would need a long wire between the halves for every internal node). Segments are dealt
  largest first to the half with fewer stacked fingers.

For octal-sampler (M = 4, a4 = a6 = 0.5 -> 2 fingers each, segments 1, 2, 4 fingers) one NMOS row reads,
left to right (`[net]` an S/D region, between them the gate's net; `rail` = vss, `out` = ph<i>,
`in k` = ph<i-k>, `t b` = trim<b>; the PMOS row is the same with vdd, tp and trimb):

```
A: [rail] in1 [out] in1 [rail] in4 [out] in6 [rail] t2 [tn2] in6 [out] in6 [tn2] t2 [rail] t2 [tn2] in6 [out] in6 [tn2] t2 [rail]
B: [rail] in1 [out] in1 [rail] in4 [out] in6 [rail] t1 [tn1] in6 [out] in6 [tn1] t1 [rail] t0 [tn0] in6 [out]
```

Half A of stage i sits in column i of the top row, half B in column 7 - i of the bottom row (the
180-degree image). So, for every stage:

- the fixed-path fingers of A and B are point-symmetric about the block centre: their centroid is
  the block centre, exactly, for every stage (NMOS and PMOS alike). A linear gradient of threshold,
  mobility or oxide thickness in any direction shifts all eight stages' fixed paths alike, so the phase
  nodes stay matched;
- every stage has the same composition in the same place of each half, and every stage has one half in
  the top row and one in the bottom row, so every phase node sees the same surroundings (the two rows
  differ only by the 180-degree rotation, which maps each stage onto itself);
- residual: the trim segments are whole, b2 (4 fingers) in A and b1 + b0 (3) in B, so the trim's own
  centroid is off the centre by about 1/7 of the half's distance from it (at most about 5 um in x and
  1.4 um in y here). This only affects the trim increment (0.0625 .. 0.4375 of a6 via the stacked
  segments), not the fixed alpha of the ring.

## Dummies

Every island (continuous diffusion) ends at a dummy poly line on field oxide at the gate's
neighbour distance (diffusion end + 0.08 um), so the outer gates see poly on both sides like the inner
ones. Each dummy is tied to the row's rail (vss for NMOS, vdd for PMOS) through a poly contact and li
into the tap ring.

Why poly on field and not dummy transistors: netgen (1.5.321 with the kit's setup) keeps a transistor
whose drain, gate, source and body are all one net as a device: a layout with such dummies has
more devices than the schematic and does not match ("Circuit 1 contains 4 devices, Circuit 2
contains 2 devices"; `tests/test_layout.py::test_netgen_counts_shorted_dummies` shows it). Deleting or
ignoring them in the comparison would be a waiver; dummies that are not devices need no waiver.

## Matched phase-node routing

- Inside a half slice, each net has one met1 strap per row zone (gate straps under the NMOS/over the
  PMOS row, S/D straps on the other side); a met2 stub per role (output, and the three input nets)
  joins the NMOS and PMOS straps and runs down (top row) or up (bottom row) to the channel.
- The channel holds one met3 track per phase node, all of the same length (the full width of the eight
  columns), with a vss shield track on each side so the outer tracks have a neighbour like the inner
  ones.
- Every phase node plays the same four roles (output of its stage, a1 input of the next, a4 and a6
  inputs of the stages 4 and 6 further on) in one A and one B half: it has 4 stubs from the top row and
  4 from the bottom row. A top stub to a track at height y is (Y_top - y) long and a bottom stub
  (y - Y_bottom): the total is 4 (Y_top - Y_bottom) for every track. Each track is crossed by the 28
  stubs of the other seven nets.
- Measured on the GDS (`extract.phase_routing`, KLayout): every phase net has the same drawn area and
  half perimeter on every layer (spread 0.000 %), and the extracted wiring capacitance of the eight
  nodes is within the 2 % target (reports/octal-sampler-layout.md has the figures).

## Guard rings

- p-substrate tap ring (psdm tap, contacts, li and met1, all closed) around both NMOS rows and the
  channel, tied to vss (the vss pin is on its met1);
- an n-well tap ring (nsdm tap in the n-well, li and met1) around each PMOS row, tied to vdd (pin on the
  top ring's met1; a met2 line over the right ring side joins the two).
- The project's rule (`src/dervish/signoff/guardring_kl.py`, KLayout on the GDS): every NMOS gate inside
  a closed p-tap ring and every PMOS gate inside a closed n-tap ring (a tap polygon with a hole), the
  ring's li and met1 closed around the same gates, and the ring's net (grown through licon, li, mcon,
  met1, vias) carrying the vss / vdd label. Missing, broken or untied rings fail it (tests).

## Pins

Labels made ports in the schematic's order (vdd vss ph0 .. ph7 trim0 trim1 trim2): vdd and vss on the
ring met1, ph<k> on the met3 tracks at the left end, trim<b> on the met2 trim lines. The extracted
netlists therefore start `.subckt octal_sampler vdd vss ph0 ... trim2`, so a testbench `.include`s them
in place of the schematic.

## Sign-off and its limits

- Magic DRC with `drc style drc(full)`, counted with `drc list count total`; KLayout with the kit's
  `sky130A_mr.drc` (`-rd feol=true -rd beol=true -rd offgrid=true`, 2 threads), counting `<item>`s.
  Both must be zero. Density and fill rules are not run: the block is not a finished tile.
- LVS: `extract all`, `ext2spice lvs`, netgen with `sky130A_setup.tcl` against
  `jinja_backend.netlist(params)`; the fingers extracted as separate devices are combined by netgen's
  parallel reduction (`w add`), so `w=1.8 nf=4` in the schematic meets four 0.45 um fingers.
- Extraction for simulation: `ext2spice cthresh 0` (C) and `extresist` (RC). The RC netlist has about
  6000 resistors and simulates slowly (minutes per ns with ngspice); the C netlist is the quick one.
- Planted faults (tests/test_layout.py, on copies in build/layout-faults/): shorted phase nodes and an
  opened phase stub fail LVS; a widened direct-path finger fails LVS with a property error; a poly line
  0.10 um from a dummy fails both DRCs (poly.2); a deleted, broken or untied ring fails the guard-ring
  rule.
