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
fringe to the substrate dominates, on every metal), so the levers are wire length and which phases
run side by side. A capacitance between two ring nodes slows the ring by its in-phase (Miller) part,
1 - cos(dphi) times a capacitance to a quiet net: measured on octal-sampler (2 fF from r0 to r<d>
against 2 fF from r0 to vss, tt, code 4, C-extracted netlist) 0.25, 0.97, 1.71, 1.99 for d = 1 .. 4
(dphi = 45, 90, 135, 180 degrees in mode 3), 1 - cos within 0.04; the quadrature part moves phases,
not the frequency. (|1 - exp(j dphi)|, 0.77 .. 2.0, overstates the cheap neighbours.) The floorplan
below is built for short wires, for neighbours that are 45 degrees apart (or the same node), and for
identical surroundings of every node; the report has the measured result.

Those figures are for the first sizing (l = 0.25 um). A first target of 15 fF of wiring per node
was not reached: the floorplan below gives about 30 fF (of which 15.5 fF is coupling to other
phases, half of it to the neighbours 45 degrees away; weighted as above the wiring counts as about
28 fF of capacitance to ground, see "Role lines and channel"). Instead the block was re-sized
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
              |   ||  ||  ||  channel stubs (met1 / met4) per column|
              | == ph0 ==================================== (met3)  |
              | == ph3 ...  8 tracks, neighbours 3 apart in index    |
              | == ph5 ====================================         |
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
A phase : [rail] in1 [out] in1 [rail] in4 [out] in6 [tn2] in6 [out] in6 [tn2] in6 [out] in6 [rail]
A switch: [rail] t2 [tn2] t2 [rail] t2 [tn2] t2 [rail]
B phase : [rail] in4 [out] in1 [rail] in1 [out] in6 [tn1] in6 [out] in6 [tn0]
B switch: [rail] t1 [tn1] t1 [rail] t0 [tn0]
```

The candidate sequences (`phase_row_plans`: `_chain` over all orders of the blocks odd trim finger,
trim pairs, fixed fingers of the trim path, each other fixed path) have the fewest output regions
(the drain area of the node: 4 in A and 3 in B, the minimum for 8 and 6 input gates) with every input
net's gates contiguous; of these the one whose input groups lie in the order `Floorplan(inputs=...)`
is drawn (default `INPUT_ORDER`: in1 in4 in6 in A, in4 in1 in6 in B; see "Role lines and channel"),
else the first (the original rule). The single a6 finger (one per stage) is in A.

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

Each half has one vertical line per role (its output and its three input nets): a met2 *join* from
the PMOS contact to the NMOS contact (the only n-p joins), then a *stub* down (top row) or up (bottom
row) through the channel to the node's track. Half of a half's roles have met1 stubs (the met1 of the
NMOS contact's via stack runs on; via1 + via2 onto the track), the other half met4 stubs (via2 + via3
on the NMOS contact, via3 onto the track), and the other half slice the other way round, so that every
node has the same met1 and met4 lengths and each layer carries only half of a column's stubs
(`stub_layers`, default met1 / met4: met1 crosses the met3 tracks with about 35 aF against 54 aF for
met2; met2 stubs would need via pads clear of met1 ones, and met2 is left free in the channel).

Where the ring node's wiring capacitance sits (octal-sampler, the layout before this choice, 30.7 fF
per node: cut into pieces per role and extracted): 17.7 fF of it coupling to other ring nodes, of
which 6.6 fF to the neighbours one stage away (135 degrees, the costliest after 180). Most of it was
between parallel lines of one column: a stage's output line beside its in1 line (one stage back) in
the joins and again on one channel layer, and the last line of a column beside the first of the next
(in4 of stage i, in6 of stage i + 1: again one stage apart). The tracks (crossed by the stubs of every
other node, 3.2 fF) and the track neighbours (45 degrees) cost the least per fF.

The choice now is made for the least phase-weighted coupling (`Floorplan.line_coupling`: Magic's
sidewall model between each line and its nearest neighbours on its layer, in the joins and in the
channel, times 1 - cos of their phase difference):

- the input groups' order along the phase rows (`inputs`): in A `in1 in4 in6` with the output line
  at the right end, so the neighbours in a column are in1 | in4 (45 deg) | in6 (90) | out (90), and across
  the column boundary out of stage i beside in1 of stage i + 1, the same node; in B `in4 in1 in6`;
- the pad gates, the output line, the bottom half's offset and the layer grouping (`_rank_roles`:
  every admissible choice - via pads 400 nm apart, met4 stubs 630 nm, input pads not on neighbouring
  gates (poly.2 / met1.2 of the pad stacks) - ranked by `line_coupling`; `role_rank` picks one, 0 by
  default).

The order, the track pitch and the outer tracks' pitch were chosen with the two models of "Matching,
measured" among about 1000 extracted candidates (the input orders of both halves, the 16 track orders
with neighbours 3 apart, pitches 1.0 .. 1.4 um), for the lowest phase-weighted capacitance at a
simulated phase error about as before (RC: 0.72 against 0.69 degree) and a ring-node spread under 2 %.

The channel holds one met3 track per phase node, all over the full width of the columns:

- every node has every role once in an A half and once in a B half, so for each role the A line
  (from the top down to the track at y) and the B line (from the bottom up) have the length
  Y_top + Y_bottom whatever y: all nodes have the same stub lengths, and every track is crossed by
  4 stubs of every other node;
- the track order puts phases 3 apart in index side by side (0 3 6 1 4 7 2 5 from the top): in
  mode 3 they are 45 degrees apart, the cheapest neighbour coupling;
- the tracks are 1.3 um apart (shorter stubs than at 1.4 um: -0.4 fF weighted per node; at 1.2 um
  -0.8 fF but 0.88 degree of phase error, RC);
- a straight row of tracks has two ends: the outer tracks lack one neighbour (the pair 0-5) and see
  more substrate. The outer tracks sit 1.65 um from their neighbours, which balances the two effects
  (see "Matching" below);
- the tracks run on 1.5 um left of the first role line (`TRACK_LEAD`), so the leftmost stub (r7's,
  on met4, crossing five tracks) sees the same whatever lies beyond, the buffer bank or nothing
  (0.3 um: the bank then added 0.15 fF more to r7 than to the others).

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
from ph0 to ph1, ph2, ph3, ph4 and to vss), predicts the stage steps of any extracted netlist
within ~0.2 degree and the spacing error within ~0.25 degree of the simulator (the spacing adds three
steps); it was used to screen the track order, the pitches and the role-line choice, and the few
best were simulated. The same five simulations give the frequency weights of "Why this floorplan".

Measured (tt, 27 C, 1.8 V, code 4, `dervish sim --seeds 0`; before: the layout with met2 / met4
stubs, in6 in1 in4 rows, 1.4 / 1.7 um tracks):

| netlist | f before (GHz) | f now (GHz) | spacing error before / now (deg) |
|---|---|---|---|
| C only | 1.583 | 1.679 (+6.1 %) | 0.66 / 0.62 |
| RC | 1.539 | 1.624 (+5.5 %) | 0.69 / 0.72 |

Per ring node (C extraction): 30.7 -> 30.0 fF in all, spread 1.68 -> 1.18 %; coupling to the other
ring nodes by distance d = 1, 2, 3, 4: 6.59, 3.94, 6.76, 1.10 -> 3.15, 4.80, 8.01, 1.57 fF; weighted
by 1 - cos(dphi) with the quiet nets: 31.7 -> 28.2 fF. The supply current at ff, 125 C, 1.98 V,
code 2 stays 2.766 mA (1.660 -> 1.740 GHz).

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
  pitch must hold two gates and a rail contact (0.56 um + 2 L: 1.3 um holds L up to 0.37 um).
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
  With the present role lines and channel (met1 / met4 stubs, 1.3 um tracks, `TRACK_LEAD`): 1.27 ..
  1.31 fF (mean 1.29 fF on 30.0 fF), ring-node spread 1.18 % (1.17 % without buffers), ports 1.18 ..
  1.24 fF, block 46.12 x 33.29 um (0.00154 mm^2).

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
  netgen pairs the top cells' pins by name and never compares the order of the `.subckt` line, to which
  every positional instance of the block binds; `signoff/netgen.compare` therefore also requires the layout's
  ports (Magic writes them in their `port make` index order, set from the block's port list) in the
  schematic's order (issue 39: ph1/ph2 or vdd/vss swapped on the schematic's `.subckt` line had read
  "Circuits match uniquely"). `tests/test_lvs_damage.py` damages the netlist the current block.yaml
  generates, for every laid-out block: two ports swapped, vdd/vss swapped, one device's W and L x1.011 (just
  past the kit setup's 1 % tolerance) must fail; W x1.009 must match.
- Extraction for simulation (`templates/magic/extract_pex.tcl.j2`, `signoff/extract.py`):
  - C: `ext2spice cthresh 0`: every parasitic capacitor, no resistance;
  - RC (issue 36): `extresist all` (tolerance 10) on every net: the ring nodes and ports, vdd and vss,
    the trim lines and the trim stacks' nodes. Source and drain terminals are treated alike: the kit's
    tech file gives a p-diffusion contact 585 ohm and an n-diffusion contact 185 ohm, and the sources sit
    on vdd and vss. Until issue 36 only the ring nodes and ports carried resistance, which kept the
    drain side's contacts and dropped the source side's, and read octal-sampler's ring 13 % fast (tt,
    27 C, 1.80 V, code 3, operating-point start, `dervish sim --netlist`: 1.574 GHz on that netlist,
    1.390 GHz with every net; 1.625 GHz C only). `extresist threshold` is not used: with any threshold
    this Magic (8.3.629) roots five of the eight nets at a node that is not the port and the netlist
    leaves those ports unconnected.
    `extract.rc_cleanup` then keeps the devices and the resistors of the extraction and takes every
    capacitor from the C netlist: ext2spice writes each split net's node capacitance a second time,
    distributed over its resistor nodes as capacitors to the substrate (flagged `**FLOATING`), drops the
    couplings of the nets Magic names itself (`a_761_14986#`: 406 couplings, 3.3 fF, on phase-interp) and
    writes a net's capacitance to the substrate for some nets and not others. In the RC netlist each
    coupling sits at the two nets' named nodes (where ext2spice puts the ones it writes), and each net's
    capacitance to the substrate is spread over its nodes in the proportion of ext2spice's distributed
    copy. Nothing is merged (merging nodes joined by less than 100 ohm read the ring 2.8 % fast once the
    supplies carry their resistance: 1.429 against 1.390 GHz). Checks: every node of a net reached
    through the net's resistors; the couplings ext2spice did write equal to the C netlist's; per net the
    same capacitance as the C netlist within 0.001 fF (`build/layout/<block>/rc_stats.json`).
- Other sizings (tests/test_layout.py::test_layout_follows_the_parameters, built into
  build/layout-variants/): wider devices with switches at the unit length; L = 0.15 um at minimum
  width with a one-finger path and 0.3 um switches; the previous L = 0.25 um sizing with a6 = 2 fingers
  and 0.75 um switches (these two without output buffers: ports on the tracks' left ends, no bank); four-finger buffers (two stripes) with their own widths (0.5 / 1.2 um) and
  length (0.18 um). Each must be DRC zero in Magic and KLayout, guard-ring OK and an LVS unique match
  without property errors.
- Planted faults (tests/test_layout.py, on copies in build/layout-faults/): two ring nodes shorted
  (a met4 bridge between their tracks), an opened channel stub, and an output buffer fed from the wrong
  ring node (its track cut between the bank and the channel, the bank's stub bridged on met4 to the
  next track) fail LVS; a widened direct-path finger fails LVS with a property error; a poly line
  0.10 um from a dummy fails both DRCs (poly.2); a deleted, broken or untied ring fails the guard-ring
  rule.
