# phase-interp: the layout (issue 19)

`make layout BLOCK=phase-interp` (src/dervish/layout/interp.py, slots.py, router.py) draws every device of the
block's own netlist (templates/netlist/interp.spice.j2 from the gate list of generators/interp.py), so the
layout follows block.yaml as the schematic does. `make signoff BLOCK=phase-interp` runs layout, DRC, guard-ring
rule, LVS, extraction and the spec's benches on the schematic and on the RC-extracted netlist
(reports/phase-interp-signoff.md).

## Rows of slots

A row is a sequence of slots 340 nm apart; a slot holds a gate, a contacted source/drain region, or a dummy
poly line on field between islands (`D R G R G R D ...`). 340 nm is one li line and one li space, so every
gate contact and every region contact leaves the row on its own vertical li line, side by side, towards the
row's routing channel; supply regions and the dummies' contacts leave on the other side to the tap ring.
A gate's devices of one kind are chained into islands (shared diffusion, fewest islands; the inner node of
a series stack is not contacted); a gate continues the row's last island when its first region is that
island's last net. Every device has one finger; widths may differ between islands, never inside one.

A *tier* is an NMOS zone (mirrored: supply side down, channel up) under a PMOS zone (channel down, in the
n-well), each zone inside its own closed tap ring: a p-tap ring tied to vss around the NMOS row and its
channel, an n-tap ring in the n-well tied to vdd around the PMOS row and its channel. Three tiers, bottom
to top: the decoder in two (gate-list order, split where they are equally wide; the code pins c0..c5 leave
at the bottom edge) and the signal path.

## Routing

In a zone every net's pins drop on li to one met1 strap on one channel track (left-edge packing). A net with
pins in more than one zone, or a port, has one vertical met2 column with a via1 onto its strap in every zone
where it has pins; nothing else is on met2, so columns only need to keep 0.4 um apart where their zone ranges
overlap. A column sits where its straps need the least extension, weighted 20x in the signal tier (so the
signal tier's straps stay short and the decoder's straps carry the extension).

## The matched structures

- **Port inputs.** Each port ph<k> drives one mux tri-state inverter (the same in every port). The eight
  muxes are islands of their own at one pitch (6 slots), odd group left of the drivers, even group right of
  them: `mo3 mo2 mo1 mo0 | do de | me0 me1 me2 me3`. A port's NMOS and PMOS input gates lie on one x; its met2
  column runs straight up from there to the top edge (the pin) with a vss shield column 0.4 um on either
  side over its whole length, and its straps are pads on the zone's first track. The mux's x range in the
  signal tier is reserved for the mux's own nets, so every port column crosses the same straps.
  Each port's extracted wiring capacitance and their spread are in the sign-off report.
- **Mixing node.** m lies on its own track between shield straps (the tap ring's supply, tied to the ring by
  a met2 stub each) in both signal zones, its column between two shield columns: its coupling to e and to o
  is equal and small.
- **Legs.** The 16 leg inverters share one island per row in the order `le1 lo1 lo2 le2 le3 lo3 lo4 le4 ...`:
  the even group's and the odd group's legs have one centroid (gradients cancel between them), neighbours
  share their m or supply region, and the island ends carry dummies.

## Planted faults (tests/test_interp_layout.py, `make faults`)

| fault | caught by |
|---|---|
| two input phases swapped (their pins exchanged) | LVS: pins differ |
| a leg opened (its output region cut from m) | LVS: netlists differ |
| a poly line 100 nm from a dummy | DRC: poly.2 in Magic and KLayout |
| one NMOS zone's p-tap ring removed | guard-ring rule |
| a leg device 100 nm wider | LVS: property error |

## Two operating points

The specification judges the interpolator twice: its schematic driven by octal-sampler's schematic (3.0 GHz at
tt, 41 ps between adjacent edges, LSB 5.2 ps), and its RC-extracted netlist driven by octal-sampler's
RC-extracted netlist (1.48-1.59 GHz, 80 ps, LSB 10 ps, with the phase nodes' resistance only; with every net's
resistance, issue 36, it runs at 1.22-1.45 GHz at its picked codes, and the post-layout window is 2.6 ns: block.yaml).
The two differ in more than the frequency: the schematic
netlist carries no source/drain areas (no junction capacitance) and no wiring, the extracted one both. On the
laid-out block the mux node, the drivers' outputs and the mixing node carry about twice the capacitance.

The first extraction of the issue-18 sizing stalled at ss/125/1.62 (attempt 7): the mux's pfet stack raised
its node 1.2 V in 300 ps against its drains and wiring. Resizing for the laid-out loads (attempts 8-11) makes
the laid-out block toggle and interpolate at the three corners, but the stronger mux loads octal-sampler's
schematic ports (at ss they swing 1.35 V of 1.62 with the 4.2 um pfets of attempt 8) and the duty that balances
on the slow laid-out nodes leans low on the fast schematic ones (attempt 11: 28-30 % at ss). The block keeps
the sizing for the laid-out pair, which is what a user receives; the schematic form's rows that fail stand in
`make unmet` with their figures. A sizing that holds both would need the mixing node's slew to follow the
phase spacing (a switched capacitor on m under a trim bit): a change of the block's ports, not made here.

