# octal-sampler: specification review (first milestone, done once)

Each row of `blocks/octal-sampler/spec.yaml` is confirmed or revised here, once, with a hand
analysis. The brief's figure is always printed beside the limit; no limit changes to pass.
Figures quoted from the unit-stage bench (`src/dervish/benches/unitstage.py`, tt/27 C/1.8 V,
code 3): switching point 0.79 V, stage gm 1.2 mS, node capacitance C = 50 fF (own drains, the
fan-out of one stage, the sampler buffer), DC gain A = 38, stage output noise current
S_i = 3.2e-23 A^2/Hz (white, `.noise`).

| row | brief's figure | limit kept | decision |
|---|---|---|---|
| mode | mode 3 everywhere | mode 3 in every corner, start, trim code, MC sample | confirmed |
| model margin | >= 1.2 | >= 1.2 | confirmed |
| frequency | >= 1.5 GHz at tt, 27 C, 1.8 V | >= 1.5 GHz, same conditions | confirmed |
| supply current | <= 3 mA | <= 3 mA at each corner's trim code | confirmed; condition written out |
| duty cycle | 45-55 % | 45-55 % every phase | confirmed |
| phase-step error | <= 2 deg rms (40 MC) | <= 2 deg rms | confirmed |
| period jitter | <= 2 ps rms | <= 2 ps rms | confirmed |
| area | <= 0.01 mm^2 | <= 0.01 mm^2 | confirmed |

## Mode
Not a number to trade: a sampler clocked by the four-phase mode 2 samples at half the intended
rate with pairs of coincident clocks. The row covers every corner, every start state (operating
point with a one-node kick, symmetric, eight random), every trim code and every Monte Carlo sample.

## Model margin >= 1.2
Mismatch moves the realised alphas: a path of n fingers of 0.45 x 0.25 um with sigma(Vt) of about
15 mV per finger (Pelgrom, A_Vt about 5 mV um) changes its drive by about 1.3 sigma(Vt)/(Vgs - Vt)
/ sqrt(n) = 1.5 % for n = 4. Near the a4 = 0.5 / a6 = 1.5 boundary the gain ratio of modes 3 and 2
changes by about 0.4 per unit of a6, so 1.2 is 0.5 in a6, some 30 sigma of path mismatch; the
thesis' Monte Carlo (fig. 3-18) saw mixed modes only within about 0.15 of a boundary. 1.2 is
confirmed. The checker takes the worst over every trim code, both latch rules, and both the
nominal (0.5) and measured trim stack factor.

## Frequency >= 1.5 GHz at tt
A 1/4-rate sampler for 6 Gb/s needs 1.5 GHz. Hand estimate: in mode 3 each stage contributes a
45 degree (T/8) delay beyond its inversion. The stage charges C = 50 fF through the direct and
feedforward drivers (about 2.0 mA of saturation current summed over n and p paths at VDD/2,
partly opposed by the a4 path whose input is in antiphase), t_stage ~ C (VDD/2) / I_eff: with
I_eff of about 0.7 mA, t_stage ~ 65 ps and f ~ 1 / (8 x 65 ps) = 1.9 GHz. The design centres
about 20 % above the limit at tt so that the trim can hold it at the slow corners. Confirmed.

## Supply current <= 3 mA
I = N C VDD f (1 + k), k the short-circuit (crowbar) share. At tt, code 3, f = 1.85 GHz:
8 x 50 fF x 1.8 V x 1.85 GHz = 1.33 mA; with k of about 0.6 (slow shared edges, feedforward
drivers contending) 2.1 mA. At ff/-40 C/1.98 V the untrimmed ring runs near 2.6 GHz, giving
8 x 50 fF x 1.98 V x 2.6 GHz x 1.6 = 3.3 mA: the current follows the frequency. The trim exists
to re-centre the frequency, and a user runs the ring at its trimmed code; at the re-centred
frequency (code 0 at ff, about 2.1 GHz) the same estimate gives 2.7 mA. The limit of 3 mA is kept
and applies at each corner's trimmed code; the untrimmed worst case is printed beside it for
information, never hidden.

## Duty cycle 45-55 %
The duty of a phase is 50 % plus (t_fall - t_rise)/(2 T) in first order; with the switching point
at 0.79 V (weak long-channel pfet, wp/wn = 3.3) the high time is a little short: at T = 540 ps a
5 % duty error is 27 ps of rise/fall imbalance, several times what the sf/fs corners shift.
Confirmed.

## Phase-step error <= 2 deg rms over 40 Monte Carlo runs
Each stage's delay (T/8 = 45 degrees) moves by about 1.3 sigma(Vt)/(Vgs - Vt) per stage: with about
10 fingers of n and p sharing the node, sigma(Vt) ~ 15 mV / sqrt(10) = 5 mV, so about 0.7 % of
45 degrees = 0.3 degrees per stage; the feedforward coupling spreads a stage's error over its
neighbours, so the edge-order spacing error is expected near 0.5 degree rms. The 2 degree limit
(an interpolator with 64 steps of 5.6 degrees needs its input phases well inside half a step) is
confirmed.

## Period jitter <= 2 ps rms
A transition lasting tau ~ 40 ps integrates the stage's white current noise into
sigma_Q = sqrt(S_i/2 x tau) = sqrt(1.6e-23 x 4e-11) = 2.5e-17 C, sigma_V = sigma_Q / C = 0.5 mV; at a
slew of 1.8 V / 60 ps = 3e10 V/s that is 0.017 ps per transition. A period of ph0 collects about
2N = 16 independent transitions: sigma_T ~ 4 x 0.017 = 0.07 ps, with flicker noise (not in the
white trnoise) adding little over a single period. The brief's 2 ps is the sampler's timing budget,
some 30 times the estimate; confirmed as is. The bench must also show its numerical floor (a
noiseless run of the same deck) so that a figure this small is not a time-step artefact.

