# The FRO/MFRO mode model, derived by hand

Source: Han (2008), chapters 2, 3 and 5 and the appendix m-files (`../shared/seeds/`, INDEX.md).
Code: `src/dervish/model/fro.py` (vectorised), `tests/mfile_port.py` (literal port of fro.m / mfro.m).

## Notation

An N-stage ring has nodes ph0 .. ph(N-1). Stage i drives ph_i from ph_{i-k} through an
inverter of relative strength a_k (k = 1 .. N-1, a1 = 1 is the direct path, indices mod N).
With every inverter a transconductance a_k gm into a shared node of resistance R / sum(a)
and capacitance C sum(a), the node time constant stays RC and the DC gain of a unit
inverter is A = gm R. For a sinusoidal mode ph_i = A0 sin(wt + theta i), theta = 2 pi k/N:

    |H| = -A sum_k a_k cos(k theta) / sum_k a_k                       (5-5)
    beta = atan(Y/X) (+ pi if X < 0),  X = sum a_k cos((1-k) theta), Y = sum a_k sin((1-k) theta)
    gamma = theta - beta - pi   (must lie in (-pi/2, 0]: what a first-order stage can give)
    f0 / fT = -(1/A) sum a_k sin(k theta) / sum a_k cos(k theta)       (5-7), fT = gm / (2 pi C)

A mode is admissible when -pi/2 < gamma <= 0; the dominant mode is the admissible (or
latching) mode with the largest |H| above 1. The code reports its **margin**: its gain
divided by the gain of the next admissible or latching mode.

The equations are the linear eigenvalues of the circulant ring: substituting
ph_i ~ exp(s t + j theta i) into (1 + s RC) v_i = -(A / sum a) sum a_k v_{i-k} gives
s RC = A G(theta) - 1 with G = -sum a_k exp(-j k theta) / sum a. Re(A G) is (5-5): the
growth rate of the mode from the symmetric operating point. Once the amplitude saturates the
effective gain falls until |H| = 1; then w RC = -Im/Re, which is (5-7). Modes k and N-k are
complex conjugates (the same real waveform travelling the other way); the phase condition keeps
the one with positive frequency.

## (a) The four-stage FRO [1, a, 0] and its crossover at a = 0.5

theta = pi/2, pi, 3pi/2 for modes 1, 2, 3.

| mode | sum a_k cos k theta | gain A(...) | X, Y | beta | gamma | phase condition |
|---|---|---|---|---|---|---|
| 1 (pi/2) | 0 + a cos(pi) = -a | A a / (1+a) | X = 1, Y = -a | -atan a | atan(a) - pi/2 | in (-pi/2, 0]: admissible for a > 0 |
| 2 (pi) | -1 + a | A (1-a)/(1+a) | X = 1-a, Y = 0 | 0 (a < 1) | 0 | gamma = 0: **latch** (zero frequency) |
| 3 (3pi/2) | -a | A a / (1+a) | X = 1, Y = a | atan a | pi/2 - atan a | in [0, pi/2): fails (conjugate of mode 1) |

Mode 1's gain rises with a, mode 2's falls; they are equal when a = 1 - a, **a = 0.5**, where all
three gains equal A/3 (5 for A = 15). Below 0.5 the latch (mode 2) grows faster from the
operating point; above 0.5 the four-phase mode 1 does, at f0/fT = 1/(A a) (eq. 5-7 with
sin(pi/2) + a sin(pi) = 1 and cos(pi/2) + a cos(pi) = -a). Mode 1 also needs gain > 1:
a > 1/(A-1) = 0.071, always true above the crossover. For a > 1 mode 2 has X < 0, beta = pi and
gamma = -pi (= pi after wrapping); the m-files call that a latch too, and flip its gain sign
(see the latch-rule variant below). Tested in `tests/test_model.py` (both sides and the equality).

## (b) Sign convention: from mode k to measured phase steps

In the model ph_i = sin(wt + theta i): ph_i **leads** ph_(i-1) by theta = 360 k/N degrees,
equivalently its rising edge comes (N-k)/N of a period *after* ph_(i-1)'s. The benches measure it
so: with t_i the rising-edge time of ph_i in a settled window and T the period,

    step_i = -360 (t_i - t_(i-1)) / T   mod 360        (degrees, in [0, 360))
    k      = round(step_i N / 360) mod N               (must agree for every i)

