# octal-sampler: layout and sign-off

Written by `python -m dervish.signoff report --block octal-sampler` (`make layout-report BLOCK=octal-sampler`) on 2026-12-16 04:10 (vm); every figure below is measured by that run. Generated files live in `build/layout/octal-sampler/` (not committed).

Block: 8 stages, paths {1: 4, 4: 2, 6: 2} unit fingers, trim segments [1, 2, 4] on a6; nfet 0.45 um, pfet 1.5 um per finger, L = 0.25 um (trim switches L = 0.75 um). Layout fingers: 179 nfet + 179 pfet (expected 179 + 179).

## Results

| check | result |
|---|---|
| Magic DRC, `drc style drc(full)`, `drc list count total` | 0 errors |
| KLayout DRC, `sky130A_mr.drc` feol + beol + offgrid, `<item>` count | 0 errors |
| density / fill rules | not run: the block is not a finished tile |
| guard rings (project rule) | OK: p-tap ring(s) 1 around 179 NMOS gates, n-tap ring(s) 2 around 179 PMOS gates, all closed (tap, li, met1) and tied |
| LVS (netgen, kit setup, vs. the Jinja2 schematic) | Circuits match uniquely. pins match, no property errors |
| area (bounding box) | 47.95 um x 36.29 um = 1740 um^2 = 0.00174 mm^2 |
| extracted netlist (RC) | `build/layout/octal-sampler/octal_sampler.pex.rc.spice`: `.subckt octal_sampler vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 trim0 trim1 trim2` |
| extracted netlist (C only) | `build/layout/octal-sampler/octal_sampler.pex.c.spice` |

## Phase-node capacitance

Extracted wiring capacitance (Magic, `ext2spice cthresh 0`): the sum of every capacitor on the node, to substrate and to every other net. Junction and gate capacitance are in the device models.

| node | C (fF) | vs. mean |
|---|---|---|
| ph0 | 31.518 | -0.69 % |
| ph1 | 31.886 | +0.46 % |
| ph2 | 31.770 | +0.10 % |
| ph3 | 31.474 | -0.84 % |
| ph4 | 31.723 | -0.05 % |
| ph5 | 31.926 | +0.59 % |
| ph6 | 31.776 | +0.12 % |
| ph7 | 31.836 | +0.31 % |

Mean 31.739 fF, min 31.474 fF, max 31.926 fF; spread (max - min) / mean = **1.43 %** (target within 2 %: met).

### Where the capacitance is

Per node, the extracted wiring capacitance split by the other terminal: the substrate and vss (p-tap ring, rail straps), vdd (n-well rings, rail straps), the static trim lines, the trim stacks' internal nodes, and the other phase nodes (sum, and the largest single one).

| node | total (fF) | vss + substrate | vdd | trim lines | stack nodes | other phases | largest |
|---|---|---|---|---|---|---|---|
| ph0 | 31.52 | 7.02 | 4.83 | 1.04 | 1.47 | 17.17 | ph1 3.46 |
| ph1 | 31.89 | 6.36 | 4.72 | 0.85 | 1.41 | 18.55 | ph0 3.46 |
| ph2 | 31.77 | 6.81 | 4.81 | 1.07 | 1.40 | 17.66 | ph7 3.50 |
| ph3 | 31.47 | 7.40 | 4.85 | 1.16 | 1.45 | 16.61 | ph6 3.18 |
| ph4 | 31.72 | 6.45 | 4.71 | 0.85 | 1.40 | 18.31 | ph7 3.55 |
| ph5 | 31.93 | 6.28 | 4.71 | 0.85 | 1.41 | 18.68 | ph2 3.38 |
| ph6 | 31.78 | 6.48 | 4.74 | 0.79 | 1.41 | 18.37 | ph1 3.38 |
| ph7 | 31.84 | 6.63 | 4.76 | 0.87 | 1.36 | 18.22 | ph4 3.55 |

Mean per node: 31.74 fF, of which 6.68 fF to vss/substrate, 4.77 fF to vdd. Budget: 15 fF per node (NOT met: 31.9 fF).

## Post-layout simulation

`dervish sim octal-sampler --seeds 0 [--netlist ...]` (tt/27C/1.80V, nominal trim code 3), operating-point and symmetric starts; spacing error is the largest deviation of adjacent rising edges from 360/8 degrees.

| netlist | start | mode | f (GHz) | f vs schematic | max spacing error (deg) | duty (%) | Idd (mA) |
|---|---|---|---|---|---|---|---|
| schematic | op | 3 | 1.852 | +0.0 % | 0.02 | 47.4..47.5 | 2.114 |
| schematic | symmetric | 3 | 1.851 | +0.0 % | 0.05 | 47.4..47.5 | 2.114 |
| C only | op | 3 | 1.136 | -38.7 % | 0.39 | 47.6..47.7 | 2.011 |
| C only | symmetric | 3 | 1.136 | -38.6 % | 0.37 | 47.6..47.7 | 2.011 |
| RC | op | 3 | 1.107 | -40.2 % | 0.46 | 47.6..47.6 | 1.956 |
| RC | symmetric | 3 | 1.108 | -40.2 % | 0.45 | 47.5..47.6 | 1.957 |

RC netlist: extresist (tolerance 10) on the phase nodes only, 952 resistors; nodes joined by less than 100 ohm merged: **440 resistors**. ext2spice's duplicate of the node capacitance on the resistor nodes (952 capacitors, 198.8 fF in all) is removed (extract.rc_cleanup). RC frequency vs C only: **2.5 %** (largest over the starts).

| netlist | elements | 10 ns transient, one start (s) | vs C only |
|---|---|---|---|
| C only | 922 | 19.5 | 1.00x |
| RC | 1362 | 22.7 | 1.16x |

## Phase-node routing, measured

Each phase net grown from its pin through the contact stack on the GDS (KLayout); per layer the drawn area and the half perimeter (the centre-line length of thin wires) of the whole net. Equal figures mean the same layers and lengths for every phase node.

| layer | area per net (um^2) | half perimeter per net (um) | spread between nets |
|---|---|---|---|
| act | 4.378 | 20.09 | 0.000 % |
| li | 4.835 | 33.20 | 0.000 % |
| licon | 1.503 | 17.68 | 0.000 % |
| mcon | 0.809 | 9.52 | 0.000 % |
| met1 | 4.607 | 21.88 | 0.000 % |
| met2 | 10.795 | 74.53 | 0.000 % |
| met3 | 14.306 | 43.63 | 0.000 % |
| met4 | 7.644 | 26.66 | 0.000 % |
| poly | 13.398 | 60.33 | 0.000 % |
| via | 0.360 | 4.80 | 0.000 % |
| via2 | 0.320 | 3.20 | 0.000 % |
| via3 | 0.320 | 3.20 | 0.000 % |

## Run times

| step | seconds |
|---|---|
| layout | 6.6 |
| Magic DRC | 1.3 |
| KLayout DRC | 3.7 |
| guard-ring rule | 3.2 |
| LVS (extraction + netgen) | 0.8 |
| extraction (C, RC) | 0.9 |
| phase-net geometry | 2.7 |
| post-layout simulation (cached by deck) | 53.2 |
| run-time measurement | 42.2 |
| total | 116.8 |

Tools: 8.3.629 (Magic), Netgen 1.5.321, KLayout 0.30.8.

Pattern and rules of the layout: docs/layout.md.
