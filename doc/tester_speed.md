# Tester run time: where the time goes, and what was changed

The tester (benches/tester.py) runs the production sequence on the whole
circuit at transistor level: the f0 trim from reset through the real
comparators, the kit flip-flop and trim_sar (Icarus in d_cosim), then the
two-point Q step, f0, Q and noise by AC and .noise, and HD3 by a transient.
The trim transient is almost all of its time.

## Profile of the first cut's trim transient

Runs: hand runs of the tester's trim deck at typ (schematic), each a
window of 22 us (the operating point in reset, release at 2 us, ten
reference cycles, the first decision not yet reached), with ngspice's
`rusage all`. CPU seconds were taken on a machine shared with other runs,
so the iteration counts, which do not depend on the load, are the figure
to compare; about 3.2 ms of CPU an iteration when the machine was lightly
loaded (matrix load, that is the PSP103 device evaluations of about 640
MOS devices, is 90% of it; factor and solve under 7%).

| run | method | reltol | trtol in effect | largest step | accepted / rejected points | transient iterations | lead glitches |
|---|---|---|---|---|---|---|---|
| v2 | backward Euler | 1e-3 | 1 | 20 ns | 8,134 / 5,363 | 48,552 | 0 |
| v3 | gear 2, chgtol 0.3 fC | 1e-4 | 1 | 20 ns | 15,533 / 8,447 | 68,868 | 0 |
| v4 | as v2, `.options trtol=20` | 1e-3 | 1 (the option is overridden) | 20 ns | 8,134 / 5,363 | 48,552 | 0 |
| v7 | backward Euler, `set xtrtol=7` | 1e-3 | 7 | 20 ns | 3,782 / 1,265 | 34,212 | 5 |
| v11 | as v7, chgtol 0.3 fC | 1e-3 | 7 | 20 ns | 12,507 / 9,453 | 68,394 | 0 |
| v12 | as v7 | 1e-3 | 7 | 5 ns | 6,654 / 1,186 | 37,231 | 0 |
| v13 | as v12, abstol 1e-11 | 1e-3 | 7 | 5 ns | 6,616 / 1,147 | 35,755 | 1 |
| v14 | as v7 | 1e-3 | 7 | 10 ns | 4,693 / 1,227 | 34,180 | 5 |
| v15 | as v2, bypass = 1 | 1e-3 | 1 | 20 ns | (as v2) | 48,552 | - |
| T2 | as v12, no logic (code 96 from sources) | 1e-3 | 7 | 4 ns | 8,671 / 1,098 | 39,893 | - |

The first cut's own settings (backward Euler, reltol 1e-4, trtol 1) cost
about 20 CPU-s a microsecond over its 214 us (252,938 points, 4,000 to
4,600 CPU-s a corner). From the operating point in reset they did not
converge (v0, v8: gmin and source stepping failed, then the transient
operating point failed).

What the runs show:
- ngspice sets trtol to 1 when the circuit holds XSPICE parts (the logic's
  d_cosim and bridges): the truncation-error bound is seven times tighter
  than usual, and `.options trtol` does not change it; `set xtrtol=7`
  in .spiceinit does ("Override trtol to 7 for xspice 'A' devices").
- Most points lie at the comparators' edges: six clusters a cycle (the
  rising and falling edges of comparator A, comparator B and the dummy
  comparator on V2), 60 to 130 points an edge at steps of 5 to 10 ps on
  the 0.3 ns output edges, and 40% of all tries rejected there. Between
  edges the step reaches the largest step allowed.
- Iterations, not points, set the time: 3.6 to 7 a point; with longer steps
  the points fall but the iterations a point rise (v7 against v12).
- With trtol 7 and steps over 5 ns between edges, the kit flip-flop's
  stored state was seen to flip at other comparators' edges (lead
  glitches in v7, v13, v14): its internal nodes hold charges under
  ngspice's chgtol, so the truncation error does not see them. A tighter
  chgtol cures it at twice the points (v11).
- Second-order steps from the operating point stopped with 'timestep too
  small' at the release (v9, v10).

## Full-length trims with the faster settings

Hand runs of the whole trim (the operating point in reset, release at
2 us, NS = 5: 146 us) on the first cut's circuit:

