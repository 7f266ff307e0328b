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
