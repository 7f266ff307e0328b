# Trim error budget of the on-chip f0 trim

All runs below are of the first cut's circuit (before the Q fix of
doc/failures.md entries 16-18, with V2's whole dummy comparator and
buffer, NS = 7); the tester after the Q fix is in the README.

The trimmed f0 error of the tester (bench tester, schematic, first cut, no
mismatch) split into signed terms from block runs at each corner's trimmed
code, QCODE 32 and the 60 mV reference. Positive: f0 above 500 kHz. Every
figure below comes from one of these commands (schematic view, ngspice 45,
the corner's models, one sample with no mismatch); their printed figures are
recorded, with the commands, in doc/results/:

| command | bench | records |
|---|---|---|
| `make large-signal` | benches/large_signal.sp: the whole analog top (rail, filter, comparators A and B, buffer and the V2 dummies, phase flip-flop, code drivers) at the tester's code, the reference at two frequencies near f0, AC at the same operating point, the tester's Q step | doc/results/large_signal.txt |
| `make gm-swing` | benches/gm_swing.sp: one unit's gm and gate capacitance against swing | doc/results/gm_swing.txt |
| `make comp-delay` | benches/comp_delay.sp: comparator rising delay at A's input (60 mV at VCM) and at B's (180, 240 mV; common mode 0, 6, 11 mV under VCM) | doc/results/comp_delay.txt |
| `make nqs` | benches/nqs.sp: unit phase at rfmode 0 and 1, the NQS lag alone, the gm3 integrator's phase, the lowest stable Q code at codes 40 and 127 | doc/results/nqs.txt |
| `make settling` | benches/settling.sp: V1's phase after the trim's code steps | doc/results/settling.txt |

The tester's codes (typ 75, slow 85, fast 67, slow_cold 66, fast_hot 91) are
the first cut's tester results; the decks select them by the corner's
temperature and supply (VDDT splits slow from fast_hot, both 70 C and
1.14 V).

## How the trim decides, and the terms

The phase flip-flop samples out_sq (comparator B on V1) on the rising edge
of ref_sq (comparator A on the pins). A code's decision flips at the
reference frequency `trim_f` where the two rising edges coincide. The search
and its rounding decision leave the code whose `trim_f` lies within half a
code step of 500 kHz. The tester then reads f0 as the peak of OUT/IN by AC,
after its two-point Q step. So, exactly,

    f0 / 500 kHz = (out_f0 / ac_fz) (ac_fz / zc_fz) (zc_fz / trim_f) (trim_f / 500 kHz) (f0(qcode) / f0(32))

with each ratio a term (all at the tester's code, QCODE 32 unless stated):

| term | ratio | what it is | run |
|---|---|---|---|
| (b1) peak | out_f0 / ac_fz - 1 | peak of OUT/IN against the frequency where V1 is in phase with the pins (small signal); the rppd lead and the losses part them | large_signal, AC |
| (b2) large signal | ac_fz / zc_fz - 1 | where V1's rising zero crossing is in phase with the pins' at 60 mV (transient), against small signal | large_signal, transient |
| (a) comparators | zc_fz / trim_f - 1 | rising delay of B (V1: about 145-175 mV, common mode a few mV under VCM) against A (60 mV at VCM), flip-flop included | large_signal, transient (in situ delays printed) |
| (d) landing | trim_f / 500 kHz - 1 | where the chosen code's decision lies; within half a code step if the terms above explain the code | large_signal |
| (e1) Q step | f0(qcode) / f0(32) - 1 | the tester reads f0 after the Q step, at qcode, not at 32 | large_signal, AC |
| (e2) tester step | (not in the product) | the tester's trim transient runs backward Euler with a 20 ns step limit; the same decision at 20 ns against 2 ns | large_signal, transient |
| (c) NQS | (not in the tester's figure) | the channel's non-quasi-static lag; the tester runs rfmode 0 | nqs |

The split of (b2) and (a) by zero crossings is the physical one: (a) is then
the in-situ delay difference of the two comparators, (b2) what an ideal
comparator pair would see. large_signal also prints the split by V1's
fundamental (t_ls_pct, t_cmp_pct): V1's rising zero crossing and its
fundamental differ by up to 30 mrad at 60 mV (even-order distortion), which
moves part of the total between the two terms; the sum is the same.

## The budget, per corner

All figures from `make large-signal` (doc/results/large_signal.txt),
schematic, one run a corner; signed, + = f0 high.

| | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| tester's code | 75 | 85 | 67 | 66 | 91 |
| V1 amplitude at 60 mV, mV differential peak | 168 | 175 | 153 | 167 | 144 |
| V1 common mode against VCM: DC / 60 mV transient, mV | -6.8 / -3.0 | -9.1 / -5.0 | -4.8 / -1.7 | -6.7 / -2.8 | -7.3 / -3.6 |
| rising delay in situ: A / B, ns | 45.4 / 28.6 | 39.8 / 32.9 | 48.4 / 26.0 | 67.5 / 25.0 | 32.7 / 34.3 |
| phase-slope Q (AC at ac_fz) | 2.87 | 2.92 | 2.70 | 2.92 | 2.75 |
| (b1) peak of OUT/IN against V1's phase zero, % | +0.23 | +0.09 | +0.46 | +0.30 | +0.38 |
| (b2) large signal, 60 mV against AC (zero crossings), % | +0.00 | +0.13 | +0.30 | -0.44 | +3.84 |
| (a) comparators A, B and flip-flop, in situ, % | -0.82 | -0.37 | -1.20 | -1.69 | -0.05 |
| (d) landing: the code's decision against 500 kHz, % | +0.56 | +0.48 | -0.09 | +0.67 | -0.13 |
| (e1) Q step: f0 at the tester's Q code against QCODE 32, % | -0.22 | -0.54 | +0.23 | -0.22 | -0.12 |
| sum of (b1) to (e1), % | -0.26 | -0.19 | -0.29 | -1.38 | +3.92 |
| product (this deck's f0 at the tester's code and Q code), % | -0.26 | -0.20 | -0.30 | -1.39 | +3.92 |
| tester's f0_err_pct (magnitude) | 0.26 | 0.20 | 0.30 | 1.39 | 3.92 |
| systematic part, (b1)+(b2)+(a)+(e1), % | -0.82 | -0.68 | -0.20 | -2.05 | +4.05 |
| half a code step at the code, % | 0.67 | 0.59 | 0.75 | 0.76 | 0.55 |
| (e2) the tester's 20 ns step against 2 ns, % (not in the sum) | +0.08 | +0.07 | +0.03 | +0.13 | -0.19 |
| split by V1's fundamental instead: (b2) / (a), % | -0.49 / -0.34 | -0.39 / +0.16 | -0.12 / -0.79 | -0.98 / -1.16 | +3.27 / +0.51 |

How well it explains the tester. The product of the terms is this deck's f0
at the tester's code and Q code, so it equals the tester's figure by
construction when both simulate the same circuit; it does, within 0.01%, at
all five corners, and it gives the signs the tester's record left out (typ
-0.26%, slow -0.20%, fast -0.30%: all low). What the budget has to show is
that the terms explain the code the tester chose: the landing (d) must lie
inside the code's rounding window (half a code step; the search keeps c + 1
only while the half-step rounding state still lags). It does at every
corner (|d| 0.09 to 0.67% against windows of 0.55 to 0.76%). So every
corner's error is its systematic part, (b1) + (b2) + (a) + (e1), plus a
landing inside the window: typ -0.82%, slow -0.68%, fast -0.20%, slow_cold
-2.05%, fast_hot +4.05%. The goal of the specification's row (4%) and of W1
(2%) is met by the systematic part only where it is under 2% less half a
step; slow_cold and fast_hot are not.

Independent block runs against the in-situ terms:
- (a): comp_delay (the comparator alone on the tuned rail, loaded as at
  fcode 0) at common mode 0 gives B (180 mV) minus A (60 mV) rising delay
  of -12.8 ns (typ), -8.1 (slow), -17.5 (fast), -17.9 (slow_cold), -6.9
  (fast_hot); in situ -16.9, -6.9, -22.5, -42.6 and +1.7 ns. At 0.055% of
  f0 a ns (2 pi f / 2Q), the block run explains (a) within 0.3% at typ,
  slow and fast, and not at slow_cold (1.4% short: A is 67.5 ns slow in situ
  against 54.4 ns in the block run) or fast_hot (0.5%). The block run puts
  B's common mode exactly where it asks; in the IP B's trip against V1's
  common mode moves with VDDT's ripple and the transient common mode, and
  B's delay moves about 3 ns a mV of common mode (below). So (a) is taken
  from the in-situ run.
- (b2): gm_swing (one unit) gives the unit's own large-signal gm and gate
  capacitance (gm_swing, 75 mV a side, outputs held): its f0 estimate
  (gm change less 0.74 x gate-charge change) is +0.98% (typ), +0.54%
  (slow), +1.68% (fast), +1.73% (slow_cold) and -0.31% (fast_hot; -0.80%
  with the outputs swinging). In situ (b2) is 0.00, +0.13, +0.30, -0.44 and
  +3.84% of error, i.e. the large-signal f0 moves by 0.00, -0.13, -0.30,
  +0.44 and -3.7%. The unit alone does not explain (b2) within 0.5% at any
  corner but slow: the unit expands, the filter at the trim's swing does
  not, and at fast_hot it compresses steeply. (b2) is taken from the
  in-situ run, and its cause inside the filter is open (below).
- (e2): the tester's trim runs with a 20 ns step limit; at that step the
  decision moves by -0.19% (fast_hot) to +0.13% (slow_cold) of f0, within
  the landing window at each corner, so the tester's codes are not an
  artefact of its step. The deck's own 2 ns step against 1 ns (typ, once):
  0.75 mrad of theta and 0.81 mrad of phi, 0.013% of f0.

## Dominant terms and causes

### fast_hot: (b2) large signal, +3.84% of a +4.05% systematic error

At the trim's swing (V1 144 mV differential peak, 72 mV a side, QCODE 32,
code 91) the filter is slower than its small-signal self: V1's rising zero
crossing is in phase with the pins' at 499.1 kHz against 518.3 kHz by AC
(large_signal, fast_hot). The trim locks the large-signal filter to
500 kHz, and the tester's AC then reads the small-signal f0 3.8% higher. The
term is small elsewhere (-0.44 to +0.30%). What it is not (hand runs of the
same circuits at fast_hot, code 91, one transient each at the variant's own
small-signal phase zero, the shift converted to f0 by the AC phase slope;
schematic, not recorded by a make target):