| run | corner | settings (backward Euler, reltol 1e-3) | outcome | transient iterations |
|---|---|---|---|---|
| tester | typ | trtol 7, largest step 4 ns | stopped at 20.2 us: 'timestep too small, cause unrecorded' | - |
| tester | fast_hot | trtol 7, largest step 4 ns | stopped at 27.0 us, same message | - |
| F3 | typ | as above, itl4 = 100 | stopped at 20.2 us | - |
| F5 | typ | trtol 7, largest step 2 ns | stopped at 46.4 us | 207,358 to there |
| F6 | typ | trtol 7, 4 ns, rshunt 1e10 (40 us run) | ran | 72,956 |
| F7 | typ | trtol 7, 4 ns, rshunt 1e9 (40 us run) | stopped at 31.7 us | - |
| F10 | typ | trtol 3, largest step 10 ns | stopped at 22.8 us | - |
| F9 | typ | trtol 1 (ngspice's own with XSPICE parts), largest step 20 ns | ran: code 75 by the first cut's search path, 66 cycles, no lead glitch | 337,548 (97,756 points, 40,879 of them rejected) |

So trtol stays at 1 (doc/failures.md, entry 20). The cost that is left is
the number of comparator edges and the number of cycles:
- V2's whole dummy comparator switches at every zero crossing of V2 (a
  third of the edge clusters); replicas of its input stage that do not
  switch were tried and withdrawn, since they made HD3 10-20 dB worse
  (doc/failures.md, entry 28), so those edges remain;
- NS = 5 settling cycles a decision (from 7): 67 cycles from release to
  DONE instead of 83 (rtl/trim_sar.sv gives the settling argument);
- the power window is 2 cycles after DONE (was 7);
- HD3 settles 6 cycles and takes 4 into the FFT (was 12 and 10); that deck
  has no XSPICE part, so ngspice's trtol is 7 there, and it keeps the
  first cut's backward Euler with reltol 1e-4.

## Side by side: the first cut's settings against today's (same circuit)

Both on the first cut's circuit (commit 3df0f7a), schematic, signoff sim of
the tester. The first cut's rows were made by the first cut's own
benches/tester.py; `--ref` (`make tester-ref`) selects the same settings in
today's tester, but `make tester-ref` itself has not been run. Today's rows
are the tester's own settings. Records: doc/runs/.

| corner | settings | code | f0, kHz | f0 error | Q | HD3, dBc | noise, uVrms | power, mW | cycles | lead glitches | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | first cut's (ramp, reltol 1e-4, NS 7) | 75 | 498.69 | -0.262% | 2.7319 | -59.98 | 114.95 | 0.1591 | 82 | 0 | 5,033 |
| typ | today's (operating point, reltol 1e-3, NS 5) | 75 | 498.69 | -0.262% | 2.7319 | -59.93 | 114.95 | 0.1579 | 66 | 0 | 1,196 |
| fast_hot | first cut's | 91 | 519.60 | +3.919% | 2.6856 | -53.83 | 119.22 | 0.1438 | 82 | 0 | 4,705 |
| fast_hot | today's (the reltol 1e-3 try stalled at 113 us; run again at 3e-4) | 91 | 519.596 | +3.919% | 2.6856 | -53.78 | 119.22 | 0.1436 | 66 | 0 | 3,070 |

At both corners the code is the same and f0 (read by AC at that code)
agrees within 0.001%; Q within 0.01%, HD3 within 0.05 dB; the power differs
by up to 0.8% because today's window is two cycles right after DONE and the
first cut's seven. Today's settings cost 1,196 and 3,070 CPU-s here (the
second with a stalled first try), against 5,033 and 4,705.

## Side by side on today's circuit: make tester-ref against the tester

Today's circuit (the Q fix of doc/failures.md entries 16-18), schematic, no
mismatch. The reference rows are `make tester-ref` at c97dc17 (records
doc/runs/tester_ref_typ_c97dc17.txt and tester_ref_fast_hot_c97dc17.txt:
the first cut's settings, a supply ramp, reltol 1e-4, NS = 7); the tester's
rows are the CI run at 3613d3c (the same circuit and tester settings; the
commits between them changed neither), before the trim's operating point
held the reset code (entry 38). The third row is a hand run of the tester's
trim deck from that CI run at fast_hot with the logic built with NS = 7 and
the run lengthened to 88 cycles (reltol 1e-3, 20 ns; 376,050 iterations,
1,328 CPU-s), to separate the settling count from the solver settings.

| corner | settings | code | f0, kHz | f0 error | Q | qcode | HD3, dBc | noise, uVrms | power, mW | cycles | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | make tester-ref | 75 | 501.08 | +0.217% | 2.978 | 32 | -58.79 | 114.65 | 0.1582 | 82 | 5,297 |
| typ | tester (CI) | 75 | 501.083 | +0.217% | 2.978 | 32 | -58.66 | 114.65 | 0.1570 | 66 | 1,166 |
| fast_hot | make tester-ref | 94 | 516.67 | +3.334% | 2.974 | 34 | -59.47 | 114.73 | 0.1447 | 82 | 4,833 |
| fast_hot | tester (CI) | 93 | 511.911 | +2.382% | 2.947 | 34 | -59.29 | 114.66 | 0.1437 | 66 | 1,056 |
| fast_hot | trim deck only, NS = 7 | 93 | - | - | - | - | - | - | - | - | 1,328 (trim) |

- typ: the same code and f0 within 0.001%: met.
- fast_hot: not met. The reference settings land one code higher (94, f0
  +3.33%) than the tester (93, +2.38%). The tester's trim with NS = 7 also
  gives 93, so the difference is the solver's (reltol 1e-4 against 1e-3,
  or the supply ramp), not the settling count. The decision is marginal:
  the trim budget (doc/trim_budget.md, make large-signal with a 2 ns step
  and reltol 1e-4) puts code 93's rounding decision 0.05% inside the edge
  of its window (landing -0.49% against half a step of 0.54%), so a
  numerical error of that size flips it; the budget's finer step supports
  93. The same happened at slow in the trim-deck runs of entry 38 (code 91
  with the reset code held in the operating point, 90 with the fallback
  settings). So at a corner whose landing lies near the edge of its window
  the tester's figure carries one code step (about 1% of f0) of solver
  uncertainty; the tester does not detect it.

