# Period jitter: the transient bench, its gates, and the impulse-sensitivity estimate beside it

The spec row "period jitter <= 2 ps rms" is measured by the transient-noise bench
(`src/dervish/benches/jitter.py`, deck `templates/bench/jitter.spice.j2`):

1. `.noise` on the unit stage biased at its switching point gives the output voltage density S_v(f);
   with the node admittance Y = g_out + j 2 pi f C from the unit stage's AC bench, the stage's output
   noise current density is S_i(f) = S_v(f) |Y(f)|^2, and its white level S_i0 (median over 0.3-3 GHz)
   is what one stage injects into its ring node.
2. One white noise current source per ring node: a Gaussian of rms NA every NT = 5 ps, linearly
   interpolated (the waveform of ngspice's `trnoise(NA NT)`), NA = sqrt(S_i0 / (2 NT)). The samples are
   drawn by the bench with fixed seeds (`jitter.noise_file`: numpy's legacy `RandomState(seed)`, node k from
   column k; segment k of a condition has seed k) and played by ngspice's XSPICE `filesource`, so one deck
   gives one waveform and a jitter figure is remade exactly by its command (see "Seeds" below).
3. The ring runs >= 500 periods; the period jitter is the standard deviation of ph0's rising-edge
   periods after the start-up time, with a chi-square 95 % interval.
4. Beside it, from noiseless runs only, the impulse-sensitivity estimate (below), which the figure must
   match within a factor 1.33 either way.

## Gates: when the figure is not trusted (`jitter.gates`, held in `spec/check.py`)

A failed gate fails the row whatever the figure, and the report names the gate:

| gate | limit | why |
|---|---|---|
| noise source density / .noise density on the static biased stage (0.3-2 GHz) | 0.8 .. 1.25 | the sources inject what .noise says the stage makes |
| the noiseless control run's period jitter (numerical floor) | < 10 % of the reported jitter | the figure is noise, not the solver's time grid |
| periods in the statistic | >= 500 | the spec's count |
| transient figure / impulse-sensitivity estimate (below) | 1/1.33 .. 1.33 | an independent second estimate, tight enough that half or twice the figure fails |
| the impulse runs' shifts still moving (between the last two edges read) | <= 5 % of the largest shift | the estimate reads settled shifts |

The transient's maximum step is the noise sample interval NT = 5 ps, or NT / k with k the smallest whole
number giving at least 80 steps a period (`jitter.max_step`): at ff/-40C/1.98V the ring runs at 4.17 GHz
(240 ps) and a 5 ps step (T/48) left a noiseless floor of 0.0139 ps against a 0.062 ps jitter, failing the
floor gate; 2.5 ps (T/96) gave 0.0013 ps and 1.25 ps 0.0009 ps (one noiseless run each, 130 periods).

The mean period of the noisy run is also measured by ngspice `.meas` in the deck and compared with the
Python edge code (0.1 %), as every bench's frequency is.

## The impulse-sensitivity estimate (`jitter.isf_estimate`, issue 46)

No noise source and no second noise transient: `.noise`'s S_i0 and noiseless runs only. A small charge dq put
on ring node i at phase x of the period moves the oscillation for good by a time dt_i(x), its impulse
sensitivity; the part of the perturbation across the orbit dies away within a few stage delays. White current
noise of one-sided density S_i0 puts independent charges of variance (S_i0 / 2) dt' on every node in every
interval dt', so the timing variance one period accumulates, the period jitter, is

    sigma_T^2 = (S_i0 / 2) T  sum_i  integral_0^1 (dt_i(x) / dq)^2 dx.

dt_i(x) is measured, not modelled: per ring node one run of the noiseless control's deck (the same netlist,
start and step) with 12 charge impulses into that node (each 5 % of C VDD in 3 ps; C the unit stage's node
capacitance), one every 3 + 1/12 periods of the control's measured period, so that they fall at phases 0,
1/12, .. 11/12 of the node's own waveform; the run ends 5 periods after its last impulse. The shift each
impulse leaves is read at ph0's last rising edge before the next impulse, against the control's edge, less
the shift before it; the integral over the phase is the trapezoid rule on the circle
(`jitter.periodic_integral`). No capacitance, projection or fit enters the figure, and the runs are
independent of the noise runs: their only common input is S_i0, which the source check holds against the
sources.

Measured on octal-sampler's schematic (`dervish check octal-sampler --form short --rows period_jitter`, code 3):

| condition | transient | impulse-sensitivity estimate | transient / estimate | shifts still moving / largest shift |
|---|---|---|---|---|
| tt/27C/1.80V | 0.088 ps | 0.087 ps | 1.02 | 0.004 / 2.06 ps |
| ss/125C/1.62V | 0.160 ps | 0.152 ps | 1.05 | 0.007 / 2.62 ps |
| ff/-40C/1.98V | 0.063 ps | 0.062 ps | 1.02 | 0.006 / 1.66 ps |