| variant (fast_hot, code 91, 60 mV) | V1 zero-crossing phase at the AC phase zero | as f0 |
|---|---|---|
| whole top (large_signal) | -162 mrad | -3.7% (deck's interpolation) |
| top without comparator B and the V2 dummy comparator | -157 mrad | about -2.9% |
| top without both comparators on V1/V2 and both buffers | about -190 mrad | about -3.5% (slope taken 27 kHz away: rough) |
| filter and tuned rail alone (the settling bench's circuit) | -128 mrad | -2.4% |
| the same, VDDT and VCM from ideal sources at the rail's values | -127 mrad | -2.4% |
| the same with tuned rail, gm2 unit balanced (copy, below) | -118 mrad | -2.3% |

So neither the comparators' kickback, the buffers, the rail's ripple nor
gm2's narrow-PMOS unit makes it; the filter itself does. The unit alone
(gm_swing, fast_hot, 75 mV a side) changes its gm by -0.93% (outputs held)
or -1.14% (outputs swinging as V2 does) and its gate charge by -0.8%, which
moves f0 by only -0.3% to -0.8%. The rest sits in the filter's large-signal
interaction, not yet separated: the common-mode loop (cm_ctrl, 640 unit
inverters on each pair) while V1's common mode rises 3.7 mV and carries a
2f ripple of about 4 mV, the off units' gates, and the V2 swing on the
arrays' outputs at the lowest VDDT (0.65 V). It grows with the swing: with
V1's swing cut to 61 mV (copy below) the term falls to +1.32%.

### slow_cold: (a) comparators, -1.69% of a -2.05% systematic error

Comparator A squares 60 mV at VCM; comparator B squares V1 at 167 mV, with
its common mode 2.8 mV under VCM in the 60 mV transient (6.7 mV at DC). In
situ (large_signal, slow_cold) A's rising delay is 67.5 ns and B's 25.0 ns:
B's edge comes 42.6 ns early, the flip-flop sees a lead of 134 mrad, and
the search stops with f0 1.69% low (the decision's own frequency slope,
interpolated between the two runs). The same sign and a smaller size at typ
(-0.82%), fast (-1.20%) and slow (-0.37%). Alone, the comparator is slower
at 60 mV than at 180 mV (7 to 18 ns) and B's rising delay moves about 3 ns
a mV of common mode (comp_delay), which a first reading blames; but a copy
with V1 at A's amplitude (59 mV) and its common mode at VCM leaves (a) at
-1.62% (below): the in-situ difference at slow_cold is not explained by the
comparator's amplitude or common-mode dependence, and its cause is open.

### Fixes proposed at the causes, and what a copy showed

Runs on copies of the project (spice/ files changed there only; the
worktree's blocks are unchanged), bench large_signal at the tester's code,
same commands (`signoff sim signoff/wigtrim.toml large_signal --corner C`
in the copy):

1. gm2's unit with the unit's strength ratio, so that its trip point is
   VCM: each side NMOS three W0.15/L10 in series (W/L 1/200) and PMOS
   W0.4/L10 (W/L 1/25), both 2/3 of the unit's (u2 about 0.67 u against
   0.63 u). V1's common mode then sits at VCM (DC +0.1 mV at fast_hot,
   -0.6 mV at slow_cold, against -7.3 and -6.7 mV), so B's common mode no
   longer depends on gm2. Cost seen: its three-device stack and wider PMOS
   add gate charge on V1 and on V2's dummy; at code 91 f0 falls from 518 to
   498 kHz (fast_hot), at code 66 from 493 to 472 kHz (slow_cold): C must be
   re-sized, or the codes rise about 4%. Alone it leaves (b2) at fast_hot
   (filter alone: -118 mrad against -128 mrad).
2. gm1 on its own code bus during the trim, at 3/8 of code_a
   ((code_a >> 2) + (code_a >> 3), code_a again after DONE), so that V1
   swings about Q(32) x 60 mV x 3/8 = 60 mV, the same as A's input, and the
   filter's large-signal term falls with the swing. The logic drives a
   third bus; gm1's gates are on the pins, so the resonator is unchanged,
   but gm1's on and off units load V1 differently: at fast_hot the
   small-signal phase zero at gm1 code 33 is 515.0 kHz against 518.3 kHz at
   91, a +0.64% error that the trim cannot see.

With 1 and 2 together:

| copy run, tester's code, 60 mV | fast_hot (code 91) | slow_cold (code 66) |
|---|---|---|
| V1 amplitude, mV differential | 144 -> 60 | 167 -> 59 |
| V1 common mode in the transient, mV against VCM | -3.6 -> +0.9 | -2.8 -> 0.0 |
| in-situ rising delay A / B, ns | 32.7 / 34.3 -> 34.8 / 29.8 | 67.5 / 25.0 -> 54.5 / 24.8 |
| (b2) large signal, % | +3.84 -> +1.29 | -0.44 -> +0.48 |
| (a) comparators, % | -0.05 -> -0.33 | -1.69 -> -1.62 |

- fast_hot: the dominant term falls 3x with the swing (2 alone gave +1.32%,
  so 1 adds nothing to it); with the gm1 code's +0.64% and (b1) +0.38% the
  systematic error would be about +2.0% against +4.05%. Not enough for the
  2% goal of W1 with half a code step on top. The swing reduction is the
  fix at the cause as far as it is known; the filter's own large-signal
  mechanism (common-mode loop under swing, off units' gates, V2's swing at
  VDDT 0.65 V) still has to be separated, by runs of the filter with parts
  replaced by their small-signal equivalents, before a circuit change is
  chosen for it.
- slow_cold: equal amplitude and common mode do not remove (a): B, at
  59 mV and its common mode at VCM, still switches 30 ns before A. So the
  comparator term at slow_cold is not the amplitude or common-mode
  dependence that comp_delay shows (B alone at 60 mV would be about as slow
  as A, 54 ns). A's delay in situ (54.5 ns) now equals the block run's
  (54.4 ns); B's (24.8 ns) is the outlier. Not yet separated; the
  candidates are B's drive (V1 is a 24 pF node whose differential voltage is
  not a clean sine: the crossing slope of V1 against the fundamental) and
  the comparators' coupling through VDDT (each edge moves VDDT 17 to 38 mV,
  comp_delay, and the preamp turns that into common mode). The next run is
  comparator B on a copy of the pins' waveform in situ (same circuit, B's
  input from an ideal copy of V1's fundamental) to split drive from supply.
  No circuit fix is proposed for slow_cold yet; a fix that removes
  comparator differences by construction is to swap A and B between the
  three votes (chopping) so that each comparator squares each signal, which
  cancels a fixed delay difference but not one that depends on the signal.

