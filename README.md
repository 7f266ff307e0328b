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
(the production sequence on the whole circuit at transistor level: the
schematic with the gm3 core from the drawn core's extraction grouped by 8,
no mismatch) in the last clean-clone CI run (`bash .ci/run` with an empty
HOME at commit 186edc3, 8 cores: `signoff run signoff/wigtrim.toml`
SIGNOFF PASS, all 20 spec items and its 3 planted faults;
`signoff run signoff/gm3_core.toml` SIGNOFF PASS: DRC, LVS, pex, the
f0_step rows on the unmerged extracted drawn core over 30 seeds and both
planted layout faults). Limits are the specification's; every binding row
is met at every corner; the stretch row trim_f0_stretch is missed at
fast_hot (signoff/pending).

| corner | code | cycles | f0 error (signed) | Q | Q code | HD3 at f0, 20 mV | noise, uVrms (.noise estimate) | power, mW | VDDT ripple at A / B edges, mV | tester CPU-s | trim_retries |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 76 | 66 | -0.01% | 2.96 | 33 | -58.8 dBc | 113.2 | 0.158 | 15.4 / 8.6 | 1,885 | 0 |
| slow | 92 | 66 | -0.46% | 2.96 | 38 | -57.0 dBc | 117.3 | 0.155 | 15.0 / 8.9 | 1,897 | 0 |
| fast | 64 | 66 | +1.20% | 3.00 | 28 | -60.5 dBc | 110.8 | 0.159 | 15.3 / 15.3 | 1,846 | 0 |
| slow_cold | 64 | 66 | -0.52% | 3.00 | 30 | -56.9 dBc | 113.6 | 0.153 | 16.2 / 16.2 | 2,822 | 1 |
| fast_hot | 95 | 66 | +3.08% | 2.96 | 35 | -59.6 dBc | 113.6 | 0.145 | 14.0 / 8.1 | 1,766 | 0 |
| limit | 40-127 | <= 96 | within 4% (stretch 3%) | 2.7-3.3 | | <= -36 (stretch -45) | <= 150 | <= 0.3 (typ) | (recorded) | plan: 600 | plan: 0 |

VDDT ripple: VDDT's largest peak-to-peak from 20 ns before to 80 ns after
an edge of comparator A (ref_sq) or comparator B (out_sq) during the trim
(tester figures vddt_ripple_a_mv and vddt_ripple_b_mv; A's rising edges
are also where the code changes at decisions). Where A and B show the
same figure, the largest window holds an edge of each.

Open (doc/datasheet.md, section 9; doc/design_review.rst, Y1-Y5 and S1-S13):
trimmed f0 at fast_hot is +3.08% on this view (+2.38% with the schematic
core), over the stretch row's 3% and the plan's 2% aim; over 11 mismatch
samples there on the schematic core (make tester-mc, an earlier run)
+2.08 to +3.80%, mean + 3 sigma 4.41%; over 10 samples on this view
(make tester-mc at c891f18) +1.45 to +4.03%, mean +2.75%, sigma 0.74%,
mean + 3 sigma 4.97% (doc/tester_speed.md). The trim error budget is in
doc/trim_budget.md.

The gm3_core cell of the whole-circuit configuration is the drawn core:
Magic's extraction with each bit's exact parallel units merged into
instances of at most 8 units (`make extract`, built by `make test`;
doc/gm3_core_layout.md), so every whole-circuit figure here (the tester's
too) is of the schematic with the drawn gm3 core's extraction. Grouping
keeps the netlist electrically the same, but the kit draws one width error
an instance, so its mismatch spread at the 63 -> 64 step is about 2.8
times the drawn core's one draw a unit (signoff/gm3_core.toml judges the
unmerged extraction alone). On this view fast_hot trims to +3.08%, over the
stretch row's 3% (signoff/pending, trim_f0_stretch-fast_hot; +2.38% with
the schematic core).

## Run time

The tester is the critical path of CI: its trim transient (the operating
point in reset, release, 66 reference cycles of the trim, a two-cycle power
window: 146 us of circuit time with about 780 PSP devices on this view and
the logic in d_cosim) takes most of its time. In the CI run at 186edc3 the
tester took 1,766 to 2,822 CPU-s a corner (table above; about 17% more
than on the schematic core, whose last CI run at 0aed87c took 1,462 to
1,935), so the plan's 600 CPU-s is missed, and CI took 3,414 s (57 minutes)
of wall time and 248.9 CPU-min (user 247.0, system 1.9, from `times`) on 8
cores, with `make tester-mc` (six runs) sharing the machine for its last
half hour: over the 150 CPU-min that a 2-core machine needs and over the
30-minute aim. On the schematic core (CI at 0aed87c, an unshared machine)
it was 2,234 s and 204.8 CPU-min. Besides the tester (about 170 CPU-min of
it here), signoff/gm3_core.toml's f0_step over 30 seeds on the unmerged
extraction, run twice (the row and its planted fault, 46-50 CPU-s a seed;
in a hand run of one seed 35 of its 43 s of analysis were the device
evaluations of the 89 operating points' 3,011 Newton iterations), takes
about 48.
A trim at the fast settings (backward Euler, reltol 1e-3, largest step
5 ns) costs about 1,050-1,250 CPU-s on an unshared machine with the
schematic core; about three quarters of its iterations lie at the
comparators' edges (doc/tester_speed.md). In some runs it stops with
'timestep too small' on a NaN made inside a Newton iterate, and is then run
again whole, first with a 20 ns step, then at reltol 3e-4 (trim_retries; in
the run above slow_cold stopped at 73.03 us, as every run of that deck
does). The stops are traced in doc/failures.md, entries 40 and 43: a step
that begins while a comparator's inverter chain or the flip-flop's latch is
mid-transition throws Newton's iterate to kilovolts, the kit's PSP103
(OSDI, no voltage limiting) returns NaN and ngspice retries from there;
they are not removed. A settling count a decision (make settling-lead)
would save one of the trim's 72 cycles, so the logic keeps 5 for every
decision. doc/tester_speed.md has the profile, every variant tried, the
settling counts and the side-by-side figures of `make tester-ref` at the
five corners.

The latest clean-clone CI run, at b63765f (`bash .ci/run`, empty HOME, 8
cores of a 2.00 GHz Xeon that does about half the work a CPU-second of
the machine above), failed: 102 minutes of wall time, no CPU total printed
(make test stopped first). The tester gave the same codes and f0 as at
186edc3 in 3,806 (typ), 3,824 (slow), 3,752 (fast) and 3,619 (fast_hot)
CPU-s with trim_retries 0; at slow_cold the first try stopped at 73.03 us
and the retry was stopped by the bench's 90-minute time-out, so its seven
rows had no figure. Every other item passed, and signoff/gm3_core.toml
passed. slow_cold's tester alone in that clone afterwards met every row
(code 64, -0.52%, trim_retries 1) in 5,256 CPU-s (doc/tester_speed.md).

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
`comp-delay`, `settling`, `make settling-lead` (the settling count each trim decision needs, at the phase flip-flop), `make tester-ref` (the tester with the first cut's settings), and `make datasheet` (the datasheet's plots from the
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
