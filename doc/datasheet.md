# wigtrim: 500 kHz trimmed Gm-C bandpass, IHP SG13G2 — datasheet

Every figure here names the run that made it and its view: **schematic**
(hand-written SPICE of every block, estimated wire loads), **extracted**
(the drawn gm3 core with Magic's capacitance), **top view** (the schematic
with the gm3 core from the drawn core's extraction grouped into instances
of at most 8 units: signoff/wigtrim.toml's view since 915e621, so every
whole-circuit figure of the CI run) or **model** (the real-number
SystemVerilog model). "CI run" is the clean-clone run of `bash .ci/run`
named in section 5; its benches are those of signoff/wigtrim.toml and
signoff/gm3_core.toml. Noise is a .noise estimate.

## 1. Description

wigtrim is a second-order Gm-C bandpass hard macro with a centre frequency
of 500 kHz and Q of 3, for the bioimpedance channel of a wearable monitor.
It runs on 1.14 to 1.26 V from -10 to 70 C in IHP SG13G2 with the low-voltage
MOS (sg13_lv). Its four transconductors are Nauta inverter cells built of
binary-weighted unit fingers, each bit switched by series source switches;
they run from a tuned rail VDDT that a replica of 22 unit inverters, fed by
a mirror of the 1 uA reference current, sets, so the unit gm follows IREF
rather than VDD less two thresholds.

