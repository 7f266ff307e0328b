# model: the real-number model of wigtrim

`wigtrim_model.sv` is a real-number SystemVerilog model (Icarus, `iverilog
-g2012`) of the filter, comparators A and B, the phase flip-flop and the trim
loop. It instantiates `rtl/trim_sar.sv` itself (compile it beside the model;
default NS = 5, NV = 3). Its ports and the parameter file are fixed by the
interface the logic bench shares.

| file | what |
|---|---|
| wigtrim_model.sv | the model; parameters from `+model_params=FILE` at time 0 |
| params_nominal.txt | a hand-written typical set (rounded from the bench model's typ block runs), for benches that need a plausible filter |
| wigtrim_model_pulse.sv | the bench model's driver: load mode, a 1 mV raised-cosine pulse at each code, V1 and the pin voltage recorded |
| wigtrim_model_mc.sv, trim_mc.py | `make trim-mc`: the model's trim over mismatch draws |

## Equations

Voltages are differential; C, G and gm per side. Every transconductor inverts
each side; gm1 and gm4 are crossed, gm3 straight.

    pins  Cin dVp/dt = (vin - Vp) / Rs                       Rs = 1 kohm a side
    V1    C1d dV1/dt = i1 + i4 - G1 V1 (1 + ls3 V1^2) - (V1 - M1) / R1
          C1m dM1/dt = (V1 - M1) / R1                        MIM bank behind its rppd
    V2    C2d dV2/dt = -i3 - G2 V2 - (V2 - M2) / R2
          C2m dM2/dt = (V2 - M2) / R2
    tau di1/dt = gm1 Vp f(Vp) - i1, tau di3/dt = gm3 V1 f(V1) - i3, tau di4/dt = gm4 V2 f(V2) - i4
    f(x) = 1 + ls3 x^2                                       large-signal gm

Small signal, with tau = 0 and R = 0, this is the specification's
H(s) = V1 / Vp = gm1 C2 s / (s^2 C1 C2 + s C2 G1 + gm3 gm4).

- gm1, gm3 (code_a) and gm4 (code_b): the sum of the on bits' gm7_bk, each
  times its array's own factor mm1/mm3/mm4_bk (1 without mismatch).
- G1: V1's conductance with every bit off, plus each on bit's output
  conductance (gm1, gm4) and gm2's conductance (gm_array6 with its inputs on
  its outputs, QCODE).
- C1d, C2d, Cin: each node's direct capacitance with every bit off, plus each
  on bit's extra (an on unit's gate holds about four times an off unit's
  charge), so f0 is not proportional to the code (f0(112) / f0(48) is about
  2.07 at typ, against 112/48 = 2.33).
- tau: the arrays' excess phase at 500 kHz as one pole (about 70 mrad, the
  quasi-static lag of the NMOS stack); the rppd in series with each bank
  leads it back.
- Comparator A squares Vp, B squares V1: each output changes a delay after
  its input crosses its offset (the crossing interpolated inside the step);
  rising and falling delays apart. The flip-flop samples B on A's rising
  edge, reset by RST_N.
- Integration: classical Runge-Kutta at a fixed step (dt_ns, 8 ns); the pin
  node is solved exactly; vin is sampled once a step.

`dut.f0_small_signal(ca, cb, q)` returns the frequency where V1 is in phase
with the pins at those codes (the phase-method trim's lock point; no
large-signal or comparator term); `dut.f0_peak_small_signal(ca, cb, q)` the
peak of |V1 / Vp| (the bench's f0). They differ by 0.2 to 1% (the rppd lead
and the losses).

A whole trim (reset, 67 reference cycles) takes about 0.8 CPU-s in Icarus
(`make trim-mc`: 1,000 trims in about 800 CPU-s).

## Parameters from block runs: the bench `model`

`benches/model.py` (`signoff sim signoff/wigtrim.toml model --corner C`)
measures at the corner, on the schematic:

1. gm_array7 and gm_array6 on the tuned rail (the rail loaded as in the IP
   at code 72), ports held at VCM: two-port admittances at 500 kHz with every
   bit off and each bit on alone -> per-bit gm (y21 - y12, as in the filter
   where the gate-drain feedthrough cancels between gm3 and gm4), input and
   output capacitance and conductance, gm2's conductance, the pole tau.