## Settling before a vote (W6)

`make settling` (doc/results/settling.txt): the filter with its tuned rail
(no comparators, so the phase is V1's own), QCODE 32, 60 mV at 500 kHz; the
code steps as the search steps it, 10 ns after a rising reference crossing:
64 for 8 cycles, then 96 (the second trial: the highest code any corner's
search reaches, and its largest step), then the corner's trimmed code, then
one code more (the size of the rounding step). Residual = V1's phase against
the pins, cycle by cycle, less its settled value (gear 2, 4 ns step):

| | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| one code step at the trimmed code (60 mV), mrad | 60 | 53 | 64 | 71 | 43 |
| 64 -> 96: residual 1 cycles after, mrad | -278.8 | -464.9 | 58.4 | 153.2 | -296.7 |
| 64 -> 96: residual 2 cycles after, mrad | 157.0 | -92.3 | 59.7 | -56.8 | -73.0 |
| 64 -> 96: residual 3 cycles after, mrad | 4.7 | 17.8 | -39.1 | -21.9 | -14.4 |
| 64 -> 96: residual 4 cycles after, mrad | -18.0 | 14.8 | 19.2 | 20.0 | -2.0 |
| 64 -> 96: residual 5 cycles after, mrad | 3.3 | 2.1 | -6.4 | -9.4 | -0.1 |
| 64 -> 96: residual 6 cycles after, mrad | 1.2 | -0.8 | 1.7 | 3.7 | 0.0 |
| 64 -> 96: residual 7 cycles after, mrad | -0.6 | -0.4 | -0.3 | -1.3 | 0.0 |
| 96 -> trimmed code: residual 1 cycles after, mrad | 154.9 | 142.3 | 151.6 | 131.3 | 73.2 |
| 96 -> trimmed code: residual 2 cycles after, mrad | 7.4 | 20.7 | 11.7 | -9.8 | 15.7 |
| 96 -> trimmed code: residual 3 cycles after, mrad | -6.9 | -0.7 | -2.3 | -15.1 | 3.2 |
| 96 -> trimmed code: residual 4 cycles after, mrad | -4.1 | -2.0 | -1.7 | -7.4 | 0.6 |
| 96 -> trimmed code: residual 5 cycles after, mrad | -1.5 | -1.0 | -0.7 | -2.7 | 0.1 |
| trimmed -> +1 code: residual 1 cycles after, mrad | -17.69 | -17.18 | -18.03 | -23.00 | -11.31 |
| trimmed -> +1 code: residual 2 cycles after, mrad | -3.77 | -3.68 | -4.21 | -5.37 | -2.39 |
| trimmed -> +1 code: residual 3 cycles after, mrad | -0.50 | -0.44 | -0.82 | -0.82 | -0.47 |
| cycles to stay under 1/4 code step: 64->96 / 96->c / c->c+1 | 5 / 2 / 2 | 5 / 3 / 2 | 5 / 2 / 2 | 5 / 2 / 2 | 4 / 3 / 2 |
| cycles to stay under 1/10 code step: 64->96 / 96->c / c->c+1 | 5 / 4 / 2 | 5 / 3 / 2 | 5 / 3 / 2 | 6 / 5 / 2 | 4 / 3 / 2 |
| cycles needed by the largest step (1/4 code step) | 5 | 5 | 5 | 5 | 4 |

How many cycles a vote's sample has settled: in rtl/trim_sar.sv the code
changes at a decision edge E0 and the logic reads, at each edge, the sample
the flip-flop took at the edge before; the votes are read at E(NS+1) to
E(NS+3), so they are the samples taken NS, NS+1 and NS+2 cycles after the
code changed (read from the RTL and checked in the changed-plan review, V6
to V9 of doc/design_review.rst; this budget's first draft counted one cycle
fewer). Against a quarter of a code step the largest step (64 -> 96)
settles in 4 to 5 cycles and the others in 2 to 3, so NS = 5 holds a
quarter step at the first vote and a tenth of a step (6 cycles at
slow_cold) at the second, which decides a split vote. The logic now uses
NS = 5 (67 cycles from release to DONE; it was 7).
The residual rings rather than decays at the high codes (typ, fast,
slow_cold after 64 -> 96): the filter's own frequency there (f0(96) about
600 to 660 kHz) beats against the reference. Not included: the
comparators' delay settling with V1's amplitude (it follows the same
envelope), and mismatch.

