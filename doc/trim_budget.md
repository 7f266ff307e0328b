# Trim error budget of the on-chip f0 trim

The trimmed f0 error of the tester split into signed terms per corner, for
today's circuit: the one after the Q fix (doc/failures.md, entries 16-18:
gm2_bit, cm_ctrl with an eighth of the gate area, the larger MIM share) and
with the whole comparator and buffer on V2 (entry 28). Positive: f0 above
500 kHz.

The figure to explain is the tester's (bench tester, CI run at commit
3613d3c, schematic, no mismatch; doc/results/signoff_values.md), signed from
its f0_err_signed_pct:

| | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| tester's code | 75 | 90 | 63 | 63 | 93 |
| tester's Q code | 32 | 37 | 27 | 30 | 34 |
| tester's f0 error, % | +0.22 | -1.07 | +1.33 | -0.57 | +2.38 |

The aim (design review W1) is a trimmed error of at most 2% at every corner
(the specification's row is 4%, its stretch row 3%); fast_hot misses it.

Every figure of the budget below comes from one command, `make
large-signal` (benches/large_signal.sp, doc/results/large_signal.txt),
schematic, ngspice 45, the corner's models, one sample with no mismatch, run
at commit c97dc17 (spice/ as at 3613d3c). The record's five corners were
run two at a time by `signoff sim signoff/wigtrim.toml large_signal
--corner C --out build/ls_C` and assembled in the layout of the make target
(the file's first line says so); 517-778 CPU-s a corner (typ, with its 1 ns
check, the most). The other records named here (gm-swing, comp-delay, nqs,
settling) are of the first cut's circuit and were not run again:

| command | bench | records | circuit of the record |
|---|---|---|---|
| `make large-signal` | benches/large_signal.sp: the whole analog top (rail, filter, comparators A and B, buffer and the V2 dummies, phase flip-flop, code drivers) at the tester's code, the reference at two frequencies near f0, AC at the same operating point, the tester's Q step | doc/results/large_signal.txt | today's (c97dc17) |
| `make gm-swing` | benches/gm_swing.sp: one unit's gm and gate capacitance against swing | doc/results/gm_swing.txt | first cut (1120b2b) |
| `make comp-delay` | benches/comp_delay.sp: comparator rising delay at A's input (60 mV at VCM) and at B's (180, 240 mV; common mode 0, 6, 11 mV under VCM) | doc/results/comp_delay.txt | first cut (1120b2b) |
| `make nqs` | benches/nqs.sp: unit phase at rfmode 0 and 1, the NQS lag alone, the gm3 integrator's phase, the lowest stable Q code at codes 40 and 127 | doc/results/nqs.txt | first cut (21ae2bf) |
| `make settling` | benches/settling.sp: V1's phase after the trim's code steps | doc/results/settling.txt | first cut (1120b2b) |

The deck selects the tester's code by the corner's temperature and supply
(VDDT at the first operating point splits slow from fast_hot, both 70 C and
1.14 V: 0.90 against 0.65 V); it computes the Q code itself by the tester's
two-point step, and gets the tester's Q code at all five corners.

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
| (a) comparators | zc_fz / trim_f - 1 | rising delay of B (on V1, about 150-190 mV) against A (60 mV at VCM), flip-flop included | large_signal, transient (in-situ delays printed) |
| (d) landing | trim_f / 500 kHz - 1 | where the chosen code's decision lies; within half a code step if the terms above explain the code | large_signal |
| (e1) Q step | f0(qcode) / f0(32) - 1 | the tester reads f0 after the Q step, at its Q code, not at 32 | large_signal, AC |
| (e2) tester step | (not in the product) | the tester's trim transient runs backward Euler with a 20 ns step limit; the same decision at 20 ns against 2 ns moves the landing | large_signal, transient |
| (c) NQS | (not in the tester's figure) | the channel's non-quasi-static lag; the tester runs rfmode 0 | nqs (first cut) |

The split of (b2) and (a) by zero crossings is the physical one: (a) is then
the in-situ delay difference of the two comparators, (b2) what an ideal
comparator pair would see. large_signal also prints the split by V1's
fundamental (t_ls_pct, t_cmp_pct): V1's rising zero crossing and its
fundamental differ by 20 to 29 mrad at 60 mV (even-order distortion), which
moves part of the total between the two terms; the sum is the same.

## The budget, per corner

All figures from `make large-signal` (doc/results/large_signal.txt),
schematic, one run a corner, today's circuit; signed, + = f0 high.

| | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| tester's code / Q code (this deck's Q step gives the same) | 75 / 32 | 90 / 37 | 63 / 27 | 63 / 30 | 93 / 34 |
| VDDT, V | 0.812 | 0.904 | 0.708 | 0.958 | 0.650 |
| V1 amplitude at 60 mV, mV differential peak | 169 | 187 | 147 | 158 | 152 |
| V1 common mode against VCM: DC / 60 mV transient, mV | +0.1 / +4.9 | -0.4 / +5.4 | +0.5 / +4.2 | -0.4 / +4.0 | +0.6 / +5.2 |
| rising delay in situ: A / B, ns | 38.5 / 22.8 | 35.4 / 25.1 | 41.7 / 21.6 | 54.6 / 21.2 | 32.0 / 25.6 |
| phase-slope Q (AC at ac_fz) | 2.97 | 3.27 | 2.60 | 2.76 | 3.06 |
| (b1) peak of OUT/IN against V1's phase zero, % | +0.31 | +0.05 | +0.67 | +0.48 | +0.26 |
| (b2) large signal, 60 mV against AC (zero crossings), % | +0.74 | +0.74 | +0.98 | +0.61 | **+3.50** |
| (a) comparators A, B and flip-flop, in situ, % | -0.87 | -0.56 | -1.26 | -1.60 | -0.51 |
| (e1) Q step: f0 at the tester's Q code against QCODE 32, % | +0.00 | -0.83 | +1.00 | +0.42 | -0.33 |
| systematic part, (b1)+(b2)+(a)+(e1), % | +0.18 | -0.60 | +1.40 | -0.08 | +2.92 |
| (d) landing: the code's decision against 500 kHz, % | +0.05 | -0.47 | -0.06 | -0.43 | -0.49 |
| sum of (b1) to (e1), % | +0.22 | -1.07 | +1.34 | -0.52 | +2.42 |
| product (this deck's f0 at the tester's code and Q code), % | +0.22 | -1.07 | +1.33 | -0.53 | +2.39 |
| tester's f0 error (CI run at 3613d3c), % | +0.22 | -1.07 | +1.33 | -0.57 | +2.38 |
| sum less the tester's figure, % | +0.00 | +0.00 | +0.01 | +0.05 | +0.04 |
| half a code step at the code, % | 0.67 | 0.56 | 0.79 | 0.79 | 0.54 |
| (e2) the tester's 20 ns step against 2 ns, as a term, % | +0.01 | -0.00 | -0.01 | +0.03 | -0.21 |
| landing as the tester's 20 ns trim decides it, (d) - (e2), % | +0.04 | -0.46 | -0.05 | -0.46 | -0.29 |
| split by V1's fundamental instead: (b2) / (a), % | +0.27 / -0.41 | +0.30 / -0.11 | +0.55 / -0.83 | +0.04 / -1.04 | +3.03 / -0.05 |

How well it explains the tester. The product of the terms is this deck's
f0 at the tester's code and Q code; it equals the tester's figure within
0.04% at every corner (both simulate the same circuit at the same code; the
deck's AC has 283 Hz points and a parabola through the peak, the tester's
400 points a decade), and the signed sum of the terms within 0.05%, inside
the 0.5% asked of the budget. What the budget has to show beyond that is
that the terms explain the code the tester chose: the landing (d) must lie
inside the code's rounding window, half a code step (the search keeps c + 1
only while the half-step rounding state still lags). It does at every
corner: |d| is 0.05 to 0.49% against windows of 0.54 to 0.79%, and 0.04 to
0.46% once the tester's own 20 ns step (e2) is taken into the landing. Two
corners sit near the window's edge (slow -0.47 of 0.56, fast_hot -0.49 of
0.54 at 2 ns; -0.46 and -0.29 at the tester's step): a term moved by a few
tenths of a percent (mismatch, the 20 ns step) would move their code by
one. So each corner's error is its systematic part plus a landing inside
the window: typ +0.18%, slow -0.60%, fast +1.40%, slow_cold -0.08%, fast_hot
+2.92%. Against the 2% aim a systematic part must stay under 2% less half a
step (1.46% at fast_hot's code, 1.21% at fast's): fast_hot's is 1.46% over
that, and fast's (+1.40%) 0.19% over, so fast meets 2% today only because
its code lands near the middle of its window (-0.06%).