## Stops of the trim's first try: slow (operating point) and fast (mid-run)

In the CI run at 3613d3c (schematic, no mismatch) the trim's first try
(backward Euler, reltol 1e-3, rshunt 1e10, largest step 20 ns) stopped at
slow and at fast, and both corners took the fallback (reltol 3e-4,
rshunt 1e12). Hand runs of the trim deck alone (ngspice-45, one thread):
copies of the CI run folders' decks with the first try's options, then
decks written by the tester's own generator after the change below.
Iterations are ngspice's 'Total iterations' (on a stopped run ngspice counts
the transient's iterations and time twice, so its 'Transient iterations'
is not used there); CPU-s is ngspice's analysis time.

| run | corner | deck | window | outcome | iterations | accepted / rejected points | CPU-s |
|---|---|---|---|---|---|---|---|
| s1 | slow | CI first try (code 0 in the operating point) | op | operating point failed: gmin stepping stalled at 2.3e-9, source stepping at 21.4%, transient op failed, NaN at every node | 9,847 | - | 29 |
| s_inv | slow | as s1, code 64 held in the operating point | 3 us | ran (operating point by dynamic gmin stepping) | 6,145 | 970 / 544 | 17 |
| f1 | fast | CI first try | 33 us | stopped at 32.0073 us, timestep 2.5e-20, 1,414 iterations on the last point | 73,889 | 12,026 / 8,211 | 231 |
| fi1 | fast | as f1, code 64 in the operating point | 33 us | ran | 73,087 | 12,008 / 8,008 | 234 |
| f3 | fast | as f1 with `noopiter` (op by gmin stepping alone) | 6 us | stopped at 5.01014 us; `set ngdebug`: 'node iref is nan' in the transient | 12,866 | 1,931 / 1,367 | 39 |
| v_klu | fast | as f3, KLU | 6 us | stopped at 5.00972 us | 12,899 | 1,928 / 1,367 | 41 |
| v_t10 | fast | as f3, largest step 10 ns | 6 us | ran | 12,864 | 2,334 / 1,354 | 37 |
| v_t5 | fast | as f3, largest step 5 ns | 6 us | ran | 13,457 | 2,822 / 1,226 | 43 |
| v_r3 | fast | as f3, reltol 3e-4 | 6 us | ran | 25,806 | 4,253 / 3,664 | 82 |
| g10 | fast | generator, code 64 in the op, largest step 10 ns | 146 us | stopped at 26.81 us | 57,278 | 10,047 / 5,562 | 169 |
| g10 | slow | as above | 146 us | operating point converged; stopped at 68.03 us | 140,683 | 26,078 / 14,162 | 450 |
| g20 | typ | generator, code 64 in the op, largest step 20 ns (the committed deck) | 146 us | stopped at 37.0089 us | 87,483 | 14,194 / 9,674 | 259 |
| g20 fallback | typ | as g20, reltol 3e-4, rshunt 1e12 | 146 us | ran: code 75 (CI: 75), 66 cycles, no lead glitch | 592,164 | 102,183 / 86,490 | 2,127 |
| g20 | slow | as g20 (first try) | 146 us | ran: code 91 (CI's fallback: 90), 66 cycles, no lead glitch | 327,505 | 55,908 / 39,966 | 1,038 |
| g20 fallback | slow | as g20, reltol 3e-4, rshunt 1e12 | 146 us | ran: code 90 (CI: 90), 66 cycles, no lead glitch | 587,387 | 101,778 / 86,268 | 2,091 |
| g20 | fast | as g20 (first try) | 146 us | ran: code 63 (CI's fallback: 63), 66 cycles, no lead glitch | 329,359 | 54,361 / 37,633 | 1,206 |

What the runs show:
- The operating point was not the reset state. d_cosim posts no output in
  the operating point, so the code lines read 0 there (a6 = b6 = 0 in every
  corner's initial solution of the CI run) and the logic's reset code 64
  reached the circuit only at 1.2 ns. At code 0 no gm1, gm3 or gm4 unit is
  on and V2's differential mode is held only by off units, the shunts and
  cm_ctrl; at slow the operating point did not converge (s1). With the
  bits of the reset code inverted across d_cosim and inverted back in the
  deck, the operating point holds code 64 and converged at slow by the
  first method ngspice tries after the direct one (s_inv, g10 slow).
- The mid-run stops are Newton failures, not event breakpoints: the last
  timestep is delmin / 8 (the Newton-failure cut), 13 or 14 tries of
  ngspice's 101 iterations end each run, XSPICE's timestep backups match
  the rejected points (8,210 against 8,211 in f1), and no logic event lies
  between the code change at 20.05 us and the stop at 32.0073 us. That stop
  lies 7 ns after the reference's rising zero crossing, with comparator A's
  stages mid-way and its output edge 27 ns later; the typ stop at 37.0089 us
  and f3's at 5.010 us lie 9-10 ns after a crossing, after steps of 13 to
  19 ns; g10's slow stop at 68.0345 us lies 5 ns before comparator A's
  output edge.
- Each stop is a NaN: a Newton iterate in which the kit's PSP103 (OSDI,
  no voltage limiting) takes a square root of a negative number, after
  which ngspice starts every shorter retry from the NaN iterate, so the step
  falls to delmin. Found with a trap on invalid floating-point operations
  preloaded into ngspice (hand diagnosis of f3 only; no such library is in
  the project): the first invalid operation of the transient is inside
  psp103.osdi's evaluation, with no overflow or division by zero before
  it, and the instance nearest on the stack was the phase flip-flop's
  clock-inverter PMOS (xdff.xp2), whose gate is ref_sq. The operating
  point's failed direct Newton attempt makes its NaN at the same place in
  the model (first in a cm_ctrl PMOS at typ). Sweeps of single kit devices
  up to 1 kV (DC, and transients of four unrelated sines) gave no NaN, so
  the bias that makes it is not known.
- The NaN stop is not removed. A largest step of 10 or 5 ns, reltol
  3e-4 or moving the operating point carried the short copies past their stops, but whole
  trims stopped elsewhere (g10, g20): the stop moves with any change of the
  trajectory. KLU stopped where Sparse did. With the committed deck the
  tester's trim at typ therefore takes the fallback (about 259 + 2,127
  CPU-s by these runs, against 1,009 in the CI run), while slow and fast
  no longer do (1,038 against 1,868, and 1,206 against 2,017, with fast's
  code 63 as in CI); fast_hot and slow_cold were not run with it.
- At slow the first try now runs whole, but the rounding decision went the
  other way: code 91 against the CI fallback's 90 after the same search
  (96, 80, 88, 92, 90). By AC at QCODE 37 (the CI run's final deck with the
  code changed), f0 is 499.34 kHz at 91 (-0.13%) and 494.65 kHz at 90
  (-1.07%): f0 at sqrt(90 x 91) lies within the comparators' phase error of
  the reference, and the two solver settings fall on either side. The
  same deck with the fallback's settings gave 90, so the difference comes
  from the solver settings (reltol 1e-3 and rshunt 1e10 against 3e-4 and
  1e12), not from the operating point.
- The 42% rejected points: they are the analog step control's (truncation
  error or Newton failure; the share of each was not measured): XSPICE's
  backups are one fewer than the rejected points, so the event side adds
  none of its own. No cause that could be removed was found.
