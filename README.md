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

Schematic figures of the tester (the production sequence on the whole
circuit at transistor level) from hand runs of `signoff sim
signoff/wigtrim.toml tester --corner C` with V2's replica loads, which were
then withdrawn (doc/failures.md, entry 28); every figure but HD3 depends on
them by less than the run-to-run step of the code. CI's `signoff run` (the
whole sign-off, with the whole V2 dummies) prints the figures of record in
its log. Limits are the specification's.

| corner | code | cycles | f0 error (signed) | Q | Q code | noise, uVrms (.noise estimate) | power, mW | tester CPU-s |
|---|---|---|---|---|---|---|---|---|
| typ | 75 | 66 | +0.34% | 2.95 | 32 | 114.2 | 0.125 | 2,679 (trim rerun at reltol 3e-4) |
| slow | 91 | 66 | +0.00% | 2.94 | 37 | 118.1 | 0.123 | 1,055 |
| fast | 63 | 66 | +1.45% | 2.99 | 27 | 112.1 | 0.125 | 2,166 (rerun) |
| slow_cold | 63 | 66 | -0.24% | 2.99 | 29 | 114.9 | 0.118 | 2,671 (rerun) |
| fast_hot | 93 | 66 | +2.69% | 2.97 | 33 | 115.0 | 0.116 | 1,024 |
| limit | 40-127 | <= 96 | within 4% (stretch 3%) | 2.7-3.3 | | <= 150 | <= 0.3 (typ) | plan: 600 |

HD3 at f0 for 20 mV: -57.6 to -61.6 dBc in the first cut (whole V2
dummies, which the design has again); -60.3 dBc at fast in a hand run of
the tester's HD3 deck on today's circuit. Other rows (schematic, CI runs of
the first cut unless named): comparator offset sigma 1.33 mV (30 seeds;
limit 2.5); largest f0 step 2.28% with no mismatch (f0_step, typ, after the
Q fix); on the extracted drawn core 2.31-2.39% over 30 seeds (first drawing,
doc/gm3_core_layout.md); rail phase margin 71-84 degrees; start-up within
5.6 us. The trim's error terms per corner are in doc/trim_budget.md.

## Run time

The tester is the critical path of CI: its trim transient (the operating
point in reset, release, 66 reference cycles of the trim, a two-cycle power
window: 146 us of circuit time with about 700 PSP devices and the logic in
d_cosim) takes most of its time. The first cut's tester took 4,018 to 4,567
CPU-s a corner (CI 76 min wall, 379 CPU-min). Today: 1,024 to 2,679 CPU-s
a corner in the hand runs above, so the plan's 600 CPU-s is still missed.
ngspice keeps trtol at 1 when XSPICE parts are present, and the runs that
raised it stalled; reltol 1e-3 from the operating point stalls in some runs,
which are then run again whole at reltol 3e-4 (trim_retries = 1). On the
first cut's circuit the faster settings gave the same code and f0 as the
first cut's at typ (code 75, 498.69 kHz both; 1,196 against 5,033 CPU-s).
doc/tester_speed.md has the profile, every variant tried and the side-by-side
figures; `make tester-ref` runs the first cut's settings. CI wall time and
total CPU of the last clean-clone run are in its log (the closing line of
`.ci/run`).

## Set-up and test

```
make sim                 # the tester (production sequence) at the typical corner
make test                # what CI runs: measurement tests, signoff run, pending list
```

`make sim BENCH=startup CORNER=slow_cold` runs one bench at one corner.

The project needs the sign-off command `signoff` (on PATH), with ngspice 45,
Icarus Verilog 13 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run
signoff/wigtrim.toml` judges every row of the specification; its last line is
the verdict, and only **SIGNOFF PASS** is signed off. What is not met or not
built yet is listed, with its reason, in `signoff/pending`.

## Layout of the repository

| folder | what |
|---|---|
| spice/ | one block a file (gm_bit, gm2_bit, gm_array7, gm_array6, cm_ctrl, gm3_core, filter, tuned_rail, comparator, out_buffer, top wigtrim) |
| rtl/ | trim_sar.sv, the synthesisable trim logic |
| benches/ | ngspice decks and the tester command bench (tester.py); trim_sar_cosim.sv wraps the logic for d_cosim |
| tools/ | wigmeas.py: f0 and Q from AC data, HD3 by FFT over whole cycles, noise integration, step statistics, the two-point Q step |
| tests/ | tests of tools/ (`make unit`); tests/cases/ holds their inputs |
| signoff/ | wigtrim.toml, gm3_core.toml (the drawn core), the locked limits copy, pending |
| layout/ | gm3_core.py: the klayout.db script of the drawn gm3 core (`make layout`) |
| doc/ | design_review.rst, failures.md, trim_budget.md, tester_speed.md, gm3_core_layout.md, runs/ and results/ (recorded make targets), plots/ |
