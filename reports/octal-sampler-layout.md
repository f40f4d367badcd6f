# octal-sampler: layout and sign-off

Written by `python -m dervish.signoff report --block octal-sampler` (`make layout-report BLOCK=octal-sampler`) on 2026-12-16 04:34 (vm); every figure below is measured by that run. Generated files live in `build/layout/octal-sampler/` (not committed).

Block: 8 stages, paths {1: 4, 4: 2, 6: 1} unit fingers, trim segments [1, 2, 4] on a6; nfet 0.45 um, pfet 1.0 um per finger, L = 0.15 um (trim switches L = 0.5 um). Layout fingers: 171 nfet + 171 pfet (expected 171 + 171).

## Results

| check | result |
|---|---|
| Magic DRC, `drc style drc(full)`, `drc list count total` | 0 errors |
| KLayout DRC, `sky130A_mr.drc` feol + beol + offgrid, `<item>` count | 0 errors |
| density / fill rules | not run: the block is not a finished tile |
| guard rings (project rule) | OK: p-tap ring(s) 1 around 171 NMOS gates, n-tap ring(s) 2 around 171 PMOS gates, all closed (tap, li, met1) and tied |
| LVS (netgen, kit setup, vs. the Jinja2 schematic) | Circuits match uniquely. pins match, no property errors |
| area (bounding box) | 41.47 um x 34.29 um = 1422 um^2 = 0.00142 mm^2 |
| extracted netlist (RC) | `build/layout/octal-sampler/octal_sampler.pex.rc.spice`: `.subckt octal_sampler vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 trim0 trim1 trim2` |
| extracted netlist (C only) | `build/layout/octal-sampler/octal_sampler.pex.c.spice` |

## Phase-node capacitance

Extracted wiring capacitance (Magic, `ext2spice cthresh 0`): the sum of every capacitor on the node, to substrate and to every other net. Junction and gate capacitance are in the device models.

| node | C (fF) | vs. mean |
|---|---|---|
| ph0 | 29.467 | -0.26 % |
| ph1 | 29.638 | +0.32 % |
| ph2 | 29.482 | -0.21 % |
| ph3 | 29.381 | -0.55 % |
| ph4 | 29.343 | -0.68 % |
| ph5 | 29.877 | +1.12 % |
| ph6 | 29.603 | +0.20 % |
| ph7 | 29.565 | +0.07 % |

Mean 29.545 fF, min 29.343 fF, max 29.877 fF; spread (max - min) / mean = **1.81 %** (target within 2 %: met).

### Where the capacitance is

Per node, the extracted wiring capacitance split by the other terminal: the substrate and vss (p-tap ring, rail straps), vdd (n-well rings, rail straps), the static trim lines, the trim stacks' internal nodes, and the other phase nodes (sum, and the largest single one).

| node | total (fF) | vss + substrate | vdd | trim lines | stack nodes | other phases | largest |
|---|---|---|---|---|---|---|---|
| ph0 | 29.47 | 6.02 | 3.80 | 0.87 | 1.23 | 17.55 | ph1 3.77 |
| ph1 | 29.64 | 5.51 | 3.70 | 0.72 | 1.17 | 18.54 | ph0 3.77 |
| ph2 | 29.48 | 5.97 | 3.79 | 0.90 | 1.17 | 17.65 | ph1 3.71 |
| ph3 | 29.38 | 6.43 | 3.83 | 0.98 | 1.20 | 16.94 | ph4 3.17 |
| ph4 | 29.34 | 5.60 | 3.70 | 0.72 | 1.17 | 18.16 | ph5 3.64 |
| ph5 | 29.88 | 5.42 | 3.70 | 0.72 | 1.17 | 18.86 | ph6 3.66 |
| ph6 | 29.60 | 5.61 | 3.72 | 0.68 | 1.17 | 18.43 | ph5 3.66 |
| ph7 | 29.57 | 5.78 | 3.72 | 0.75 | 1.17 | 18.15 | ph4 3.41 |

Mean per node: 29.54 fF, of which 5.79 fF to vss/substrate, 3.74 fF to vdd. Budget: 15 fF per node (NOT met: 29.9 fF).

## Post-layout simulation

`dervish sim octal-sampler --seeds 0 [--netlist ...]` (tt/27C/1.80V, nominal trim code 4), operating-point and symmetric starts; spacing error is the largest deviation of adjacent rising edges from 360/8 degrees.

| netlist | start | mode | f (GHz) | f vs schematic | max spacing error (deg) | duty (%) | Idd (mA) |
|---|---|---|---|---|---|---|---|
| schematic | op | 3 | 3.220 | +0.0 % | 0.01 | 49.0..49.1 | 2.523 |
| schematic | symmetric | 3 | 3.220 | +0.0 % | 0.02 | 49.0..49.1 | 2.522 |
| C only | op | 3 | 1.635 | -49.2 % | 0.77 | 48.8..48.9 | 2.281 |
| C only | symmetric | 3 | 1.636 | -49.2 % | 0.77 | 48.8..48.9 | 2.281 |
| RC | op | 3 | 1.592 | -50.6 % | 0.81 | 48.7..49.0 | 2.210 |
| RC | symmetric | 3 | 1.592 | -50.5 % | 0.81 | 48.7..49.1 | 2.210 |

RC netlist: extresist (tolerance 10) on the phase nodes only, 888 resistors; nodes joined by less than 100 ohm merged: **464 resistors**. ext2spice's duplicate of the node capacitance on the resistor nodes (888 capacitors, 188.4 fF in all) is removed (extract.rc_cleanup). RC frequency vs C only: **2.6 %** (largest over the starts).

| netlist | elements | 10 ns transient, one start (s) | vs C only |
|---|---|---|---|
| C only | 893 | 16.6 | 1.00x |
| RC | 1357 | 18.8 | 1.13x |

## Phase-node routing, measured

Each phase net grown from its pin through the contact stack on the GDS (KLayout); per layer the drawn area and the half perimeter (the centre-line length of thin wires) of the whole net. Equal figures mean the same layers and lengths for every phase node.

| layer | area per net (um^2) | half perimeter per net (um) | spread between nets |
|---|---|---|---|
| act | 2.842 | 14.07 | 0.000 % |
| li | 3.720 | 26.30 | 0.000 % |
| licon | 1.156 | 13.60 | 0.000 % |
| mcon | 0.751 | 8.84 | 0.000 % |
| met1 | 3.536 | 17.76 | 0.000 % |
| met2 | 10.795 | 74.53 | 0.000 % |
| met3 | 12.140 | 37.26 | 0.000 % |
| met4 | 7.644 | 26.66 | 0.000 % |
| poly | 7.228 | 48.26 | 0.000 % |
| via | 0.360 | 4.80 | 0.000 % |
| via2 | 0.320 | 3.20 | 0.000 % |
| via3 | 0.320 | 3.20 | 0.000 % |

## Run times

| step | seconds |
|---|---|
| layout | 1.7 |
| Magic DRC | 1.0 |
| KLayout DRC | 3.7 |
| guard-ring rule | 2.3 |
| LVS (extraction + netgen) | 0.7 |
| extraction (C, RC) | 0.7 |
| phase-net geometry | 1.8 |
| post-layout simulation (cached by deck) | 41.5 |
| run-time measurement | 35.4 |
| total | 90.6 |

Tools: 8.3.629 (Magic), Netgen 1.5.321, KLayout 0.30.8.

Pattern and rules of the layout: docs/layout.md.