- Not run: mismatch samples at fast_hot; `.nodeset` of the reset state or
  a tighter operating point (not needed once the operating point held the
  reset code); other d_cosim delays, bridge delays or timescales (no logic
  or bridge event lies near any stop).

## The traced stop at typ

Hand runs of the trim deck of `signoff sim signoff/wigtrim.toml tester
--corner typ` at 2f11f56 (schematic, no mismatch; first try's settings:
backward Euler, reltol 1e-3, rshunt 1e10, largest step 20 ns unless
said), run to 60 us, with a preloaded shim that printed each OSDI
evaluation whose terminals lay beyond 3 V or whose residual was not
finite (hand diagnosis; the shim is not in the project). CPU-s is
ngspice's analysis time on a machine shared with other runs.

| run | change to the deck | outcome | iterations | CPU-s |
|---|---|---|---|---|
| s0 | none | stopped at 37.0089 us (as in CI): NaN first in the flip-flop's xn9, its source at -3.7e7 V | - | about 259 to the stop |
| e1 | breakpoints at the reference's zero crossings and peaks | stopped at 5.03 us, NaN in the flip-flop (xp5-xp7 at 4.7e6 V) | - | - |
| e2 | breakpoints every 10 ns from each zero crossing to 70 ns after it | ran to 60 us; runaway iterates up to 13 V in the flip-flop, recovered | 135,738 | 485 |
| e3 | largest step 5 ns | ran to 60 us; runaway iterates up to 3.9 V, recovered | 130,635 | 467 |

