# Design failures met, and their fixes

Each entry: symptom, cause, fix, and the bench or run that shows it.

## 1. Unit inverter needs 1.05 V of rail at ss -10 C (gm_bit)

- Symptom: with the plan's unit (NMOS two W0.15/L10 in series, PMOS W0.2/L10)
  the self-biased inverter drew 45 nA only at VDDT = 1.05 V at ss, -10 C
  (0.90 V at tt 27 C); its trip point sat at 0.35 VDDT. The IREF mirror that
  feeds the replica would then have 90 mV at VDD = 1.14 V, too little to stay
  saturated.
- Cause: the PMOS at W/L 0.02 ran at a much higher inversion coefficient than
  the NMOS stack (W/L 0.0075): hole mobility is about a third of the
  electrons', so the PMOS took most of the rail as overdrive.
- Fix: PMOS W0.6/L10. VDDT at 45 nA is now 0.81 V (tt 27 C), 0.96 V (ss -10 C),
  0.90 V (ss 70 C), 0.71 V (ff -10 C), 0.65 V (ff 70 C); unit gm 1.04 uS at tt,
  0.92 to 1.15 uS over the corners; gm changes +0.5% (even part) at 30 mV.
- Run: DC sweep of one self-biased unit against VDDT, and gm by a +-60 mV
  input sweep with the output held at the trip point, at tt/ss/ff and
  -10/27/70 C (hand runs of ngspice 45 on the kit's corner models, schematic).

## 2. Node capacitance is mostly MOS gate (filter)

- Symptom: with 16 pF of cap_cmim a side, f0 at code 72 was 341 kHz at typ.
- Cause: about 18 pF of gate capacitance on each of V1 and V2: an on unit's
  gates hold about 66 fF, an off unit's 16 fF, and the two cm_ctrl of
  80 units put 10.7 pF on their node pair.
- Fix: 6.1 pF of cap_cmim a side (four 31.9 x 31.9 um), for a total node of
  about 23.7 pF and f0 499 kHz at code 72, typ. The MIM share is about a
  quarter, so f0 follows gate oxide and temperature more than cap_cmim.
- Bench: filter_ac (typ, schematic) and a hand AC run of the node capacitance.

## 3. Excess phase of the stacked unit (filter)

- Symptom: Q at code 127 was 104, and Q rose much faster than the code.
- Cause: the two-device NMOS stack lags about 0.05 to 0.07 rad at 500 kHz
  even with the quasi-static models.
- Fix: a kit rppd of 19.2 kohm (W0.5/L36.8) in series with each capacitor
  bank: its zero leads and cancels the lag. Q(32) at code 72 is 2.7 at typ.
- Bench: filter_ac at every corner (schematic).

## 4. Q too low with the full unit as gm2 (filter)

- Symptom: Q(QCODE 32) about 2.0 to 2.3 at code 72.
- Cause: 32 full units of damping against 72 units of gm3.
- Fix: the gm2 unit has its PMOS narrowed to W0.2 (u2 = 0.63 u); its trip
  point sits higher, so V1 sits about 11 mV under VCM at QCODE 32.
- Bench: filter_ac (typ).

## 5. Oscillation at QCODE 0 and 1 at code 127 (filter, not fixed)

- Symptom: at fast, QCODE 0 and 1 grow slowly at code 127; at slow_cold
  QCODE 0 grows. QCODE 2 decays at every corner run.
- Cause: residual loop lag near 880 kHz against zero damping.
- Fix: none; the datasheet states QCODE 2 as the lowest stable Q code at code
  127 (quasi-static models; make nqs, not built yet, is to check it with the
  channel's non-quasi-static lag).
- Bench: scratch decks of the filter at code 127 (hand runs, schematic).

## 6. The kit's width mismatch does not scale with m (gm arrays, comparator)

- Symptom: the 64-unit bit matched the 63 units below it with sigma 0.97%
  (expected about 0.2%); f0_step reached 3.1% at the 63 -> 64 step in one of
  30 seeds; the comparator's offset sigma was 2.3 mV with m=16 input devices.
- Cause: in the kit's mismatch models the threshold and mobility draws scale
  with 1/sqrt(m W L), but the width and length draws (agauss(w, dw_mm)) are
  one per instance, unscaled by m: a W0.15 device carries about 2.7% of
  current error whatever its m.
- Fix: the comparator uses multi-finger devices (ng=), whose width error
  applies to the total width (offset sigma 1.0 mV). The arrays keep one
  instance a bit (the specification's schematic form), so their schematic
  f0_step is pessimistic; the drawn core, with separate unit devices, draws
  each unit on its own. The f0_step row is judged on the extracted core.
- Bench: f0_step and comp_offset, 30 seeds at typ (schematic).

## 7. Comparator stages built from wide devices trip away from VCM

- Symptom: 23 mV of systematic offset at ss, 15 ns of delay difference at ff.
- Cause: wide-device inverters tripped 15-18 mV from VCM; the diode-loaded
  preamp amplifies common mode like difference, moving its outputs 130 mV.
- Fix: every analog inverter of the comparator uses the unit's finger widths
  and W/L ratio, so each trips within about 1 mV of VCM at every corner.
- Bench: comp_delay at slow and fast (schematic).

## 8. Saturating comparator preamp made the delay depend on amplitude

- Symptom: 14 ns between a 60 mV and a 200 mV input (limit 5 ns).
- Cause: a gain-15 preamp with a cross-coupled pair saturated at 200 mV.
- Fix: diode loads only (gain about 8), a second stage, then a current-mirror
  stage with the smallest load on its output: 3.8-4.1 ns at every corner.
- Bench: comp_delay (schematic).

## 9. Output buffer gain error from short fingers

- Symptom: buffer gain error -1 to +4.2% over the corners.
- Cause: short-finger inverters tripped 4-11 mV high, moving the output
  common mode twice that.
- Fix: L10 NMOS fingers, and the load inverter at 47/48 of the NMOS and 23/24
  of the PMOS fingers to offset the output conductance: -0.13 to +0.58%.
- Bench: buffer_ac (schematic, five corners).

## 10. Tuned rail: light-load phase margin and DC gain

- Symptom: first cut 45 degrees at light load, 40 dB of loop gain, 2.7 mV of
  load regulation.
- Cause: the loads put about 40 pF on VDDT (pole near 1.5 MHz); the kit's
  NMOS gives gm/gds of only 35-55 at L 2-10 um; a W8 pair loaded the followers.
- Fix: 0.5 uA tail and 6 pF Miller-free shunt compensation on the pass gate
  (unity gain 0.2-0.35 MHz), each pair side two W2/L10 in series: phase
  margin 71-84 degrees, load shift about 1 mV.
- Bench: rail_loop (five corners, schematic).

## 11. Models hold W <= 10 um

- Symptom: the mirror's Vsg rose with W above 16 um.
- Cause: the MOS models are valid for W 0.15 to 10 um only.
- Fix: fingers of at most 10 um, widened by m= or ng=.
- Bench: a scratch mirror sweep at slow_cold.

## 12. IREF sink in a supply ramp

- Symptom: an ideal 1 uA sink drove the IREF pin far negative while VDD was 0.
- Cause: no supply to source the current yet.
- Fix: benches ramp IREF with VDD (the tester and startup), as a tester's
  current source with compliance does.
- Bench: rail_start, startup (typ).

## 13. The phase flip-flop raced through at the falling clock edge (tester, simulation)

- Symptom: the first whole-circuit trim at typ settled on code 103 (f0 about
  690 kHz) with DONE and no ERR. The flip-flop's Q, sampled after each
  rising reference edge, was right (1 from code 96 up), but it also switched
  at the falling clock edges and at the analog zero crossings, so the logic's
  three samples a decision saw a random mix.
- Cause: a simulation artefact, not the circuit. The kit flip-flop alone,
  fed by the same ref_sq and out_sq waveforms (clock edges 260-305 ps), held
  Q; inside the whole circuit it flipped with steps of 2 to 20 ns and did not
  with 1 ns steps or with backward Euler. Its internal nodes hold about 1 fC,
  below ngspice's default chgtol of 10 fC, so the step control never sees
  them and steps over its two-phase clock.
- Fix: chgtol = 0.3 fC in the trim transient (no flip in 16 us at code 96 or
  72, against 7-8 flips at the default; about 40% more CPU). The
  comparator-to-flip-flop timing agrees with a 1 ns-step run within 2 ns.
- Run: hand runs of the top at codes 72 and 96, reset released, 16 us
  (schematic, typ).

## 14. The trim transient stopped with 'timestep too small'

- Symptom: at 111 us at typ (and in a variant at 99 us, 'trouble with node
  iref').
- Cause: floating nodes (the stacked NMOS of off units between two off
  devices) and an ideal current source on the IREF pin.
- Fix: rshunt = 1e12 (1 pA a volt from each node) and a tester current
  source with 1 Gohm and 1 pF at its output.
- Run: tester trim deck at typ (schematic).

## 15. The HD3 transient stopped with 'timestep too small' at slow_cold and fast_hot

- Symptom: the tester's HD3 deck (second-order gear) stopped at 34.5 us
  ('trouble with node xtop.xrail.x0.vref') at slow_cold and at 1.4 us
  ('iref') at fast_hot; the tester then exited non-zero and every figure of
  those corners was void.
- Cause: the same solver fragility as entry 14, with the comparators
  switching from the first cycle.
- Fix: backward Euler in the HD3 deck, as in the trim deck. At typ it gives
  -59.99 dBc against -60.01 dBc with second-order steps; at fast_hot the deck
  now runs (-53.8 dBc in a hand run of the same deck).
- Run: tester at every corner (schematic), hand reruns of the HD3 deck at
  typ and fast_hot.

## 16. Q 3-6% under the peak gain: V1 under VCM raised the buffer's gain (filter, out_buffer)

- Symptom: after the two-point Q step set the peak gain of OUT/IN to 3.0,
  Q was 2.63-2.85 (tester, five corners); in the same AC sweep Q over peak
  gain was 0.88-0.95 for OUT/IN but 0.93-0.98 for V1/IN.
- Cause: the gm2 unit's narrow PMOS (entry 4) trips high, so V1 sat 5-9 mV
  under VCM. The buffer, fed from V1, then gained 3-6% more than at VCM,
  and the Q step, reading the gain at OUT, cut the damping by as much.
  (gm3, its inputs on V1, also drifted about 1.4% from gm1, whose inputs are
  at VCM; this masked part of entry 17.)
- Fix: gm2_bit, the unit with both devices weaker by the same factor (NMOS
  stack L 32 um, PMOS W0.375/L10), which trips with the unit; V1 and V2 now
  sit within 1.3 mV of VCM and the buffer's gain is -0.2 to +0.9% off.
- Bench: filter_ac (v1_cm, v2_cm, vcm) at five corners; hand AC runs of the
  top at the trimmed code with the tester's Q step, OUT/IN against V1/IN.

## 17. Q under the peak gain: the rppd's branch narrows the -3 dB width (filter, gm3_core)

- Symptom: with V1 at VCM, Q over peak gain of V1/IN was still 0.93-0.98;
  with the rppd shorted it was 1.00 at every corner (hand runs).
- Cause: the rppd is in series with the MIM part Cm of a node that was 74%
  gate capacitance; its lead needed x = w R Cm = 0.37, and the branch's
  susceptance w Cm / (1 + x^2) rises more slowly than w, so the node's
  susceptance slope (which sets the width) fell below its value over w
  (which sets f0).
- Fix: cm_ctrl at the same W/L in NMOS L10 and PMOS L2.5 fingers (an
  eighth of the gate area), MIM banks of four 47.6 x 47.6 um a side (56% of
  the node), rppd W1/L11.5 (3.0 kohm): the same lead at code 127 with
  x = 0.13; q_over_g of V1 0.992-0.995 at code 72 (filter_ac). A shorter rppd
  (L10) moved the lowest stable Q code at code 127 above the first cut's.
- Bench: filter_ac at five corners; hand AC runs with the rppd shorted.

## 18. V2's gm2 dummy carries more capacitance than gm2 puts on V1 (filter)

- Symptom: with the fixes of entries 16 and 17, C2 was 1.9-2.7% above C1 at
  QCODE 32 (node_cap), Q about 1.2% under the peak gain.
- Cause: gm2 has its gates on its own drains, which shorts its gate-drain
  capacitance and its off units' gate-to-channel capacitance (the channel of
  an off unit floats on its drain); the dummy's drains are on a quiet node,
  so V2 carries both. A copy of gm2 with its drains on V2 matched C1 within
  0.6%, but damps V2.
- Fix: 19.7 x 19.7 um of cap_cmim straight on each V1 node (0.59 pF):
  C1 - C2 is -0.5 to +0.6% at the five corners.
- Bench: node_cap at five corners.

## 19. filter_ac stopped on a current probe of a source that is not there (bench)

- Symptom: every filter_ac run ended with 'no such function as i' and an
  empty idd_filter_ua, which voids the run in signoff.
- Cause: the deck read i(Erail), a source of an older rail.
- Fix: the supply current of the rail and filter, from Vdd (idd_ua).
- Bench: filter_ac.

## 20. The faster trim transient stopped with 'timestep too small' (tester, simulation)

- Symptom: with ngspice's trtol raised from 1 to 7 (`set xtrtol=7`) the
  trim transient took a third of the points, but every full-length run
  stopped with 'Timestep too small ... cause unrecorded': at 20.2 us (typ)
  and 27.0 us (fast_hot) with a 4 ns largest step, at 46.4 us with 2 ns, at
  31.7 us with rshunt 1e9, at 22.8 us with trtol 3; more Newton iterations
  a point (itl4 = 100) stopped at the same 20.2 us. With largest steps over
  5 ns the kit flip-flop's stored state also flipped at other comparators'
  edges (lead glitches), in the simulation only.
- Cause: ngspice lowers trtol to 1 whenever XSPICE parts are present (here
  the logic's d_cosim and its bridges) because of the event-driven models'
  timing; raised again, the step control fails where no node is in trouble.
  The flip-flop's internal charges (about 1 fC) lie under chgtol, so the
  truncation error does not hold its latch (entry 13).
- Fix: trtol stays at ngspice's 1; the trim runs from the operating point
  in reset with backward Euler and reltol 1e-3, at most 20 ns a step: a
  full run at typ gave the first cut's search (64, 96, 80, 72, 76, 74, 75,
  rounding to 75), no lead glitch, 337,548 iterations.
- Run: hand runs of the tester's trim deck at typ and fast_hot (schematic,
  first cut's circuit); doc/tester_speed.md.

## 21. comp_delay: the tuned rail oscillated with one comparator as its only load (bench)

- Symptom: VDDT swung 0.68-0.94 V at about 450 kHz; delay60 read 9.2 ns with
  edges every 2117 ns, so the delays were void.
- Cause: the rail is stable only under its real load; one comparator draws
  about 10 uA.
- Fix: the bench loads the rail with both cm_ctrl and the buffer (about
  45 uA). Even so each comparator edge moves VDDT by 17-38 mV peak to peak.
- Bench: comp_delay, typ (schematic).

## 22. Comparator delay depends on amplitude and input common mode (comparator, not fixed)

- Symptom: B at 180 mV is 7-18 ns faster than A at 60 mV; about 3 ns a mV
  of common mode under VCM on the rising edge. Entry 8's 3.8-4.1 ns came
  from an averaged-edge bench that hid it.
- Cause: a chain gain of about 8 x 4 before the decision leaves a long
  slewing time at 60 mV; the preamp's common-mode gain (8) times the second
  stage's (4).
- Fix: none yet (doc/design_review.rst, W1).
- Bench: make comp-delay, five corners (schematic).

## 23. Trimmed f0 +3.9% at fast_hot: the filter's large-signal f0 (filter, not fixed)

- Symptom: at the trim's swing (V1 144 mV differential peak, code 91) V1 is
  in phase with the pins at 499 kHz, against 518 kHz by AC; the tester's AC
  reads f0 3.8% above the trimmed point.
- Cause: in the filter itself (the same with ideal VDDT and VCM, without
  comparators or buffers, and with a balanced gm2 unit); the unit's own gm
  and gate charge against swing give only -0.3 to -0.8%. Not separated yet:
  the common-mode loop under swing, the off units' gates, V2's swing at the
  lowest VDDT.
- Fix: not yet. With the Q fix (entries 16-18) the tester reads +2.69% at
  fast_hot (code 93). On a copy, gm1 at 3/8 of the code during the trim
  (a third code bus) halves the swing and the term (+1.3%).
- Bench: make large-signal and hand variants at fast_hot (schematic).

## 24. Trimmed f0 -1.4% at slow_cold: comparator A later than B (comparator, not fixed)

- Symptom: in situ B's rising edge comes 42.6 ns before A's (67.5 against
  25.0 ns), the flip-flop sees a 134 mrad lead and the search stops 1.69%
  low.
- Cause: open; giving B A's amplitude and common mode on a copy left -1.62%.
- Fix: none yet.
- Bench: make large-signal, slow_cold (schematic).

## 25. rfmode = 1 is not a switch for the channel's lag alone (bench)

- Symptom: with rfmode = 1 the unit lagged 167-198 mrad at 500 kHz and f0 at
  code 72 fell to 287 kHz.
- Cause: the kit's rfmode = 1 also applies the RF layout's charge geometry
  (dwq about +0.48 um), which makes a W0.15 device's gate charge about four
  times larger; the non-quasi-static lag alone is about -1.4 mrad.
- Fix: benches/nqs.sp isolates the lag with altermod; no bench uses
  rfmode = 1 as an NQS switch.
- Bench: make nqs, five corners (schematic).

## 26. f0_step on the extracted core costs 220 CPU-s a seed (gm3_core layout, bench)

- Symptom: 220 CPU-s a seed on the extracted core against about 9 s on the
  schematic (plan: 10 s); the planted layout fault's 30-seed f0_step rerun
  reached signoff's 60-minute limit after 20 seeds.
- Cause: 1,290 MOS devices (one a unit) against one instance a bit, and
  each code's operating point fails plain Newton and takes gmin stepping
  (about 260 iterations, 2.4 s a code against 0.28 s). KLU was only 1.4
  times faster; merging each bit's units into one instance (29 s a seed)
  brings back one mismatch draw a bit.
- Fix: open (better starting points for each code's operating point, fewer
  AC points near the crossing). The f0_step part of the layout fault waits
  (signoff/pending); patience = 3 in signoff/gm3_core.toml.
- Bench: f0_step in signoff/gm3_core.toml (extracted, typ).

## 27. First passes of the drawn core failed DRC and LVS (gm3_core layout)

- Symptom: DRC M1.d, V1.c1, pSD.b, Gat.b, LU.b and CntB errors; LVS 30
  PMOS against 28, r2p not joined to its caps; with six caps a side r2p
  shorted to r2n.
- Cause: the PCells' contact pads under the Metal1 minimum area; gate bars
  narrower than Via1; pSD gaps at the 1.2 um row pitch; gate pads near the
  next row's poly; NMOS up to 33 um from a substrate tie; contacts merged at
  ring corners; two enb tracks ending below the top row's via; a TopMetal1
  column missing its TopVia1; a corridor under a wider bank crossing the
  other side's rppd column.
- Fix: Metal1 pads, taller gate bars, one pSD over all PMOS rows, moved gate
  pads, a p-tap column down the middle, contacts clear of the corners,
  longer tracks, a column over both vias, the bank raised when needed.
- Bench: signoff run signoff/gm3_core.toml --only drc,lvs.

## 28. HD3 at OUT fell 10-20 dB with V2's replica loads (top)

- Symptom: with the Q fix and V2's replica loads (the input stages of
  comparator B and of the buffer, devices stacked four in series at 1/16 of
  the current, 1.2 uA in all), the tester's HD3 (20 mV at f0) was -44.6
  (typ), -45.7 (slow), -44.7 (fast), -40.8 (slow_cold) and -49.1 dBc
  (fast_hot), against -57.6 to -61.6 in the first cut; filter_ac, which has
  no top level, gave -72 to -83 dBc. A 22-cycle record at slow gave the
  same -45.7 dBc as the tester's 10 cycles.
- Cause: the replicas. At fast, the tester's HD3 deck gave -60.3 dBc with
  the whole comparator and buffer on V2, -47.3 with the comparator replica
  and the whole buffer, -54.6 with the whole comparator and the buffer
  replica, -44.7 with both replicas. Their capacitance on V2 is the copied
  stages' at rest, but not its change with the swing.
- Fix: the whole comparator and buffer stay on V2 (spice/wigtrim.spice);
  the replicas were removed (design review W4).
- Bench: tester (hand runs at five corners) and its HD3 deck at fast with
  each pair of V2 loads (schematic).

## 29. The trim stopped with 'timestep too small' and was run again whole (tester)

- Symptom: the tester's trim at typ (backward Euler, reltol 1e-3,
  rshunt 1e12) stopped with 'Timestep too small; time = 8.21732e-06,
  timestep = 2.5e-20: cause unrecorded' after 1,313 iterations on its last
  point, 160 ns after a reference edge with no logic event near; the
  fallback (the whole trim again at reltol 3e-4) gave code 75 and
  501.08 kHz at 2,630 CPU-s. In the CI run 3 of 5 corners took the
  fallback. With rshunt 1e10 two mismatch samples at fast_hot (make
  tester-mc, seeds 1 and 2) stopped at 31.4 us (cause unrecorded) and
  26.4 us ('trouble with node "iref"').
- Cause: not found in the circuit. Copies of the trim deck cut short repeat
  each stop at the same time. A node conductance above ngspice's defaults
  lets Newton converge: some node is left almost floating while a
  comparator switches (the off units' stack nodes are such nodes, entry
  14), and the IREF node is a weak-inversion diode (about 25 uS) fed by an
  ideal source.
- Runs (copies cut short, schematic): typ 10 us: rshunt 1e12 stops at
  8.2 us; reltol 5e-4 runs (30,026 iterations); rshunt 1e10 runs (21,903);
  vntol 1e-5 stops at 7.0 us; rshunt 1e10, gmin 1e-11 and 10 pF at IREF
  runs (21,951). fast_hot seed 2, 30 us: rshunt 1e10 stops at 26.4 us;
  with gmin 1e-11 it runs (64,191), with 10 pF at IREF it runs (64,149).
  fast_hot seed 1, 35 us: with gmin 1e-11, with 10 pF, and with both it
  runs (73,803 to 74,606).
- Tried: rshunt 1e10 with gmin 1e-11 and 10 pF at the IREF source (the
  two changes that carried the cut-short copies past their stops). In whole
  runs it did worse: mismatch samples 3, 4 and 5 at fast_hot (make
  tester-mc; sample 3 at 64.1 us, cause unrecorded) and, in a CI run, typ,
  fast_hot and slow_cold all stopped and took the fallback, where typ and
  fast_hot had run clean with rshunt 1e10 alone. Withdrawn.
- Fix: the trim deck takes rshunt 1e10 (100 pA a volt; the smallest bias
  current in the circuit is 45 nA, the leak on VDD's nodes about 40 nW,
  0.03% of the power). Whole tester runs at typ (code 75, 501.08 kHz,
  1,477 CPU-s) and fast_hot (code 93, 511.91 kHz, +2.38%, 1,344 CPU-s)
  gave the same figures as the fallback, without it; mismatch samples 1
  and 2 at fast_hot still stopped (above). Not cured: the fallback stays,
  and a run that takes it costs about twice (reltol 3e-4 needs about twice
  the CPU of 1e-3 here).
- Bench: tester (signoff sim on a copy; make tester-mc; hand runs of the
  decks cut short), schematic.

## 30. comp_delay stalled at ss, -10 C, 1.26 V (crossing x_ss_cold_high)

- Symptom: `make crossings`: comp_delay at x_ss_cold_high stopped with
  'Timestep too small; time = 3.04 us ... trouble with node "iref"'; the
  other 63 crossing runs and the five sign-off corners ran.
- Cause: the bench's IREF was an ideal 1 uA source alone on the pin's
  diode-connected PMOS (the same fragility as entry 14 in the tester).
- Fix: the bench's reference source has 1 Gohm and 1 pF at its output, as
  the tester's. x_ss_cold_high then gave delays of 44.3 ns (60 mV) and
  32.0 ns (200 mV); typ is unchanged (37.72 and 27.31 ns).
- Bench: comp_delay (signoff sim of benches/crossings.toml at
  x_ss_cold_high, and of signoff/wigtrim.toml at typ), schematic.

## 31. The logic bench's high-code trims ended 4-6 codes low (logic bench, model)

- Symptom: `make logic`: the trim whose small-signal ideal code is 126.6
  ended at 121, and the mid-trim reset case (ideal 100) at 97; the other 12
  cases passed, and every decision followed its votes (the bench's
  scoreboard), so trim_sar searched as designed.
- Cause: the model's large-signal gm term (ls3_per_v2, from one unit's gm
  at the trim swing) raises f0 with V1's swing, which grows with Q(32) at
  high codes: about +4.5% at code 127. The tester's trim budget at typ has
  the filter's large-signal term at 0.00% at code 75, where the model's
  term gives +1.5%, so the model overstates it there.