## Excess phase with non-quasi-static models (R6)

`make nqs` (doc/results/nqs.txt, schematic, five corners). The kit's
rfmode = 1 is not a switch for the non-quasi-static lag alone: it selects
the PSP-NQS model (swnqs = 5) together with the RF layout's charge geometry
(dwq +481 nm NMOS, +476 nm PMOS, other dlq and cfrw). On the unit's W0.15
devices that geometry makes the gate charge about four times larger (a
W0.15/L10 NMOS: 11.9 fF at rfmode 0, 47 fF at rfmode 1, hand AC run at tt
27 C). The bench therefore compares, on one unit (short-circuit
transadmittance phase at 500 kHz, less 180 degrees):

| corner | rfmode 0 (QS), mrad | rfmode 1 as the kit gives it, mrad | rfmode 1, rfmode 0 geometry, NQS on / off, mrad | NQS lag alone, mrad | gm3 integrator in the filter, code 72, rfmode 0, mrad (+ = lead) | lowest stable QCODE, code 40 / 127 (rfmode 0) |
|---|---|---|---|---|---|---|
| typ | -69.3 | -179.8 | -68.1 / -69.4 | -1.36 | +35.7 | 0 / 0 |
| slow | -74.3 | -193.1 | -73.0 / -74.4 | -1.41 | +53.7 | 0 / 0 |
| fast | -65.5 | -169.9 | -64.4 / -65.7 | -1.33 | +20.5 | 0 / 2 |
| slow_cold | -64.4 | -166.9 | -63.3 / -64.5 | -1.28 | +20.1 | 0 / 1 |
| fast_hot | -75.7 | -197.6 | -74.5 / -75.9 | -1.44 | +63.3 | 0 / 0 |

