# trim_sar: OpenROAD flow on IHP SG13G2

`make flow` (or `bash benches/flow.sh`, the `flow` bench of signoff/wigtrim.toml)
takes rtl/trim_sar.sv through OpenROAD-flow-scripts ($FLOW_HOME, platform
ihp-sg13g2, sg13g2_stdcell) into a routed hard macro, extracts its wiring at
max and min RC and times it at the Liberty slow and fast corners with a 5%
derate. It prints `setup_slack_ns`, `hold_slack_ns` (each the worst of the two
corners), `route_violations`, `core_area_um2`, `die_area_um2` and `cell_count`;
build/flow/report.txt holds the slacks per corner, the worst paths, the
electrical checks and the CPU time. Build output: build/flow (emptied first).

| file | what |
|---|---|
| config.mk | ORFS settings: both corners, floorplan, tracks, clock tree, hold margin, fill |
| constraint.sdc | clock, port delays and loads, bounds on the static inputs, derate |
| tracks.tcl | routing tracks on the cells' grid (MAKE_TRACKS) |
| post_cts.tcl | after the tree: the SDC again, setup and hold repair, legalisation |
| fill.tcl | filler cells (no decaps) before detailed routing |
| extract.tcl | OpenRCX at one RC corner (R and C x1.11 slow, x0.89 fast) |
| sta.tcl | STA at both corners, constraint completeness, routing markers, area |

## Corners and margins

- Liberty: slow 1.08 V 125 C with R and C x1.11; fast 1.32 V -40 C with R and C
  x0.89 (OpenRCX with the platform's rules, scaled by adjust_rc). The flow
  repairs at both corners (CORNERS = slow fast) with 100 ps of hold margin.
- Derate: late +5% and early -5% on cell and net delays, at both corners (in
  the SDC, so the flow repairs against it too); clock uncertainty 0.2 ns setup,
  0.05 ns hold; clock propagated through the built tree.
- lead comes from the phase flip-flop outside the block, clocked by the same
  ref_sq edge at the pin: input delay 0.10 ns (its least clock-to-q, fast) to
  1.0 ns. Outputs: 10 fF and 2 ns (min 0) to the code inverters.
- rst_n, trim_en and code_in are static or asynchronous: each is bounded by a
  20 ns max delay without a hold check (the SDC gives the reasons). The latch
  on trim_en is opened by rst_n, not a clock: sta.tcl allows its gate as the
  only unclocked pin and its data pin as the only endpoint check_setup calls
  unconstrained, and only if that pin is timed by the bound.

## Results

Run: `signoff sim signoff/wigtrim.toml flow --corner typ` at commit 91a425a
(view: routed layout, extracted RC; two cores); three runs of the same
sources gave the same figures.

| figure | slow | fast | printed (worst) |
|---|---|---|---|
| setup slack, ns | 16.38 | 17.36 | 16.38 |
| hold slack, ns | 0.375 | 0.127 | 0.127 |

- Worst setup: the 20 ns bound from the trim-mode latch to code_a[4]; the
  clocked paths have about 1995 ns. Worst hold: a register-to-register path
  (cnt[3]) at fast; lead's hold slack is 0.29 ns at fast after one hold buffer.
- Routing violations after detailed routing: 0 (iterations 0-3: 70, 28, 34, 0);
  antenna violations: 0; slew and capacitance violations: 0 at both corners;
  report_check_types lists no fanout violator.
- Die 128.16 x 128.52 um (16,471 um2), core 92.64 x 90.72 um (8,404 um2),
  243 cells (3,273 um2, 39% of the core) and 1,463 fillers; 26 flip-flops and
  one latch; 5 clock buffers, 2 hold buffers.
- Time: 96-100 s wall, 114-119 CPU-s over three runs (ORFS all but 1 s of it).
- The flow's KLayout deck (sg13g2_minimal.lydrc, `make drc` of ORFS, a hand
  run on the same result, not part of the bench) reports 15 items, all
  density rules (metal, active and gate-poly fill), which the top's fill
  serves; no width, spacing or enclosure item.
- The route_violations figure reads the router's DRC markers in the final
  database: a hand run stopped after the router's first iteration kept 26
  markers, as many as its DRC report.
