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
 V2 carries dummies of V1's extra loads (gm2 array, replicas of the comparator and buffer inputs): C1 = C2
```

## Results

RESULTS_TABLE

## Run time

The tester is the critical path of CI: its trim transient (power-up, reset
release, 83 reference cycles of the trim, a power window: 214 us of circuit
time with about 700 PSP devices, comparator edges every 330 ns on average)
takes most of its time. CPU_TABLE

The plan's budget was 10 CPU-minutes a corner for the tester; this first cut
misses it by about eight times. Backward Euler, which the trim needs so that
the kit flip-flop is simulated right (doc/failures.md, entry 13), costs about
1.8 times the second-order steps; the rest is the three comparators' edges
(each edge costs about 80 steps of a few hundred picoseconds) and the devices
evaluated at every step. V2's whole dummy comparator and buffer are now
replicas of their input stages (spice/v2_load.spice), which do not switch:
a third of the comparator edges are gone (the tester has not been rerun
since). Not done yet: fewer code-driver inverters.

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
| spice/ | one block a file (gm_bit, gm2_bit, gm_array7, gm_array6, cm_ctrl, gm3_core, filter, tuned_rail, comparator, out_buffer, v2_load, top wigtrim) |
| rtl/ | trim_sar.sv, the synthesisable trim logic |
| benches/ | ngspice decks and the tester command bench (tester.py); trim_sar_cosim.sv wraps the logic for d_cosim |
| tools/ | wigmeas.py: f0 and Q from AC data, HD3 by FFT over whole cycles, noise integration, step statistics, the two-point Q step |
| tests/ | tests of tools/ (`make unit`); tests/cases/ holds their inputs |
| signoff/ | wigtrim.toml, the locked limits copy, pending |
| doc/ | design_review.rst, failures.md |