- The channel's non-quasi-static lag at 500 kHz is -1.3 to -1.4 mrad at
  every corner (negative: the NQS model lags slightly less than the
  quasi-static one), far under the 20 mrad at which the plan would add a
  correction (R6). The lag that matters is the quasi-static one the models
  already show (-64 to -76 mrad a unit, Cgd feedthrough and the stack's
  transcapacitance), which the rppd in series with C1 and C2 more than
  cancels: the gm3 integrator leads by 20 to 63 mrad in the filter (most at
  70 C), the W2 finding.
- With the kit's rfmode = 1 the unit lags 167 to 198 mrad; that is the RF
  geometry's gate charge, not the channel, and the drawn devices are not RF
  layouts, so rfmode = 1 is not used for the filter.
- Term (c) of the trim budget is therefore about 1.4 mrad / (2 Q) per
  transconductor in the loop: under 0.05% of f0, and not in the tester's
  figure (the tester runs rfmode 0).
- Lowest stable Q code (kick of 0.1 pC into V1, growth per cycle between
  cycles 2 and 7, at QCODE 0 and 2, interpolated; rfmode 0; the NQS lag
  alone moves it by under 0.1 code): code 40 is stable at QCODE 0 at every
  corner; code 127 needs QCODE 2 at fast and QCODE 1 at slow_cold (QCODE 0
  elsewhere), as doc/failures.md entry 5 found by hand.
