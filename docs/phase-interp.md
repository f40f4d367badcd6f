# phase-interp: an 8-to-64-step phase interpolator beside octal-sampler (issue 18)

The block takes octal-sampler's eight ports and a 6-bit code and puts the rising edge of one output,
`out`, at code x 5.625 deg behind ph0's (plus a fixed delay). This page is the hand analysis written
before the sizing, then what the benches measure and how (`dervish check phase-interp`).

## 1. What it must do, in numbers

octal-sampler runs at about 3.0 GHz on the schematic (tt/27 C/1.8 V, trim code 3: T = 330 ps); its trim
re-centres the other corners on that frequency (ss/125/1.62 at code 7: 2.85 GHz, ff/-40/1.98 at code 1:
3.35 GHz). So

- the phase spacing of adjacent edges is T/8 = 41 ps (37-44 ps over the short form's corners);
- 1 LSB = T/64 = 5.2 ps: the DNL limit (0.5 LSB) is 2.6 ps, the INL limit (1 LSB) 5.2 ps;
- the current limit, 1 mA at 1.8 V and 3 GHz, pays for C V f: 1 mA / (1.8 V x 3.0 GHz) = 185 fF switched
  once a period, everything included (mux, drivers, 16 legs, the mixing node, the output and its load).

(After layout the ring runs at about half that frequency, the spacing doubles to about 80 ps and the
LSB to about 10 ps; issue 19 re-measures there.)

## 2. The code split and the code-to-phase map

Eight phases give eight sectors of 45 deg; 64 steps need 8 per sector. Code c5..c0:

- sector k = c5 c4 c3 picks the pair (e_k, e_k+1) of the edge order e0..e7 = ph0, ph5, ph2, ph7, ph4, ph1,
  ph6, ph3 (mode 3: 45 deg apart);
- weight w = c2 c1 c0 puts w of 8 identical legs on the later phase e_k+1 and 8 - w on e_k.

The ideal map is phase(code) = 45 k + 5.625 w = 5.625 code deg. Why 3 + 3 and a thermometer of legs,
not a binary-weighted bank: each code step moves exactly one leg from one phase to the other, so a step
is set by one leg's strength (DNL by one leg's mismatch, sigma / 8 of the sector), and there is no major
carry (a binary bank switches 1 against 4 + 2 + 1 legs at w = 3 -> 4).

The pair always holds one even and one odd slot, so the block has two 4-way muxes: the even group (slots
0, 2, 4, 6 = ph0, ph2, ph4, ph6) onto node e, the odd group (slots 1, 3, 5, 7 = ph5, ph7, ph1, ph3) onto
node o. Odd index b = k >> 1, even index a = ((k + 1) >> 1) mod 4. Slice j of the 8 follows o when

    t_j = u_j XOR c3   (j = 1..7, u_j = [w >= j]),   t_8 = c3,

so the number of slices on o is w in an even sector (o is the later phase) and 8 - w in an odd one (e is
the later phase). Across a sector edge (w = 7 -> next sector, w = 0) one more slice joins the later phase
and the group that changes its port is the one with no slice on it: the map is one leg per code all the
way round, 63 -> 0 included. tests/test_phase_interp.py evaluates the gate list as logic for all 64 codes.

Every port drives exactly one mux input (a tri-state inverter), selected or not, so no code changes any
port's load and with it its edge time (the reference ph0 included).

## 3. The slew argument

Model (src/dervish/model/interp.py): the 8 legs each deliver a current I once their input has switched;
the mixing node m reaches its threshold when it has moved a charge Q* = 8 I tau (tau: the node's delay
when all 8 legs switch together). Early edge at 0, late edge at Delta = T/8, w legs on the late one:

    (8 - w) t + w max(t - Delta, 0) = 8 tau.

