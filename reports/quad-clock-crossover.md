# quad-clock: measured mode across the model's crossover a = 0.5

Bare four-stage FRO [1, a, 0] (no trim), M = 20 fingers so a moves in steps of 0.05; tt, 27 C, 1.80 V. Model: dominant mode (A = 15, the crossover does not depend on A).
Measured mode per start (L = latched, 1 = four-phase mode 1).

| a (realised) | model | start op | start symmetric | start 1 | start 2 | start 3 | start 4 | start 5 | start 6 | start 7 | start 8 | f (GHz), OP start |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.30 | L | L | L | L | L | 1 | L | L | L | L | L | 0.000 |
| 0.35 | L | L | L | L | L | 1 | L | L | L | L | L | 0.000 |
| 0.40 | L | L | L | L | L | 1 | L | 1 | L | 1 | L | 0.000 |
| 0.45 | L | 1 | 1 | L | 1 | 1 | L | 1 | 1 | 1 | L | 3.743 |
| 0.50 | 1 | 1 | 1 | L | 1 | 1 | L | 1 | 1 | 1 | L | 3.573 |
| 0.55 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | L | 3.415 |
| 0.60 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 3.268 |
| 0.65 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 3.131 |
| 0.70 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 3.004 |
| 0.75 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 2.884 |
| 0.80 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 2.771 |

## Measured threshold per start

Smallest a from which every larger a oscillates in mode 1:

| start | threshold | vs model 0.5 | vs thesis 0.6 (simulation) | vs thesis 0.7 (ref. [15]) |
|---|---|---|---|---|
| op | 0.45 | -0.05 | -0.15 | -0.25 |
| symmetric | 0.45 | -0.05 | -0.15 | -0.25 |
| 1 | 0.55 | +0.05 | -0.05 | -0.15 |
| 2 | 0.45 | -0.05 | -0.15 | -0.25 |
| 3 | 0.30 | -0.20 | -0.30 | -0.40 |
| 4 | 0.55 | +0.05 | -0.05 | -0.15 |
| 5 | 0.40 | -0.10 | -0.20 | -0.30 |
| 6 | 0.45 | -0.05 | -0.15 | -0.25 |
| 7 | 0.40 | -0.10 | -0.20 | -0.30 |
| 8 | 0.60 | +0.10 | +0.00 | -0.10 |

**Bistable region (finding):** for a from 0.30 to 0.55 different starts end in different states (6 sweep points): both the latch and mode 1 are stable there. The OP start follows the model's small-signal dominance; random starts map the bistable band. It is reported, not hidden by choosing seeds; quad-clock itself is sized at a = 1 where mode 2's gain is zero.

The 0.6 and 0.7 figures are compared, never used as pass marks (docs/mode-model.md (c)).