doc/failures.md, entry 40, has the cause (latch nodes of a few fF
linearised over a long step; no voltage limiting in PSP103 through OSDI).
e2 and e3 were not run over a whole trim, so neither is shown to remove
the stop; both cost about 10% more a microsecond than the first try.

## The HD3 record's length against its accuracy

From the HD3 record of the same typ run (6 settling cycles and 4 in the
FFT at f0 = 501.08 kHz, QCODE 32, schematic): a shorter run is the same
trajectory cut earlier, so HD3 of each shorter record was taken from its
prefix (wigmeas.harmonic_dbc over its last n cycles).

| settle + FFT cycles | 2 + 2 | 3 + 2 | 4 + 2 | 4 + 4 | 5 + 2 | 6 + 2 | 6 + 4 (the tester's) |
|---|---|---|---|---|---|---|---|
| HD3, dBc | -48.57 | -54.03 | -56.87 | -57.69 | -58.10 | -58.57 | -58.66 |

HD3 converges slowly with the settling time (the start's decaying
response leaks into the FFT), and 6 + 2 cycles would save about a fifth of
the HD3 deck's 144-157 CPU-s for 0.1 dB. The record stays at 6 + 4.

## Whole trims with a 5 ns largest step

Hand runs of the whole trim (146 us) from the tester's trim decks of the
CI run at 078b42f (schematic, no mismatch; backward Euler, reltol 1e-3,
rshunt 1e10, trtol 1), one ngspice thread each, with six to eight runs
sharing the 8-core machine. Iterations are ngspice's 'Transient
iterations' of a finished run; CPU-s is ngspice's analysis time (the two
runs marked 'profiled' ran under the counting shim below, which adds its
own time).

| run | corner | change to the CI deck's first try | outcome | code (CI) | iterations | CPU-s |
|---|---|---|---|---|---|---|
| t5 | typ | largest step 5 ns | ran | 75 (75) | 305,532 | 1,796 (profiled) |
| t5 | slow | largest step 5 ns | ran | 91 (91) | 304,156 | 1,242 |
| t5 | fast | largest step 5 ns | stopped at 36.2983 us | - (63) | - | 340 |
| t5 | slow_cold | largest step 5 ns | ran | 63 (63) | 311,952 | 1,264 |
| t5 | fast_hot | largest step 5 ns | ran | 93 (93) | 296,167 | 1,214 |
| t20 | slow | none (20 ns) | ran | 91 (91) | 326,989 | 1,949 (profiled) |
| cs | typ | cshunt 1 fF, 20 ns | ran | 75 (75) | 339,368 | 1,279 |
| cs | slow_cold | cshunt 1 fF, 20 ns | stopped at 80.04 us (20 ns alone: 11.03 us in CI) | - | - | - |
| xdff | typ | phase flip-flop as an XSPICE d_dff, 20 ns | ran | 75 (75) | 308,467 | 1,163 |

In the same CI run the 20 ns first try stopped at typ (37.0089 us),
slow_cold (11.03 us) and fast_hot (96.02 us), and ran at slow and fast.
The 5 ns step ran at four corners and cost 7% fewer iterations than 20 ns
at slow, so it is the tester's first try now and 20 ns its first retry;
fast's stop is traced in doc/failures.md, entry 43. The stop is not
removed: which corner stops depends on where the steps fall.

## Where a clean trim's iterations go

A preloaded shim (hand diagnosis only, not in the project) counted every
PSP103 evaluation by the circuit time it was made at, in 10 ns bins; an
iteration evaluates all 664 instances. Bins were attributed from the
run's own record: within -30 to +100 ns of an edge of comparator A's
output (ref_sq), of comparator B's output (out_sq) where not already A's,
and the rest; in the rest, bins above five times the median are the
edges of V2's dummy comparator (they fall 400-600 and 1,400-1,600 ns
after A's rising edge, a quarter cycle from V1's crossings).

| share of evaluations | t5 typ (5 ns) | t20 slow (20 ns) |
|---|---|---|
| A's edges | 49.9% | 48.0% |
| B's edges (not A's) | 11.5% | 11.5% |
| V2's dummy's edges | 15.9% | 15.5% |
| between edges | 22.6% | 25.0% |
| iterations, whole trim | 307,779 | 329,478 |

