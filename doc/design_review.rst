wigtrim design review
=====================

The plan was reviewed before design work by reviewers given only the
specification and the plan; each finding below is a failing case worked by
hand, with its fix and the test or run that covers it. A later change to the
architecture gets the same review (the rows V1 to V5 below). "Run" means the
bench was run with the figure named; "run in CI" means the whole sign-off
run of the configuration (schematic views), "not built yet" that the part
does not exist yet.

First review of the plan (R1 to R14)
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Rail OTA at slow_cold: NMOS pair with gates at VDDT is in triode under
       its PMOS load; the OTA cannot pull the pass gate low enough.
     - serious
     - matched long-L NMOS source followers shift both OTA inputs down about
       0.3 V; the OTA stays five transistors
     - rail_loop (pm_deg, ota_vds_margin_mv) at every corner: run in CI
       (phase margin 71.3 to 83.7 degrees, schematic)
   * - R2
     - Unit NMOS W0.15/L10 runs at IC 2-4: unit gm sigma 1.6-2.1%, large-signal
       gm +1.5 to +2.9% at the trim swing.
     - serious
     - each unit NMOS is two W0.15/L10 in series (spice/gm_bit.spice); the PMOS
       was widened to W0.6/L10 for headroom (doc/failures.md, entry 1)
     - f0_step (30 seeds at typ): run in CI, largest step 2.89% on the
       schematic; make large-signal: not built yet
   * - R3
     - Floor search leaves f0 low by up to a code step plus delay mismatch,
       large-signal gm and excess phase, all of one sign: 3.5% at fast.
     - serious
     - rounding decision (gm1, gm3 at c+1, gm4 at c) in rtl/trim_sar.sv;
       comparator offset target 0.8 mV; delay difference <= 5 ns
     - tester.f0_err_pct every corner: run in CI (0.20 to 3.92%, schematic,
       no mismatch); tester over 30 seeds at fast (make tester-mc): not built
       yet
   * - R4
     - Large-signal gm during the trim at Q(32) x 30 mV a side raises f0 by
       0.7-1.6% at IC 5.
     - serious
     - IC 5-8 by the series NMOS; headroom kept by small switch and pass
       drops; the term is measured per corner
     - tester (in the trim itself): run in CI; make large-signal: not built
       yet
   * - R5
     - One-shot Q step lands at 3.33-3.40 at slow (C1 > C2, gain read off
       peak, buffer gain below 1, losses bias the formula).
     - serious
     - V2 dummies (gm2 array in the filter; a second comparator and buffer
       on V2 in the top); peak
       gain from an AC sweep; two-point Q step (tools/wigmeas.py
       qcode_two_point)
     - tester.q every corner: run in CI; missed at slow and fast_hot
       (signoff/pending)
   * - R6
     - Non-quasi-static lag of the long units raises Q(32) by about 25% and
       can make low Q codes oscillate; rfmode = 0 hides it.
     - serious
     - make nqs records the lag per corner; kit rppd in series with each C if
       above 0.02 rad
     - make nqs: not built yet; the QCODE 0 case of the common mode runs in
       startup (run 2)
   * - R7
     - A part whose f0(127) is below the reference trims to 127 with DONE and
       no error.
     - serious
     - ERR when the result is below 40 or the search ended at 127 still
       lagging (rtl/trim_sar.sv)
     - logic bench: not built yet (pending logic_bench); a throwaway Icarus
       check of the search against an ideal detector (not kept) gave the
       expected codes and ERR for c* = 39.4, 40.2 and 140
   * - R8
     - rail_loop at code 40 misses the lightest load (code 0, QCODE 0) and
       the heaviest (code 127 with the trim swing).
     - serious
     - rail_loop at fcode 0 / QCODE 0 and at fcode 127 / QCODE 63 with the
       trim-swing current
     - rail_stability every corner: run in CI
   * - R9
     - f0_step that re-parses the deck at every code costs minutes a seed.
     - serious
     - one ngspice run a seed, codes by alter; budgets a bench
     - CI log: f0_step about 9 s a seed (within budget); the tester about
       4,700 CPU-s a corner against the 600 of the budget: missed (README)
   * - R10
     - Array gate capacitance moves the nominal code from 72-80 to 86-88 at
       typ and 120-123 at slow.
     - minor
     - C sized against the total node capacitance at the typical code
     - tester.code every corner: run in CI (codes 66 to 91)
   * - R11
     - V2 has no differential DC path while fcode = 0 in reset.
     - minor
     - the code is 64 in reset (the first trial)
     - startup (v2_diff_mv): run in CI
   * - R12
     - TRIM_EN enters the ref_sq-clocked SAR with no synchroniser.
     - minor
     - TRIM_EN is taken by a latch open only while RST_N is low
     - logic bench: not built yet
   * - R13
     - f0_step was thought to redraw mismatch at every alter.
     - rejected
     - signoff keeps one sample's mismatch across alter and reset; f0_step
       repeats code 72 at the end and prints both
     - f0_step (f0_72_first_khz, f0_72_last_khz): run in CI; equal in the
       samples read (1, 7, 25)
   * - R14
     - A fixed half-LSB delay in comparator B's path as the rounding method.
     - not taken
     - its delay moves +-30% over corners; the rounding decision uses the
       arrays themselves
     - none