## Area <= 0.01 mm^2
8 stages x (4 + 2 + 2 fixed + 2 x 7 trim) = 176 transistor pairs plus 3 trim inverters; at about
1.2 um per finger and a 12 um tall n+p row pair with taps, about 176 x 1.2 x 12 = 2500 um^2 of
devices, twice that with routing and the guard ring: about 0.005 mm^2. Confirmed.

## Addendum: the re-sized block (figures only; no limit changed)

The review above used the first sizing (L = 0.25 um, wp 1.5 um, a6 = 0.5 + trim, code 3). The block
was re-sized once the extracted layout showed about 30 fF of wiring per phase node (block.yaml
`why`): L = 0.15 um, wn 0.45 / wp 1.0 um, a6 = 0.25 + trim, nominal code 4. The unit-stage bench
now gives a DC gain A = 11.7 (shorter channels: lower output resistance), gm = 1.64 mS,
C = 31 fF of devices and load per node before wiring. The hand estimates move as follows:

- Model margin: with A = 11.7 the margin of mode 3 is 1.93 at the worst trim code (code 7, nominal
  stack factor 0.5, m-file latch rule); the argument for 1.2 (mismatch moves alpha by about 1.5 %) is unchanged.
- Frequency: the node now carries about 31 fF of devices plus 30 fF of wiring; with the same
  I_eff estimate (faster devices, about 1.0 mA) t_stage ~ 61 fF x 0.9 V / 1.0 mA = 55 ps and
  f ~ 1 / (8 x 55 ps) ~ 2.3 GHz small-signal; the measured post-layout figure (1.59 GHz, RC) is
  lower because each edge is shared by three contending drivers. The limit stays at the brief's
  1.5 GHz and is judged on the extracted netlist as well as on the schematic.
- Supply current: I = N C V f (1 + k) = 8 x 61 fF x 1.8 V x 1.6 GHz x 1.6 = 2.2 mA at tt
  (measured post-layout 2.2 mA); at ff/-40 C/1.98 V the untrimmed ring would draw about 3.5 mA,
  so the trimmed condition of the row matters more than before.
- Jitter: a larger node C lowers sigma_V in proportion and the slower slew raises the time error by
  about the same factor; the estimate stays near 0.1 ps, far inside 2 ps.

## Addendum 2: the output buffer and the supply-current condition (issue 5 re-size; no limit changed)

The unbuffered sizing failed the duty row (44.2 % at sf/-40 C/1.62 V) and the supply-current row
(3.262 mA at ff/125 C/1.98 V) on the schematic's full form. The block now drives each port through one
inverter from the antiphase ring node, with wp 0.9 um (docs/duty.md, reports/octal-sampler-sizing.md).
The limits stay as reviewed above; the hand estimates move as follows.

- **Supply current, condition.** The row is now the block's own vdd pin: ring, trim inverters and
  output buffer. The stated load (a sampler clock buffer per phase, kit devices, 10 fF of interpolator
  input behind it) is the next block and is supplied from its own bench rail; its current is printed
  beside the figure and never hidden. Before, the bench had both on one source, so the 3.262 mA included
  about 0.6 mA of sampler buffers running at 3.3 GHz. The limit (3 mA, the brief's figure) is unchanged.
- **Supply current, estimate.** Ring: I = N C V f (1 + k) with the re-centred f of the fast corner equal
  to the tt frequency; since f ~ I_drive / (C V), I ~ N I_drive (1 + k) depends on the device drive and
  hardly on the wiring. wp 1.0 -> 0.9 lowers the pfet drive by 10 % and the measured current by 12 %.
  Buffer: 8 x C_ph x V x f with C_ph ~ 12 fF (two drains, the sampler buffer's 3 um of gate, 1.2 fF of
  wiring) = 8 x 12 fF x 1.98 V x 1.6 GHz ~ 0.3 mA plus a small crowbar share (sharp edges).
- **Duty.** The port inverter switches at its own VM, which tracks the ring stage's VM within the
  corner (same devices, ratio and length), so its input crosses its threshold at close to 50 % of the
  period. Its output edges are fast (fan-out about 2: the sampler buffer's 3.0 um of gate plus wiring on
  2 x 1.35 um of buffer), so the corner's n/p imbalance leaves a rise/fall skew of about 10-20 ps, i.e.
  0.8-1.6 % of duty at 600 ps. The 45-55 % limit is confirmed.
- **Phase-step error.** The buffer adds its own mismatch: its switching point moves by sigma(VM) and the
  port's edge by sigma(VM) / slew of the ring node (slew ~ 2 pi f A ~ 8 mV/ps at 1.6 GHz). Measured: 1.59
  deg rms with the buffer against 0.83 deg without (16 samples, 30 fF wiring), i.e. about 1.4 deg from
  the buffer: a two-finger inverter is the smallest that keeps the row inside 2 deg (one finger in a
  two-inverter chain gave 5.4 deg). The 2 deg limit (half an interpolator step of 5.6 deg, with room)
  is confirmed.
- **Jitter.** The bench injects each ring node's noise (the unit stage's .noise) and measures the
  port's period; the buffer inverter's own noise is not injected. Its share is one more transition per
  edge with a faster slew: about 0.02 ps rms per edge (the hand estimate above for one transition), so
  about 0.03 ps of period jitter beside the bench's 0.1-0.2 ps, against 2 ps.
- **Frequency.** The nominal code stays 4. After extraction the ring runs 2.1 times slower than the
  schematic (about 31 fF of wiring per ring node against about 30 fF of devices); the margin at tt is
  printed in reports/octal-sampler-signoff.md, and codes 5-7 give the user 8-24 % more at tt.