- About 850 to 1,000 iterations an edge of A or B (summed from 40 ns
  before to 100 ns after its output crossing), about 300 an edge of V2's
  dummy; four to six edges a cycle make three quarters of the trim's
  iterations.
- A finer count (typ, 5 ns, the first 24 us, 0.2 ns bins, nine edges of
  each kind after 6 us): about 430 iterations and 80 accepted points lie
  within 0.5 ns of A's output crossing (its inverters on VDDT, level
  shifter and output inverter switch in well under a nanosecond, with
  about five iterations an accepted point and many rejected tries), about
  250 in the 20 ns before it (stage 3 and the first inverter leaving their
  trip points), and on rising edges about 170 more 2 to 5 ns after it (the
  flip-flop's clock path and the logic's bridge).
- Between edges the median bin holds 6 iterations (about two points of
  5 ns) with the largest step at 20 ns as at 5 ns: the truncation error at
  trtol 1 already holds the step near 5 ns there, so the 5 ns bound costs
  no points between edges and saves failed long steps at the edges.
- A trim of 72 reference cycles costs about 4,200 iterations a cycle at
  about 3.5 to 4 ms an iteration on this machine (664 PSP103 evaluations
  and the solve): 1,050 to 1,250 CPU-s. The tester's target of 600 CPU-s
  a corner would need about 2.5 times fewer iterations a cycle or fewer
  cycles; no setting tried here gives that. The levers left are the edges
  (their number, or the time the truncation error needs on sub-nanosecond
  nodes with trtol held at 1 by the XSPICE parts) and the cycles a
  decision (rtl/trim_sar.sv, not changed).

## The HD3 deck's reltol

The HD3 deck of the same CI run at typ (6 + 4 cycles at 501.08 kHz,
largest step 5 ns) with only reltol changed, hand runs:

| reltol | HD3, dBc | iterations | CPU-s |
|---|---|---|---|
| 1e-4 (CI) | -58.66 | 44,482 | 155 |
| 3e-4 | -58.83 | 34,393 | 135 |
| 1e-3 | -58.89 | 30,159 | 113 |

The tester's HD3 deck took reltol 1e-3 for one CI run (at 1665d16), where
it stopped with 'timestep too small' at fast (17.3 us; doc/failures.md,
entry 46); it is back at 1e-4, as in every earlier CI run.

## The tester on the drawn core's view

`signoff sim signoff/wigtrim.toml tester --corner C` at 0e86afb's tester
and view (schematic with the drawn gm3 core's extraction grouped into
instances of at most 8 units, C2's sides balanced; no mismatch), four
corners at once with make tester-mc's four samples beside them (eight
runs on 8 cores), so CPU-s is high against an unshared machine:

| corner | code | f0 error | trim_retries | trim CPU-s | tester CPU-s | HD3, dBc |
|---|---|---|---|---|---|---|
| typ | 76 | -0.01% | 0 | 1,713 | 1,928 | -59.0 |
| slow | 92 | -0.46% | 0 | 1,722 | 1,915 | -57.3 |
| fast | 64 | +1.20% | 0 | 1,716 | 1,911 | -60.7 |
| slow_cold | 64 | -0.52% | 1 (the 5 ns try stopped at 73.03 us) | 2,770 | 2,940 | -57.1 |

The grouped core holds 186 MOS instances where the schematic core holds 70
(the whole top 780 against 664, from the unmerged extraction's 1,884
against 664), about 17% more device evaluations an iteration.

`make tester-mc MC_SAMPLES=10 MC_JOBS=4` on the same view at 0e86afb
(fast_hot, mismatch samples; stopped unfinished when that view was taken
out again, so doc/results/tester_mc.txt keeps the earlier schematic run):

| sample | trim_retries (stops of the tries) | code | f0 error | tester CPU-s |
|---|---|---|---|---|
| nominal | ngspice aborted with a corrupted heap (doc/failures.md, entry 44) | - | - | - |
| 1 | 0 | 92 | +1.45% | 1,881 |
| 2 | 0 | 94 | +2.77% | 1,791 |
| 3 | 0 | 95 | +3.14% | 1,820 |
| 4 | 2 (61.11 us at 5 ns, 21.01 us at 20 ns) | 94 | +4.03% | 3,864 |
| 5 | 2 (21.13 us, 82.07 us) | 95 | +1.71% | (stopped in HD3) |
| 6 | 0 | 96 | +3.22% | 1,751 |
| 7 | 0 | 97 | +2.87% | 1,699 |
| 8 | stopped by hand on its third try (33.00 us, 12.32 us) | - | - | - |
| 9 | 0 | 96 | +2.57% | 1,707 |
| 10 | stopped by hand on its first try | - | - | - |