What the Q fix changed (against the first cut's budget, below): V1's DC
common mode is now within 0.6 mV of VCM (it was 4.8-9.1 mV under), and in
the 60 mV transient it sits 4.0-5.4 mV above VCM (it was 1.7-5.0 mV under);
B's rising delay fell from 25-34 ns to 21-26 ns. The comparator term (a) is
still negative everywhere and largest at slow_cold (-1.60%, A 54.6 ns
against B 21.2 ns) but is now offset there by (b1), (b2) and (e1). The Q
step's own term (e1) grew: about -0.17 to -0.20% of f0 a Q code away from 32
(slow -0.83% at 37, fast +1.00% at 27): the Q step changes gm2's on and off
units on V1, which the trim at QCODE 32 cannot see.

## Dominant terms and causes

### fast_hot: (b2) large signal, +3.50% of a +2.92% systematic error

At the trim's swing (V1 152 mV differential peak, 76 mV a side, QCODE 32,
code 93, VDDT 0.65 V, the lowest of the corners) the filter is slower than
its small-signal self: V1's rising zero crossing is in phase with the pins'
at 495.0 kHz against 512.3 kHz by AC. The trim locks the large-signal
filter (trim_f 497.5 kHz, a landing of -0.49%) and the tester's AC then
reads the small-signal f0. The same term is +0.61 to +0.98% at the other corners, at swings of 147 to 187 mV;
so it is not the swing alone but the swing at fast_hot's bias. The other
terms at fast_hot are small and partly cancel: (b1) +0.26, (a) -0.51, (e1)
-0.33%.

