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
    make layout-report BLOCK=octal-sampler   # all of it, fresh, plus post-layout simulation, into
                                             # reports/octal-sampler-layout.md

Only the kit's `sky130_fd_pr__nfet_01v8` and `pfet_01v8` appear, made of the project's own
diffusion, poly, licon, li, mcon, met1-4 and vias. No kit cell, macro or Magic device generator is
used; the block is one flat cell (`octal_sampler`), so LVS sees no black box of ours.

## Why this floorplan (the wiring budget)

Every phase node of the ring (with output buffers: every ring node r<k>, the ports ph<k> being the
buffers' outputs) sees ~50 fF of device capacitance (gates, drains). Wiring adds to it:
the first generated layout added ~57 fF per node and the ring ran at 0.81 GHz instead of 1.85 GHz.
Measured sensitivities (schematic plus a grounded capacitor on every node, tt, code 3): +5 fF ->
1.70 GHz, +10 fF -> 1.57 GHz, +15 fF -> 1.46 GHz; the layout's drain areas alone (the extracted
netlist with every wiring capacitor removed) give 1.75 GHz, because the schematic has no
junction area (ad = as = 0). Magic's sky130 extraction charges ~80-90 aF per um of any wire (the
fringe to the substrate dominates, on every metal), so the only lever is wire length, and wires of
different phases side by side (they couple with factor |1 - exp(j dphi)|, 1.85 for a stage's
input and output). The floorplan below is built for short wires and for identical surroundings of
every node; the report has the measured result.

Those figures are for the first sizing (l = 0.25 um). A first target of 15 fF of wiring per node
was not reached: the floorplan below gives about 29.5 fF (of which about 18 fF is coupling to other
phases along the met2 joins between the NMOS and PMOS rows). Instead the block was re-sized
(l = 0.15 um, blocks/octal-sampler/block.yaml) so that the *extracted* netlist meets the
specification; the governing check is the post-layout spec in reports/octal-sampler-signoff.md,
not a wiring budget of its own.

## Floorplan

