* gm_array6: 6-bit binary-weighted damping transconductor gm2 of the filter,
* connected with its inputs on its outputs at V1 (a differential conductance
* gm2 = qcode x u2). Bit k is one gm_bit instance of 2^k units a side.
* q0..q5 enable the bits at VDD level (1 = on), qb0..qb5 are the complements.
* Unit u2: the unit inverter with its PMOS narrowed from W0.6 to W0.2 (the wp
* parameter of gm_bit): u2 = 0.63 u (0.66 uS at tt 27 C against 1.04 uS).
* Why: Q(QCODE 32) = gm3 / (32 u2 + losses) must stay about 2.15-3.5 at the
* codes where f0 = 500 kHz (64 to 85 over the corners, bench filter_ac); with
* u2 = 0.63 u, Q at code 72 is 2.7 at typ. The full unit gave Q about 2.0 at
* code 72. A narrower PMOS is the only way down from the unit, whose NMOS stack
* is already at the model's least W and largest L.
* The narrow PMOS moves the cell's trip point up, so at the node's common mode
* (the unit trip point) each unit sinks about 29 nA more than it sources; the
* node's common-mode network absorbs that: V1 sits about 11 mV under VCM at
* QCODE 32 (bench filter_ac, typ).
.subckt gm_array6 inp inn outp outn q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5 vddt vss
XB0 inp inn outp outn q0 qb0 vddt vss gm_bit units=1 wp=0.2u
XB1 inp inn outp outn q1 qb1 vddt vss gm_bit units=2 wp=0.2u
XB2 inp inn outp outn q2 qb2 vddt vss gm_bit units=4 wp=0.2u
XB3 inp inn outp outn q3 qb3 vddt vss gm_bit units=8 wp=0.2u
XB4 inp inn outp outn q4 qb4 vddt vss gm_bit units=16 wp=0.2u
XB5 inp inn outp outn q5 qb5 vddt vss gm_bit units=32 wp=0.2u
.ends gm_array6
