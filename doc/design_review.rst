wigtrim design review
=====================

The plan was reviewed before design work by reviewers given only the
specification and the plan; each finding below is a failing case worked by
hand, with its fix and the test or run that covers it. A later change to the
architecture gets the same review (the rows V1 to V5 below). "Run" means the
bench was run with the figure named; "not run yet" says when it will be.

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
     - rail_loop (pm_deg, ota_vds_margin_mv) at every corner: run
   * - R2
     - Unit NMOS W0.15/L10 runs at IC 2-4: unit gm sigma 1.6-2.1%, large-signal
       gm +1.5 to +2.9% at the trim swing.
     - serious
     - each unit NMOS is two W0.15/L10 in series (spice/gm_bit.spice); the PMOS
       was widened to W0.6/L10 for headroom (doc/failures.md, entry 1)
     - f0_step (30 seeds at typ): run; large-signal gm per corner
       (make large-signal): not built yet, next issue
   * - R3
     - Floor search leaves f0 low by up to a code step plus delay mismatch,
       large-signal gm and excess phase, all of one sign: 3.5% at fast.
     - serious
     - rounding decision (gm1, gm3 at c+1, gm4 at c) in rtl/trim_sar.sv;
       comparator offset target 0.8 mV; delay difference <= 5 ns
     - tester.f0_err_pct every corner: run; tester over 30 seeds at fast
       (make tester-mc): not built yet
   * - R4
     - Large-signal gm during the trim at Q(32) x 30 mV a side raises f0 by
       0.7-1.6% at IC 5.
     - serious
     - IC 5-8 by the series NMOS; headroom kept by small switch and pass
       drops; the term is measured per corner
     - tester (in the trim itself): run; make large-signal: not built yet
   * - R5
     - One-shot Q step lands at 3.33-3.40 at slow (C1 > C2, gain read off
       peak, buffer gain below 1, losses bias the formula).
     - serious
     - V2 dummies (gm2 gate array in the filter, a second comparator and
       buffer on V2 in the top); peak gain from an AC sweep; two-point Q step
       (tools/wigmeas.py qcode_two_point)
     - tester.q every corner: run
   * - R6
     - Non-quasi-static lag of the long units raises Q(32) by about 25% and
       can make low Q codes oscillate; rfmode = 0 hides it.
     - serious
     - make nqs records the lag per corner; kit rppd in series with each C if
       above 0.02 rad
     - make nqs: not built yet, next issue
   * - R7
     - A part whose f0(127) is below the reference trims to 127 with DONE and
       no error.
     - serious
     - ERR when the result is below 40 or the search ended at 127 still
       lagging (rtl/trim_sar.sv)
     - logic bench: not built yet (pending logic_bench); an Icarus check of
       the search against an ideal detector was run by hand
   * - R8
     - rail_loop at code 40 misses the lightest load (code 0, QCODE 0) and
       the heaviest (code 127 with the trim swing).
     - serious
     - rail_loop at fcode 0 / QCODE 0 and at fcode 127 / QCODE 63 with the
       trim-swing current
     - rail_stability every corner: run
   * - R9
     - f0_step that re-parses the deck at every code costs minutes a seed.
     - serious
     - one ngspice run a seed, codes by alter; budgets a bench
     - f0_step CPU seconds in the CI log: run
   * - R10
     - Array gate capacitance moves the nominal code from 72-80 to 86-88 at
       typ and 120-123 at slow.
     - minor
     - C sized against the total node capacitance at the typical code
     - tester.code every corner: run
   * - R11
     - V2 has no differential DC path while fcode = 0 in reset.
     - minor
     - the code is 64 in reset (the first trial)
     - startup (v2_diff_mv): run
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
     - f0_step (f0_72_first_khz, f0_72_last_khz): run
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
       cm127_*): run
   * - S2
     - The headroom budget left out the PMOS mirror that feeds the replica;
       at slow_cold it would have 100-170 mV, leave saturation, and the unit
       gm would follow VDD while the trim hides it.
     - serious
     - unit PMOS widened (VDDT 0.96 V at ss -10 C, leaving the mirror 0.18 V);
       mirror sized for saturation within it; own row: replica current at
       1.14 V within 2% of that at 1.26 V, ss -10 C
     - rail_headroom (replica_vdd_err_pct) at slow_cold: run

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
     - mirror at IC about 1 with L 2-4 um (under 1 pF a device), checked
       against the 2% supply row
     - startup at slow_cold; rail_headroom: run
   * - V2
     - cm_ctrl adds 320 unit inverters of noise current against 240 in the
       signal path: filter noise about 84 uV at 70 C, not 60.
     - minor
     - budget restated; g kept near the common-mode minimum (80 against 64)
     - tester.noise_uvrms every corner: run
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
     - bias the dummy as on units wired half straight, half crossed (no
       differential current), sized for the Q code of Q = 3
     - tester.q every corner: run
   * - V5
     - Power and rail load not recomputed: about 0.16 mW; rail load about
       100 uA at code 0 / QCODE 0 and 170 uA at code 127 in the trim.
     - minor
     - pass device and compensation sized for these loads
     - rail_loop both loads; tester.power_mw: run