If m crosses after the late edge arrived, t* = tau + w Delta / 8: exactly linear. If it crosses before,
only the early legs count, t* = 8 tau / (8 - w): a curve inside the sector and a step at its edge. Every
w is in the linear case iff tau >= Delta: **the mixing node must be slower than the phase spacing.** With
a 0-to-threshold delay tau, a 10-90 % edge of about 1.6-2.5 tau: the issue's "1.6-2.5 times the spacing".
For our 41 ps spacing, m's 10-90 % edge should be 65-100 ps; at tt it is 55 ps falling (out's rising
edge) and 66 ps rising, 1.3-1.6 times the spacing (measured at code 0; the legs are minimum nfets, 0.42 um,
in series with their enable device; 16 leg drains and the output inverter on m). The fit of the model to
the measured tt curve gives tau / spacing = 0.69 (reports/phase-interp-spec.md).

What the model leaves out and the benches show (blocks/phase-interp/attempts.yaml):
- contention: the legs still on the late phase hold m with their other device until the late edge comes;
  this pulls the curve toward the late phase and is why the falling edge (m rising through the weaker
  pfets, against nfets) is worse than the rising one;
- a disabled leg whose input device sits next to m shares its floating inner node with m at its input's
  edge; the legs here have their enable devices next to m (attempt 3: this alone took the tt DNL from
  -0.9 .. +0.4 LSB to -0.19 .. +0.09 LSB);
- slew conditioning across the corners: the ring's trim holds the spacing nearly constant, while the
  interpolator's own speed follows the corner. The design keeps m's edge within the linear range from
  ss/125/1.62 (slow: m must still swing fully in half a period, 175 ps) to ff/-40/1.98 (fast: it must still
  be slower than 37 ps) with the leg size alone; a trim of the slew capacitance from octal-sampler's own
  trim code is the next lever if the full form asks for it.

## 4. Definitions of the figures

For each code the bench measures, over every settled period of its window, the lag of out's rising edge
behind ph0's rising edge at VDD/2 and ph0's period T there; phase(code) = lag / T x 64 in LSB, unwrapped
so that it follows the code. The 64 steps (code -> code + 1, and 63 -> 0 across the period) add up to
exactly 64 LSB, one period, so the mean step is 1 LSB by construction:

- DNL(code) = phase(code + 1) - phase(code) - 1 LSB (64 values, 63 -> 0 included);
- INL(code) = phase(code) - code - mean over the codes of (phase - code): the mean offset (the chain's
  delay) removed;
- monotonic: every step > 0 (the row counts the steps that are not);
- the falling edge the same way, out's falling edge behind ph0's falling edge (reported, not judged);
- duty: (out's falling - rising edge) / its period, per code; current: the interpolator's own supply
  pin averaged over each code window (octal-sampler and the sampler buffers on their own rails).

## 5. Benches

- **Ring-driven** (benches/interp.py, templates/bench/interp.spice.j2): octal-sampler's schematic at the
  trim code its own trim bench picks for the condition; every port keeps its sampler clock buffer load and
  drives the interpolator; out drives the same load. The code steps through 0..63 in one circuit (one
  transient per condition: start-up 3.5 ns, then 1.5 ns per code, measured after 0.4 ns).
- **Monte Carlo** of the interpolator's own mismatch (tt_mm, seeds 1..8 short, 1..40 full): the kit's
  mismatch switch is global, so octal-sampler is replaced by its nominal port waveforms: one settled
  period of the tt ring-driven run (1 ps grid), replayed as periodic PWL sources. Same 64-code sweep.
- **Second path**: ngspice .meas in the deck (templates/bench/meas_interp.j2) measures every code's first
  period (ph0's period, out's rising lag, falling lag, duty, current) independently of the Python edge
  code; the two must agree within benches/interp.MEAS_TOL (0.15 LSB in phase) or the run stops.

## 6. Mismatch, by hand

The step between two codes is one leg moving from one phase to the other: a leg's strength error
delta gives a DNL of about delta (in LSB) at that step. A minimum leg nfet (0.42 x 0.15 um) has a
current mismatch of roughly 5-8 % (the kit's narrow-device mismatch is above the area law,
reports/octal-sampler-mismatch.md): DNL sigma about 0.05-0.1 LSB, far inside 0.5. The INL is dominated
by the path of each port: its mux tri-state and the group's driver add a delay error per port (sigma of
a few per cent of their 60-70 ps, about 1-2 ps = 0.2-0.4 LSB) that shows directly at the codes where
that port carries all eight legs, and an even/odd skew that bends each sector. With 40 samples the worst
is about 2.3 sigma.