Not to scale; y up; `Ai` = half A of stage i, `Bi` = half B of stage i; the bottom half is the top
half rotated by 180 degrees about the block centre (stage i's B half at the image of its A half).
The tracks carry the ring nodes: ph<k> without output buffers, r<k> with them (then the output-buffer
bank sits left of the channel, see "Output buffers"; the drawing shows the unbuffered names).

```
  column:       0       1       2      ...      7     trim inverters
  n-tap ring  +-----------------------------------------------------+  vdd
              | P switch rows (trim segments' pfet switches)        |
              | zone: vdd rail strap, stack-node straps (tp)        |
              | P phase rows:  A0      A1      A2     ...     A7    |  inv (trim2)
              | poly bars, output strap, contact pads (facing down) |
  n-tap ring  +-----------------------------------------------------+
  p-tap ring  +-----------------------------------------------------+  vss
              | trim-gate pads and trim buses (met1)                |
              | N switch rows                                       |
              | zone: vss rail strap, stack-node straps (tn)        |
              | N phase rows:  A0      A1      A2     ...     A7    |  inv (trim2)
              | poly bars, output strap, contact pads (facing down) |
              |   ||  ||  ||  role lines (met2 / met4) per column   |
              | == ph0 ==================================== (met3)  |
              | == ph5 ...  8 tracks, neighbours 3 apart in index    |
              | == ph3 ====================================         |
              |   ||  ||  ||                                        |
              | N phase rows:  B7      B6      B5     ...     B0    |  inv (trim1, trim0)
              | ... (the top half rotated)                          |
  p-tap ring  +-----------------------------------------------------+
  n-tap ring  ...  P phase rows, P switch rows of the bottom half    ...
```

### A half slice

Each stage is split into halves A and B (`floorplan.half_plan`): the fixed paths finger by finger
(A gets ceil(n/2), B floor(n/2)); the trim segments whole (a segment is a stack of input device and
switch with one internal node, tn<i>_b<b> / tp<i>_b<b>, which must stay one node for LVS), dealt
largest first to the lighter half. A half slice is a column of four device rows:

- the **phase rows** (NMOS and PMOS, same sequence) hold the devices whose terminals are phase
  nodes: the fixed fingers and the input devices of the trim stacks;
- the **switch rows** beside them hold the trim switches (gates on the static trim lines), joined to
  the stack nodes through the zone between the rows.

For octal-sampler (M = 4, a4 = 0.5, a6 = 0.25, segments 1, 2, 4 on a6) the phase and switch rows read
(`[net]` an S/D region, between them the gate's net; `out` = ph<i>, `in k` = ph<i-k>, `t b` =
trim<b>, `tn b` = the segment's stack node; PMOS rows likewise with vdd, tp and trimb):

```
A phase : [rail] in6 [out] in6 [tn2] in6 [out] in6 [tn2] in6 [out] in1 [rail] in1 [out] in4 [rail]
A switch: [rail] t2 [tn2] t2 [rail] t2 [tn2] t2 [rail]
B phase : [tn0] in6 [out] in6 [tn1] in6 [out] in1 [rail] in1 [out] in4 [rail]
B switch: [tn0] t0 [rail] t1 [tn1] t1 [rail]
```

The sequences are chosen (`_chain`, all orders of the blocks: odd trim finger, trim pairs, fixed
fingers of the trim path, other fixed paths) for the fewest output regions (the drain area of the
node: 4 in A and 3 in B, the minimum for 8 and 6 input gates) with every input net's gates contiguous.
The single a6 finger (one per stage) is in A.

Inside a phase row, facing the channel (the PMOS row faces the NMOS row across the rings):

- the gates of one input net are joined by a poly bar just off the diffusion and contacted once: a
  riser from the bar to a pad (licon, li, mcon, via1 stacked) under the net's role line;
- the output regions drop in li across the bars to one met1 output strap;
- supply and stack-node regions leave on the other side, to the zone straps. Nothing of another
  phase runs beside the output strap; the bars and drops cross at right angles.

Trim switch gates are joined by bars on the far side of the switch row and contacted at one or two
pad levels onto full-width met1 trim buses; the switch rows' rails rise in li to the ring band
(when the switch gates are long enough for the li to clear the pads, else to a second zone strap).

### Role lines and channel

Each half has one vertical line per role (its output and its three input nets): met2 from the PMOS
contact through the NMOS contact (the only n-p joins) down (top row) or up (bottom row) into the
channel. In the channel half of a half's roles continue on met2 and half on met4 (via2 + via3 on the
NMOS contact), the other half's the other way round, so that every node has the same met2 and met4
lengths and each layer carries only half of a column's lines. The line positions (pad gates, output
via, bottom half's offset, layer grouping) are chosen for the widest spacing of the lines in the rows
and in each channel layer (`_x_layout`, strategy "gap"); of the top choices the one with the
smallest predicted phase error is used (`role_rank`, see below).

The channel holds one met3 track per phase node, all over the full width of the columns:

- every node has every role once in an A half and once in a B half, so for each role the A line
  (from the top down to the track at y) and the B line (from the bottom up) have the length
  Y_top + Y_bottom whatever y: all nodes have the same stub lengths, and every track is crossed by
  4 stubs of every other node;
- the track order puts phases 3 apart in index side by side (0 5 2 7 4 1 6 3 from the top): in
  mode 3 they are 45 degrees apart, the cheapest neighbour coupling;
- a straight row of tracks has two ends: the outer tracks lack one neighbour (the pair 0-3) and see
  more substrate. The outer tracks sit 1.7 um from their neighbours (1.4 um elsewhere), which
  balances the two effects (see "Matching" below).

Per-layer geometry of every phase net (area and centre-line length of poly, li, met1-4 and the
contacts) is measured on the GDS (`extract.phase_routing`) and identical within 0.5 %.

## Common-centroid stage placement

Half A of stage i sits in column i of the top row, half B in column 7 - i of the bottom row, rotated
by 180 degrees about the block centre. Every A half is the same cell and every B half is the same
cell, so for each fixed path with an even number of fingers per stage (octal-sampler: a1 = 4, a4 = 2)
and device type every stage's fingers have the same centroid: on the block's centre line (y = 0) and
within a column of its centre in x (exactly at the centre would need identical A and B sequences,
i.e. the same trim segments in both halves, which the whole segments do not allow). A linear gradient
of threshold, mobility or oxide in any direction shifts every stage's paths alike, so the phase nodes
stay matched (`tests/test_layout.py::test_fixed_paths_are_common_centroid`).

A path with an odd finger count cannot be common-centroid: its extra finger is in half A, so the
stage's centroid of that path moves by col_pitch x (nA - nB) / n from one stage to the next and lies
off the centre line by the same fraction of the row's y. With the re-sized octal-sampler this is a6,
now one finger per stage (nA = 1, nB = 0): each stage's a6 finger sits at the same place in its own
column, i.e. 4.17 um from the previous stage's. An x gradient of the a6 drive then gives a stage-to-stage
ramp of a6 that a common centroid would have cancelled (not quantified here; a6 is 0.25 of the direct
path's drive).
The test checks exactly that offset and no other, and the common centroid of the fingers that do pair
up. The trim segments are whole: b2 in A, b1 + b0 in B; their centroids are common to all stages too,
but not to the fixed paths.

## Matching, measured

The layout's systematic phase error comes from a coupling matrix that is not circulant (node j to
j + d not the same for every j) and from unequal substrate capacitance. A linear model, built from
five simulations of a symmetrised extracted netlist with one 2 fF perturbation each (a capacitor
from ph0 to ph1, ph2, ph3, ph4 and to vss), predicts the spacing error of any extracted netlist
within ~0.06 degree of the simulator; it was used to choose the outer-track spacing and the role-line
choice (`edge_pitch`, `role_rank`). The report gives the simulated figures.

## Dummies

Every island (continuous diffusion) ends at a dummy poly line on field oxide, so the outer gates see
poly on both sides like the inner ones; where two islands' dummies meet they merge into one. Phase-row
dummies are tied to the rail strap beside the row through a poly contact; switch-row dummies rise to a
contact below the ring band whose li joins the band.

The dummy's distance from the outer gate (`rows.dummy_offset`, used by the block and by the inverter
unit) is derived from the rules for the gate length L, never typed: the larger of
- diffusion end (`DIFF_END` = max(poly.7, licon.11 + licon.1 + licon.5c) = 0.285 um past the gate) +
  0.095 um (poly.4 plus margin) + L/2;