- The filter itself at rfmode 1 was not run to the end: its operating point
  took minutes an analysis (first version of the bench: integrator at
  rfmode 1, -68 mrad at typ and slow_cold, again the RF geometry).

## Comparator delays at the trim's real inputs

`make comp-delay` (doc/results/comp_delay.txt): comparator alone on the
tuned rail, its input through 1 kohm a side, out into a kit flip-flop's
clock; the rail loaded by both common-mode networks and the output buffer
(about 45 uA, as at fcode 0). Rising delays, ns (the flip-flop decides on
rising edges):

| | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| A: 60 mV at VCM (rise60_ns) | 40.3 | 35.4 | 45.5 | 54.4 | 33.9 |
| B: 180 mV, CM at VCM | 27.5 | 27.3 | 28.0 | 36.5 | 27.0 |
| B: 180 mV, CM 6 mV under | 44.8 | 37.6 | 49.4 | 61.1 | 36.2 |
| B: 180 mV, CM 11 mV under | 64.4 | 54.9 | 68.1 | 78.4 | 48.2 |
| B: 240 mV, CM at VCM | 25.1 | 25.7 | 24.9 | 29.9 | 25.9 |
| B: 240 mV, CM 6 mV under | 37.0 | 32.9 | 40.2 | 49.3 | 32.7 |
| B: 240 mV, CM 11 mV under | 52.2 | 45.4 | 55.1 | 64.0 | 42.2 |
| rise and fall averaged: 60 mV / 200 mV (delay60_ns, delay200_ns) | 35.8 / 26.6 | 34.6 / 27.9 | 37.7 / 25.7 | 42.4 / 30.5 | 33.1 / 27.2 |
| VDDT ripple, mV peak to peak | 29.0 | 29.9 | 25.0 | 38.0 | 16.8 |