- Fix: the logic bench runs the model with the large-signal term off and
  checks each result against the small-signal ideal code (14 cases, 0
  failures); the model's large-signal term stays out of model_f0 (a
  small-signal figure) and is listed in model/README.md as not matched to
  the transistors' trim.
- Bench: logic (benches/logic.sh), model (model/params_nominal.txt).

## 32. f0_step: every code's operating point fell back to gmin stepping (f0_step)

- Symptom: each code's op in f0_step took about 220 Newton iterations on
  the extracted core (plain Newton failed after itl1 = 100, then dynamic gmin
  stepping from zero): about 220 CPU-s a seed extracted, 33-66 s on the
  schematic, against the deck's comment that its nodesets gave plain Newton.
  Plain Newton failed even for an op run right after a converged op.
- Cause: IREF, the one node fed by a current (1 uA into the rail's mirror
  diode), had no nodeset; with gminsteps=0 the op's last node voltages were
  NaN from IREF through the rail. With IREF alone added, plain Newton
  converged at some mismatch samples and not at others (schematic sample 2,
  input offset 46 mV), until the rail's inner nodes had nodesets too.
  `.options klu` also failed the first op of the nominal extracted core with
  IREF's nodeset only (singular matrix at C2's inner node r2n, then NaN).
- Fix: nodesets on IREF and the rail's inner nodes (typ values); plain
  Newton takes 33-35 iterations a code on both views. Typ, one seed:
  extracted 217-223 s -> 65-68 s, schematic 33-66 s -> 12-23 s (signoff sim,
  ngspice wall time on a loaded machine); f0 at every code within 0.0006%
  of the old deck's, max_step_pct and min_step_pct the same to 3 digits
  (--samples 0 and 2, both views). The nodesets are typ values: at
  slow_cold (schematic, no mismatch) the old and the new deck both fall
  back to gmin stepping at every code (about 32 CPU-s each, same figures).
  KLU on top gave 55-59 s a seed extracted at typ with the same figures,
  but warned of singular matrices at slow_cold, so it was left out then;
  it is used since entry 36 (the warnings at slow_cold stand, inside ops
  that then converged with the same figures; the deck says so).