The eight nodes' integrals agree within 5 % at each condition (the ring is symmetric). How many impulses: on
node r0 alone at ss/125C/1.62V a prototype deck of the same runs (not kept) gave 2.472e5, 2.448e5 and
2.445e5 (s/C)^2 with (impulses, gap, charge) = (32, 3, 1 %), (32, 3, 5 %) and (24, 4, 5 %); with 24 impulses a
node on all eight nodes at the three conditions, every second impulse alone (12) gave the same estimate within
0.3 % and every third (8) within 0.9 %. The 24 impulse runs of one form's three conditions take about 160
CPU-s on the schematic.

### On the RC-extracted netlist

`make pex BLOCK=octal-sampler`, then `dervish check octal-sampler --form full --rows period_jitter --netlist
build/pex/octal-sampler/octal_sampler.pex.rc.7e1b57b39180.spice` (the extraction sources of the committed RC
full form, key e0f4ea87633906e4; run here for issue 46, written to build/results/, not published as a report):

| condition | transient | impulse-sensitivity estimate | transient / estimate | shifts still moving / largest shift |
|---|---|---|---|---|
| tt/27C/1.80V | 0.151 ps | 0.147 ps | 1.02 | 0.004 / 2.31 ps |
| ss/125C/1.62V | 0.258 ps | 0.248 ps | 1.04 | 0.005 / 2.85 ps |
| ff/-40C/1.98V | 0.113 ps | 0.108 ps | 1.05 | 0.015 / 1.90 ps |

The transient figures are those of the committed reports/octal-sampler-spec-post-rc.md; the estimate, which
the old hand estimate missed by a factor 0.66-0.71 there, agrees as on the schematic. The eight nodes'
integrals alternate between odd and even nodes by about 5 % (tt: 1.45-1.47e5 and 1.53-1.54e5 (s/C)^2). The 24 impulse runs took
1960 CPU-s. After this run the control deck's comment on its ring-node waveforms was reworded (no element of
the circuit or the analysis changed).

The gate's factor 1.33: the transient's own 95 % interval over 545 periods is about +-6 % and the estimate
agrees within 6 %, so a figure half (ratio about 0.52) or twice (about 2.1) what its runs give fails.
`tests/test_jitter.py` plants two deliberate test bugs in copies of the project (tests/cases/bug-jitter-halved.patch,
bug-jitter-doubled.patch: the figure as half, or twice, the standard deviation of the same runs) and both fail the
row; it also holds the figure at ss/125C/1.62V within the same factor of the independent deck of
tests/fixtures/c-jitter-factor2 (0.140 ps: its own stage .noise and its own trnoise sources, 555 periods).

Until issue 46 the second estimate was a hand estimate, the charge projected on the orbit's tangent with the
unit stage's node capacitance. Its ratio to the transient was 1.31-1.37 on the schematic and 0.66-0.71 on the
RC-extracted netlist (where the ring nodes carry more capacitance than the unit stage's), and its window of
1/2 .. 2 passed a halved schematic figure (ratio 0.66) and a doubled RC one. It is gone. The committed
reports/octal-sampler-spec.md and reports/octal-sampler-spec-post-rc.md were made before issue 46: their jitter
lines name the hand estimate (README, "Reports made before issue 46").

## Seeds (issue 42)

Until issue 42 the sources were ngspice's own `trnoise`, with `setseed <segment>` before `tran`. ngspice 45
does not seed trnoise's draws that way: a one-source trnoise deck (1 kohm, 10 fF, 2 ns) run two or three
times gave as many different waveforms with each of `setseed 5` before `tran`, `.option seed=5`,
`set rndseed=5` in `.spiceinit`, `-D rndseed=5` on the command line, and `setseed 5` + `mc_source` (the
Monte Carlo benches' way, which `tests/test_spec.py::test_monte_carlo_sample_depends_only_on_its_seed`
holds for their `agauss` draws); an
independent check found one cached jitter deck of octal-sampler (ss/125C/1.62V, segment 3) giving three mean
periods in three runs, and the jitter row moving from 0.159 to 0.153 ps between two sign-offs of one design.
The bench now draws the samples itself (`jitter.noise_file`) and ngspice plays them from a file: the same
deck gives the same waveform (`tests/test_jitter.py::test_the_same_jitter_deck_gives_the_same_waveform` runs
one deck twice in fresh folders and compares the waveforms byte for byte). On the schematic the figures stay
within the statistics of the trnoise runs (`dervish check octal-sampler --form short --rows
frequency,period_jitter`, 545 periods each): tt 0.088 ps (trnoise 0.090), ss/125C/1.62V 0.160 ps (0.159),
ff/-40C/1.98V 0.063 ps (0.060); source density / .noise 1.029, 1.145, 0.908.
