# octal-sampler: the duty row, the current row and the output buffer (issue 5)

The unbuffered sizing (L 0.15 um, wn 0.45 / wp 1.0 um, the ring node as the port) failed two rows of the
schematic's full form: duty 44.22 % at sf/-40 C/1.62 V (code 7) and supply current 3.262 mA at
ff/125 C/1.98 V (code 2, sampler buffers included). The extracted netlist failed the duty row as well
(43.3 %). This note gives the reasons and the fix that block.yaml now carries; the figures are from
`make studies` (reports/octal-sampler-duty.md, reports/octal-sampler-sizing.md,
reports/octal-sampler-wiring-budget.md).

## Why no n/p ratio fixes the ring node's duty
- Near VDD/2 the duty of a ring node changes by 20-31 % per volt of threshold: the node is nearly
  sinusoidal (three contending paths drive it).
- Its centre follows the stage's switching point VM: the level at which the node has a 50 % duty is
  0.51-0.53 V at sf/-40 C/1.62 V (stage VM 0.68-0.69 V) and 0.77-0.78 V at fs/125 C/1.62 V (VM 0.87 V),
  against VDD/2 = 0.81 V (issue 15's fingers; the issue-5 fingers gave 0.60-0.64 V and 0.89 V). A ratio change moves every corner the same way, so it cannot centre both skewed
  corners (reports/octal-sampler-duty.md, "without the output buffer": 41.0 % and 49.3 % at VDD/2).

## The fix: one inverter per port, fed from the antiphase ring node
ph<i> = not r<i+4> (`output_buffer: {inv1: 2, stages: 1}`; generators/params.py `OutputBuffer`):
- in mode 3 node i+4 is node i's antiphase, so ph<i> runs in phase with r<i>; for any mode the offset is
  the same for every port, so the mode read from the ports is the ring's;
- the inverter switches at its own VM, which tracks the ring's centre (same devices, ratio and length),
  and gives the port sharp edges, so the corner's n/p imbalance shows only as a small rise/fall skew;
- measured (sizing study, 30 fF of bench wiring per ring node): duty 50.6-52.5 % at the skewed corners;
  on the schematic 48.7-52.1 % over the short form including Monte Carlo.

Two inverters per port (r<i> -> m<i> -> ph<i>) were measured too. Their skews cancel only near one
fan-out ratio (2+6 fingers: 47.5-50.2 %; 2+2: 43-44 %), the second inverter adds its own mismatch
(phase-step error 2.5 deg with 2+6 fingers, 1.6 deg with 3+6, against 1.59 deg for one 2-finger inverter)
and costs about 0.4 mA more at the fast corner.

## The current row follows the drive, not the wiring
The current row is judged at the trim code that re-centres each corner on the tt frequency. The ring's
frequency is f ~ I_drive / (C V) and its current I = N C V f (1 + k), so at a given re-centring
I ~ N I_drive (1 + k): wiring lowers the frequency, not the current at the re-centred code. Measured on
the two-inverter 2+2 point: 3.67 mA with no wiring (3.22 GHz), 3.22 mA with 30 fF (1.70 GHz). The
levers are the device drive (wp 1.0 -> 0.9 takes 0.35 mA off at ff/125 C/1.98 V for 2 % of frequency)
and what the buffer draws (one 2-finger inverter about 0.3 mA there).

The sampler clock buffers (the stated load) are the next block. The benches give them their own rail
(`load: {supply: separate}`), so `i(vdd)` is this block's own pin (ring and output buffer), and their
current is printed beside the row (docs/spec-review.md, addendum 2).

## The current row on the schematic: which code the trim picks
Since issue 15 (nfet fingers 0.7 um, nominal code 3) the schematic's full form fails the current row by
0.8 %: 3.023 mA at ff/125 C/1.98 V, code 1 (reports/octal-sampler-spec.md), while the RC-extracted block
passes it (reports/octal-sampler-spec-post-rc.md). Hand analysis, with the wiring study's figures
(reports/octal-sampler-wiring-budget.md, the block with a capacitor on every ring node):
- a trim code moves the frequency by about 10 % and the current by about 9 % at ff/125 C/1.98 V, and the
  row takes the code whose frequency is closest to the tt target;
- on the bare schematic (0 fF) the tt target, 3.027 GHz, lies just under code 1 (3.088 GHz), so code 1 is
  picked (3.023 mA); with 20 fF or more per ring node it lies just over code 0, which is picked
  (2.66 mA). At the target itself the current would be about 2.97 mA (between codes 0 and 1, 2.755 and
  3.023 mA): the schematic has no margin; the RC-extracted block passes with 0.66 mA (2.344 mA worst,
  fs/125 C/1.98 V code 2, `make check-post-rc` on the extraction with every net's resistance, issue 36;
  2.667 mA on the earlier extraction that left the supplies without resistance);
- so the row on the schematic turns on the code grid, not on a wiring-independent property; what would
  give it margin is less current per GHz at the fast corner (less crowbar current between the ring's
  contending paths at 1.98 V), which means new fingers and a new layout. That is a design change still to
  make; until then the row stays in `make unmet` with its figure.

## What the layout must give
The ring nodes carry the frequency: near 30 fF every further fF of wiring on r<i> costs about 1.7 % of it at tt
(reports/octal-sampler-wiring-budget.md). The output buffers sit in a bank at the channel's left end
and add about 1.3 fF per ring node (docs/layout.md, "Output buffers"). Post-layout figures:
reports/octal-sampler-signoff.md.