- Bench: f0_step (`signoff sim signoff/gm3_core.toml f0_step --corner typ
  --samples 0` and `--samples 2`; the same on signoff/wigtrim.toml).

## 33. The model bench's top failed its operating point under the code-bus fault (model)

- Symptom: in a CI run the planted code-bus slip (gm4's bits 3 and 4
  swapped) was not counted as caught: at slow_cold the model bench's top
  deck stopped at code 72 ('Transient op failed, timestep too small ...
  trouble with node "iref"': gmin and source stepping failed before it),
  so model_f0 gave no value there, and a crash is no catch; the clean
  circuit's operating point converged at every corner.
- Cause: the top's operating point from nothing with 1 Tohm shunts and an
  ideal current into the IREF diode (entries 14, 29 and 32 met the same
  node).
- Fix: the model bench's top deck takes rshunt 1e10 (1e-10 S a node,
  against microsiemens at the filter nodes). The patched copy at slow_cold
  then ran and failed the row (8.33%); the clean bench at the five corners
  gave 0.47 (typ), 0.31 (slow), 0.63 (fast), 0.68 (slow_cold) and 0.89%
  (fast_hot).
- Bench: model (signoff sim at five corners, and at slow_cold on a copy
  with tests/faults/filter_code_bus_slip.patch), schematic.