2. The top (spice/wigtrim.spice) at code 127 and QCODE 63: each node's
   admittance with the other nodes held, 150 kHz to 2 MHz, fitted as
   G + s Cd + s Cm / (1 + s R Cm); less every bit's extra from 1, what each
   node holds with every bit off. (With every bit off the operating point
   took about 5,000 iterations, 15 s a run.)
3. The comparator on the tuned rail: rising and falling delay of A (60 mV at
   VCM) and B (V1's amplitude at a 60 mV reference, at V1's common mode).
4. One unit at V1's trim swing against 5 mV: gm and gate charge -> ls3.

The model then runs in Icarus in load mode at codes 48, 72 and 112, QCODE 32,
and the transistor top runs AC at the same codes. f0 in both views is the
peak of |V1 / V(INP, INN)|, parabola-refined in log f on one grid (200 points
a decade, 150 kHz to 2 MHz); the model's from the DFT of its pulse response.
Figures: `f0_err_pct` (the worst of the three), `f0_tr_khz_C`,
`f0_model_khz_C`, `q_tr_C`, `q_model_C`, `f0_eq_khz_C` (the model's own
equations), `cpu_s`.

## Results

`make model` (doc/results/model.txt; the bench model at each corner: block
runs on the schematic, the model in Icarus, the transistor AC of the top on
the schematic). f0 in kHz, model against transistors; the row's limit is 3%.

| corner | f0 48: tr / model | f0 72: tr / model | f0 112: tr / model | Q 72: tr / model | f0_err_pct | CPU-s |
|---|---|---|---|---|---|---|
| typ | 338.87 / 339.09 | 483.84 / 483.25 | 700.36 / 696.96 | 2.87 / 2.85 | 0.48 | 61 |
| slow | 286.61 / 287.08 | 411.25 / 411.22 | 599.80 / 597.80 | 2.75 / 2.73 | 0.33 | 95 |
| fast | 395.94 / 395.85 | 562.04 / 560.71 | 806.43 / 801.24 | 3.00 / 2.98 | 0.64 | 83 |
| slow_cold | 390.32 / 389.75 | 555.46 / 553.53 | 798.98 / 793.32 | 3.18 / 3.13 | 0.71 | 96 |
| fast_hot | 284.59 / 287.12 | 410.31 / 411.45 | 602.13 / 600.36 | 2.49 / 2.51 | 0.89 | 39 |

The planted fault tests/faults/filter_code_bus_slip.patch (gm4's bits 3
and 4 swapped in spice/filter.spice), `signoff sim signoff/wigtrim.toml
model --corner typ` on a patched copy: the transistor f0 moves to 312.3 /
506.1 / 679.6 kHz at codes 48 / 72 / 112, the model's stays at 339.1 /
483.3 / 697.0 kHz, and f0_err_pct is 8.59% (the row fails, as it must).
The fault's run at the other four corners was not made.

`make trim-mc` (doc/results/trim_mc.txt; the model with the bench model's
fast_hot parameters, 1,000 draws, seed 1, unit gm sigma 1.1% (architecture
section 5's bound for the series-NMOS unit), comparator offset sigma
1.016 mV (comp_offset, 30 seeds at typ, schematic), 1,626 CPU-s on a shared
machine): every trim finished; trimmed f0 error mean -1.18%, sigma 0.30%,
3-sigma 2.08%; yield 100% within 4% and within 3%. Without mismatch the
model trims to code 90, -1.14%, where the tester's transistors trim to code
95, +3.08% on the top view (README): the model does not carry the filter's
own large-signal shift at fast_hot (below), so its mean is not the
transistors'; its spread is the mismatch's.

## What the model leaves out

- The large-signal term is the unit's (gm and gate charge at the swing);
  the filter's own large-signal shift at fast_hot (about -3.7% of f0 at the
  trim swing, doc/trim_budget.md) is not reproduced, so the model's trimmed
  code there is lower than the tester's; at typ the unit's term gives +1.5%
  of f0 at code 75 where the trim budget has the filter's at 0.00%. The
  term is therefore not matched to the transistors' trim: the logic bench
  runs the model with it off (benches/logic.sh, doc/failures.md entry 31).
- The rail's load regulation with the code (VDDT falls as more units turn
  on); V1's common mode; the comparator's delay against its common mode;
  the gate-drain couplings between V1 and V2 (they cancel for code_a =
  code_b and leave one unit's worth in the rounding state).
