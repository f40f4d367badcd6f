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