## 34. The planted layout fault went uncaught by LVS in one CI run (gm3_core.toml)

- Symptom: `signoff run signoff/gm3_core.toml`: the fault
  layout_unit_wrong_bit_lvs was not caught ('no item of lvs went from pass
  to fail'); its build log holds klayout's 'FileNotFoundError:
  /tmp/via_stack_code_pre.py' from the kit's PCell library, and make
  returned 0, so LVS ran on the copy's unpatched GDS and passed. In the run
  before, both layout faults were caught.
- Cause: the two layout faults (LVS and f0_step) build their copies'
  layouts at the same time, and the kit's PCell library writes and removes
  scratch files under /tmp by fixed names (the kit's own advice: IHP's
  PCells one at a time). make layout did not check that klayout wrote a
  GDS.
- Fix: make layout takes a lock under /tmp around klayout, removes the old
  GDS first and fails on a klayout error or a missing GDS. Two patched
  copies built at once then both wrote their GDS, and LVS on one of them
  failed as it must (44 NMOS in the layout against 42); in `signoff run
  signoff/gm3_core.toml --only lvs,spec,faults`, with both layout faults
  built at once, the LVS fault's run failed LVS the same way.
- Bench: make layout (two copies at once), signoff run signoff/gm3_core.toml
  --only lvs on a patched copy.

## 35. The merged extraction missed f0_step's 30 seeds in the whole-circuit configuration (f0_step)

- Symptom: with the layout key on signoff/wigtrim.toml's gm3_core cell and
  the merged extraction (`make extract`: each bit's exact parallel units as
  one instance with m = units), `signoff sim signoff/wigtrim.toml f0_step
  --corner typ --samples 30` missed both rows: max_step_pct 2.25 to 3.03
  (3.034 at sample 19), min_step_pct -0.125 to 0.626 (-0.125 at sample 26),
  both at the 63 -> 64 step. Without mismatch the merged netlist gives the
  unmerged one's figures (f0 508.17 kHz at code 72, steps 2.286 and
  0.620%), and signoff's LVS matched it.
