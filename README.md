# wigtrim

wigtrim is a 500 kHz second-order Gm-C bandpass hard macro for the
bioimpedance channel of a wearable monitor, in IHP SG13G2 (sg13_lv MOS), on
1.14 to 1.26 V from -10 to 70 C. Its transconductors are Nauta inverter cells
of binary-weighted unit fingers, switched by series source switches, running
from a tuned rail that a replica of the unit, fed by a 1 uA reference
current, sets; so each unit's gm follows the reference current, not VDD less
two thresholds. An on-chip phase-method successive-approximation trim sets
the 7-bit f0 code from reset against a 500 kHz reference; the tester then sets
the 6-bit Q code from the peak gain (two-point step).

```
          1k  INP/INN (CM = VCM)                    V1 (bandpass, C1)        V2 (C2)
 source --/\/\--+-----------------> [gm1 array] ---->o------> [gm3 core] ----->o
 (60 mV at trim)|                      code_a        | ^  \       code_a       |
                |                                    | |   [gm2 array]<-QCODE  |
                |                                    | +---[gm4 array]<--------+
                |                                    |         code_b
                |                                    +--> [out buffer, -1] --> OUTP/OUTN (1 pF a side)
                +--> [comparator A] -> ref_sq --+-------------------+
                                                | CLK               | clk
          V1 --> [comparator B] -> out_sq --> [DFF] -> lead --> [trim_sar] -> code_a, code_b, DONE, ERR
 IREF --> [tuned rail: PMOS mirror -> replica units -> level shift -> 5T OTA -> PMOS pass] -> VDDT, VCM
 V2 carries dummies of V1's extra loads (gm2 array, a second comparator and buffer): C1 = C2
```

## Results

The datasheet, doc/datasheet.md, has every figure with its run and view:
per corner, per block row, the model against the transistors, mismatch,
crossings, area and the trim procedure. The table below is the tester's
(the production sequence on the whole circuit at transistor level,
schematic, no mismatch) in the last clean-clone CI run (`bash .ci/run` at
commit 3613d3c: `signoff run signoff/wigtrim.toml` SIGNOFF PASS: all 20 spec items and its 3 planted faults;
`signoff run signoff/gm3_core.toml` SIGNOFF FAIL: DRC, LVS, pex and the f0_step rows on the extracted core passed and the f0_step layout fault was caught, but the LVS layout fault went uncaught through a build race between the two faults, mended after the run (doc/failures.md, entry 34)). Limits are the
specification's; every row is met at every corner.

| corner | code | cycles | f0 error (signed) | Q | Q code | HD3 at f0, 20 mV | noise, uVrms (.noise estimate) | power, mW | tester CPU-s |
|---|---|---|---|---|---|---|---|---|---|
| typ | 75 | 66 | +0.22% | 2.98 | 32 | -58.7 dBc | 114.7 | 0.157 | 1,166 |
| slow | 90 | 66 | -1.07% | 2.94 | 37 | -57.0 dBc | 118.4 | 0.154 | 2,021 (trim run again at reltol 3e-4) |
| fast | 63 | 66 | +1.33% | 3.02 | 27 | -60.3 dBc | 112.6 | 0.159 | 2,162 (run again) |
| slow_cold | 63 | 66 | -0.57% | 2.93 | 30 | -56.9 dBc | 114.1 | 0.152 | 1,176 |
| fast_hot | 93 | 66 | +2.38% | 2.95 | 34 | -59.3 dBc | 114.7 | 0.144 | 1,056 |
| limit | 40-127 | <= 96 | within 4% (stretch 3%) | 2.7-3.3 | | <= -36 (stretch -45) | <= 150 | <= 0.3 (typ) | plan: 600 |

In the same run: model against transistors 0.31 to 0.89% (limit 3%), the
logic bench 0 failures, the logic's routed flow with 16.38 ns setup and
0.127 ns hold slack and no routing violation, comparator offset sigma
1.35 mV, f0 steps within their limits on the schematic and on the extracted
drawn core (30 seeds each), rail phase margin 71 to 84 degrees, start-up
within 4.9 us, and three of the four planted faults caught with the
layout fault caught by f0_step (its LVS entry went uncaught through a build
race between the two layout faults, mended after the run: doc/failures.md,
entry 34; then `signoff run signoff/gm3_core.toml --only lvs,spec,faults`
caught both layout faults). Open: the drawn core is
not yet the view of the gm3_core cell in the whole-circuit configuration
(signoff/pending); trimmed f0 at fast_hot is +2.38% against the plan's 2%
aim and up to +3.80% in the mismatch seeds run (doc/datasheet.md,
section 6).

