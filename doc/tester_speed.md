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