The first try finished in 6 of 9 samples that got past it; three needed
the third settings. In the CI run of the same commit fast_hot itself
(no mismatch) ran its first try to code 95, +3.08%. Sample 4's +4.03% is
over the specification's 4% on this view (the trim's spread over
mismatch is the next work's subject).

## The tester in CI on the drawn core's view (915e621)

The clean-clone CI run at 915e621 (`bash .ci/run`, empty HOME), with
wigtrim.toml's gm3_core cell on the drawn core's extraction grouped by 8;
the machine also ran `make tester-ref` (five runs) and `make
settling-lead` (six runs) during it, so its CPU-s are high against an
unshared machine and its wall time (4,393 s) is not comparable:

| corner | code | f0 error | trim_retries | trim CPU-s | HD3 CPU-s | tester CPU-s |
|---|---|---|---|---|---|---|
| typ | 76 | -0.01% | 0 | 1,594 | 219 | 1,858 |
| slow | 92 | -0.46% | 0 | 1,581 | 233 | 1,845 |
| fast | 64 | +1.20% | 0 | 1,562 | 216 | 1,796 |
| slow_cold | 64 | -0.52% | 1 (the 5 ns try stopped at 73.03 us, as in the hand run on this view) | 2,536 | 225 | 2,787 |
| fast_hot | 95 | +3.08% | 0 | 1,508 | 216 | 1,732 |

The codes and f0 are those of the hand runs and of the CI run at 0e86afb
on the same view; slow_cold's stop at 73.03 us repeats (the same deck
stops at the same instant, doc/failures.md entry 40).

## make tester-ref at the five corners (8659dd8)

`make tester-ref` at 8659dd8 (schematic core: wigtrim.toml's gm3_core cell
was schematic at that commit; the first cut's settings: supply ramp,
backward Euler, reltol 1e-4, trtol 1, NS = 7, 82 cycles to DONE), the five
corners side by side while other runs shared the machine (CPU-s high
against an unshared machine). Records: doc/runs/tester_ref_*_8659dd8.txt.
Beside them the tester of the clean-clone CI run at 0aed87c (the same
circuit and view; 8659dd8 changed only the Makefile):

| corner | code, first cut's settings | f0 error | code, tester (CI at 0aed87c) | f0 error | first cut's CPU-s (trim) |
|---|---|---|---|---|---|
| typ | 75 | +0.217% | 75 | +0.217% | 6,494 (6,077) |
| slow | 90 | -1.070% | 91 | -0.132% | 6,433 (6,002) |
| fast | 63 | +1.325% | 63 | +1.325% | 6,399 (5,974) |
| slow_cold | 63 | -0.569% | 63 | -0.569% | 6,439 (6,003) |
| fast_hot | 94 | +3.334% | 93 | +2.382% | 6,070 (5,631) |

The same code and f0 within 0.001% at typ, fast and slow_cold; one code
apart at slow and fast_hot, so the target (the same code and f0 within
0.1% at every corner) is missed at two corners. At both, one decision lies
within a fraction of a code of its threshold at the flip-flop: at slow
f0(91) is 0.13% under the reference by AC and the first cut's settings kept
90, at fast_hot f0(94) is 3.3% over it and they kept 94 where the tester
stopped at 93 (the trim's own centre there is high by the filter's
large-signal term, doc/trim_budget.md). The settings differ in four ways at
once (start by a ramp or from the operating point, reltol, settling count,
power window); which of them moves these two decisions was not split, so
the settling count is not cleared as the cause. No run stopped
(trim_retries 0 at every corner), at about four times the tester's CPU.

## The settling count a decision, at the flip-flop (make settling-lead)

`make settling-lead` with the bench of 8600da9 (its record,
doc/results/settling_lead.txt, predates the commit name in its first
line): the whole analog top on code sources stepping along the search path
to each corner's trimmed code, ten reference cycles a code, the phase of
B's edge against A's at each clock edge; schematic with the drawn gm3
core's extraction grouped by 8, no mismatch; six runs side by side with
other runs on the machine (about 2,200 CPU-s each, no stop).

