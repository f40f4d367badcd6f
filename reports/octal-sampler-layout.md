# octal-sampler: layout and sign-off

Written by `python -m dervish.signoff report --block octal-sampler` (`make layout-report BLOCK=octal-sampler`) on 2026-12-18 07:39 (vm); every figure below is measured by that run. Generated files live in `build/layout/octal-sampler/` (not committed).

Block: 8 stages, paths {1: 4, 4: 2, 6: 1} unit fingers, trim segments [1, 2, 4] on a6; nfet 0.7 um, pfet 0.8 um per finger, L = 0.15 um (trim switches L = 0.5 um). Output buffers: ph<i> = not r<(i + 4) % 8>, one inverter of 2 fingers (nfet 0.8 um, pfet 0.6 um, L = 0.15 um) per port, in a bank at the left end of the channel (docs/layout.md, "Output buffers"). Layout fingers: 187 nfet + 187 pfet (expected 187 + 187).

## Results

| check | result |
|---|---|
| Magic DRC, `drc style drc(full)`, `drc list count total` | 0 errors |
| KLayout DRC, `sky130A_mr.drc` feol + beol + offgrid, `<item>` count | 0 errors |
| density / fill rules | not run: the block is not a finished tile |
| guard rings (project rule) | OK: p-tap ring(s) 1 around 187 NMOS gates, n-tap ring(s) 3 around 187 PMOS gates, all closed (tap, li, met1) and tied |
| LVS (netgen, kit setup, vs. the Jinja2 schematic, and the .subckt port order) | MATCH (unique, pins equal, no property errors): Circuits match uniquely. |
| area (bounding box) | 46.17 um x 33.89 um = 1565 um^2 = 0.00156 mm^2 |
| extracted netlist (RC) | `build/layout/octal-sampler/octal_sampler.pex.rc.spice`: `.subckt octal_sampler vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 trim0 trim1 trim2` |
| extracted netlist (C only) | `build/layout/octal-sampler/octal_sampler.pex.c.spice` |

## Ring-node capacitance

Extracted wiring capacitance (Magic, `ext2spice cthresh 0`): the sum of every capacitor on the node, to substrate and to every other net. Junction and gate capacitance are in the device models. The ring's own nodes are r0 .. r7 (internal nets: the channel tracks); the ports ph<k> are the output buffers' outputs (next table).

| node | C (fF) | vs. mean |
|---|---|---|
| r0 | 30.772 | +0.13 % |
| r1 | 30.583 | -0.48 % |
| r2 | 30.859 | +0.41 % |
| r3 | 30.526 | -0.67 % |
| r4 | 30.637 | -0.31 % |
| r5 | 30.783 | +0.17 % |
| r6 | 30.791 | +0.19 % |
| r7 | 30.905 | +0.56 % |

Mean 30.732 fF, min 30.526 fF, max 30.905 fF; spread (max - min) / mean = **1.23 %** (target within 2 %: met).

Ports (the buffers' outputs; not in the ring, so a spread here moves no ring node):

| port | C (fF) | vs. mean |
|---|---|---|
| ph0 | 1.229 | +1.65 % |
| ph1 | 1.208 | -0.07 % |
| ph2 | 1.229 | +1.67 % |
| ph3 | 1.228 | +1.60 % |
| ph4 | 1.173 | -2.94 % |
| ph5 | 1.229 | +1.64 % |
| ph6 | 1.178 | -2.57 % |
| ph7 | 1.197 | -0.99 % |

Mean 1.209 fF, min 1.173 fF, max 1.229 fF; spread 4.60 %.

### Where the capacitance is

Per ring node, the extracted wiring capacitance split by the other terminal: the substrate and vss (p-tap ring, rail straps), vdd (n-well rings, rail straps), the static trim lines, the trim stacks' internal nodes, and the other ring nodes (sum, and the largest single one); and the ports (the buffer outputs; of which its own buffer's, in antiphase).

| node | total (fF) | vss + substrate | vdd | trim lines | stack nodes | other ring nodes | largest | ports | own buffer's output |
|---|---|---|---|---|---|---|---|---|---|
| r0 | 30.77 | 7.00 | 3.99 | 0.89 | 1.28 | 17.37 | r3 3.96 | 0.24 | ph4 0.24 |
| r1 | 30.58 | 6.50 | 3.87 | 0.73 | 1.22 | 17.95 | r4 4.38 | 0.32 | ph5 0.25 |
| r2 | 30.86 | 6.10 | 3.84 | 0.75 | 1.22 | 18.66 | r7 4.41 | 0.29 | ph6 0.24 |
| r3 | 30.53 | 6.24 | 3.85 | 0.75 | 1.22 | 18.20 | r6 4.37 | 0.27 | ph7 0.24 |
| r4 | 30.64 | 6.45 | 3.84 | 0.95 | 1.22 | 17.88 | r1 4.38 | 0.31 | ph0 0.24 |
| r5 | 30.78 | 6.92 | 3.97 | 0.83 | 1.27 | 17.52 | r2 3.76 | 0.27 | ph1 0.24 |
| r6 | 30.79 | 6.10 | 3.84 | 0.72 | 1.22 | 18.62 | r3 4.37 | 0.29 | ph2 0.24 |
| r7 | 30.90 | 6.85 | 3.94 | 0.90 | 1.22 | 17.68 | r2 4.41 | 0.31 | ph3 0.24 |