Cases from a second reading of the plan (S1, S2)
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - S1
     - One of gm3 and gm4 is crossed for the difference signal, so their
       common-mode loop is positive; with a fixed cm_ctrl of g a side it is
       stable only if (2g + gm2) 2g > gm3 gm4; sized from the power budget
       alone (about 51 units) codes above 114 latch at QCODE 32, and the AC
       benches would not see it.
     - serious
     - cm_ctrl inverters sized at 80 units each: the loop gain is at most
       127^2 / 160^2 = 0.63 at QCODE 0
     - startup, run 2: code 127, QCODE 0, common-mode kick (settle_us,
       cm127_*): run in CI at every corner
   * - S2
     - The headroom budget left out the PMOS mirror that feeds the replica;
       at slow_cold it would have 100-170 mV, leave saturation, and the unit
       gm would follow VDD while the trim hides it.
     - serious
     - unit PMOS widened (VDDT 0.96 V at ss -10 C, leaving the mirror 0.18 V);
       mirror sized for saturation within it; own row: replica current at
       1.14 V within 2% of that at 1.26 V, ss -10 C
     - rail_headroom (replica_vdd_err_pct) at slow_cold: run in CI, 0.67%

Review of the changed plan (V1 to V5)
-------------------------------------

The changes reviewed: the unit's PMOS widened (C1), the mirror's headroom and
the replica row (C2), cm_ctrl at 80 units (C3), the expected code spread (C4),
the V2 dummies (C5), two kit inverters a code bit (C6). One reviewer, given
the specification, the plan and the changes only, worked the cases by hand.
C1, C3's stability criterion, C4, C5's comparator and buffer dummies and C6
were found sound.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - V1
     - A mirror sized for deep weak inversion at L 10 um (W about 450 um) puts
       about 60 pF on the IREF gate node; 1 uA slews it 0.41 V in 25 us, past
       the 20 us start-up row.
     - serious
     - not taken as proposed: the mirror stays W8/L8 x8 in weak inversion;
       its gate node slews while the supply ramps, and the rail settles at
       most 5.2 us after the end of a 10 us ramp at every corner
     - startup at every corner, rail_headroom at slow_cold: run in CI
   * - V2
     - cm_ctrl adds 320 unit inverters of noise current against 240 in the
       signal path: filter noise about 84 uV at 70 C, not 60.
     - minor
     - budget restated; g kept near the common-mode minimum (80 against 64)
     - tester.noise_uvrms every corner: run in CI (108 to 124 uV)
   * - V3
     - With cm_ctrl at 80 units the node capacitance is mostly gate: about
       16 of 24 pF; each code adds about 38 fF to V1 and V2, so f0 is not
       proportional to the code (-6% at 112, +4% at 48 against a fixed C).
     - minor
     - the model takes C per code from the gate capacitance of on and off
       units; the MIM share is reported; short-channel cm_ctrl devices with
       the unit's W/L cut its gate area
     - model_f0 at codes 48, 72, 112: not built yet (pending)
   * - V4
     - A gate-only gm2 dummy shows the off-unit capacitance while V1's gm2
       units are on: C1 - C2 about 0.9 pF at QCODE 32, Q about +1.9%.
     - minor
     - the dummy is a gm_array6 on QCODE with its drains on a private node
       held at the trip point, so its units are biased as gm2's are
     - node_cap (C1 against C2, every corner); tester.q every corner: run in
       CI; Q missed at slow and fast_hot in the first cut, causes and fix in
       doc/failures.md (entries 16-18), tester not rerun yet (signoff/pending)
   * - V5
     - Power and rail load not recomputed: about 0.16 mW; rail load about
       100 uA at code 0 / QCODE 0 and 170 uA at code 127 in the trim.
     - minor
     - pass device and compensation sized for these loads
     - rail_loop both loads and tester.power_mw (0.159 mW at typ): run in CI

Review of the changed plan (V6 to V9)
-------------------------------------