- Cause: entry 6. One instance a bit is one width draw a bit, unscaled by
  m, so the MSB carries a W0.15 device's whole width error against the 63
  units below it. The schematic has the same form and passes at typ only
  narrowly (the same command on the schematic: 2.25 to 2.80, and 0.007 to
  0.625); Magic's unmerged extraction, one draw a unit, gives 2.308 to 2.385
  and 0.638 to 0.665 over 30 seeds (signoff/gm3_core.toml).
- Fix: none yet. The layout key stays off wigtrim.toml's gm3_core cell
  (signoff/pending, gm3_core-layout-in-top). The unmerged extraction in the
  whole circuit is faithful but about four times dearer (filter_ac at typ:
  246 CPU-s against 61 merged and 55 schematic, same f0 and Q as merged).
- Bench: f0_step (signoff sim at typ, 30 seeds, merged extraction and
  schematic); filter_ac and node_cap at typ on the three views.

## 36. f0_step's narrow AC sweep read f0 0.07% off the full sweep's (f0_step)

- Symptom: with five AC points a code on the full sweep's grid, f0 under the
  planted layout fault (tests/faults/layout_unit_wrong_bit.patch, extracted,
  typ, no mismatch) came out 0.07% lower than the full sweep's at codes 88,
  104 and 120 (602.112 against 602.519 kHz at 88), with the same h at the
  same two grid points; every other code and every unfaulted run agreed.
- Cause: at those codes the fault gives a -2.7% step, so |H| = 1 fell
  between the window's first two points, and ngspice's 'meas ... when'
  takes its starting side at a sweep's second point; it mis-measures a
  crossing in the first interval (the same on a one-RC deck).
- Fix: the window is used only if |H| > 1 at its first two points and < 1
  at its last; otherwise the code takes the full sweep (six codes under the
  fault, none unfaulted). Every code's f0 then within 0.0005% of the old
  deck's, the fault run included.
- Bench: f0_step (`signoff sim signoff/gm3_core.toml f0_step --corner typ
  --samples 0` on a copy with the fault patch and `make layout`).

## 37. Trimmed f0 +2.38% at fast_hot after the Q fix: still the filter's large-signal f0 (filter, not fixed)

- Symptom: the tester (CI run at 3613d3c, schematic) reads +2.38% at
  fast_hot (code 93), over the 2% aim of design review W1; the other
  corners read -1.07 to +1.33%.
- Cause: at the trim's swing (V1 152 mV, code 93, VDDT 0.65 V) V1's zero
  crossing is in phase with the pins 3.50% below the small-signal phase
  zero, of a +2.89% systematic error. Hand copies at fast_hot: B on an
  ideal copy of V1 leaves +3.34%, the comparators on an ideal rail +3.12%,
  so about 3.0% is the filter's own; it falls with V1's swing (+1.22% at
  65 mV). Which part of the filter is not separated (entry 23).
- Fix proposed, not applied: gm1 on a code bus of its own at 3/8 of the
  code during the search, code_a after DONE; copies with gm1 at 3/8 give a
  systematic error of +1.33% at fast_hot (1.87% at the edge of its rounding
  window) and keep the other corners within 2% (doc/trim_budget.md).
- Bench: make large-signal (five corners) and its hand copies at fast_hot,
  fast, slow_cold, slow and typ (schematic).

## 38. The trim's first try stopped at slow (operating point) and at fast (mid-run) (tester, simulation)

- Symptom: in the CI run at 3613d3c (schematic, no mismatch) the trim's
  first try (reltol 1e-3, rshunt 1e10) stopped at two corners and both
  took the fallback. slow: 'Transient op failed, timestep too small ...
  initial timepoint: cause unrecorded'. fast: 'Timestep too small; time =
  3.20073e-05, timestep = 2.5e-20: cause unrecorded'.
- Cause of the slow stop: the operating point was not the reset state.
  d_cosim posts no output in the operating point, so every code line read
  0 there (a6 = b6 = 0 in every corner's initial solution) and the logic's
  reset code 64 reached the circuit only at 1.2 ns (the fast record's code
  went 0 -> 64 there). At code 0 every gm1, gm3 and gm4 unit is off, so
  V2's differential mode is held only by the off units, the shunts and
  cm_ctrl, whose self-loaded and cross-coupled inverters cancel to a
  differential signal: gmin stepping stalled at gmin 2.3e-9, source stepping at
  21.4% of the supplies, the transient op failed and left NaN at every node.
- Cause of the mid-run stops: a Newton iterate went NaN, and ngspice starts
  every shorter retry from that iterate (the kit's PSP103 runs through
  OSDI, which evaluates at the previous iterate and has no voltage
  limiting), so no retry converges and the step falls to delmin / 8. Shown
  by: 2.5e-20 = delmin / 8 (delmin = 1e-11 x 20 ns), the Newton-failure
  path, not an event breakpoint; 1,313 and 1,414 iterations on the last
  point (13 and 14 tries of ngspice's 101); `set ngdebug` printing
  'non-convergence, node iref is nan' in the transient; XSPICE's timestep
  backups one under the rejected points (8,210 against 8,211), and no
  logic event between the code change at 20.05 us and the stop at 32.0 us
  (the next decision is due at 36.05 us). A trap on invalid floating-point
  operations (a preloaded library, hand run only) put the first NaN in
  PSP103's evaluation (a square root of a negative number inside
  psp103.osdi, with no overflow or division by zero before it); the
  instance nearest on the stack was the phase flip-flop's clock inverter
  PMOS (xdff.xp2). The message reads 'cause unrecorded' because ngspice's
  NaN test records no node and the OSDI load names its loop variable after
  the loop (NULL). d_cosim, the bridges and the Verilog timescale are not
  in it: the stop at 32.0 us lies 7 ns after the reference's zero crossing
  with comparator A's stages mid-way, 27 ns before its output edge.
- Fix (slow): the bits set in the reset code cross d_cosim inverted and the
  deck inverts them back (benches/trim_sar_cosim.sv, RST_CODE; d_inverter in
  the trim deck), so the operating point holds code 64 as the silicon does
  in reset; the tester stops if the code changes before the release. The
  slow deck's operating point then converged by dynamic gmin stepping, and
  the whole first try ran (327,505 iterations, 1,038 CPU-s) to code 91,
  where the CI run's fallback had ended on 90: the same search (96, 80, 88,
  92, 90), then the other side of the rounding decision. By AC at QCODE 37,
  f0 is 499.34 kHz at code 91 (-0.13%) and 494.65 kHz at 90 (-1.07%, the CI
  figure): the rounding decision at slow is marginal. The same deck with the
  fallback's settings (reltol 3e-4, rshunt 1e12) gave 90 again, so the
  solver settings, not the operating point, decide that side. At fast the
  same deck's first try ran whole to code 63, as in CI (329,359 iterations,
  1,206 CPU-s, against the fallback's 2,017).