## What the extraction taught (attempts 7-11 in blocks/phase-interp/attempts.yaml)
- The issue-18 sizing stalled after extraction at ss (the mux node rose 1.2 V in 300 ps).
- The decoder's enable lines cross the block: with minimum gates they settled 1.1-1.9 ns after a code step;
  its gates are now 0.84/0.84 um and its last gates 0.84/1.68 um (0.55-0.95 ns to 90 %).
- e and o run side by side across the 16 legs: unshielded they coupled 6 fF, so the late phase's edge followed
  the early one and every sector edge took a step of 2.2-2.5 LSB (the steps inside a sector 0.75-0.9 LSB).
  Shielded, with the legs starting on the supply so that an e gate never sits next to an o gate, e-o is
  0.39 fF and the sector-edge steps 1.13-1.52 LSB.
- The laid-out pair's windows are not perfectly settled from one period to the next (a code step kicks
  octal-sampler's ring through its ports): .meas, which reads one period, and the Python code, which averages
  the window, are compared within the window's own spread (period, lag, duty) on top of MEAS_TOL.

## Where the post-layout DNL and INL at ss come from (measured, issue 20's session; not yet fixed)

The post-layout short form fails DNL (0.697 LSB) and INL (1.426 LSB) at ss/125/1.62 only (tt 0.275 / 0.348, ff
0.202 / 0.431 LSB). Two causes, each measured:

- **An even/odd path difference.** The eight codes 8k put every leg on one path (e at code 0, o at code 8, ...);
  the phase from code 8k to 8k + 8 is the port spacing plus the difference of the two paths' delays. At ss the
  even path (even mux, eb, de, e, its legs) is 0.5-1.9 LSB (5-20 ps) slower than the odd path, every sector
  (sector sums 6.9, 9.9, 7.5, 8.8, 6.3, 8.7, 7.0, 8.9 LSB); at tt 0.1-0.4 LSB. octal-sampler's ports are evenly
  spaced there (within 0.3 LSB, their 10-90 % rise times 236-249 ps alike), so the difference is the
  interpolator's. Bench-only what-if netlists at ss (codes 0, 8, ..., 56; build/scratch, never the block):
  the schematic 0.0-0.2 LSB; the C-extracted netlist 0.8-2.0 LSB (so not the wire resistance); the same with
  every coupling capacitor moved to ground at both ends 0.8-1.9 (not the couplings as such); without any wiring
  capacitance (devices with their junction areas) 0.0-0.2; without the signal path's wiring (eb ob e o m out)
  0.0-0.2; without the decoder nets' wiring 0.1-0.3; without the tri-state inner nodes' wiring 0.7-1.8;
  40 fF more on every leg enable line 1.0-2.7; then, net by net: without the wiring of eb and ob -0.2-0.1,
  without that of the mux select lines (se, seb, so, sob) -0.6-0.0, without e and o 0.1-0.5, without m and out
  0.3-1.0. The devices of the two paths have identical junction areas (mux, drivers, legs: read from the
  extraction); eb / ob and e / o carry 10.3 / 10.7 and 25.6 / 26.9 fF, but ob couples 2.8 fF to the odd mux's
  select lines (1.2 fF to so3 alone) where eb couples 1.2 fF to the even mux's. Removing only the couplings
  between eb / ob and the select lines turns the difference round (-0.7-0.0 LSB: e now the faster path);
  removing the select lines' capacitance to ground, or their couplings to every other net, leaves it
  (0.7-2.0); removing eb's and ob's capacitance to ground takes most of it (0.0-0.5). The lead for the next
  layout: the mux outputs eb, ob and the select lines, routed so that the two muxes see the same, smaller
  coupling between them (shielding eb and ob whole raised them to 23 fF and stalled the block at ss, attempt 7).
  Two measured steps beyond that (branches eo-spacing and size-trial; attempts.yaml 13): spacing eb's and ob's
  straps turned the difference round (-1.9..-4.1 LSB: at ss the mux outputs are so marginal that 2 fF of
  routing moves a path by tens of ps); margin instead, the drivers' nfet 2.6 -> 3.4 um with the output
  inverter at 1.0 / 0.6 um, takes it to 0.04-0.61 LSB and the whole post-layout short-form set of runs to
  DNL 0.342 and INL 0.455 LSB at ss (duty 46.8-53.3 %): the next step is to adopt it and re-sign-off.
- **Settling at a few codes.** At ss the lag after the steps into codes 36, 37, 38 settles only 4-5 ns after the
  step (a 12-code run at 8 ns a code), not within the bench's 2.0 ns (block.yaml bench.post): the windows of
  codes 37 and 38 spread 11 and 8 ps from period to period and give the 0.31 / 1.70 LSB steps of the DNL row;
  settled, the steps there are 0.82 and 0.86 LSB. Codes 4-12 settle within 3-4 ns.

Short forms of this design (reports/phase-interp-signoff.md): post-layout DNL 0.697 LSB and INL 1.426 LSB at
ss/125/1.62 (limits 0.5 and 1.0), duty 44.81-52.34 %, 0.827 mA, monotonic; the schematic pair DNL 0.451,
INL 0.691 LSB, duty down to 24.1 %. Not met yet, in `make unmet`: those rows, both full forms, and CI's
post-layout short form (its 3 ring-driven runs of both extracted netlists take 1240-1440 CPU-s each).