- Plain five-stage inverter ring: each stage inverts and delays by td, T = 10 td. ph_(i-1) rises
  at 0, ph_i falls at td and rises at td + T/2 = 0.6 T, so step = -216 = 144 degrees: **mode 2**
  (theta = 4 pi / 5), as Table 2-1.
- octal-sampler in mode 3: step = 135 degrees; rising edges come in the order ph0, ph5, ph2,
  ph7, ph4, ph1, ph6, ph3, every 45 degrees: eight distinct phases. (This is the order a phase
  interpolator must take them in; the datasheet prints it.)
- A mode k with gcd(k, N) = g > 1 has only N/g distinct phases: octal mode 2 gives ph_i and
  ph_(i+4) in phase (four-phase), mode 4 is the zero-frequency latch.

## (c) The thesis' 0.7 and 0.6 against the model's 0.5

The model's 0.5 is a small-signal statement: from the symmetric operating point, which mode
grows fastest. The 0.7 figure (ref. [15] of the thesis, quoted in 3-1) and the 0.6 seen in the
thesis' own simulation are large-signal: a ring that has already latched sits with half its
transistors off and half in triode. In that state the direct inverter of a stage holds its output
against the feedforward inverter, which pushes the other way; the latch is a DC solution as long as
the direct path (strength 1) wins the contention, i.e. roughly while a < 1, where mode 2's gain
A(1-a)/(1+a) is still positive. So between 0.5 and about 1 both states can be stable: the
operating-point start follows the model and oscillates just above 0.5, a start near a latched
pattern may stay latched, and the threshold one *measures* depends on the start state. 0.6 and
0.7 lie inside that band. The thesis' remedy (3-1) is a = 1, where mode 2's gain is zero. The
project compares 0.7 and 0.6 with 0.5 in `reports/quad-clock-crossover.md`; neither is a pass mark.

## The latch-rule variant (`latch_rule="physical"`)

The m-files flag a latch in two cases: gamma = 0, and gamma = pi with the gain's sign flipped.
A zero-frequency mode (sum a_k sin k theta = 0, always so at theta = pi) is a real DC eigenvector
of the linearised ring with eigenvalue s RC = |H| - 1 where |H| = -A sum a_k cos(k theta)/sum a,
**unflipped**. It latches when |H| > 1. At gamma = 0 (X > 0) that is what the m-files compute.
At gamma = pi (X < 0) the unflipped |H| is negative: the pattern decays faster than RC, it is the
most stable pattern there is, not a latch. Flipping the sign turns a strongly decaying pattern
into a spurious "latch".

For octal-sampler's family [1,0,0,a4,0,a6,0], mode 4 (theta = pi) has
|H| = A (1 - a4 - a6) / (1 + a4 + a6): a genuine latch for a4 + a6 < 1 - (1 + a4 + a6)/A
(the small corner near the origin), and *no* mode for a4 + a6 > 1, where the m-files report
"latch" with gain A (a4 + a6 - 1)/(1 + a4 + a6). That is the latch the thesis calculates at large
a6 (fig. 5-13 / 5-14) and notes does not appear in simulation. The physical rule keeps gamma = 0
latches only when their gain exceeds 1 (the m-files already require gain > 1 for dominance) and
never flags gamma = pi. Both rules are kept: `analyse(..., latch_rule="mfile")` is the literal
port, `"physical"` the variant; reports show both columns.

What neither rule captures: large-signal latches with no small-signal counterpart, such as the
"feedforward-path latch" of fig. 3-5(b) for a >> 1, and bistability (see (c)). The benches find
those; the model does not.

## Static latches: the large-signal rule (`dervish.model.static_latch_patterns`)

The small-signal model answers "which pattern grows fastest from the symmetric operating point".
A ring can also hold a *static* binary pattern that is not a small-signal eigenvector at all. Treat
each inverter as a switch of strength a_k (n and p sized for equal drive): node i is pulled up by
the paths whose input is low and down by those whose input is high. A pattern x_0..x_(N-1) is a
static latch when, at every node, the paths holding x_i outweigh the others:

    x_i = 1:  sum{a_k : x_(i-k) = 0} - sum{a_k : x_(i-k) = 1} > 0     (and the mirror for x_i = 0)