- Not fixed (mid-run): the NaN stop is not removed, and it moves with any
  change of the trajectory. With the reset code in the operating point the
  typ first try, which had run in CI, stopped at 37.0089 us (9 ns after a
  reference crossing); its fallback ran to code 75, as in CI (591,522
  iterations, 2,127 CPU-s). A largest step of 10 ns carried a short copy
  past its stop but the whole trims still stopped (fast at 26.8 us, slow at
  68.0 us); KLU instead of Sparse stopped at the same place. The fallback
  stays.
- Bench: hand runs of the tester's trim deck (copies from the CI run's
  folders and decks written by the tester's own generator), typ, fast and slow,
  schematic; doc/tester_speed.md, 'Stops of the trim's first try'.

## 39. V2's dummy comparator without its switching stages: HD3 8 dB worse (top, not adopted)

- Symptom: V2's dummy comparator switches at every zero crossing of V2 and
  drives nothing; its edges are a third of the comparator edges the
  tester's trim transient has to resolve.
- Tried: a dummy that keeps the comparator's stages 1 and 2 exactly (the
  same devices, diode loads and wire loads, so V2 sees the same gate and
  Miller capacitance as V1 sees in comparator B) and leaves out stage 3,
  the inverters, the level shifter and the output inverter, so that it
  never switches. Hand runs (schematic, the tester's decks from the CI run
  at 3613d3c with the top's netlist changed in a scratch folder): the trim
  transient's first 14 us at typ took 25,164 transient iterations and
  82 CPU-s against 30,304 and 105 CPU-s (22% less); the HD3 deck at the
  trimmed codes gave -52.5 dBc at fast (code 63, QCODE 27) and -49.0 dBc
  at slow_cold (code 63, QCODE 30) against -60.3 and -56.9 dBc with the
  whole dummy comparator.
- Cause: not separated. The dummy's switching is not neutral for the
  distortion at OUT: the whole comparator on V2 mirrors comparator B's
  large-signal behaviour on V1 beyond its first two stages (the copy of
  entry 28 left out more and lost 13 dB at fast).
- Fix: none adopted; the whole dummy comparator stays (spice/wigtrim.spice).
  The tester keeps its cost (design review W3, W4).
- Bench: hand runs of the tester's trim and HD3 decks (typ; fast, slow_cold).

## 40. The trim's NaN stop at 37.0089 us (typ): Newton iterates thrown to 1e7 V inside the latches (tester, simulation, not fixed)

- Symptom: the tester's trim at typ stops at 37.0089 us with 'timestep
  too small ... cause unrecorded' on its first try (reltol 1e-3, rshunt
  1e10, largest step 20 ns), the same instant in every run of the deck
  (`signoff sim signoff/wigtrim.toml tester --corner typ` at 2f11f56,
  schematic; its 10 ns retry stopped at 27.0199 us and the reltol 3e-4
  retry ran to code 75: trim 2,515 CPU-s, tester 2,699 CPU-s).