| count (cycles to a tenth of an LSB, + 1) | bit 6 (from the reference's start) | 5 | 4 | 3 | 2 | 1 | 0 | rounding | LSB, mrad |
|---|---|---|---|---|---|---|---|---|---|
| typ (path to 76) | 4 | 6 | 4 | 5 | 5 | 4 | 4 | 3 | 72.2 |
| slow (92) | 6 | 7 | 6 | 5 | 6 | 5 | 4 | 3 | 60.2 |
| fast (64) | 4 | 6 | 4 | 3 | 4 | 4 | 4 | 3 | 76.6 |
| slow_cold (64) | 5 | 6 | 5 | 5 | 4 | 4 | 4 | 3 | 94.9 |
| fast_hot (95) | 6 | 5 | 5 | 4 | 4 | 4 | 3 | 2 | 44.7 |
| typ, path to 127 | 7 | 8 | 7 | 8 | 6 | 6 | 5 | 2 | 5.7 |

The largest over the five corners, with the first decision at 3, sums to
39 cycles of settling against today's 8 x 5 = 40: per-decision counts would
shorten the trim by one of its 72 cycles, so NS stays 5 (design review Y2
and S1 to S13). The path to 127 is far from lock at typ (f0 about 690 kHz),
where an LSB is 5.7 mrad of phase, so its counts are not those of a trim
that lands there.

## make tester-mc MC_SAMPLES=10 on the top view (c891f18)

`make tester-mc MC_SAMPLES=10 MC_JOBS=6` at c891f18 (fast_hot, mismatch
samples; schematic with the drawn gm3 core's extraction grouped by 8;
record doc/results/tester_mc.txt). It shared the machine with the CI run
at 186edc3 for its first half hour.

| sample | trim_retries | code | f0 error | tester CPU-s |
|---|---|---|---|---|
| nominal | ngspice aborted with a corrupted heap (doc/failures.md, entry 44) | - | - | - |
| 1 | 0 | 92 | +1.45% | 1,830 |
| 2 | 0 | 94 | +2.77% | 1,749 |
| 3 | 0 | 95 | +3.14% | 1,803 |
| 4 | 2 | 94 | +4.03% | 3,817 |
| 5 | 2 | 95 | +1.71% | 4,063 |
| 6 | 0 | 96 | +3.22% | 1,722 |
| 7 | 0 | 97 | +2.87% | 1,696 |
| 8 | 2 | 95 | +3.07% | 3,233 |
| 9 | 0 | 96 | +2.57% | 1,662 |
| 10 | 0 | 93 | +2.69% | 1,590 |

The first try finished in 7 of 10 samples (Y1's target is 10 of 10), so
that target is missed. Over the 10 samples the error has a mean of +2.75%
and a sample sigma of 0.74%, so mean + 3 sigma is 4.97%. Four samples miss
the 3% stretch row, and sample 4 (+4.03%) misses the specification's 4%.
On this view one width draw covers eight units, and the spread at
fast_hot is wider than the schematic core's earlier 11 samples (sigma
0.49%). The samples that ran in the earlier, unfinished run at 0e86afb
gave the same codes and f0. The trim's spread over mismatch is the next
work (doc/trim_budget.md).

## The clean-clone CI run at b63765f, on a slower machine

`bash .ci/run` with an empty HOME in a clean clone of b63765f (8 cores,
Intel Xeon at 2.00 GHz, nothing else running), wigtrim.toml's view as
above. The circuit of the tester is the one of the CI run at 186edc3;
what changed before b63765f is the comparator offset bench, two rows of
its own and documents. Wall time 102 minutes to the end of `make test`,
which failed, so the script printed no CPU total.

| corner | code | f0 error | trim_retries | trim CPU-s | HD3 CPU-s | tester CPU-s |
|---|---|---|---|---|---|---|
| typ | 76 | -0.01% | 0 | 3,248 | 474 | 3,806 |
| slow | 92 | -0.46% | 0 | 3,281 | 487 | 3,824 |
| fast | 64 | +1.20% | 0 | 3,285 | 434 | 3,752 |
| slow_cold | - | - | the 5 ns try stopped at 73.03 us; the retry was stopped by the bench's 90-minute time-out | - | - | - |
| fast_hot | 95 | +3.08% | 0 | 3,143 | 456 | 3,619 |

The codes and f0 are those of the run at 186edc3, at 2.0 to 2.1
times its CPU-s; the model bench took 1.8 to 2.0 times its CPU-s at every
corner, and make trim-mc 1,626 CPU-s against the 701 of its earlier
record, so this machine does about half the work a CPU-second. signoff
failed the seven rows of the tester at slow_cold for the missing figures
and passed every other item: the comparator offset rows, the three
planted faults, and signoff/gm3_core.toml (SIGNOFF PASS). The tester at
slow_cold alone afterwards (`signoff sim signoff/wigtrim.toml tester
--corner slow_cold` in the same clone, the machine otherwise idle): the
first try stopped at 73.03 us after 26 minutes, and the retry ran to
the end: code 64, -0.52%, Q code 30, every row met, 5,256 CPU-s and
5,276 s of wall time, just under the 90-minute time-out.