Mean per node: 30.73 fF, of which 6.52 fF to vss/substrate, 3.89 fF to vdd. Budget: 15 fF per node (NOT met: 30.9 fF).

## Post-layout simulation

`dervish sim octal-sampler --seeds 0 [--netlist ...]` (tt/27C/1.80V, nominal trim code 3), operating-point and symmetric starts; spacing error is the largest deviation of adjacent rising edges from 360/8 degrees.

| netlist | start | mode | f (GHz) | f vs schematic | max spacing error (deg) | duty (%) | Idd (mA) |
|---|---|---|---|---|---|---|---|
| schematic | op | 3 | 3.028 | +0.0 % | 0.00 | 48.3..48.3 | 2.266 |
| schematic | symmetric | 3 | 3.028 | +0.0 % | 0.00 | 48.3..48.3 | 2.266 |
| C only | op | 3 | 1.625 | -46.3 % | 0.54 | 49.4..49.6 | 2.201 |
| C only | symmetric | 3 | 1.625 | -46.3 % | 0.54 | 49.4..49.6 | 2.201 |
| RC | op | 3 | 1.390 | -54.1 % | 0.76 | 49.2..49.4 | 1.856 |
| RC | symmetric | 3 | 1.390 | -54.1 % | 0.76 | 49.2..49.4 | 1.856 |

RC netlist: extresist (tolerance 10), nothing merged: **4590 resistors**; read off `octal_sampler.pex.rc.spice`: 374 devices, wiring capacitance (3347 capacitors on 72 nets) and wiring resistance on every one of the netlist's 72 nets (4590 resistors: vdd 1794, vss 1200, ph0..ph7 7 each, trim0 18, trim1 34, trim2 58, r0..r7 115 each, tn0_b0..tn7_b0 3 each, tn0_b1..tn7_b1 7 each, tn0_b2..tn7_b2 15 each, tp0_b0..tp7_b0 3 each, tp0_b1..tp7_b1 7 each, tp0_b2..tp7_b2 15 each, trimb0 18, trimb1 34, trimb2 58). The scope: read off a re-extraction of the same layout with the same extraction sources, made for issue 47, not off the netlist this report was made with (no longer at hand): `make pex BLOCK=octal-sampler` regenerated the layout from sources whose design key (afcd1ffe219ba521) and extraction-sources key (e0f4ea87633906e4) are those recorded with the RC full form in reports/octal-sampler-spec-post-rc.json, and extracted it; its statistics (4590 resistors on 72 nets, 2994 distributed capacitors replaced, 179.078 fF to vss) equal this report's. Every capacitor is the C netlist's: ext2spice's second copy of the node capacitance on the resistor nodes (2994 capacitors, 413.1 fF in all) is replaced by each net's capacitance to the substrate (vss, 179.1 fF in all) spread in its proportion (extract.rc_cleanup). RC frequency vs C only: **14.5 %** (largest over the starts).

| netlist | elements | 10 ns transient, one start (s) | vs C only |
|---|---|---|---|
| C only | 999 | 16.0 | 1.00x |
| RC | 8312 | 61.3 | 3.82x |

## Ring-node routing, measured

Each ring node's net grown from its label through the contact stack on the GDS (KLayout); per layer the drawn area and the half perimeter (the centre-line length of thin wires) of the whole net. Equal figures mean the same layers and lengths for every ring node.

| layer | area per net (um^2) | half perimeter per net (um) | spread between nets |
|---|---|---|---|
| act | 2.940 | 14.42 | 0.000 % |
| li | 3.891 | 27.65 | 0.000 % |
| licon | 1.214 | 14.28 | 0.000 % |
| mcon | 0.809 | 9.52 | 0.000 % |
| met1 | 7.067 | 42.34 | 0.000 % |
| met2 | 8.410 | 57.88 | 0.000 % |
| met3 | 13.592 | 41.53 | 0.000 % |
| met4 | 7.284 | 25.46 | 0.000 % |
| poly | 8.264 | 54.78 | 0.000 % |
| via | 0.495 | 6.60 | 0.000 % |
| via2 | 0.400 | 4.00 | 0.000 % |
| via3 | 0.320 | 3.20 | 0.000 % |

The ports (buffer outputs) measured the same way: layers act, li, licon, mcon, met1, met2, via; largest spread between ports 0.000 % (act area_um2).

## Run times

| step | seconds |
|---|---|
| layout | 5.1 |
| Magic DRC | 2.6 |
| KLayout DRC | 6.3 |
| guard-ring rule | 5.7 |
| LVS (extraction + netgen) | 1.5 |
| extraction (C, RC) | 1.7 |
| net geometry | 6.9 |
| post-layout simulation (cached by deck) | 61.8 |
| run-time measurement | 77.4 |
| total | 171.9 |

Tools: 8.3.629 (Magic), Netgen 1.5.321, KLayout 0.30.8.

Pattern and rules of the layout: docs/layout.md.
