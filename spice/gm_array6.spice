* gm_array6: 6-bit binary-weighted damping transconductor gm2 of the filter,
* connected with its inputs on its outputs at V1 (a differential conductance
* gm2 = qcode x u2). Bit k is one gm2_bit instance of 2^k units a side.
* q0..q5 enable the bits at VDD level (1 = on), qb0..qb5 are the complements.
* Unit u2: gm2_bit, the unit inverter with both devices weaker by the same
* factor (NMOS stack L 32 um, PMOS W0.375/L10): u2 = 0.62 u by W/L, tripping
* at VCM like the unit.
* Why: Q(QCODE 32) = gm3 / (32 u2 + losses) must stay 2.5-3.5 at the codes
* where f0 = 500 kHz (63 to 90 over the corners, bench filter_ac). The full
* unit gives Q about 2.0 at code 72. The first cut narrowed only the PMOS
* (W0.2): the bit then tripped high, V1 sat 5-9 mV under VCM, and both the
* output buffer's gain and gm3 against gm1 moved with it (doc/failures.md,
* entry 4); gm2_bit keeps the unit's PMOS-to-NMOS ratio.
.subckt gm_array6 inp inn outp outn q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5 vddt vss
XB0 inp inn outp outn q0 qb0 vddt vss gm2_bit units=1
XB1 inp inn outp outn q1 qb1 vddt vss gm2_bit units=2
XB2 inp inn outp outn q2 qb2 vddt vss gm2_bit units=4
XB3 inp inn outp outn q3 qb3 vddt vss gm2_bit units=8
XB4 inp inn outp outn q4 qb4 vddt vss gm2_bit units=16
XB5 inp inn outp outn q5 qb5 vddt vss gm2_bit units=32
.ends gm_array6