H(s) = gm1 C2 s / (s^2 C1 C2 + s C2 gm2 + gm3 gm4): gm1 = gm3 = gm4 follow
the 7-bit f0 code, gm2 the 6-bit Q code, C1 = C2 (MIM with an rppd in
series, plus the arrays' gates). The f0 code is found on chip from reset by
a phase-method successive-approximation search against a 500 kHz reference;
the tester then sets the Q code from two peak-gain readings.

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

## 2. Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| IREF | input | reference current: 1.0 uA sunk from the pin (a diode-connected PMOS inside) |
| INP, INN | input | signal, and the 500 kHz f0 reference during the trim; common mode must be VCM; source 1 kohm a side |
| VCM | output | the replica's trip voltage, the input common mode; high impedance, no DC load |
| OUTP, OUTN | output | buffered bandpass output, gain -1 from V1; load 1 pF a side |
| RST_N | input | asynchronous assert; release synchronised to the squared reference |
| TRIM_EN | input | taken while RST_N is low. 1: after the release the logic trims f0, then holds the code; 0: CODE_IN drives the arrays, no clock needed |
| CODE_IN[6:0] | input | stored f0 code (load path, TRIM_EN = 0); 40 to 127 |
| CODE_OUT[6:0] | output | f0 code in use (read path) |
| DONE | output | the search has finished |
| ERR | output | the result is below 40, or the search ended at 127 with the output still lagging (f0 out of reach) |
| QCODE[5:0] | input | Q code, straight to the damping array; hold at 32 during the f0 trim |

## 3. Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.14 | 1.20 | 1.26 | V |
| temperature | -10 | 27 | 70 | C |
| IREF (sunk) | | 1.0 | | uA |
| input common mode | | VCM | | |
| source resistance | | 1 | | kohm a side |
| signal for HD3 row | | 20 | | mV differential peak |
| trim reference | | 500 kHz, 60 mV differential peak | | |
| output load | | 1 | | pF a side |
| f0 code (specified range) | 40 | | 127 | |

Sign-off corners (signoff/wigtrim.limits.toml): typ (tt, 1.20 V, 27 C),
slow (ss, 1.14 V, 70 C, passives wcs), fast (ff, 1.26 V, -10 C, passives
bcs), slow_cold (ss, 1.14 V, -10 C, passives bcs), fast_hot (ff, 1.14 V,
70 C, passives wcs). Eight further crossings (process skews sf and fs, and
the other supply and passive combinations) are run by `make crossings`
(section 8).

## 4. Trim procedure (test engineer's sequence)

Step 1, on-chip f0 trim:

1. Power up with RST_N low, TRIM_EN = 1, QCODE = 32, IREF = 1 uA. Keep RST_N
   low for at least 20 us after VDD is in range. With VDD and IREF ramped
   together over 10 us at the reset code 64, VDDT and the V1 and V2 common
   modes stay within 1% of their final values from 5.0 us after the end of
   the ramp at the sign-off corners (startup row, top view, CI run) and
   6.5 us at the crossings (section 8). Counted from the end of the ramp, a
   faster supply ramp settles more slowly, within the 20 us hold: with VDD
   and IREF stepped in 10 ns, up to 10.0 us at code 64 and 13.8 us at code
   127, QCODE 0 (hand runs of the startup deck at the five corners, top
   view, not recorded). The code in reset is 64, so the filter is defined.
2. Apply the reference on INP/INN: 500 kHz sine, 60 mV differential peak,
   common mode VCM, through 1 kohm a side.
3. Release RST_N. After a two-cycle synchroniser the logic sets bits 6 to 0
   in turn: each trial bit is held 5 reference cycles, then 3 samples of the
   phase flip-flop (majority) decide whether the output lags (keep the bit)
   or leads (clear it). A last rounding decision drives gm1 and gm3 at c + 1
   and gm4 at c and keeps c + 1 if the output still lags.
4. DONE rises with the 66th reference edge after the release (limit 96).
   Read CODE_OUT. ERR = 1 means the result is below 40 or f0 is out of
   reach at code 127; reject the part.
5. Store CODE_OUT for the application (load path: TRIM_EN = 0 at the next
   reset, CODE_IN = the stored code; no clock needed). A stored code holds
   f0 only near the temperature of its trim: each unit's current comes from
   the fixed 1 uA IREF, so unit gm, and f0 at a held code, falls as the
   temperature rises (the 500 kHz code is 64 at -10 C and 92 to 95 at 70 C,
   section 5.1). Where f0 must stay within 4% from -10 to 70 C, run the
   trim after each reset (TRIM_EN = 1, reference applied).

Step 2, Q code (two-point step):

1. With the trimmed code in use, measure the peak gain G of OUT/IN (an AC
   sweep around 500 kHz, or a stepped sine) at QCODE 32 and at QCODE 48.
2. 1/G is linear in the Q code: fit 1/G = a QCODE + b through the two
   points and write QCODE = round((1/3 - b) / a).
3. The lowest stable Q code at code 127 is 2 at the sign-off corners (make
   nqs: the damping runs out at QCODE 1.55 at fast and 0.67 at slow_cold;
   schematic, rfmode 1); at code 40 it is 0. At the crossing ss, 70 C,
   1.14 V with low passives, code 127 at QCODE 4 is not stable: a
   whole-circuit transient there (top view, no input, a 0.5 uA, 200 ns
   differential current kick into V1; hand run, not recorded) rang at
   760 kHz with its envelope growing from 16.3 to 22.9 mV peak-to-peak over
   50 us. No run has shown a Q code stable at code 127 at that crossing.
   The Q step's results lie between 27 and 37 (section 5).

The tester (benches/tester.py) runs exactly this sequence on the whole
circuit at transistor level, with rtl/trim_sar.sv in ngspice's d_cosim.

![Trim: code against reference cycle](plots/trim.png)

## 5. Results per corner

The CI run: `bash .ci/run` in a clean clone of commit 186edc3 with an
empty HOME on 8 cores (3,414 s of wall time, 248.9 CPU-min; `make
tester-mc` shared the machine for its last half hour), which runs `signoff
run` on signoff/wigtrim.toml (every row of the specification; SIGNOFF
PASS: all 20 spec items and its 3 planted faults) and on
signoff/gm3_core.toml (the drawn core; SIGNOFF PASS: DRC, LVS, pex, the
f0_step rows on the unmerged extracted core over 30 seeds, both layout
faults caught). signoff's own notes and doc/results/signoff_values.md label
the tester's rows 'schematic'; its list of cells simulated from the netlist
leaves gm3_core out, which is simulated from the grouped extraction.

### 5.1 Whole circuit, top view (tester; CI run)

Bench tester: the production sequence of section 4 on the whole circuit at
transistor level (top view, no mismatch). The trim's f0 is read after the
Q step (peak of OUT/IN by AC at the final codes); Q is f0 over the -3 dB
width; HD3 at f0 for a 20 mV differential peak input; noise from 1 kHz to
5 MHz at OUTP-OUTN (.noise estimate at the trimmed codes); power from VDD
after DONE (the code held, the 60 mV reference still applied).

| corner | code | cycles to DONE | f0, kHz | f0 error | Q code | Q | peak gain | HD3, dBc | noise, uVrms | power, mW | tester CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 76 | 66 | 499.93 | -0.01% | 33 | 2.96 | 2.98 | -58.8 | 113.2 | 0.158 | 1,885 |
| slow | 92 | 66 | 497.71 | -0.46% | 38 | 2.96 | 3.00 | -57.0 | 117.3 | 0.155 | 1,897 |
| fast | 64 | 66 | 506.01 | +1.20% | 28 | 3.00 | 2.99 | -60.5 | 110.8 | 0.159 | 1,846 |
| slow_cold | 64 | 66 | 497.41 | -0.52% | 30 | 3.00 | 3.01 | -56.9 | 113.6 | 0.153 | 2,822 (two tries) |
| fast_hot | 95 | 66 | 515.39 | +3.08% | 35 | 2.96 | 2.98 | -59.6 | 113.6 | 0.145 | 1,766 |
| limit | 40 to 127 | at most 96 | | within 4% (stretch 3%) | | 2.7 to 3.3 | | at most -36 (stretch -45) | at most 150 | at most 0.3 (typ) | |

DONE rose without ERR at every corner; the phase flip-flop changed only
just after reference edges (lead_glitches 0). "tries": the trim's
transient stopped with 'timestep too small' (a NaN inside a Newton iterate,
doc/failures.md, entries 40 and 43; at slow_cold at 73.03 us, as every run
of that deck) and was run again whole with a 20 ns largest step. fast_hot
lands at +3.08%, over the stretch row's 3% (signoff/pending); with the
schematic core it landed at +2.38% (code 93, CI run at 0aed87c). Every
figure of the specification at every corner, as signoff read them, is in
doc/results/signoff_values.md (generated from the same run; its
comp_offset row is the offset bench's earlier ramp form, replaced by the
DC form of section 5.2).

### 5.2 Rows on blocks (CI run)

| row | figure | limit | run, view |
|---|---|---|---|
| rail_stability | phase margin 71.3 to 83.7 degrees (both loads, five corners) | at least 45 | rail_loop, schematic |
| startup | VDD and IREF ramped over 10 us at the reset code 64: VDDT and the V1, V2 common modes within 1% from 5.0 us after the ramp's end; code 127, QCODE 0: a 2 us, 1 uA common-mode kick into V1 from the settled state (not a power-up), the V1, V2 common modes within 1% 2.0 us after it (five corners) | at most 20 us | startup, top view |
| rail_replica_headroom | replica current at 1.14 V within 0.67% of 1.26 V | at most 2% (slow_cold) | rail_headroom, schematic |
| comp_offset | sigma 1.016 mV over 30 seeds (mean -0.06 mV) | at most 2.5 mV | comp_offset (DC sweeps up and down), typ, schematic; clean-clone CI at b63765f |
| comp_offset_nominal, comp_hysteresis_nominal (the bench's own check) | offset -0.01 to +0.07 mV, hysteresis 0 mV with no mismatch (five corners), VDDT moving 0.09 to 0.16 mV over the sweeps | within 0.2 mV | comp_offset, schematic; clean-clone CI at b63765f |
| f0_step / f0_monotonic | largest step 2.25 to 2.34%, smallest 0.476 to 0.622% (30 seeds) | at most 3%, above 0 | f0_step, typ, top view's core (extraction grouped by 8: eight units a width draw, section 6) |
| f0_step / f0_monotonic, drawn core | largest step 2.26 to 2.31%, smallest 0.586 to 0.627% (30 seeds) | at most 3%, above 0 | f0_step, typ, extracted (signoff/gm3_core.toml: DRC clean, LVS matched) |
| logic_bench | 0 failures of 14 cases, reset test included | 0 | logic (Icarus, around the model) |
| flow_setup, flow_hold, flow_route | setup slack 16.38 ns, hold slack 0.127 ns (worst of slow and fast with a 5% derate), 0 routing violations | at least 0, at least 0, 0 | flow (ORFS, sg13g2_stdcell) |

Planted faults in the same run: the rail's compensation capacitor a
decimal slip too small (rail_stability), gm4's bits 3 and 4 swapped in the
filter (model_f0), an inverted decision in trim_sar (logic_bench), each
caught; one unit of the drawn core on the wrong bit, caught by f0_step on
the extracted core (largest step 8.22%, smallest -4.14% at typ without
mismatch, on a patched copy) but not by LVS in that run, whose build raced
the other fault's (doc/failures.md, entry 34; mended after the run, and a rerun of
the configuration's lvs, spec and faults then caught both layout faults).

### 5.3 Model against transistors (model bench; CI run)

Bench model: block runs at the corner give the model's parameters (each
bit's gm and its gate capacitance on and off, the node banks, the
comparators' delays at their own inputs, the large-signal term); the model
(model/wigtrim_model.sv in Icarus) and the transistor filter (AC of the
analog top, top view) give f0 as the peak of |V1/V(INP,INN)| at codes 48,
72 and 112, QCODE 32.

| corner | f0 at 48, kHz (transistors / model) | at 72 | at 112 | worst error | bench CPU-s |
|---|---|---|---|---|---|
| typ | 334.64 / 335.22 | 478.04 / 477.98 | 692.56 / 689.88 | 0.39% | 104 |
| slow | 283.21 / 283.94 | 406.48 / 406.89 | 593.29 / 591.88 | 0.25% | 96 |
| fast | 390.81 / 391.15 | 555.07 / 554.38 | 797.26 / 792.90 | 0.55% | 80 |
| slow_cold | 385.02 / 384.91 | 548.13 / 546.99 | 789.43 / 784.64 | 0.61% | 188 |
| fast_hot | 281.53 / 284.14 | 406.25 / 407.34 | 596.10 / 594.67 | 0.93% | 50 |
| limit | | | | at most 3% (aim 1%) | plan 120 |

The model's large-signal term is not matched to the transistors' trim
(model/README.md): the model's figures above are small-signal.

![OUT/IN after both trims](plots/bode.png)

![HD3 spectrum at fast_hot](plots/hd3.png)

![Output noise density](plots/noise.png)

The plots are drawn by `make datasheet` (tools/datasheet_plots.py) from the
records of the CI run (tester at five corners; f0_step's 30 seeds at typ).
The HD3 plot is the DFT of the tester's last 4 cycles of its 20 mV record;
the other bins (the second harmonic at about -40 dBc included) hold the
leakage of what is left of the record's settling, not harmonics of a
steady state: the pseudo-differential output has no even order by
construction, and no row bounds them.

Noise by block at typ (a .noise estimate; hand runs of the tester's final
.noise deck at code 75, QCODE 32, schematic): total 114.65 uVrms; with VDDT
and VCM from ideal sources at the rail's operating point 114.56, so the
rail and its reference give about 4.5 uVrms; the buffer alone 58.3 uVrms
(buffer_ac); the filter about 98.6 uVrms by difference. By band: 1 to
100 kHz 23.1 (flicker), 0.1 to 0.2 MHz 18.3, 0.2 to 1.5 MHz 97.0 (the
resonance), 1.5 to 5 MHz 53.6 uVrms.

## 6. Mismatch

| figure | value | run, view |
|---|---|---|
| comparator offset, sigma over 30 seeds | 1.016 mV (limit 2.5 mV) | comp_offset, typ, schematic (clean-clone CI at b63765f) |
| largest / smallest f0 step, codes 40-127, 30 seeds | 2.25 to 2.34% / 0.476 to 0.622% (limits 3% and above 0) | f0_step, typ, top view's core: extraction grouped by 8 (CI run, signoff/wigtrim.toml); with one device a bit (the schematic, CI run at 0aed87c) 2.25 to 2.80% / 0.007 to 0.625% |
| largest / smallest f0 step, codes 40-127, 30 seeds | 2.26 to 2.31% / 0.586 to 0.627% | f0_step, typ, extracted drawn core (CI run, signoff/gm3_core.toml) |
| trimmed f0 error over 1,000 draws at fast_hot | mean -1.18%, sigma 0.30%, 3-sigma 2.08% about zero; yield 100% within 4% and within 3% (model's own nominal -1.14%, code 90) | make trim-mc (model, parameters from the model bench's fast_hot block runs on the top view; unit gm sigma 1.1%, comparator offset sigma 1.016 mV); doc/results/trim_mc.txt |
| trimmed f0 error, tester, fast_hot, schematic core | no mismatch +2.38% (code 93, Q code 34); 11 mismatch samples: +2.08 to +3.80%, mean +2.95%, sample sigma 0.49% (codes 92 to 95); mean + 3 sigma 4.41% | `make tester-mc MC_SAMPLES=14` (schematic, the whole production sequence a sample; doc/results/tester_mc.txt): the nominal run and 11 of the 14 samples finished; samples 7, 12 and 14 were stopped unfinished to free the machine for CI; 1,222 to 2,234 CPU-s a sample |
| trimmed f0 error, tester, fast_hot, top view | no mismatch +3.08% (code 95, CI run); 10 mismatch samples: +1.45 to +4.03%, mean +2.75%, sample sigma 0.74% (codes 92 to 97); mean + 3 sigma 4.97%; the first try stopped in 3 of 10 | `make tester-mc MC_SAMPLES=10` at c891f18 (doc/results/tester_mc.txt; the nominal run aborted, doc/failures.md entry 44); 1,590 to 4,063 CPU-s a sample |

The trim's spread from mismatch at fast_hot: the tester over 11 mismatch
samples (schematic) gives a mean of +2.95% and a sample sigma of 0.49%,
every sample within the 4% limit (largest +3.80%) but mean plus 3 sigma at
4.41%: over 4% at the 3-sigma point, and the 3% stretch is missed by 3 of
the 11 samples. The samples' mean lies above the nominal run's +2.38%,
because the nominal code's rounding decision lies 0.05% inside the edge of
its window (doc/trim_budget.md) and most samples land one code higher. The
model's 1,000 draws give a sigma of 0.30% about its own mean (its mean is
not the transistors': it lacks the filter's own large-signal shift at
fast_hot, model/README.md). The 30-sample run of the plan is not complete
(11 samples), and the fast corner was not run over mismatch.

In a schematic each bit is one device with m = units, which draws one
width error for the bit (traps of the kit's mismatch models), so the
schematic's f0 steps are pessimistic against the drawn core, where each
unit is its own device.

![f0 against code](plots/f0_code.png)

## 7. Area

| part | area, um2 | source |
|---|---|---|
| gm3 core, drawn (127 units a side in common centroid with dummies, C2 banks of four 47.6 um cap_cmim a side, rppd W1/L11.5, guard rings) | 61,039 (of it 18,126 MIM) | layout/gm3_core.py, `signoff run signoff/gm3_core.toml` (DRC clean, LVS matched); doc/gm3_core_layout.md |
| trim_sar, placed and routed (243 cells, 26 flip-flops and a latch) | die 16,471 (128.16 x 128.52 um), core 8,404 | `make flow` (ORFS, sg13g2_stdcell); flow/README.md |
| gm1 array with C1 (as the gm3 core, plus 19.7 um of MIM a side) | about 61,800 | estimate from the drawn core |
| gm4 array (the core without its MIM) | about 42,900 | estimate from the drawn core |
| gm2 array and its V2 dummy (63 units each) | about 42,600 | estimate: 338 um2 a unit, as the drawn core |
| tuned rail (15,569 um2 of MIM: VREF filter, Cc, VDDT decoupling) | about 18,600 | estimate from spice/tuned_rail.spice |
| cm_ctrl (2), comparators (3), buffers (2), code inverters | about 5,000 | estimate |
| macro, blocks summed plus 20% for routing between them | about 300,000 (0.30 mm2) | estimate; only the gm3 core and the logic are drawn |

MIM in the macro: 52,597 um2 (C1 18,902, C2 18,126, rail 15,569), about
79 pF at 1.5 fF/um2.

![Drawn gm3 core](plots/gm3_core.png)

## 8. Crossings

Each block's shortest bench once at eight crossing corners beyond the five
sign-off corners (`make crossings`, benches/crossings.toml, schematic, no
mismatch; every figure below is from doc/results/crossings.txt): process
skews sf and fs at 1.20 V and 27 C and at the low supply and -10 C, slow and
hot with low passives, fast and cold with high passives and at the low
supply, slow and cold at the high supply.

| crossing | rail PM, deg | replica supply err, % | start-up, us | filter f0 at code 72, kHz | Q at 72 | code for 500 kHz | lowest Q code at 127 (quasi-static) | filter HD3, dBc | comparator delay 60/200 mV, ns | buffer gain error, % | f0 step max/min, % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| x_sf | 73.7 | 0.34 | 3.55 | 508.6 | 2.79 | 70.9 | 0 | -80.5 | 35.7/26.6 | 0.98 | 2.28/0.62 |
| x_fs | 72.9 | 0.33 | 3.86 | 507.5 | 2.80 | 71.1 | 0 | -82.8 | 39.5/28.2 | 1.19 | 2.29/0.62 |
| x_sf_cold_low | 74.8 | 0.42 | 5.03 | 522.4 | 2.47 | 68.5 | 0 | -80.2 | 38.0/27.2 | 0.92 | 2.30/0.64 |
| x_fs_cold_low | 72.0 | 0.40 | 3.81 | 589.1 | 3.05 | 60.3 | 1 | -80.7 | 44.6/30.8 | 1.18 | 2.26/0.61 |
| x_ss_hot_bcs | 73.7 | 0.41 | 3.53 | 486.6 | 3.23 | 75.1 | 4 | -81.2 | 37.1/28.5 | 1.29 | 2.27/0.61 |
| x_ff_cold_wcs | 73.4 | 0.30 | 3.62 | 526.4 | 2.41 | 68.0 | 0 | -81.1 | 37.8/26.2 | 0.89 | 2.30/0.64 |
| x_ff_cold_low | 71.8 | 0.30 | 2.56 | 591.6 | 2.94 | 60.1 | 1 | -80.4 | 38.9/26.5 | 0.92 | 2.26/0.60 |
| x_ss_cold_high | 74.3 | 0.67 | 6.44 | 520.5 | 2.53 | 68.8 | 0 | -81.0 | 44.3/32.0 | 1.17 | 2.30/0.64 |

Every block works at every crossing: the rail's phase margin stays above
71 degrees, start-up (10 us ramp, code 64, to 1%) within 6.5 us of the
ramp's end, the 500 kHz code between 60 and 75 (the
range is 40 to 127), the filter's HD3 under -80 dBc at its 20 mV input
(filter alone), the f0 step under 2.31%. Two things the crossings showed:
at ss, 70 C, 1.14 V with low passives filter_ac's quasi-static estimate
puts the end of the damping at code 127 at QCODE 3.55 (the table's 4), and
code 127 at QCODE 4 was not stable there in a whole-circuit transient
(section 4), so no stable Q code at code 127 is known at that crossing; and
comp_delay's own
reference source stalled the simulation at ss, -10 C, 1.26 V until it was
given 1 Gohm and 1 pF (doc/failures.md, entry 30; the recorded run is
after that fix). The comparator's delay difference between a 60 mV and a
200 mV input is 8.6 to 13.9 ns at the crossings against the plan's 5 ns
(design review W1).

## 9. Limits not met and open items

Every binding row of the specification is met in the CI run at every
corner (section 5). What is open:

- signoff/pending, trim_f0_stretch-fast_hot: on the top view (the drawn
  core's extraction grouped by 8) fast_hot trims to +3.08% (code 95), over
  the stretch row's 3% (binding 4% met); with the schematic core +2.38%
  (code 93). The grouped view's mismatch is eight units a width draw: at
  the 63 -> 64 step about 2.8 times the drawn core's spread (one draw a
  unit); the core is signed off alone in signoff/gm3_core.toml on the
  unmerged extraction.
- Trim accuracy at fast_hot against the plan's 2% aim (design review W1:
  the filter's own large-signal shift at the trim's swing,
  doc/trim_budget.md); over 11 mismatch samples on the schematic core
  +2.08 to +3.80%, mean + 3 sigma 4.41% (section 6). A change that lowers
  V1's swing during the trim (gm1 at 3/8 of the code) was reviewed and not
  built (design review X1 to X12).
- The tester's code at a corner where a decision lies near its threshold
  depends on the solver settings: `make tester-ref` at the five corners
  (schematic core, 8659dd8) gives the tester's code at typ, fast and
  slow_cold, and one code apart at slow (90, -1.07%, against 91) and
  fast_hot (94, +3.33%, against 93) (doc/tester_speed.md).
- The Q step moves f0 by about -0.19% a Q code (design review V6); the
  tester's f0 figures are after the Q step and include it.
- Tester run time above the plan's 600 CPU-s a corner (design review W3,
  Y2; 1,766 to 2,822 CPU-s in the CI run) and CI above 150 CPU-min (Y4);
  the trim transient stops in some runs on a NaN inside a Newton iterate
  (doc/failures.md, entries 38, 40 and 43) and is run again, first with a
  20 ns largest step, then at reltol 3e-4.
- The model's large-signal term is not matched to the transistors' trim
  (model/README.md); model_f0 compares small-signal f0.