## Run time

The tester is the critical path of CI: its trim transient (the operating
point in reset, release, 66 reference cycles of the trim, a two-cycle power
window: 146 us of circuit time with about 700 PSP devices and the logic in
d_cosim) takes most of its time. The first cut's tester took 4,018 to 4,567
CPU-s a corner (CI 76 min wall, 379 CPU-min). In the last CI run the tester
took 1,056 to 2,162 CPU-s a corner, so the plan's 600 CPU-s is still
missed, and the run took about 42 minutes of wall time on 8 cores (CPU total not printed: the run stopped on the fault before CI's timing lines) (target
30 min). ngspice keeps trtol at 1 when XSPICE parts are present, and the
runs that raised it stalled; the trim at reltol 1e-3 still stops with
'timestep too small' in some runs (2 of 5 corners in that CI run), which
are then run again whole at reltol 3e-4 (trim_retries = 1;
doc/failures.md, entry 29). On the first cut's circuit the faster settings
gave the same code and f0 as the first cut's at typ (code 75, 498.69 kHz
both; 1,196 against 5,033 CPU-s). doc/tester_speed.md has the profile,
every variant tried and the side-by-side figures; `make tester-ref` runs
the first cut's settings.

## Set-up and test

```
make sim                 # the tester (production sequence) at the typical corner
make test                # what CI runs: measurement tests, signoff run, pending list
```

`make sim BENCH=startup CORNER=slow_cold` runs one bench at one corner.
Other targets: `make model` (the model bench at five corners), `make logic`
(the trim logic's Icarus bench), `make flow` (OpenROAD flow of trim_sar),
`make layout` (the drawn gm3 core's GDS), `make trim-mc` (the model's trim
over 1,000 mismatch draws), `make tester-mc` (the tester over mismatch
samples), `make crossings` (each block's shortest bench at the crossing
corners), the trim budget's `make large-signal`, `gm-swing`, `nqs`,
`comp-delay`, `settling`, and `make datasheet` (the datasheet's plots from the
last sign-off run; needs matplotlib). Recorded targets write doc/results/.

The project needs the sign-off command `signoff` (on PATH), with ngspice 45,
Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`),
KLayout, Magic, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`; `make deps`
checks them. `signoff run signoff/wigtrim.toml` judges every row of the
specification; its last line is the verdict, and only **SIGNOFF PASS** is
signed off. What is not met or not built yet is listed, with its reason, in
`signoff/pending`.

## Layout of the repository

| folder | what |
|---|---|
| spice/ | one block a file (gm_bit, gm2_bit, gm_array7, gm_array6, cm_ctrl, gm3_core, filter, tuned_rail, comparator, out_buffer, top wigtrim) |
| rtl/ | trim_sar.sv, the synthesisable trim logic |
| model/ | wigtrim_model.sv, the real-number model (filter, comparators, phase flip-flop, rtl/trim_sar.sv inside), its parameter file format and nominal set, the trim Monte Carlo; model/README.md |
| flow/ | ORFS configuration, SDC and scripts of trim_sar on sg13g2_stdcell; flow/README.md |
| benches/ | ngspice decks; command benches tester.py, model.py, logic.sh (with logic_tb.sv), flow.sh; trim_sar_cosim.sv wraps the logic for d_cosim; crossings.toml and tester_mc.toml add corners or a sampled row for make targets |
| tools/ | wigmeas.py: f0 and Q from AC data, HD3 by FFT over whole cycles, noise integration, step statistics, the two-point Q step, codes at clock edges; wigmodel.py: the model bench's fits and parameter file; datasheet_plots.py |
| tests/ | tests of tools/ (`make unit`); tests/cases/ holds their inputs |
| signoff/ | wigtrim.toml, gm3_core.toml (the drawn core), the locked limits copy, pending |
| layout/ | gm3_core.py: the klayout.db script of the drawn gm3 core (`make layout`) |
| doc/ | datasheet.md, design_review.rst, failures.md, trim_budget.md, tester_speed.md, gm3_core_layout.md, runs/ and results/ (recorded make targets), plots/ |

## Licence

Apache License 2.0 (LICENSE), as the kit's own open designs carry.