Examples, each a test in `tests/test_model.py`:
- any even inverter ring [1, 0, ...]: the alternating pattern, held with margin 1 (Table 2-1's latch);
- four-stage FRO [1, a, 0]: alternating pattern held with margin 1 - a for a < 1, which is the large-
  signal reason for the band 0.5 < a < 1 in (c); at a = 1 the contention ties and no strict latch exists;
- [1, 0, 0, a4, 0, 0, 0] with a4 > 1: x(i-4) = not x(i) (for example 00001111) is held by the a4 path
  against the direct path: the thesis' "feedforward-path latch" (fig. 3-5(b)), which the
  small-signal model cannot predict. The mode grid (reports/octal-sampler-modegrid.md) finds it at
  a4 = 2, a6 = 0 from every start, including the operating point.

A pattern found by this rule is a candidate second stable state; whether a start reaches it (its
basin) is for the simulator. With ties the outcome is decided by the device asymmetry (switching
point 0.79 V, not VDD/2), so the rule counts strict majorities only and the benches decide the ties.
octal-sampler has no static latch pattern at any trim code.

## Realised strengths: the admittance variant (`dervish.model.admittance`, issue 17)

The thesis' stage (Han 2008, "Analysis of Feedforward Ring Oscillators and Its Application to High-Speed
Multiphase Clock Generation", section 5-1 "MFRO analysis", fig. 5-2 and
eqs. 5-1 .. 5-7) is a set of transconductors a_k gm into one R and one C. Two things differ in a real
stage: a path's strength is its transconductance at the switching point in its own loading (trim
stacks, different input nodes), and every path also couples its input to its output through
capacitance. The path-strength bench (`dervish.benches.unitstage.measure_paths`, template mode
`paths`) measures both on the block's own stage with every input and the output at VM (the ring's
operating point), the output held there by a source, one input at a time driven by AC:

- gm_k: the output's short-circuit current per volt on path k's input; **realised alpha_k = gm_k / gm_1**;
- cf_k: the capacitive part of that current (input to output: gate-drain overlap plus the drain's
  share of the channel charge, which follows the gate);
- cr_k: the current into the node per volt on the output of the fan-out stage that the node drives
  through path k (the bench splits the fan-out replica by path; in saturation this is mostly overlap,
  so cr_k < cf_k: the coupling is not reciprocal);
- the node: g and C to AC ground (fan-out gates, drains, output buffer, sampler load).

First-order fits y(jw) = y0 + jw y1 over 0.1 .. 10 GHz (about the stage's fT, above every mode's frequency)
give these numbers; the bench reports the
worst relative misfit.

**Eigenvalues.** Node i draws (g + sC) v_i and receives (-gm_k + s cf_k) v_(i-k) from its own paths and
s cr_k v_(i+k) back from the stages it drives. With v_i = exp(j theta i + s t), theta = 2 pi m / N:

    s_m = -(g + sum_k gm_k e^(-jk theta)) / (C - sum_k cf_k e^(-jk theta) - sum_k cr_k e^(+jk theta))

one eigenvalue per spatial mode, in closed form. Define H_m = 1 + s_m C / g. With cf = cr = 0,
H_m = A G(theta) with A = sum gm / g and G = -sum alpha_k e^(-jk theta) / sum alpha_k: Re(H) is (5-5),
-arg(H) is gamma, Im(H) / (Re(H) A) is (5-7). The variant therefore keeps the model's vocabulary:
gain = Re(H) (ranks the growth rates Re(s_m) exactly), gamma = -arg(H), the physical latch rule
(a zero-frequency mode is a latch when its gain exceeds 1; a negative gain is no mode), the dominant
mode, and its margin over the next admissible or latching mode.

**What the couplings change.** Take every path's couplings in proportion to its strength,
cf_k = alpha_k cf, cr_k = alpha_k cr, S = sum alpha_k, kappa = S / C, and write G = x + jy. Then

    s_m C / g = (A G - 1) / (1 + kappa (cf + cr) x + j kappa (cf - cr) y)
    Re(s_m) C / g = [(A x - 1)(1 + kappa (cf + cr) x) + A kappa (cf - cr) y^2] / |1 + kappa (cf + cr) x + j kappa (cf - cr) y|^2

