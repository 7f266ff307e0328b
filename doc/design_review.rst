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
     - V2 dummies (gm2 gate array in the filter; replicas of comparator B's
       first stage and the buffer's driver on V2 in the top, v2_load); peak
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
