# Period jitter: the transient bench, its gates, and the hand estimate beside it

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

## Gates: when the figure is not trusted (`jitter.gates`, held in `spec/check.py`)

A failed gate fails the row whatever the figure, and the report names the gate:

| gate | limit | why |
|---|---|---|
| noise source density / .noise density on the static biased stage (0.3-2 GHz) | 0.8 .. 1.25 | the sources inject what .noise says the stage makes |
| the noiseless control run's period jitter (numerical floor) | < 10 % of the reported jitter | the figure is noise, not the solver's time grid |
| periods in the statistic | >= 500 | the spec's count |
| transient figure / hand estimate (below) | 1/2 .. 2 | an independent second estimate within a factor of 2 |

The transient's maximum step is the noise sample interval NT = 5 ps, or NT / k with k the smallest whole
number giving at least 80 steps a period (`jitter.max_step`): at ff/-40C/1.98V the ring runs at 4.17 GHz
(240 ps) and a 5 ps step (T/48) left a noiseless floor of 0.0139 ps against a 0.062 ps jitter, failing the
floor gate; 2.5 ps (T/96) gave 0.0013 ps and 1.25 ps 0.0009 ps (one noiseless run each, 130 periods).

The mean period of the noisy run is also measured by ngspice `.meas` in the deck and compared with the
Python edge code (0.1 %), as every bench's frequency is.

## The hand estimate (`jitter.hand_estimate`)

No noise source, no second transient: the .noise figures and the noiseless waveform only. A white noise
current of one-sided density S_i0 flows into each ring node (capacitance C from the unit stage). A small
charge dq put on node i at time t changes v_i by dq / C. The oscillation is a stable limit cycle; the
part of a perturbation across the orbit decays within a few stage delays and only the part along the
orbit stays, as a time shift. Projecting the perturbation onto the orbit's tangent v'(t) (the vector of
all ring nodes' slopes) gives the time shift

    dt = v_i'(t) dq / (C |v'(t)|^2),      |v'|^2 = sum_j v_j'(t)^2.

White current noise puts independent charges of variance (S_i0 / 2) dt' on every node in every interval
dt', so the timing variance accumulated over one period, the period jitter, is

    sigma_T^2 = sum_i  integral over one period of  (S_i0 / 2) (v_i'(t) / (C |v'(t)|^2))^2 dt,

evaluated on the ring nodes' waveforms of the noiseless control run (the last five whole periods,
slopes by finite differences). The tangent projection is the standard first approximation of a ring
oscillator's impulse sensitivity (it is exact when the orbit's other directions are orthogonal to
it); since it neglects the non-orthogonal decay and the noise's filtering by the node pole, the
estimate is held to a factor of 2, not tighter. The measured ratios are in the spec reports' jitter
detail lines (`hand estimate`).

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
