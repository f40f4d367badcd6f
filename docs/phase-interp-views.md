# phase-interp: the hand-over views (issue 20)

What a user integrating the interpolator beside octal-sampler receives, each view generated from the layout
(DRC clean, LVS matched; not signed off: reports/phase-interp-signoff.md) or from measured runs, and checked by tests/test_interp_views.py (each check also shown failing on a
planted fault).

| view | made by | checked against |
|---|---|---|
| `blocks/phase-interp/phase_interp.lef` | `make lef BLOCK=phase-interp`: Magic `lef write -hide` on the generated layout, port classes and uses set first (templates/views/lef.tcl.j2) | the netlist's ports in order, each pin's direction and use (ph0..ph7, c0..c5 INPUT, out OUTPUT, vdd POWER, vss GROUND), a shape on metal, SIZE against the layout's bounding box within one LEF unit (0.005 um) |
| `blocks/phase-interp/phase_interp.va` | `make va BLOCK=phase-interp` (src/dervish/views/interp_va.py, templates/views/interp.va.j2), compiled by OpenVAF into build/ | the transistor-level block's post-layout runs at tt/27/1.8, ss/125/1.62, ff/-40/1.98: every code's rising-edge phase within 0.1 LSB, duty within 0.5 %-points, current within 1 %; beside octal-sampler's own view |
| `blocks/phase-interp/datasheet.md` | `make datasheet BLOCK=phase-interp` (src/dervish/views/interp_datasheet.py) | its figures list against its text, against the recorded runs and this run's view comparison; re-rendered from its data (views/trace.py) |
| `reports/phase-interp-pair[-short].md` | `make pair FORM=short\|full` (src/dervish/spec/pair.py) | not judged: the system's figures beside the interpolator's own limits |

## The Verilog-A view

OpenVAF (the Reloaded build here) compiles `@(cross)` and `transition()` but ngspice's OSDI interface does not run
them (a test deck with a cross event hung; a piecewise-constant output failed the operating point), so the view is
continuous-time, like octal-sampler's:

- **Reference phase.** The eight inputs' common fundamental: x + j y = sum over k of (V(ph_k) - V(vdd)/2)
  e^(j 2 pi pos_k / 8), pos_k / 8 of a period the lag of ph_k's rising edge behind ph0's (measured: ph0, ph5, ph2,
  ph7, ph4, ph1, ph6, ph3). Only the harmonics 1, 7, 9, 15, ... of a square wave survive the sum; two first-order
  low-pass filters (0.3 T) take the 7th and 9th down to a few hundredths of a degree. Their lag, 2 atan(w tauf),
  is added back with w the angle's own rate (filtered, 0.75 T): the period is the inputs' own.
- **The ports' unequal duty.** A port's mean level enters the sum as a constant the low-pass filters pass at full
  gain against a fundamental they attenuate 4.5 times; on octal-sampler's schematic ports (their means differ by
  7 mV) that put a 0.2 LSB first-harmonic ripple on the phase per code. It is removed by subtracting a two-pole
  average (2 T) that starts at 3 T, once the filters have settled (started at t = 0 it integrated the filters'
  start-up and took 5 ns to settle); the average's phase lead is added back as well.
- **ph0's edge.** ph0 rises pi D before its fundamental's peak (D the inputs' duty, their mean level over VDD,
  filtered), plus a per-corner offset dref: ph0's own offset from the common fundamental, measured on the
  characterisation ports (octal-sampler's phase steps are not all 45 deg).
- **Output.** out rises lam[code] of a period after ph0 rises and stays high dout[code]; lam, dout and the supply
  current are the measured tables per corner. A tanh-shaped square wave of the phase behind 10 ohm (100 ohm gave
  1 ps, 0.1 LSB, of RC delay into the bench's load). The code bits pass a 100 ps first-order delay: read at once,
  a code step 20 ps before a window's end put a glitch into it.
- **Not modelled**: jitter, mismatch, the code's settling (the block's 2 ns), VDD and temperature away from the
  three characterised conditions, the input gates' capacitance (cin is the extracted wiring of one port input).

A trial of the same machinery on the schematic pair's runs (3.0 GHz, LSB 5 ps: a harder case than the laid-out
pair's 1.5 GHz, LSB 10 ps) gave the view within 0.061 LSB of the transistor-level phase at every code of the
three conditions, within 0.2 %-points of its duty and 1e-6 of its current, after the three fixes above.

On the laid-out pair (the view's own characterisation; blocks/phase-interp/datasheet.md): worst code +0.057 LSB
(tt), +0.071 LSB (ss), -0.047 LSB (ff) of the 0.1 LSB tolerance, duty within 0.24 %-points, current within
0.01 %; beside octal-sampler's view, every code's INL and DNL within 0.061 LSB of the table's.

**The comparison's bench** is the spec's own: the ports of one settled period of the transistor-level run replayed
(the Monte Carlo bench's replay), the 64-code schedule of the post-layout bench, the same measurement code (Python
edges and ngspice .meas, compared). The view runs at a 2 ps maximum step: at 5 ps, .meas found an out edge 1.4 ps
early where it fell within a step of ph0's (its `td` on a step boundary), and the two measurement paths disagreed.
The transistor-level runs behind the view cost about 1300 CPU-s each; `make va` records what the comparison needs
of them (one settled period of the ports, every code's window) in tests/cases/phase-interp-va.json, so CI compiles
and runs the committed view afresh (about 20 s a run) against recorded transistor-level figures.

**Beside octal-sampler's view**, both views in the ring-driven bench: the ring's view has ideal 45 deg steps, so the
interpolator's output moves by a constant (its dref no longer applies) and its INL and DNL per code are the table's;
the test holds each within 0.1 LSB and the output monotonic.

## The pair

`make pair FORM=full` is the issue's figure: octal-sampler's RC-extracted netlist driving the interpolator's at the
45 conditions (each at the trim code octal-sampler's trim bench picks on its extracted netlist there) and 40 Monte
Carlo samples of both blocks' mismatch together. Each is a ring-driven run of both extracted netlists over the 64
codes (266 ns, about 1300 CPU-s): about 110 000 CPU-s, four hours on 8 cores. The short form (the spec's three
conditions, whose runs the sign-off has made, and 8 samples) is published as reports/phase-interp-pair-short.md;
the full form stays in `make unmet` until it is run.