## 7. The planted fault

One weight leg at half strength in a copy of the netlist must fail the DNL row (tests/test_phase_interp.py,
`make faults`). A leg's nfet side is two series devices at the kit's minimum width (0.42 um), so "halved"
is twice the length. Measured at the row's three conditions (octal-sampler at its picked trim code):

- one device only (slice 4's o-side input nfet): DNL 0.314 / 0.482 / 0.392 LSB at tt / ss / ff (the block:
  0.178 / 0.356 / 0.421): not caught; one series device at half W/L costs the leg only about a third of its
  current;
- one device only (slice 1's e-side input nfet, whose step w = 0 -> 1 is where the block's own DNL is most
  negative): 0.443 / 0.470 / 0.432 LSB: not caught either;
- the leg's whole pull-down (both series nfets of slice 1's e-side leg at twice their length): the fault the
  test keeps (faults.halve_interp_leg).

So a single device of a leg at half strength moves the DNL by 0.15-0.4 LSB: inside the limit where the
block's own DNL is small. The row catches a leg at half strength, not one of its two devices.

## 8. Where it stands (schematic, issue 18)

- The short form (tt/27/1.8, ss/125/1.62, ff/-40/1.98 driven by octal-sampler at its picked trim code, and
  8 Monte Carlo samples) meets every judged row: reports/phase-interp-spec.md. The area is an estimate
  until the layout (issue 19), so the table's overall verdict stays FAIL by rule.
- The full form's Monte Carlo on its own, 40 samples (reports/phase-interp-mc.md), does not: 11 of 40
  samples have a |DNL| above 0.5 LSB (worst 0.674), 3 of 40 an |INL| above 1.0 LSB (worst 1.180), and the
  duty reaches 55.4 %. Every sample stays monotonic (smallest step 0.415 LSB).
- Where the mismatch comes from (the 8 short-form samples against the nominal curve): the DNL's random part
  is about 0.12-0.17 LSB rms inside the sectors and at their edges alike: the legs' minimum-width nfets
  (one leg = one step); the INL's part is each sector's mean offset (up to 0.57 LSB), the port's own path
  (mux tri-state, driver). The levers: legs of 4x the area (half the sigma) with drivers and mux scaled to
  keep the edges, within the current budget (0.59 mA worst now, 1.0 mA allowed); the duty's corner spread
  (47-54 % nominal) leaves about 1 % for mismatch at ff.
- The interpolator loads octal-sampler's ports: its mux input (2.4 um n / 2.52 um p, sized so that the
  pulse survives ss) beside the sampler buffer slows each port's rising edge (to about 100 ps 10-90 at tt)
  and pulls the ports' own duty to about 43.8 % (tt), 42.2 % (ss), 45.7 % (ff) at VDD/2, below octal-
  sampler's 45 % row (measured from the ring-driven runs' port waveforms; octal-sampler's own bench
  loads the ports with the sampler buffer only). The system needs either a lighter interpolator input
  (an always-on small inverter per port before the mux: tried, blocks/phase-interp/attempts.yaml, it lost
  the pulse at tt and ss as sized) or a stronger port pull-up in octal-sampler; issue 20's system bench will hold both.
- The 45 conditions of the full form were not run in this issue's time (each is a 125 ns ring-driven run of
  about 4 CPU minutes); `make check BLOCK=phase-interp FORM=full` runs them and writes the summary that
  `make unmet` reads. Until then every row stands there as not measured on this design, and so do the
  layout rows (RC-extracted netlist) until issue 19.
