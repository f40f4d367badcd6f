# octal-sampler: the duty row, the current row and the output-buffer candidate (issue 5)

The signed-off sizing (block.yaml) fails two rows on the schematic's full form
(reports/octal-sampler-spec.md):
- duty: 44.22 % at sf/-40 C/1.62 V, code 7 (max 52.98 % at fs/125 C/1.62 V);
- supply current: 3.262 mA at ff/125 C/1.98 V, code 2.

The extracted netlist fails the duty row as well (43.3 % at the same corner).

## Why no wp/wn ratio fixes the duty
Measured in reports/octal-sampler-duty.md (`make studies`), for the signed-off block:
- Near VDD/2 the duty of a ring node changes by 21-31 % per volt of threshold. The node is nearly
  sinusoidal.
- The level at which the node would have a 50 % duty follows the stage's switching point (VM):

| corner (1.62 V, VDD/2 = 0.81 V) | stage VM | level for 50 % duty |
|---|---|---|
| sf/-40 C | 0.70 V | 0.62-0.66 V |
| fs/125 C | 0.92 V | 0.90-0.91 V |

A ratio change moves every corner together. Centring the two extremes (+1.4 % of duty) would leave
about 0.6 % of margin on the schematic, and none on the extracted netlist.

## The fix: two inverters of equal fan-out per phase
Each port ph<i> is now the ring node r<i> buffered by two inverters: inv1 has one unit finger and
inv2 has two. Inv2 drives the sampler buffer, which is about two unit fingers.
- inv1 switches at its own VM. That VM tracks the ring's centre, because it is the same device type
  and ratio, so inv1's input is near 50 % duty at every corner.
- Each inverter then turns the corner's n/p imbalance into a rise/fall skew. With equal fan-out the
  two skews are equal and opposite, and they cancel.
- When inv2 has only one finger, the fan-outs are unequal and the cancellation is lost. An
  exploration prototype measured 43.2 % at sf/-40 C (L = 0.15 ring, wp = 0.7).
- Result, same report: the candidate's ph0 duty is 49.03-49.61 % at those corners, against
  44.25-52.94 % for the signed-off block. Its slope is 8-14 %/V, because the outputs are sharper.

## Why the ring also goes to L = 0.2 um
The buffers cost current. An exploration prototype with an L = 0.15 ring drew 3.23 mA at
ff/125 C/1.98 V, measured on the block's own pin.
The supply-current row is judged at the code the trim picks to re-centre on the tt frequency, so the
current follows that frequency.
- On the schematic, which has no wiring, the L = 0.15 ring runs at 3.2-3.4 GHz at tt.
- L = 0.2 lowers the drive per unit of gate capacitance. The schematic then runs at 2.38 GHz, and the
  block draws 2.47 mA at ff/125 C/1.98 V at the re-centred code.

## The sampler buffers are the next block
The benches now give the eight sampler clock buffers (the stated load) their own rail
(`load: {supply: separate}`). `i(vdd)` is then the current into this block's own vdd pin; the
buffers' current is reported beside it.
- The signed-off block keeps `supply: shared`, so its committed reports are unchanged.
- Measured on the signed-off block at ff/125 C/1.98 V, code 2 (an exploration run with split rails;
  no committed script reproduces it):
  - ring alone: 2.65 mA;
  - sampler buffers: 0.62 mA.

So the 3.26 mA FAIL on the signed-off block was 19 % the next block's current. Even so, the
signed-off block still fails the duty row.

## What the next layout must do
reports/octal-sampler-wiring-budget.md gives, for the candidate, the frequency at tt (code 4)
against the wiring capacitance on each ring node:

| wiring per ring node | tt, code 4 |
|---|---|
| 0 fF | 2.38 GHz |
| 15 fF | 1.69 GHz |
| 20 fF | 1.54 GHz |
| 30 fF | 1.31 GHz |

The frequency limit is 1.5 GHz, and the brief's figure is also 1.5 GHz. The signed-off layout has
29.5 fF per phase node, so the candidate needs a layout with at most about 20 fF per ring node:
shorter channel tracks, and the buffers placed beside their stages.

Until that layout exists, the layout generator refuses a ring with output buffers. The signed-off
layout, LEF, Verilog-A and datasheet are still those of block.yaml.