Hand runs at fast_hot split it further: copies of the project in which only
the named part differs (a copy's spice/ or bench deck changed there, never
this worktree's spice/), each run as `signoff sim signoff/wigtrim.toml
large_signal --corner fast_hot` in the copy; schematic, one run each, code
93, QCODE 32, the same deck and its interpolation. Not recorded by a make
target (481-545 CPU-s each):

| run (fast_hot, code 93) | V1, mV | ac_fz, kHz | (b2) zero crossings / fundamental, % | (a), % | A / B delay, ns | trim_f, kHz |
|---|---|---|---|---|---|---|
| large_signal as recorded (60 mV reference) | 152 | 512.33 | +3.50 / +3.03 | -0.51 | 32.0 / 25.6 | 497.53 |
| reference at 30 mV (the deck's two source amplitudes halved) | 87 | 512.33 | +1.35 / +1.05 | -0.61 | 38.1 / 28.2 | 508.60 |
| B squares an ideal copy of V1 (two VCVS; B's input no longer on V1) | 152 | 515.43 | +3.34 / +2.86 | -0.51 | 32.0 / 25.7 | 501.32 |
| A, B and V2's dummy comparator on an ideal copy of VDDT's DC value | 152 | 512.59 | +3.12 / +3.05 | -0.32 | 30.2 / 25.3 | 498.68 |
| gm1 at code 46 (93 >> 1) on its own bus, 60 mV | 86 | 510.75 | +1.62 / +1.22 | -0.34 | 33.5 / 28.3 | 504.33 |
| gm1 at code 34 ((93 >> 2) + (93 >> 3), 3/8) on its own bus, 60 mV | 65 | 509.99 | +1.22 / +0.85 | -0.27 | 34.0 / 29.6 | 505.19 |

What they show:
- The term is the filter's own. Comparator B's load and kickback on V1
  carry 0.16% of it (+3.34 against +3.50%), and the comparators' edges on
  the rail 0.38% (+3.12%; by V1's fundamental nothing: +3.05 against
  +3.03%). So about 3.0% of the 3.5% is in the filter at the trim's swing,
  as the first cut found with the comparators and buffers removed.
- It falls steeply with V1's swing: by the fundamental +3.03% at 152 mV,
  +1.22% at 86 mV, +0.85% at 65 mV (about the 1.3th to 1.6th power of the
  swing); with the reference at 30 mV (V1 87 mV, gm1 at its full code)
  +1.05%, so gm1's own 30 mV a side adds about 0.2% at 60 mV.
- The comparator term (a) at fast_hot is not B's interaction with V1 (the
  ideal copy leaves it at -0.51%); it is B's rising delay (25.6 ns at
  152 mV) against A's (32.0 ns at 60 mV); the ideal rail trims it to
  -0.32%. It shrinks as B's input approaches A's (-0.27% at 65 mV).
- Which part of the filter makes the large-signal shift (gm compression of
  gm3/gm4 at 76 mV a side on VDDT 0.65 V, the common-mode loop: V1's common
  mode rises 5.2 mV in the transient, the off units' gates) is still not
  separated; the first cut's unit run (gm_swing, fast_hot) gave only -0.3 to
  -0.8% of f0 from one unit's gm and gate charge.

### The change proposed for fast_hot: gm1 at 3/8 of the code during the trim

Since the term follows V1's swing and gm1 sets that swing without entering
the resonator (gm1's gates are on the pins, its drains on V1), the least
disturbing change is to lower gm1 while the search runs and give it the
code again after DONE: gm1 on a code bus of its own, driven during the
trim with (code_a >> 2) + (code_a >> 3) (3/8: two shifts and a 6-bit add in
rtl/trim_sar.sv, or the same sum in the top's code drivers), and code_a
after DONE and on the loaded path (TRIM_EN = 0). spice/filter.spice then
takes gm1's 14 code lines as ports of their own and spice/wigtrim.spice
gets 7 more kit inverter pairs for them. What stays as it is: the
resonator (gm3, gm4, C1, C2), gm2 and the Q step, the comparators, the
reference (60 mV, as the specification's row asks), every figure taken
after DONE (AC f0, Q, HD3, noise, power), and the search's sequence and
cycle count. What changes in the trim: V1 swings 65 mV instead of 152 mV
at fast_hot; gm1's on and off units load V1 differently, so the
small-signal phase zero during the trim falls from 512.33 to 509.99 kHz
(-0.46%), an error the trim cannot see; and B's input comes close to A's.

At fast_hot, code 93 (the run above and the recorded one):

| term at fast_hot, % | today | gm1 at 3/8 during the trim | gm1 at 1/2 |
|---|---|---|---|
| (b1) + (e1): the tester's f0 against V1's phase zero, gm1 at 93 | -0.08 | -0.08 | -0.08 |
| gm1's code during the trim: ac_fz(93) / ac_fz(trim code) - 1 | 0 | +0.46 | +0.31 |
| (b2) large signal (zero crossings) | +3.50 | +1.22 | +1.62 |
| (a) comparators | -0.51 | -0.27 | -0.34 |
| systematic part: out_f0 at the Q code / trim_f - 1 (the terms' product) | +2.89 | +1.33 | +1.51 |
| at the window's edge: systematic part + half a step (0.54%) | 3.43 | 1.87 | 2.05 |

So 3/8 brings fast_hot under 2% for any landing in its window (1.33%
systematic, 1.87% at the window's edge; the decision at code 93 would lie at
505.2 kHz, so the search would settle one code lower, near 92, and read
about +1.3%); half the code is not enough at the window's edge (2.05%).
A smaller share than 3/8 would cut (b2) further but adds to gm1's loading
term and slows B (its delay approaches A's only near A's 60 mV).

The same change at the other corners (copies with gm1 at 3/8 of the
tester's code from ideal level sources, `signoff sim ... large_signal
--corner C` in the copy; today's figures in brackets; the systematic part
as the ratio, the tester's f0 at its Q code against the copy's trim_f):

| gm1 at 3/8 during the trim | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| gm1's code during the trim | 27 | 33 | 22 | 22 | 34 |
| V1 amplitude, mV | 64 (169) | 72 (187) | 54 (147) | 57 (158) | 65 (152) |
| gm1's code term, % | +0.04 | +0.07 | +0.08 | +0.06 | +0.46 |
| (b2) large signal, % | +0.55 (+0.74) | +0.52 (+0.74) | +0.55 (+0.98) | +0.55 (+0.61) | +1.22 (+3.50) |
| (a) comparators, % | -0.76 (-0.87) | -0.41 (-0.56) | -1.12 (-1.26) | -1.48 (-1.60) | -0.27 (-0.51) |
| systematic part, % | +0.13 (+0.17) | -0.61 (-0.61) | +1.18 (+1.39) | +0.02 (-0.10) | +1.33 (+2.89) |
| at the window's edge (\|systematic\| + half a step), % | 0.80 | 1.17 | 1.97 | 0.81 | 1.87 |

(slow's copy ran with rshunt 1e10, the tester's trim setting: with the
deck's 1e12 it stopped with 'timestep too small'; see the last section.)
Every corner then stays within 2% for any landing in its rounding window,
fast with the least margin (1.97% at the window's edge; today 2.18%). The
comparator term (a) hardly moves with B's swing (fast: -1.26 to -1.12% with
B at 54 mV, closer to A's 60 mV than before), which is the open question of
entry 24: with V1 at 54 to 72 mV, near A's 60 mV, B's rising delay is
still 4 to 27 ns shorter than A's (most at slow_cold, 25.8 against 52.4 ns). A fix of
the comparator term (A and B swapped between votes, or the preamp's
common-mode sensitivity) would widen fast's margin; it was not simulated.

### The other corners

- fast (+1.33%, systematic +1.40%): the positive terms are the Q step
  (e1, +1.00%: the tester's Q code 27 is five under 32), (b1) +0.67% and
  (b2) +0.98%, offset by the comparators (a) -1.26% (A 41.7 ns at 60 mV,
  B 21.6 ns at 147 mV). Within 2% only because its code lands near the
  middle of its window; at the window's edge it would read about 2.2%.
- slow (-1.07%): the Q step (e1, -0.83% at Q code 37) and a landing of
  -0.47% near the window's edge (-0.56%); systematic -0.60%.
- slow_cold (-0.57%): the comparator term is still the largest (a, -1.60%:
  A 54.6 ns, B 21.2 ns, as in the first cut), offset by (b1) +0.48, (b2)
  +0.61 and (e1) +0.42%; systematic -0.08%.
- typ (+0.22%): (b2) +0.74 against (a) -0.87%; systematic +0.18%.
- The comparator term (a) is negative at every corner: B's rising delay
  (on V1) is 6 to 33 ns shorter than A's (on the pins). The gm1 copies below show that this is
  not B's larger input: with V1 at 54 mV at fast (A's input is 60 mV), B
  still rises 19 ns before A (26.3 against 45.1 ns) and (a) is -1.12%.

## The first cut's budget (records at commit 21ae2bf), for comparison

`make large-signal` on the first cut's circuit (before the Q fix; codes
typ 75, slow 85, fast 67, slow_cold 66, fast_hot 91), same deck and terms;
the record was replaced by today's and stays in the history at 21ae2bf:

| first cut, % | typ | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| (b1) peak | +0.23 | +0.09 | +0.46 | +0.30 | +0.38 |
| (b2) large signal (zero crossings) | +0.00 | +0.13 | +0.30 | -0.44 | +3.84 |
| (a) comparators | -0.82 | -0.37 | -1.20 | -1.69 | -0.05 |
| (e1) Q step | -0.22 | -0.54 | +0.23 | -0.22 | -0.12 |
| systematic part | -0.82 | -0.68 | -0.20 | -2.05 | +4.05 |
| tester's figure (first cut, signed) | -0.26 | -0.20 | -0.30 | -1.39 | +3.92 |

The Q fix moved (b2) up by 0.6 to 1.1% at every corner but fast_hot
(+3.84 to +3.50%) and brought V1's common mode to VCM; slow_cold's
comparator term stayed (-1.69 to -1.60%) but is now offset by the other
terms, so slow_cold went from -2.05 to -0.08% of systematic error.

## Settling before a vote (W6): first cut's circuit, not run again

`make settling` (doc/results/settling.txt, recorded at commit 1120b2b on the
first cut's circuit; not run on today's): the filter with its tuned rail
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

## Excess phase with non-quasi-static models (R6): first cut's circuit, not run again

`make nqs` (doc/results/nqs.txt, schematic, five corners, recorded at commit
21ae2bf on the first cut's circuit; not run on today's). The kit's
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

## Comparator delays at the trim's real inputs: first cut's circuit, not run again

`make comp-delay` (doc/results/comp_delay.txt, recorded at commit 1120b2b
with the first cut's rail load; not run on today's): comparator alone on the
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

Run for this budget (today's circuit, schematic, no mismatch, ngspice 45):
`make large-signal`'s five corners (as said above, two at a time with
--out), and the hand runs in copies named in the fast_hot section (fast_hot,
and gm1 at 3/8 at the other four corners). The copy at slow with gm1 at
3/8 stopped with 'timestep too small' at node iref (1.48 us into its first
transient) with rshunt 1e12 and was run again with rshunt 1e10, the
tester's trim setting (doc/failures.md, entries 14 and 29). Not run or not
done:
- The tester was not run; its figures are the CI run's at 3613d3c.
- gm-swing, comp-delay, nqs and settling were not run again on today's
  circuit; their sections above are the first cut's.
- No mismatch: the comparator offsets' share (architecture section 5) and
  the tester over samples (make tester-mc) are not in this budget.
- The proposed change was simulated only as copies with gm1's code from
  ideal level sources at a fixed code; neither the logic, the top's code
  drivers nor a trim of the changed circuit (a search from reset) was run,
  so the codes it would settle on are estimated from trim_f, not simulated.
- The cause of (b2) inside the filter at fast_hot is not isolated (gm
  compression of gm3 and gm4 at VDDT 0.65 V, the common-mode loop, the off
  units' gates).
- The Q step's term (e1), about 0.17 to 0.20% of f0 a Q code, was not split
  (gm2's on and off units' capacitance on V1 against its phase).
- The deck's step check (e2) changes only the step (20 ns); the tester's
  trim also runs reltol 1e-3 and rshunt 1e10, which the deck does not copy.
- The large-signal and comparator terms come from a linear interpolation
  between two frequencies (2.5 to 3.2 kHz apart, 11.9 kHz at fast_hot);
  the zero-crossing zero lies outside them by 1.2 to 3.0 kHz, by 5.4 kHz at
  fast_hot, and trim_f by up to 2.9 kHz (fast_hot). The phase is close to
  linear over such spans (first cut: curvature under 1%, about 0.05 kHz),
  and a third frequency was not run to check it on today's circuit.
