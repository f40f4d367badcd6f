# octal-sampler: layout and sign-off

Written by `python -m dervish.signoff report --block octal-sampler` (`make layout-report BLOCK=octal-sampler`) on 2026-12-16 02:23 (vm); every figure below is measured by that run. Generated files live in `build/layout/octal-sampler/` (not committed).

Block: 8 stages, paths {1: 4, 4: 2, 6: 2} unit fingers, trim segments [1, 2, 4] on a6; nfet 0.45 um, pfet 1.5 um per finger, L = 0.25 um (trim switches L = 0.75 um). Layout fingers: 179 nfet + 179 pfet (expected 179 + 179).

## Results

| check | result |
|---|---|
| Magic DRC, `drc style drc(full)`, `drc list count total` | 0 errors |
| KLayout DRC, `sky130A_mr.drc` feol + beol + offgrid, `<item>` count | 0 errors |
| density / fill rules | not run: the block is not a finished tile |
| guard rings (project rule) | OK: p-tap ring(s) 1 around 179 NMOS gates, n-tap ring(s) 2 around 179 PMOS gates, all closed (tap, li, met1) and tied |
| LVS (netgen, kit setup, vs. the Jinja2 schematic) | Circuits match uniquely. pins match, no property errors |
| area (bounding box) | 88.95 um x 33.68 um = 2996 um^2 = 0.00300 mm^2 |
| extracted netlist (RC) | `build/layout/octal-sampler/octal_sampler.pex.rc.spice`: `.subckt octal_sampler vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 trim0 trim1 trim2` |
| extracted netlist (C only) | `build/layout/octal-sampler/octal_sampler.pex.c.spice` |

## Phase-node capacitance

Extracted wiring capacitance (Magic, `ext2spice cthresh 0`): the sum of every capacitor on the node, to substrate and to every other net. Junction and gate capacitance are in the device models.

| node | C (fF) | vs. mean |
|---|---|---|
| ph0 | 57.337 | -0.22 % |
| ph1 | 57.355 | -0.19 % |
| ph2 | 57.519 | +0.09 % |
| ph3 | 57.602 | +0.24 % |
| ph4 | 57.561 | +0.17 % |
| ph5 | 57.556 | +0.16 % |
| ph6 | 57.461 | -0.01 % |
| ph7 | 57.331 | -0.23 % |

Mean 57.465 fF, min 57.331 fF, max 57.602 fF; spread (max - min) / mean = **0.47 %** (target within 2 %: met).

## Phase-node routing, measured

Each phase net grown from its pin through the contact stack on the GDS (KLayout); per layer the drawn area and the half perimeter (the centre-line length of thin wires) of the whole net. Equal figures mean the same layers and lengths for every phase node.

| layer | area per net (um^2) | half perimeter per net (um) | spread between nets |
|---|---|---|---|
| act | 4.378 | 20.09 | 0.000 % |
| li | 10.501 | 69.59 | 0.000 % |
| licon | 2.023 | 23.80 | 0.000 % |
| mcon | 1.329 | 15.64 | 0.000 % |
| met1 | 14.440 | 59.70 | 0.000 % |
| met2 | 31.069 | 113.20 | 0.000 % |
| met3 | 31.184 | 78.36 | 0.000 % |
| poly | 12.236 | 56.25 | 0.000 % |
| via | 0.360 | 4.80 | 0.000 % |
| via2 | 0.320 | 3.20 | 0.000 % |

## Run times

| step | seconds |
|---|---|
| layout | 0.9 |
| Magic DRC | 1.5 |
| KLayout DRC | 5.9 |
| guard-ring rule | 3.9 |
| LVS (extraction + netgen) | 1.1 |
| extraction (C, RC) | 1.3 |
| phase-net geometry | 3.4 |
| total | 20.4 |

Tools: 8.3.629 (Magic), Netgen 1.5.321, KLayout 0.30.8.

Pattern and rules of the layout: docs/layout.md.