- The sum cf + cr adds a capacitance in proportion to the thesis' gain x: the mode whose paths swing
  most against each other also carries the most Miller charge. On its own this only compresses the
  ranking (the gains' order is kept).
- The difference cf - cr, non-zero because the coupling is not reciprocal, adds A kappa (cf - cr) y^2
  to the growth: it favours the mode with the larger Im G, the faster mode. The one-pole model cannot
  see it, and it can reorder two modes whose gains are close.

**The four-stage FRO [1, a, 0].** Mode 1: G = (a + j)/(1 + a); the latch (mode 2): G = (1 - a)/(1 + a),
y = 0. At a = 1/2 both have x = 1/3 (the thesis' crossover, (a)), and there

    Re(s_1) - s_2 = (g/C) kappa (cf - cr) A y_1^2 / (1 + kappa (cf + cr)/3)^2 > 0     (y_1 = 2/3)

so the oscillating mode already grows faster at 0.5 and the crossover moves below it. To first order
in kappa (cf - cr) (the slope of the two growth rates in a at 0.5 is (4/3)(A + kappa (cf + cr)) /
(1 + kappa (cf + cr)/3)^2):

    a* = 1/2 - (1/3) kappa (cf - cr) A / (A + kappa (cf + cr)),   kappa = (1 + a*) / C ~ 3 / (2 C)

`tests/test_model.py` checks the closed form against this expansion; reports/quad-clock-crossover.md
gives the bench's threshold (the closed form on the measured admittances, interpolated between sweep
points) beside the finger-ratio 0.5 and the measured one.

**Checked without a model.** `dervish.benches.growth` runs the ring from its operating point with a
kick a thousand times smaller than the OP start's, takes the spatial DFT of the ring-node deviations
and fits every mode's growth rate and frequency over the linear window (every node within 3 mV of
VM). reports/octal-sampler-modegrid.md prints the fastest mode of that run beside the variant at every
grid point, and the rates where the finger-ratio model and the OP start differ.

**The disagreeing grid point (a4, a6) = (0.5, 2.0)**, decided by the bench (figures in
reports/octal-sampler-modegrid.md): the realised low-frequency strengths equal the finger ratios (the
paths are whole unit fingers, no trim at code 0), so the thesis model on realised alpha still says
mode 2. It is not a large-signal effect either: the ring's own linear start-up grows mode 3 (the
8-phase mode, close to fT) slightly faster than mode 2, because mode 3's Im G is much larger and
the non-reciprocal coupling term A kappa (cf - cr) y^2 outweighs mode 2's gain lead. The variant on
the measured admittances reproduces both growth rates and ranks mode 3 first, with a small margin. So
it is "a measured strength across the boundary", once strength includes the path's capacitive
coupling at the mode's own frequency; the random starts still split between mode 3 and mode 2 there
(bistability, listed in the report), which is the next paragraph.

**Why the OP start follows the small-signal ranking and random starts need not.** Expand each
inverter as -A u + B u^3 around VM and average over the fast oscillation: the amplitudes r_m of two
growing modes obey r_m' = r_m (sigma_m - b_m (|G_m|^2 r_m^2 + 2 |G_n|^2 r_n^2)) with b_m proportional
to Re G_m (u^3 projected on mode m: 3|w_m|^2 w_m + 6|w_n|^2 w_m). Cross-saturation is twice
self-saturation, so the single-mode state m resists mode n whenever sigma_n < 2 (x_n / x_m) sigma_m
(x = Re G, sigma = A x - 1 in units of 1/RC), i.e. whenever A x_n + 1 > 2 x_n / x_m: for two growing
modes of comparable gain (x_n ~ x_m, A x > 1) it always holds, so both limit cycles are stable
(strong competition). From a small kick every mode starts at the same tiny amplitude, the fastest
reaches saturation first and suppresses the others: the OP start follows the true small-signal
dominance (the variant's). A random start puts finite amplitudes into every mode, and the outcome
follows the initial amplitudes (the basins), not the growth rates. No large-signal variant is needed
for the OP start; bistable points are listed from the random starts, never chosen away.