- S/D contact centre (licon.11 + licon.1/2 = 0.14 um past the gate) + max(ct.1 + ct.2, li.1 + li.3) =
  0.50 um: the dummy's contact (licon, li pad, mcon) lies at the level of the rail strap, where the outer
  S/D region's li line and mcon also run, so the two contact columns must keep mcon.2 / ct.2 and li.3;
- poly pad half width + poly.2 (its pad against the outer gate's end cap).
For L = 0.25 um the first term sets it (0.505 um); for L = 0.15 um the second (0.50 um instead of
0.455 um: with the old diffusion-only rule the re-sized block had 322 Magic and 136 KLayout errors,
mcon.2 / ct.2 and li.3 between these two columns). The column pitch leaves room for two such ends
(`Floorplan.dummy_room`). Gate centres (pads, risers, contacts) are taken on the 5 nm grid
(`rows.gate_mid`), so an L with an odd number of 5 nm steps stays on the grid. The contacted gate
pitch is L + 2 x licon.11 + licon.1 (0.43 um at L = 0.15 um) everywhere.

Why poly on field and not dummy transistors: netgen (1.5.321 with the kit's setup) keeps a transistor
whose drain, gate, source and body are all one net as a device: a layout with such dummies has
more devices than the schematic and does not match ("Circuit 1 contains 4 devices, Circuit 2
contains 2 devices"; `tests/test_layout.py::test_netgen_counts_shorted_dummies` shows it). Deleting or
ignoring them in the comparison would be a waiver; dummies that are not devices need no waiver.

## Guard rings

- p-substrate tap ring (psdm tap, contacts, li and met1, all closed) around all NMOS rows and the
  channel, tied to vss (the vss pin is on its met1; the rail straps end on its sides);
- an n-well tap ring (nsdm tap in the n-well, li and met1) around each half's PMOS rows, tied to vdd
  (pin on the top ring's met1; a met2 line over the right ring side joins the two);
- with output buffers: the buffers' NMOS inside the p-tap ring (its left side moved out past them),
  their PMOS in an n-well of their own with its own closed n-tap ring (tap, li, met1), tied to vdd by
  met1 from its left side to the PMOS rows' n-tap rings (see "Output buffers").
- The project's rule (`src/dervish/signoff/guardring_kl.py`, KLayout on the GDS): every NMOS gate inside
  a closed p-tap ring and every PMOS gate inside a closed n-tap ring (a tap polygon with a hole), the
  ring's li and met1 closed around the same gates, and the ring's net (grown through licon, li, mcon,
  met1, vias) carrying the vss / vdd label. Missing, broken or untied rings fail it (tests).

## Output buffers

With `output_buffer: {stages: 1}` each port is one inverter, ph<i> = not r<(i + 4) % 8> (`inv1` unit
fingers, `OutputBuffer.widths`, `.length`), and the channel tracks carry the ring nodes r<k>
(`src/dervish/layout/bank.py`). The ring node's capacitance is the figure that matters, so the buffers
sit where each ring node already ends: in a bank at the left end of the channel, one *strip* per track,
centred on the track's y. Track k simply runs on (met3, same width) over its strip; one via stack
(via2, via1, mcon, licon) drops onto the gate pad of the strip's NMOS and one, further left, onto the
PMOS's. No other wire is added to r<k>, and every strip is the same cell at its own track, so every
ring node gets the same addition. From the channel leftwards:

```
  block edge                                                                    channel ->
  | n-tap |    PMOS stripes     PMOS  | n-tap | p-tap ring |  NMOS stripes  NMOS  |
  | ring  |    (gates along x)  pads  | ring  | left side  |  (gates along x) pads |
  |       |                      X========================================X===========  r<k>, met3
  |  [ph<i> pin]=====================================================  ph<i>, met2 (0.42 um lower)
  X: via stack to the strip's gate pad; the met2 takes both outputs (via1 + met1 jog + mcon)
```

- Devices with horizontal gates (poly along x, finger width along x): an inverter's fingers are pairs
  of gates about an output region at the track's y, one diffusion stripe per pair (4 fingers: two
  stripes side by side, the gates crossing both). The rail regions lie between strips and are shared by
  neighbours, so each stripe is one diffusion column through all 8 strips, with a dummy poly line at
  each end (`rows.dummy_offset`, contacted in the pad column, li to the rail's ring side). Even finger
  counts only; a two-inverter buffer (`stages: 2`) and odd counts are refused with an error. The track
  pitch must hold two gates and a rail contact (1.4 um holds L up to 0.28 um).
- Rails leave on li to the ring side beyond the stripes: vss to the p-tap ring's left side, vdd to the
  bank's n-tap ring. The output leaves each output region through an mcon, a met1 jog 0.42 um down (clear
  of the pad stack) and via1 onto one met2 line that joins the NMOS and PMOS outputs and ends at the
  block's left edge, where the port label sits (met2, reachable for a LEF).
- Over the bank an outer track would lack the neighbour every inner track has: a vss met3 line one
  track pitch beyond each outer track, over the bank's width (tied to the p-tap ring), gives it one.
  Without it the bank added 0.07 fF less to the two outer nodes than to the inner ones.
- Measured on octal-sampler (Magic C extraction, against the same block drawn without buffers): the
  bank adds 1.27 .. 1.33 fF of wiring to every ring node (mean 1.29 fF on 29.4 fF, +4.4 %; the
  buffers' gate capacitance is in the device models): on an inner node about 0.45 to the neighbouring
  tracks, 0.33 to vdd, 0.24 to vss, 0.23 to its own buffer's output (device level: the output contacts
  beside the gates and under the track) and 0.05 to other outputs; an outer node trades half of the
  neighbour coupling for vss (the vss line, substrate) and vdd. The ring-node
  spread is 1.68 % (1.82 % without buffers). Each port carries 1.17 .. 1.21 fF. The block grows by
  3.45 um in x (44.92 x 33.89 um, +8 %). The r<k> routing is identical on every layer
  (`extract.phase_routing`), as are the ports'.

## Pins and names

Labels made ports in the schematic's order (vdd vss ph0 .. ph7 trim0 trim1 trim2): vdd and vss on the
ring met1, ph<k> on the met2 outputs of the buffer bank at the block's left edge (without output
buffers: on the met3 tracks at the channel's left end), trim<b> on the met2 trim lines of the trim
inverters. The extracted netlists therefore start `.subckt octal_sampler vdd vss ph0 ... trim2`, so a
testbench `.include`s them in place of the schematic. The internal nets r<k> (on the tracks, at the
channel's left end), trimb<b>, tn<i>_b<b> and tp<i>_b<b> carry (non-port) labels with the schematic's
names.

## Sign-off and its limits

- Magic DRC with `drc style drc(full)`, counted with `drc list count total`; KLayout with the kit's
  `sky130A_mr.drc` (`-rd feol=true -rd beol=true -rd offgrid=true`, 2 threads), counting `<item>`s.
  Both must be zero. Density and fill rules are not run: the block is not a finished tile.
- LVS: `extract all`, `ext2spice lvs`, netgen with `sky130A_setup.tcl` against
  `jinja_backend.netlist(params)`; the fingers extracted as separate devices are combined by netgen's
  parallel reduction (`w add`), so `w=1.8 nf=4` in the schematic meets four 0.45 um fingers.
- Extraction for simulation (`templates/magic/extract_pex.tcl.j2`, `signoff/extract.py`):
  - C: `ext2spice cthresh 0`: every parasitic capacitor, no resistance;
  - RC: `extresist` (tolerance 10) on the ring nodes and the ports only (`extresist include r<k>` and
    `ph<k>`; without buffers the ring nodes are the ports): their wire, poly and contact resistance
    is in the signal path; supplies, trim lines and stack nodes stay lumped. `extresist threshold`
    is not used: with any threshold this Magic (8.3.629) roots five of the eight nets at a node that
    is not the port and the netlist leaves those ports unconnected.
    `extract.rc_cleanup` then (1) removes ext2spice's second copy of each net's node capacitance,
    written as capacitors from the resistor nodes to the substrate (flagged `**FLOATING`; per net
    they sum to the net's coupling capacitance, which stays lumped at the port: without this the RC
    netlist carries ~60 fF per node instead of ~32 and the ring runs at ~0.8 GHz), and (2) merges
    nodes joined by less than 100 ohm (the port, or the internal net's named node, keeps its name).
    Checks: every resistor node reached from its net's node, per-net capacitance equal to the C netlist's
    within 2 % or 0.1 fF, whichever is larger (extresist moves some capacitance from a net's coupling
    to its substrate part: measured up to 0.54 fF, 1.8 %, on a ring node, and 0.05 fF, 4 %, on a 1.2 fF
    port).
- Other sizings (tests/test_layout.py::test_layout_follows_the_parameters, built into
  build/layout-variants/): wider devices with switches at the unit length; L = 0.15 um at minimum
  width with a one-finger path and 0.3 um switches; the previous L = 0.25 um sizing with a6 = 2 fingers
  and 0.75 um switches (these two without output buffers: ports on the tracks, the layout byte for byte
  as before the buffers); four-finger buffers (two stripes) with their own widths (0.5 / 1.2 um) and
  length (0.18 um). Each must be DRC zero in Magic and KLayout, guard-ring OK and an LVS unique match
  without property errors.
- Planted faults (tests/test_layout.py, on copies in build/layout-faults/): two ring nodes shorted
  (a met4 bridge between their tracks), an opened channel stub, and an output buffer fed from the wrong
  ring node (its track cut between the bank and the channel, the bank's stub bridged on met4 to the
  next track) fail LVS; a widened direct-path finger fails LVS with a property error; a poly line
  0.10 um from a dummy fails both DRCs (poly.2); a deleted, broken or untied ring fails the guard-ring
  rule.