- A against B at common mode 0: B (180 mV) is 7 to 18 ns faster than A
  (60 mV): the amplitude dependence. The plan's target was 5 ns between 60
  and 200 mV (rise and fall averaged, delay_diff_ns: 5.9 to 12.0 ns, over it at every
  corner; doc/failures.md entry 8's 3.8-4.1 ns is not reproduced).
- B's common mode: 6 mV under VCM adds 10 to 25 ns, 11 mV adds 21 to 42 ns:
  about 3 ns a mV. This is the preamp's common-mode gain (8) times the second
  stage's (4) unbalancing the third stage's current mirror; the falling edge
  moves the other way, so the averaged delay of the first cut's bench hid it.
- The rail: with the comparator as its only load (about 10 uA) the tuned
  rail oscillated (VDDT 0.68 to 0.94 V at about 450 kHz, typ) and the
  bench's delays were void (delay60 9.2 ns, edges every 2117 ns); loaded as
  in the IP it holds, but each comparator edge still moves VDDT by 17 to
  38 mV peak to peak (vddt_ripple_mv).

## What was run, and what was not

Run: the five make targets above at the five corners (schematic, one
sample, no mismatch), and the hand variants and copy runs named above
(fast_hot and slow_cold only). Not run or not done:
- No mismatch: the comparator offsets' share (architecture section 5) is
  not in this budget.
- The cause of (b2) inside the filter at fast_hot and of B's short delay
  at slow_cold are not isolated (runs proposed above).
- The comparator fix itself (a preamp with less common-mode and amplitude
  sensitivity, or comparators on a supply of their own) was not simulated.
- The filter at rfmode 1 was left out (its operating point took minutes an
  analysis); the NQS lag is taken from one unit.
- The large-signal and comparator terms at fast_hot come from an
  interpolation whose zero lies 5 kHz outside the two frequencies run
  (503.9 and 518.3 kHz; phase curvature there under 1%, about 0.05 kHz).
- The hand variants of the top and of the filter alone (table under
  fast_hot) are not recorded by a make target; their decks were the
  large_signal and settling decks with elements removed, run by ngspice.
- doc/results/large_signal.txt: the make recipe that recorded it did not
  yet append each run's full figures; they were appended afterwards from
  each corner's run.log, copied as the run ended (said so in the file).