The changes reviewed: the trim logic's settling count NS from 7 to 5 (C1),
the damping unit gm2_bit that trips at VCM (C2), cm_ctrl at the same W/L
with an eighth of the gate area (C3), the larger MIM banks with a 3 kohm
rppd and the extra MIM on V1 (C4), V2's replicas of the comparator and
buffer inputs in place of a whole comparator and buffer (C5), and the
tester's trim from the operating point in reset (C6). One reviewer, given
the specification, the plan and the changes only, worked the cases by hand
and with short scratch runs of copies of the blocks (filter alone, ideal
rail; a behavioural model of the search; a small Gm-C test of backward
Euler). Found sound: the vote timing (the votes read the samples of edges
NS to NS+2 after the code change, DONE at the 66th edge), NS = 5 against a
behavioural model of the search up to Q(32) 4.6 at code 127 (no code lost;
about 0.05% of f0 left by the largest first step), gm2_bit's trip point
(1.5-5.7 mV above the unit, V1 within about 0.7 mV of VCM at QCODE 32) and
Q over peak gain across QCODE 26 to 48 (0.995-0.997), cm_ctrl's conductance
(80.3-81.2 units, the 1.6x common-mode margin holds), the rppd's
cancellation at code 127, the replicas' gate area and inversion level (the
Miller overlap they leave out is about 0.1% of the node; the replicas were
later withdrawn for their distortion, W4 below), and the start
from the operating point (the first decision reads code 64 after 8-10
cycles; the datasheet must keep RST_N low for 20 us after power-up).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - V6
     - The Q step moves f0 after the trim: gm2's on-unit gate capacitance
       (and its dummy's on V2) follows QCODE, about -0.19% of f0 a Q code
       (-0.22% at fast, -0.18% at slow; filter alone). With Q(32) 2.58 at
       fast the Q step lands near QCODE 27 (+1.1% f0), at slow near 35-36
       (-0.6%).
     - serious
     - not fixed yet: a QCODE-complement dummy array on V1 and V2 (drains
       on a private node) holds the node capacitance within about 0.04% a
       code in a scratch run, but adds about 20% to the node and needs the
       MIM resized and the drawn core redrawn. The tester measures f0 at the
       final Q code, so the row trim_f0 carries the shift; the trim budget
       (doc/trim_budget.md) lists it per corner
     - tester.f0_err_pct every corner (after the Q step)
   * - V7
     - The trim locks to V1's zero-phase frequency, not the gain peak: the
       peak lies above it by +0.73% at fast, +0.34% at typ, +0.06% at slow
       (filter alone, QCODE 32); gm1's and gm2's unit lags differ (69.7 and
       107.7 mrad at tt).
     - minor
     - carried signed in the trim budget per corner; not changed in the
       circuit
     - make large-signal (ac_fz_khz against ac_f0_khz), doc/trim_budget.md
   * - V8
     - The lowest stable Q code at code 127 (1) has almost no margin: the
       damping runs out at QCODE 0.39 (fast) and -0.05 (slow_cold), about
       1.6 mrad of loop lag a transconductor.
     - minor
     - the datasheet states QCODE 2 as the lowest stable Q code at code 127
     - make nqs (lowest_stable_q_c127), filter_ac (q0_127)
   * - V9
     - Backward Euler damps the trim transient: at a 20 ns step it adds
       w^2 h C / 2 to each node; in a Gm-C test at Q 3 the swing was 16% low
       (4.5% at 5 ns), so the tester's trim swing, its large-signal bias and
       its settling are optimistic.
     - minor
     - the tester's trim keeps ngspice's trtol of 1, whose steps between
       edges are 7 ns (median) and under 15 ns at 99% (doc/tester_speed.md);
       the large-signal term is budgeted from make large-signal, and the
       first cut's settings (smaller steps) are run side by side at typ and
       fast_hot (make tester-ref)
     - make tester-ref, make large-signal

Review of the first cut (W1 to W8)
----------------------------------

The first cut was run whole in a clean clone (the sign-off, schematic) and
its netlists, benches and the typ trim waveform were read; each finding has
its failing case. "Tester" figures below name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - W1
     - Trimmed f0 +3.92% at fast_hot (code 91) and -1.39% at slow_cold, 0.2-0.3%
       low elsewhere: 0.08% inside the 4% limit before mismatch.
     - serious
     - signed budget per corner from block runs (doc/trim_budget.md, make
       large-signal, comp-delay, nqs, settling): it reproduces the tester
       within 0.01% at every corner. Dominant terms: at fast_hot the
       filter's own large-signal shift at the trim swing (+3.84%; not the
       unit's gm alone, which gives -0.3 to -0.8%), at slow_cold comparator
       A's longer delay at 60 mV than B's at 167 mV (-1.69%, 42.6 ns). After
       the Q fix (gm2_bit, smaller cm_ctrl, larger MIM share) the tester
       gives +0.22, -1.07, +1.33, -0.57 and +2.38% (typ, slow, fast,
       slow_cold, fast_hot; CI run, schematic).
       Not fixed yet to the 2% aim. The budget of today's circuit
       (doc/trim_budget.md, make large-signal at today's codes; its signed
       terms sum to the tester's figure within 0.05% at every corner) puts
       fast_hot's +2.38% on the filter's own large-signal shift at the
       trim's swing (+3.50%), which falls with V1's swing. gm1 at 3/8 of the
       code during the search was proposed (systematic +1.33% at fast_hot in
       copies of the deck) and reviewed (X1 to X12 below): not built, since
       it raises the comparator offset's share (X1). Over mismatch at
       fast_hot (make tester-mc, 11 of 14 samples finished, schematic):
       +2.08 to +3.80%, mean +2.95%, sample sigma 0.49%, mean + 3 sigma
       4.41%, over the 4% limit at the 3-sigma point. make tester-ref puts
       fast_hot one code higher (+3.33%) than the tester (doc/tester_speed.md):
       the nominal decision lies 0.05% inside its window's edge. The
       model's 1,000 draws give a sigma of 0.30% (make trim-mc)
     - tester.f0_err_pct every corner; make large-signal; make tester-mc;
       make tester-ref
   * - W2
     - Q 2.63 (slow) and 2.69 (fast_hot) while the Q step sets the peak gain
       to 3.0.
     - serious
     - three causes found by block runs and fixed (doc/failures.md, entries
       16-18): V1 under VCM from the narrow-PMOS gm2 unit (gm2_bit trips at
       VCM), the rppd in series with a small MIM share (cm_ctrl with an
       eighth of the gate area, MIM 56% of the node, rppd 3 kohm), V2's gm2
       dummy heavier than gm2 on V1 (extra MIM on V1). Q/G 0.981-0.995 in
       hand AC runs of the top; tester Q 2.93-3.02 at the five corners (CI
       run, schematic)
     - tester.q every corner; filter_ac (q_over_g), node_cap
   * - W3
     - Tester 4,018-4,567 CPU-s a corner (plan 600); CI 76 min.
     - serious
     - profiled (doc/tester_speed.md): ngspice keeps trtol at 1 with XSPICE
       parts, and raising it stalls the run; most points lie at comparator
       edges. Changes: the trim from the operating point in reset, reltol
       1e-3 (a run that stalls is run again at 3e-4), NS = 5, a shorter
       power window and HD3 record (V2's switching dummy comparator stays,
       W4). On
       the first cut's circuit the tester gives the same code and f0 as
       with the first cut's settings (typ: code 75, 498.69 kHz both, 1,196
       against 5,033 CPU-s; fast_hot: code 91, 519.60 kHz both, 3,070
       against 4,705 CPU-s after a stalled first try). CI: 1,398-3,111
       CPU-s a corner, 52 min wall. For the stalls at reltol 1e-3 the
       trim takes rshunt 1e10 (doc/failures.md, entry 29: typ 1,477 CPU-s
       with no fallback and the same code and f0; mismatch samples still
       stall, and gmin 1e-11 with 10 pF at IREF made it worse and was
       withdrawn). Three recorded attempts
       at the plan's 600 CPU-s (settings and start point; trtol and step
       variants, doc/tester_speed.md; the stall) leave the trim transient
       at about 1,200-1,300 CPU-s (97,756 points at typ, 60% of them at
       the comparators' edges): not met; a faster tester needs fewer
       switching edges in the circuit (V2's dummy comparator, W4). Since
       then: the stops are a NaN inside a Newton iterate (the kit's PSP103
       through OSDI; ngspice retries from it), not removed, and they move
       with any change of the run (doc/failures.md, entry 38); the trim's
       operating point now holds the reset code 64 (it held code 0, and the
       op failed at slow), and a stopped trim is run again first with a
       10 ns step, then with reltol 3e-4. A dummy comparator on V2 that
       does not switch took 22% fewer iterations but cost 8 dB of HD3
       (entry 39): not adopted. Still not met
     - make tester-ref (doc/runs/), the CI log
   * - W4
     - V2's dummy comparator and buffer draw about 25 uA only for their
       input capacitance.
     - minor
     - tried and withdrawn: replicas of comparator B's first stage and the
       buffer's driver with their loads, devices stacked four in series
       (same gate area and inversion level, 1/16 of the current) drew 1.2 uA
       and held C1 - C2 within 0.6% (node_cap, five corners), but HD3 at OUT
       fell to -44.6 (typ), -45.7 (slow), -44.7 (fast), -40.8 (slow_cold) and
       -49.1 dBc (fast_hot) in the tester; at fast the whole copies give
       -60.3, the comparator replica alone -47.3, the buffer replica alone
       -54.6 (hand runs of the tester's HD3 deck). The whole copies stay;
       a replica that keeps the copied stage's linearity is not built yet
     - tester.hd3_dbc every corner; doc/failures.md, entry 28
   * - W5
     - Node capacitance 74% gate: f0(127)/f0(40) 2.80 against 3.18.
     - minor
     - f0_step prints f0_ratio_127_40 (2.69 at typ); MIM share now 56%. The
       ratio is set by the gate capacitance of the units the code switches
       on, which a larger MIM share does not remove; the model takes C per
       code (each bit's gate capacitance on and off, from the model bench's
       block runs at the corner; model/README.md), and model_f0 is met at
       the five corners (CI run)
     - f0_step (30 seeds at typ), model
   * - W6
     - The phase flip-flop and the logic share the clock edge, so each vote
       reads the previous edge's sample.
     - minor
     - stated in rtl/trim_sar.sv: the votes read the samples taken NS to
       NS+2 cycles after the code change; NS = 5 from make settling (the
       largest step, 64 to 96, stays under a quarter code step after 5
       cycles at every corner) and the changed-plan review (V6 to V9 above)
     - make settling (doc/results/settling.txt)
   * - W7
     - comp_offset and comp_delay include the kit's stdcell netlist by an
       absolute path; three include conventions in the decks.
     - minor
     - kit cells through signoff's cell list in every deck
     - comp_offset (30 seeds), make comp-delay
   * - W8
     - Noise 107-124 uVrms: met, but the contributors are not listed.
     - minor
     - listed by block and by band at typ (a .noise estimate, schematic,
       hand runs of the tester's final .noise deck at the trimmed codes,
       75 and QCODE 32): total 114.65 uVrms (1 kHz-5 MHz); with VDDT and
       VCM from ideal sources at the rail's operating point 114.56, so the
       rail and its reference give about 4.5 uVrms (budget 30); the buffer
       alone 58.3 uVrms (buffer_ac, its own noise at OUT; budget 80); the
       filter about 98.6 uVrms by difference (budget 60: over by the
       resonance band). By band: 1-100 kHz 23.1 (flicker), 0.1-0.2 MHz
       18.3, 0.2-1.5 MHz 97.0 (the resonance), 1.5-5 MHz 53.6 uVrms.
       ngspice's per-device integrated noise for the kit's OSDI devices did
       not add up to the total in a hand run at slow (the sum of squares
       exceeded the total squared many times), so no per-device list is
       given. The row (150 uVrms) is met at every corner
     - tester.noise_uvrms every corner

The model, its bench, the logic bench, the logic's flow and the planted
faults
------------------------------------------------------------------------------

These add views and benches (model/, benches/model.py, benches/logic_tb.sv,
flow/, tests/faults/); no block's topology, pin, sequence or budget changed,
so no review of a changed plan was held for them. Two bench settings changed
with them: the tester's trim deck takes rshunt 1e10 (doc/failures.md, entry
29) and comp_delay's reference source has 1 Gohm and 1 pF (entry 30); the
logic bench runs the model with its large-signal term off (entry 31).

Review of a changed plan: gm1 at 3/8 of the code during the search (X1 to X12)
------------------------------------------------------------------------------

The plan reviewed: gm1 on a code bus of its own, driven with
(code_a >> 2) + (code_a >> 3) while the search runs and with code_a after
DONE and on the load path, so that V1 swings about 60 mV instead of 150-190
mV during the trim (doc/trim_budget.md, 'The change proposed for fast_hot';
doc/failures.md, entry 37). One reviewer, given the specification, the
architecture and the changed plan with the budget's figures only, worked
the cases by hand with a short scratch calculation; no simulation of the
project's circuits was run for the review. The plan was not built: finding
X1 shows that the comparator offset's share of the trim error grows by
about the ratio of the swings, so the change may move the mismatch spread
at fast past what it gains at fast_hot; that has to be settled by
`make tester-mc` at fast and fast_hot (and a budget with the measured
comparator offset) before the plan is taken.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - X1
     - Comparator B's offset acts at V1; with V1 at 54-72 mV instead of
       147-187 mV its share of the trim error grows about 2.7-2.9 times. At
       fast (code about 63, Q(32) about 2.45) the reviewer's estimate of
       sigma grows 1.5 times: the window's edge (1.97%) plus 3 sigma comes
       to 3.7% at 0.8 mV of comparator sigma and 4.7% at 1.25 mV (the
       measured sigma: datasheet, section 6)
     - serious
     - the plan is not built; the budget must carry the offset term with the
       measured sigma, and the tester over 30 mismatch seeds at fast and
       fast_hot must show the spread with and without the change; gm1 at
       1/2 is the fallback to weigh (about +0.35% systematic for about
       -0.3% of 3 sigma, reviewer's estimate)
     - make tester-mc (fast, fast_hot), comp_offset
   * - X2
     - The plan lists code_g by mode (trim, reset, TRIM_EN = 0) without a
       priority: with TRIM_EN = 0 and reset held (no reference, so the
       synchronised release never comes) gm1 would stay at 24 while gm3 and
       gm4 follow CODE_IN, and a Q step in that state would set Q near 9
     - serious
     - derive code_g from code_a: 3/8 of code_a only while trimming and not
       DONE, code_a otherwise; logic bench cases for TRIM_EN = 0 in reset
       with no clock, reset after DONE, code_g in every mode, CODE_OUT never
       code_g
     - logic bench (when built)
   * - X3
     - The expected figures come from ideal level sources at 3/8 of the
       tester's code; the RTL's floor sum gives 0.34-0.375 of the code (22
       at code 63, not 23.6), and no trim from reset was run
     - minor
     - the tester at five corners and the crossings with the real logic
     - tester (when built)
   * - X4
     - At DONE gm1's code steps back to code_a: V1's amplitude steps from
       about 60 to about 160 mV and the rail takes a load step; the tester's
       AC steps must see gm1 at the stored code
     - minor
     - logic bench: lead toggled after DONE leaves code, DONE and ERR frozen;
       the power window starts at least 5 cycles after DONE; the tester's
       AC decks drive gm1's bus with the stored code
     - logic bench, tester (when built)
   * - X5
     - Comparator B then works at 35-70 mV (35 mV at code 40), where only A
       has been characterised (60 mV)
     - minor
     - B's delay and function at 30-70 mV at fast_hot and slow_cold; make
       large-signal and the model's comparator parameters at the new swing
     - comp_delay, large_signal (when built)
   * - X6
     - The low end of the code range becomes offset-limited (code 40: sigma
       of f0 from the offsets 0.70% -> 1.16% at 0.8 mV, reviewer's
       estimate); at code 127 the rounding trial c + 1 = 128 must be
       defined in the adder
     - minor
     - an 8-bit sum for the rounding trial, or clamp; the datasheet's 3
       sigma figure by code
     - logic bench, make trim-mc (when built)
   * - X7
     - Settling per decision does not depend on gm1 (the envelope's time
       constant is 2C over the damping); the floor sum makes one-code steps
       of code_g uneven (up to 12.5% of V1's amplitude), an in-phase step
     - note
     - none needed; Q(32) during the trim to be read from the tester
     - tester (when built)
   * - X8
     - Pin loading, gm1's feedforward and the flip-flop's setup window are
       inside the plan's figures or negligible (setup window about 0.006%
       of f0)
     - note
     - V1's common mode during the trim against after DONE to be read from
       the budget deck
     - large_signal
   * - X9
     - A fit of the large-signal term to the three swings run (0.36% +
       1.15e-4 V^2, V in mV) leaves about 0.36% that does not fall with the
       swing, possibly a transient-against-AC or time-step part
     - minor
     - the budget deck at 20 and 10 mV and with the largest step halved
     - large_signal (hand runs, not yet run)
   * - X10
     - Plumbing not listed: code_g through an adder glitches on the switch
       gates at each code change and adds a combinational output path;
       d_cosim's vector grows; every deck that instantiates the filter or
       the top needs the new ports; the reset state loads the rail lighter
     - minor
     - register code_g from the next-state code; update the decks; rerun
       rail_loop and startup
     - flow, rail_loop, startup (when built)
   * - X11
     - No figure would catch gm1 left on code_a (the old wiring reads +2.9%
       at fast_hot, inside the 4% row)
     - minor
     - a planted fault with gm1 on code_a, caught by a tester figure of V1's
       amplitude (or code_g's read-back) at the last decision, and logic
       bench checks of code_g
     - fault (when built)
   * - X12
     - The architecture's sections 1, 3, 4 and 5 (the offset formula's B
       term) and the specification's 'gm1 follows that code' hold only
       outside the search; the model needs C1 as a function of both codes
     - note
     - to be written with the change
     - doc, model (when built)

Findings of the review after the third landing (Y1 to Y5)
---------------------------------------------------------

The failing cases are those of the review of main at 2f11f56 (tester
stalls and cost, the drawn core outside the top, CI's CPU time, the
comparators' edges on the rail). Each row says what was run for it and
what is still missed.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - sev.
     - fix, or the reason for none
     - run that covers it
   * - Y1
     - The trim stops with 'timestep too small' at typ (37.0089 us, every
       run), and at other corners in some runs
     - serious
     - Traced, not fixed at the cause. At typ Newton threw comparator A's
       level-shifter node to 18.8 V and the flip-flop's latch nodes to
       about 1e7 V, where PSP103 (OSDI, no voltage limiting) returned NaN
       (doc/failures.md, entry 40); at fast with a 5 ns largest step the
       first far iterate lay in comparator B's inverter chain (stage 3 at
       -1.1 V, the level shifter at kilovolts; entry 43): any step that
       begins mid-transition in a chain of inverters can do it, and
       ngspice retries from that iterate. Whole trims (hand runs of the
       CI run's decks at 078b42f): a 5 ns largest step ran at 4 of 5
       corners (20 ns in CI: 2 of 5), 1 fF from every node stopped at
       slow_cold, the flip-flop as a digital cell ran at typ only. The
       tester's first try is now 5 ns with 20 ns as its first retry; in
       the CI run at 6dee643 trim_retries was 0 at four corners and 1 at
       fast; on the top view (the drawn core's grouped extraction, CI at
       915e621 and 186edc3) 0 at four corners and 1 at slow_cold, whose
       first try stops at 73.03 us in every run. The retries stay, so
       trim_retries is not 0 at every corner.
       make tester-mc MC_SAMPLES=10 on the top view (c891f18, recorded in
       doc/results/tester_mc.txt): the first try finished in 7 of 10
       samples, and ngspice aborted the nominal run with a corrupted heap
       (doc/failures.md, entry 44). Mismatch spread: mean +2.75%, sigma
       0.74%, largest +4.03%
     - hand runs of the trim decks (doc/tester_speed.md, 'Whole trims
       with a 5 ns largest step'); tester in CI (trim_retries a corner)
   * - Y2
     - About 6.8 CPU-s a microsecond over 146 us; tester 1,150 CPU-s a
       clean corner against 600
     - serious
     - Not met. Profile of clean whole trims (typ at 5 ns, slow at 20 ns;
       doc/tester_speed.md, 'Where a clean trim's iterations go'): about
       4,200 iterations a reference cycle, three quarters of them at the
       comparators' edges (850 to 1,000 an edge of A or B, about 300 an
       edge of V2's dummy, most within half a nanosecond of the output's
       crossing), a quarter between edges, where the truncation error at
       trtol 1 (held by the XSPICE parts) already keeps steps near 5 ns.
       600 CPU-s would need about 2.5 times fewer iterations a cycle or
       fewer cycles; no setting tried gives it. The HD3 deck's reltol 1e-3
       (30% fewer iterations at typ) stopped at fast in CI, so it stays at
       1e-4; its record stays 6 + 4 cycles. The settling count a decision, by the
       rule of part 2 (cycles until the phase at the flip-flop stays within
       a tenth of an LSB, plus one), from make settling-lead (the whole
       analog top on code sources along the search path to each corner's
       trimmed code, B's edge against A's, no mismatch; doc/results/
       settling_lead.txt): the largest over the five corners is 7, 6, 5,
       6, 5, 4, 3 for bits 5 to 0 and the rounding (slow sets most), and
       with the first decision at 3 that is 39 cycles of settling against
       today's 40: one cycle of the trim's 72, so rtl/trim_sar.sv keeps
       NS = 5 for every decision (not built; the plan's reviewer, rows S1
       to S13, found the measurement too narrow to build on). The same
       runs show today's NS = 5 short of the rule at slow: bit 5's first
       vote is taken 0.21 LSB from the settled phase (0.08 at the second),
       at a decision four codes from its threshold. make tester-ref at the
       five corners (8659dd8, schematic core): the same code and f0 at
       typ, fast and slow_cold, one code apart at slow (90 against 91) and
       fast_hot (94 against 93), so its target is missed at two corners;
       which of the four differing settings moves those decisions was not
       split (doc/tester_speed.md)
     - hand runs with a counting shim (doc/tester_speed.md); tester in CI
       (cpu_trim_s, cpu_hd3_s); make settling-lead and make tester-ref
   * - Y3
     - The drawn core is not the top's view
     - serious
     - Done. wigtrim.toml's gm3_core cell carries the layout and the
       extraction with each bit's exact parallel units merged into
       instances of at most 8 units (186 instances; a group of 8 draws one
       width error for 8 units, about 2.8 times the drawn core's spread at
       the 63 -> 64 step); make test builds it. On the first try of this
       view startup stopped at three corners (C2's p side had 17.6 fF more
       wiring, balanced in the drawing, doc/failures.md entries 41 and 42);
       on the second the planted fault filter_code_bus_slip went uncaught
       because the faulty copy's model bench stopped (entry 45): the model
       bench's rail decks now give IREF the tester's 1 Gohm and 1 pF and
       its top deck f0_step's starting guesses. In the clean-clone CI run
       at 915e621 every spec row passed on this view (f0_step over 30
       seeds at typ 2.25-2.34%), all three planted faults were caught
       (filter_code_bus_slip: model_f0 8.44-9.67% on the faulty copy) and
       gm3_core-layout-in-top left signoff/pending. fast_hot trimmed to
       +3.08% (code 95), over the stretch row's 3% (schematic core
       +2.38%): signoff/pending row trim_f0_stretch-fast_hot
     - CI runs at 17a1a35, 0e86afb and 915e621; the model row on the
       faulty and the good copy by hand (entry 45)
   * - Y4
     - CI 199 CPU-min against 150
     - serious
     - Not met. CI at 186edc3 on the top view: 248.9 CPU-min and 3,414 s
       (make tester-mc shared its last half hour); on the schematic core
       (0aed87c, unshared) 204.8 CPU-min and 2,234 s. The tester is about
       170 CPU-min of it (1,766-2,822 CPU-s a corner; the grouped core
       adds about 17% a trim, and one retry adds about 1,000 CPU-s), and
       signoff/gm3_core.toml's f0_step over 30 seeds on the unmerged
       extraction, row and planted fault, about 48 (46-50 CPU-s a seed,
       most of it the 89 operating points' Newton iterations). The view
       costs more than part 2 saved: no cheaper trim was found (Y2)
     - .ci/run (times)
   * - Y5
     - VDDT's ripple at the comparator edges is not measured in the whole
       circuit
     - minor
     - The tester prints VDDT's peak-to-peak from 20 ns before to 80 ns
       after each edge of comparator A and of comparator B during the
       trim (largest over each comparator's edges, and the median); five
       corners in CI
     - tester (vddt_ripple_a_mv, vddt_ripple_b_mv, vddt_ripple_median_mv)

Review of the plan for a settling count a decision (S1 to S13)
--------------------------------------------------------------

The changed plan (NS one count a decision in trim_sar, each from the
settling_lead bench: the cycles until the phase at the flip-flop stays
within a tenth of an LSB, plus one; the first decision at least 3) went to
one fresh reviewer, a helper given only the specification and the plan
with the typ figures of the bench's first run. Its findings, worked here.
The change was not built: over the five corners the counts sum to 39
cycles against today's 40 (row Y2), so no row below guards a built part.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - sev.
     - fix, or the reason for none
     - run that covers it
   * - S1
     - The slowest settling is not measured: a die that trims near 127 at
       the slow, cold, 1.14 V end has the narrowest bandwidth, and +1 does
       not cover a longer time constant
     - serious
     - Not built, so not needed now. The runs agree with the concern: the
       residual falls by about 0.4 a cycle at slow against 0.35 at typ,
       and slow sets the largest counts. A built change would take its
       counts from the lowest-bandwidth case with a proportional margin
     - make settling-lead (slow)
   * - S2
     - Half the search tree is not run: every target is 64 or above, so
       bit 5's step down and paths into codes 40-63 are never simulated
     - serious
     - Not built. Paths to about 40 and to 127 at the slow and fast ends
       would be needed before a count is cut
     - none
   * - S3
     - The first decision is counted from power-up, not from the release
       and the synchroniser, and without the +1
     - serious
     - No change needed while NS = 5 stays: the first decision's samples
       come 1 + 2 + 5 cycles after the reference starts in the tester, and
       the bench settles it within 3 to 6 from the reference's start. A
       built change would define it from the tester's earliest release
     - make settling-lead (b6 figures)
   * - S4
     - If the sign-off tester ran the first cut's all-7 counts, the built
       counts would never be simulated
     - serious
     - None needed: the tester's own settings read NS from
       rtl/trim_sar.sv; only tester_ref passes 7 (benches/tester.py)
     - tester in CI
   * - S5
     - A DONE-cycle check cannot see a reversed packing of the counts or
       votes read one edge early
     - serious
     - Not built. A built change needs unequal counts checked per decision
       in the logic bench, with lead driven wrong before each count
     - none
   * - S6
     - Rounding at code 127 would drive gm1 and gm3 at 128
     - serious
     - None needed: rtl/trim_sar.sv drives c, not c + 1, at 127
       (at_top); the logic bench's path to 127 runs it
     - logic bench in CI
   * - S7
     - The bench changes the code 100 ns after the zero crossing from ideal
       sources; the logic changes it 1-2 ns after A's edge through the
       code drivers
     - minor
     - Noted with the figures (0.03 cycles later); the code lines do pass
       the top's own drivers (spice/wigtrim.spice). Not swept
     - none
   * - S8
     - Ten-cycle segments cannot show counts above 7, and the product's
       segments are NS + 3 long, so a decision inherits the last one's tail
     - minor
     - True of the bench: the path to 127 reached 8 (its LSB is 5.7 mrad
       far from lock, row S9). A built change would need longer segments
       and one run with the product's segment lengths
     - make settling-lead (127 path)
   * - S9
     - A tenth of the local LSB is not a fixed phase: far from lock it is
       tiny and inflates the count
     - note
     - Seen: the path to 127 at typ has an LSB of 5.7 mrad against 45-95
       on the corners' own paths, and counts up to 8. The corners' counts
       use the LSB at their own trimmed code
     - make settling-lead
   * - S10
     - The model's settling is not compared with the transistors'
     - minor
     - Not built; the model's trim (trim-mc) uses NS = 5 as the
       transistors do. A comparison of one path is work for the model's
       trim check
     - none
   * - S11
     - The saving is unproven and may vanish over corners
     - minor
     - Confirmed: 39 cycles against 40. NS stays 5
     - make settling-lead
   * - S12
     - Comparator offsets and A-B delay dominate the 4% budget, not
       settling
     - note
     - Known: doc/trim_budget.md's terms (a) and the offset; the trim's
       spread over mismatch is the next work
     - doc/trim_budget.md
   * - S13
     - Noise, supply and metastability need no change
     - note
     - None needed
     - none

Corrections to a bench and to the datasheet (Z1, Z2)
----------------------------------------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - sev.
     - fix, or the reason for none
     - run that covers it
   * - Z1
     - comp_offset read its ramp's trips on a rail loaded by one
       comparator: VDDT swung 125-336 mV; 1.348 mV sigma
     - minor
     - DC sweeps up and down on the steady rail; no-mismatch rows
       (doc/failures.md, entry 48)
     - comp_offset in CI
   * - Z2
     - Datasheet: held codes drift with temperature; start-up figures lacked
       ramp, code, criterion; code 127, QCODE 4 was unstable
     - minor
     - Stated in section 4 (steps 1, 2.3, 5), 5.2 and 8; floor withdrawn
     - hand runs (section 4)