- Found by: hand runs of that trim deck (copied from the run folder, first
  try's settings) with a preloaded shim that wraps each OSDI model's
  evaluation and prints the instance and the voltages of its nodes in
  every iterate where a terminal lies beyond 3 V, or where the model
  returns a non-finite residual (hand diagnosis only; no such shim is in
  the project). The step that failed was the one attempted from 37.0089
  to 37.0289 us, 20 ns, the largest allowed, across the start of
  comparator A's edge after the reference's falling zero crossing at
  37.0 us. In its first iterates Newton threw comparator A's level-shifter
  node lb (drain of XNL1 and XPL1, gate of the output inverter) to 18.8 V
  and the phase flip-flop's internal nodes to -11.8 to +8.3 V; later
  iterates of the same step reached thousands of volts and then
  -3.7e7 V at the source of the flip-flop's xn9 (its internal gate
  4.7e9 V), where PSP103 returned the first non-finite residual. From there
  the NaN spread to every node (the V2 dummy comparator, the buffer, and
  ngspice's 'node iref is nan' of entry 38). The IREF node was beyond 3 V
  (-455 V) only in the operating point's direct Newton attempt, which the
  gmin stepping then replaced; it is not in the transient's stop.
- Cause: nodes of a few fF inside positive-feedback latches (the
  comparator's cross-coupled level shifter, the kit flip-flop's master and
  slave latches) linearised over a long step: their capacitive companion
  conductance (C/h, about 1e-7 S at 20 ns) is far smaller than the latch
  loop's conductances near its trip point, so the Newton update of those
  nodes is unbounded. The kit's PSP103 through OSDI has no voltage
  limiting of the iterate (SPICE's own MOS models limit each iterate's
  change of Vgs and Vds), and ngspice starts the shorter retry from the
  last iterate, so an iterate that reached NaN is never left (entry 38).
  Runaway iterates that stay finite are common and harmless: in the runs
  below the flip-flop's nodes went beyond 3 V (up to 13 V) at several steps
  between 3 and 10 us, and the rejected step recovered.
- Tried (hand runs of the same deck to 60 us, typ, schematic): breakpoints
  at the reference's zero crossings and peaks (a PULSE source with no
  load on the circuit): the stop came earlier, at 5.03 us (NaN in the
  flip-flop's xp5-xp7 at 4.7e6 V). Breakpoints every 10 ns from each zero
  crossing to 70 ns after it: ran to 60 us (485 CPU-s, 135,738
  iterations; the first try to 37 us took 259 CPU-s); largest step 5 ns:
  ran to 60 us (467 CPU-s, 130,635 iterations). Neither was run over a
  whole trim, and a 10 ns largest step had carried short copies past their
  stops but stopped elsewhere in whole trims (entry 38), so neither is
  shown to remove the stop; both cost about 10% more a microsecond.
- Fix: none yet. The tester keeps its retries (trim_retries), which the
  plan rejects as a fix. Candidates: the phase sample taken by a flip-flop
  inside the logic (the kit cell leaves the analog transient; a change of
  the top's blocks, reviewed first); a bounded step only around the edges
  of both comparators (B's edges are not known in advance).
- Bench: the tester's trim deck, hand runs (typ), doc/tester_speed.md,
  'The traced stop at typ'.

## 41. startup stopped at three corners with the drawn core's grouped extraction in the top (startup, not fixed)

- Symptom: with wigtrim.toml's gm3_core cell on the drawn core's
  extraction merged into instances of at most 8 units, the clean-clone CI
  run at 17a1a35 stopped the startup bench (supply ramp, whole analog top) with
  'timestep too small ... trouble with node "iref"' at fast (15.0 us),
  fast_hot (16.9 us) and slow_cold (71.7 us); the row startup gave no
  value there. The tester (with its retries), f0_step's 30 seeds and every
  other row passed on that view in the same run.
- Cause: not traced. The message names iref, where ngspice noticed the
  failure; entry 40 shows that such a stop's first NaN can lie elsewhere.
- Fix: none yet; the layout key was taken off wigtrim.toml's gm3_core cell
  again, and the pending row gm3_core-layout-in-top is back.
- Bench: startup in the CI run of that view (schematic with the extracted
  gm3 core).
- Traced and fixed: entry 42.

## 42. The drawn core's C2 sides differed by 17.6 fF: V1 and V2 rang differentially after the supply ramp and startup stopped (startup, layout)

- Symptom: entry 41, reproduced with the grouped view of 4c2deb9 on
  7fddff6 (`signoff sim signoff/wigtrim.toml startup --corner C`,
  schematic with the drawn core's extraction grouped by 8): fast stopped
  at 15.0055 us (run 1, and run 2 at 39.47 us; 127 CPU-s for the bench),
  fast_hot at 16.907 us (run 1; 81 CPU-s), slow_cold at 71.6657 us (run 2,
  after run 1 had given 4.891 us; 391 CPU-s), each with 'timestep too
  small ... trouble with node "iref"'. iref is only the first node of the
  circuit's list: by then every node was NaN. The schematic view ran at
  fast (settle 2.424 us, 47 CPU-s).
- Found by: hand runs of the fast, fast_hot and slow_cold decks from the
  run folders with the preloaded shim of entry 40 (hand diagnosis only).
  At fast the step attempted from 15.0055 us to 15.0419 us (36 ns; the
  bench's largest step is 50 ns) put comparator D's (V2's dummy)
  level-shifter node lb (drain of XNL1 and XPL1, gate of the output
  inverter) at 91 V and l at -5.1 V in its second iterate; the shorter
  retry (to 15.0328 us) reached lb 1.1e5 V and dmy_sq 2.7e8 V, where
  PSP103 returned the first non-finite residual (XPO); the NaN then spread
  to every node. At fast_hot the same happened in comparator B (V1) in the
  50 ns step from 16.907 us (lb -3,567 V, l 1,157 V), the first NaN in
  cm_ctrl. At slow_cold (run 2) it was comparator D again: iterates beyond
  3 V in its level shifter from 71.18 us on, which recovered, then in the
  step from 71.6657 us l at 1.0e7 V and lb at -9.4e3 V, the first NaN in
  XPL2. Just before the fast stop V2's differential was -15.6 uV and
  comparator D's stage-3 inverter output x sat at 0.36 V of VDDT's 0.71 V:
  the stages were in their linear range and the level shifter near its
  trip point.
- Cause: Magic's extraction of the drawn core gave r2p (C2's p top plates)
  100.5 fF of wire capacitance and r2n 82.9 fF (to vss 73.7 against 56.1
  fF): the p top-plate corridor ran between the bank's rows over the vss
  Metal5 plane, the n corridors outside the bank. It was the only unequal
  p/n pair of nets in the core. During the supply ramp the unequal C2
  turned V2's common-mode rise into a differential kick, and the filter
  rang down at about 500 kHz: V2's differential reached -140 uV at 11.1 us
  and V1's -139 uV, crossing zero every microsecond with tens of
  microvolts (fast, hand run to 15 us). At each slow crossing comparators
  B and D (continuous-time, no hysteresis by design) moved through their
  trip point, and the level-shifter latch (nodes of a few fF) regenerated
  inside one long step; Newton's update of its nodes is unbounded there
  and PSP103 through OSDI has no limiting (entries 38, 40). In the
  schematic (fast, hand run of run 1) V2's differential stays below 8 nV
  after the ramp and the comparators switch only while VDDT and the common
  modes settle: dmy_sq 3 times up to 11.8 us, out_sq once at 10.1 us,
  ref_sq twice up to 13.4 us. On the unbalanced view dmy_sq and comparator
  B switched 5 times each up to 13.7 and 14.0 us, and D was switching
  again at the stop.
- Tried (hand runs of the fast deck, old layout): largest step 10 ns: run
  1 ran (settle 2.467 us), run 2 stopped at 30.2 us (220 CPU-s); 5 ns: run
  1 ran (2.466 us), run 2 stopped by hand unfinished after about 6
  CPU-min. A bounded step moves the stop, as in entry 40. A 17.6 fF
  capacitor from r2n to vss in the deck's core: the whole bench ran (2.440
  and 1.586 us, 55 CPU-s).
- Fix: layout/gm3_core.py cuts a slot 3.5 um tall (SLOT_H) in the vss
  Metal5 plane under the p corridor (2 um wide), the plane's halves joined
  at the left end. Magic: r2p 82.420 fF, r2n 82.408 fF (3.0 um had left
  +3.7 fF, 4.6 um -5.9 fF). V2's differential then peaks at 75 nV after
  the ramp at fast (140 uV before), and the comparators switch at the
  schematic's instants (hand run of run 1: the same counts, within 60 ns).
  DRC and LVS pass (`signoff run signoff/gm3_core.toml --only drc,lvs`).
  startup on the grouped view at every corner, at this change (settle_us,
  the row's figure, and CPU-s of the command): fast 2.441 us (51 s),
  fast_hot 2.381 us (64 s), typ 3.731 us (66 s), slow 4.973 us (76 s),
  slow_cold 4.889 us (65 s). f0_step's 30 seeds at typ on the same view
  (`signoff sim signoff/wigtrim.toml f0_step --corner typ --samples 30 -j
  2`): max_step_pct 2.2486 to 2.3426 (sample 14), min_step_pct 0.4763 to
  0.6218 (sample 29), both met, 281 CPU-s. The core alone on its unmerged
  extraction (`signoff run -j 2 signoff/gm3_core.toml --only spec`, typ,
  30 seeds): max_step_pct 2.2593 to 2.3112 (sample 23), min_step_pct
  0.5858 to 0.6264 (sample 5), both met, 1,200 CPU-s. The latch runaway
  itself is not removed: any differential excitation that makes a
  comparator cross slowly (mismatch, an unequal load elsewhere) can stop a
  long-step bench again (entry 40).
- Bench: startup, five corners, schematic with the drawn core's extraction
  grouped by 8; hand runs of the startup deck at fast (before and after
  the fix, and schematic), fast_hot and slow_cold.


## 43. The trim's NaN stop also starts in a comparator's inverter chain; no largest step removes it (tester, simulation, not fixed)

- Symptom: hand runs of the whole trim (the tester's trim decks from the
  CI run at 078b42f, schematic, no mismatch; backward Euler, reltol 1e-3,
  rshunt 1e10) with the largest step at 5 ns instead of 20 ns ran at typ,
  slow, slow_cold and fast_hot (codes 75, 91, 63, 93, as in CI), but fast
  stopped at 36.2983 us with 'timestep too small ... cause unrecorded'
  (with 20 ns fast had run and typ, slow_cold and fast_hot had stopped).
- Found by: the same deck run to 36.31 us under the preloaded shim of
  entry 40 (hand diagnosis only). In the step attempted to 36.3030 us the
  first far iterate lies in comparator B's chain, not in the flip-flop:
  stage 3's output o at -1.14 V, the first inverter's output x at -28 V,
  the level shifter's lb at -815 V and l at 6,401 V, the output at
  3,902 V; the flip-flop's clock inverter and V2's dummy comparator
  follow in later iterates.
- Cause: as entry 40, in a wider form. A step that begins while a
  comparator's chain is mid-transition is linearised at the trip point of
  each inverter, where its small-signal gain over the step is large, so
  the first iterate multiplies stage 3's overshoot stage by stage into
  kilovolts; PSP103 through OSDI has no limiting, returns NaN further on,
  and ngspice retries from that iterate. Every comparator edge (A, B and
  V2's dummy, about six a cycle) is such an event, and whether one of
  them goes this way depends on where the step sequence happens to fall,
  so the stop moves with any change of the run.
- Tried (hand runs, whole trims unless said): largest step 5 ns (above:
  4 of 5 corners ran); a capacitor of 1 fF from every node to ground
  (`.options cshunt=1e-15`, largest step 20 ns): slow_cold stopped at
  80.04 us instead of 11.03 us, typ ran (code 75, 339,368 iterations, 11%
  more than with 5 ns); the phase flip-flop replaced by an XSPICE digital
  flip-flop (largest step 20 ns, typ only): ran, code 75, 308,467
  iterations, so the kit cell is not what makes typ's stop, which moved
  away with the trajectory.
- Fix: none at the cause; the simulator would need voltage limiting in
  the model or a retry from the last accepted solution. The tester's first
  try takes the 5 ns largest step, which in these runs cost no more
  iterations than 20 ns (the truncation error already holds the steps
  between edges near 5 ns at trtol 1) and stopped at one corner instead of
  three; the 20 ns run is its first retry.
- Bench: tester trim decks, hand runs (doc/tester_speed.md, 'Whole trims
  with a 5 ns largest step').

## 44. ngspice aborted with a corrupted heap in one tester run (tester, simulation tool, not traced)

- Symptom: in `make tester-mc MC_SAMPLES=10 MC_JOBS=4` at 0e86afb
  (schematic with the drawn core's grouped extraction), the nominal
  fast_hot run ended after about 27 minutes of its trim transient with
  glibc's 'corrupted size vs. prev_size' and exit status -6 (SIGABRT); the
  tester stopped with 'ngspice failed on trim' and gave no figure. Its
  buffered output ends at the initial transient solution, so where in the
  run it aborted is not known.
- The same deck (the CI run at 0e86afb's fast_hot tester, same view,
  settings and code) ran to the end in the same hour; no other trim of
  this work has aborted so. The abort is therefore not a property of the
  deck alone; the d_cosim logic co-simulation (Icarus in its own thread)
  and OSDI are the parts of the run outside plain ngspice, but nothing
  points at either yet.
- Seen again: `make tester-mc MC_SAMPLES=10 MC_JOBS=6` at c891f18 (same
  view): the nominal fast_hot run aborted the same way about 30 minutes
  into its trim. Its trim deck, header and cells are the same as the CI
  run's fast_hot at 186edc3 (which ran to the end) but for the run
  folder's path. The same deck copied by hand into a folder whose path is
  as long as the CI run's (the vvp file's path in d_cosim's sim_args
  included) ran to the end (exit 0, 29 minutes). One run each way, so it
  only hints that the abort depends on the run folder's path (d_cosim's
  argument strings are the path-dependent part); not traced further.
- Fix: none. The tester treats the abort as a failure (no retry), which is
  what it should do with a crash.
- Bench: tester, make tester-mc (doc/results/tester_mc.txt).

## 45. On the drawn core's view the planted filter fault's model bench stopped, so the fault went uncaught (model bench, simulation)

- Symptom: the clean-clone CI run at 0e86afb (wigtrim.toml's gm3_core
  cell on the drawn core's extraction grouped by 8, C2's sides balanced)
  passed all 20 spec rows, but signoff failed on the planted fault
  filter_code_bus_slip (gm4's bits 3 and 4 swapped): on the faulty copy
  the model bench gave no value at typ (model_comp: 'timestep too small'
  at 2.03 us, 'trouble with node "iref"') and at slow_cold (model_top:
  the operating point failed, 'timestep too small ... iref', with r3_cmc
  resistors of the filter and of the core warned beyond vmax), so
  model_f0 errored instead of failing. The same fault was caught on the
  schematic view (CI at 078b42f).
- Cause, as far as read: model_comp's decks of the good and the faulty
  copy differ only in comparator B's drive taken from the filter run
  (172.9 against 172.8 mV, common mode 106 against 78 uV), with a 2 ns
  largest step and reltol 1e-4; a NaN stall of the kind of entries 40 and
  43 is the likely mechanism (not traced with the shim). The comparator
  deck's IREF was an ideal 1 uA source alone at the pin, where the tester
  and the top deck have the bench source's 1 Gohm and 1 pF (comp_delay's
  reference source stalled the same way until it had them, entry 30). The top deck's
  operating point at code 72 started, as every operating point does in
  ngspice, from zero at every node, and at slow_cold gmin and source
  stepping failed from there.
- Fix (benches/model.py): the rail decks' IREF has the tester's 1 Gohm and
  1 pF at the pin, and the top deck has f0_step's starting guesses for
  IREF and the rail's inner nodes (typ values; they do not move the
  solution). Hand runs of the faulty copy's decks: the comparator deck at
  typ ran with the 1 Gohm and 1 pF (and with a 1 ns largest step; the
  unchanged deck stopped at 2.0275 us as in CI); the top deck at slow_cold
  ran with the starting guesses (the unchanged deck failed its operating
  point at code 72 again). Whether the 1 pF removes the NaN's cause or
  only moves the step sequence away from it is not shown. Then `signoff
  run signoff/wigtrim.toml --only =spec --items=model_f0 -j 2` on the
  grouped view: on the faulty copy model_f0 failed with a value at every
  corner (8.44 to 9.67%, at most 3), so the fault is caught; on the good
  copy it passed, the transistor f0 the same as at 0e86afb within 0.001%
  and the model's error 0.39/0.61/0.55% at typ, slow_cold and fast
  (0.44/0.65/0.60% before: the 1 pF at IREF is in the top's decks too).
- Bench: model (the planted fault's copy; the same row on the good copy).

## 46. The HD3 deck at reltol 1e-3 stopped at fast (tester, simulation)

- Symptom: in the clean-clone CI run at 1665d16 the tester's HD3 deck
  (20 mV at f0 from the operating point, backward Euler, largest step
  5 ns) stopped at fast with 'timestep too small' at 17.3 us ('trouble
  with node "iref"'), so every tester row had no value at fast and signoff
  failed. The deck had been moved from reltol 1e-4 to 1e-3 after a single
  hand run at typ (HD3 within 0.23 dB, 30% fewer iterations).
- Cause: not traced; at fast the input's comparators switch at f0 through
  the record, and the stops of entries 40 and 43 come from such edges. One
  corner's run was not enough to show the looser setting safe.
- Fix: the HD3 deck is back at reltol 1e-4, with which it ran at every
  corner in every earlier CI run.
- Bench: tester (CI at 1665d16).

## 47. The settling bench's first run ended 'not settled' (settling_lead, measurement)

- Symptom: the first run of benches/settling_lead.py at typ (path to code
  76, 10 reference cycles a code) finished its transient (3,106 CPU-s on a
  shared machine) and then stopped with 'settle_count: not settled within
  the record'. In the phase record the last edge of the first segment read
  -560.7 mrad where the eight edges before it read -639 +- 4.
- Cause: the bench took a segment's settled phase from its last two edges
  (9 and 10). At edge 10, comparator B's edge lags A's by about 200 ns
  (-639 mrad), so it falls after the next code change (100 ns after the
  reference's zero crossing): that edge already sees the next code.
- Fix: the settled phase is the mean of edges 8 and 9, residuals are taken
  at edges 1 to 7 (benches/settling_lead.py). The same record, read again
  with the fix, gave every count; `make settling-lead` ran with it.
- Bench: settling_lead (hand run at typ, then make settling-lead).

## 48. The comparator offset bench read the rail, not the comparator (comp_offset, bench)

- Symptom: with no mismatch the ramp bench read -2.79 mV of offset and
  7.51 mV of hysteresis at typ (-5.69 to +0.12 mV, 1.16 to 13.88 mV over
  the corners) from a symmetric comparator; 30 seeds gave 1.348 mV sigma.
- Cause: VDDT came from the tuned rail loaded by this one comparator,
  which does not hold it through a transient: it swung 125 to 336 mV
  around the edges, so the two trips were read at different rail voltages.
- Fix: DC sweeps up and down on the same rail (VDDT moves 0.09 to 0.16 mV);
  rows comp_offset_nominal and comp_hysteresis_nominal hold the
  no-mismatch reading within 0.2 mV; sigma 1.016 mV over 30 seeds.
- Bench: comp_offset (signoff sim, five corners and 30 seeds at typ).
