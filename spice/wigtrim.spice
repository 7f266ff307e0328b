* wigtrim: top level of the 500 kHz Gm-C bandpass macro (analog part and the
* phase flip-flop; the trim logic, rtl/trim_sar.sv, drives the code buses).
*
* Ports
*   vdd vss        supply, 1.14 to 1.26 V
*   iref           reference current, 1 uA sunk from the pin (diode PMOS inside)
*   inp inn        signal and trim reference; common mode must be vcm
*   vcm            replica trip voltage (input common mode), no DC load
*   outp outn      buffered bandpass output, gain -1 from V1; 1 pF a side
*   rst_n          reset of the phase flip-flop (the logic's RST_N)
*   ref_sq         squared reference (comparator A), the logic's clock
*   lead           phase flip-flop: 1 when the bandpass output leads the reference
*   a0..a6         code_a from the logic (gm1, gm3), VDD logic levels
*   b0..b6         code_b from the logic (gm4)
*   q0..q5         QCODE pins (gm2)
* Every code bit passes two kit inverters: the first gives the complement for
* the PMOS source switches, the second the true enable for the NMOS switches,
* so every switch gate is driven by kit transistors at VDD level.
.subckt wigtrim vdd vss iref inp inn vcm outp outn rst_n ref_sq lead
+ a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 q0 q1 q2 q3 q4 q5

* tuned rail: VDDT for every inverter, and VCM
Xrail vdd vss iref vddt vcm tuned_rail

* code drivers: complement (xb) then true (xt), kit inverters on VDD
Xab0 ab0 a0 vdd vss sg13g2_inv_1
Xat0 at0 ab0 vdd vss sg13g2_inv_1
Xab1 ab1 a1 vdd vss sg13g2_inv_1
Xat1 at1 ab1 vdd vss sg13g2_inv_1
Xab2 ab2 a2 vdd vss sg13g2_inv_1
Xat2 at2 ab2 vdd vss sg13g2_inv_1
Xab3 ab3 a3 vdd vss sg13g2_inv_1
Xat3 at3 ab3 vdd vss sg13g2_inv_1
Xab4 ab4 a4 vdd vss sg13g2_inv_1
Xat4 at4 ab4 vdd vss sg13g2_inv_1
Xab5 ab5 a5 vdd vss sg13g2_inv_1
Xat5 at5 ab5 vdd vss sg13g2_inv_1
Xab6 ab6 a6 vdd vss sg13g2_inv_1
Xat6 at6 ab6 vdd vss sg13g2_inv_1
Xbb0 bb0 b0 vdd vss sg13g2_inv_1
Xbt0 bt0 bb0 vdd vss sg13g2_inv_1
Xbb1 bb1 b1 vdd vss sg13g2_inv_1
Xbt1 bt1 bb1 vdd vss sg13g2_inv_1
Xbb2 bb2 b2 vdd vss sg13g2_inv_1
Xbt2 bt2 bb2 vdd vss sg13g2_inv_1
Xbb3 bb3 b3 vdd vss sg13g2_inv_1
Xbt3 bt3 bb3 vdd vss sg13g2_inv_1
Xbb4 bb4 b4 vdd vss sg13g2_inv_1
Xbt4 bt4 bb4 vdd vss sg13g2_inv_1
Xbb5 bb5 b5 vdd vss sg13g2_inv_1
Xbt5 bt5 bb5 vdd vss sg13g2_inv_1
Xbb6 bb6 b6 vdd vss sg13g2_inv_1
Xbt6 bt6 bb6 vdd vss sg13g2_inv_1
Xqb0 qb0 q0 vdd vss sg13g2_inv_1
Xqt0 qt0 qb0 vdd vss sg13g2_inv_1
Xqb1 qb1 q1 vdd vss sg13g2_inv_1
Xqt1 qt1 qb1 vdd vss sg13g2_inv_1
Xqb2 qb2 q2 vdd vss sg13g2_inv_1
Xqt2 qt2 qb2 vdd vss sg13g2_inv_1
Xqb3 qb3 q3 vdd vss sg13g2_inv_1
Xqt3 qt3 qb3 vdd vss sg13g2_inv_1
Xqb4 qb4 q4 vdd vss sg13g2_inv_1
Xqt4 qt4 qb4 vdd vss sg13g2_inv_1
Xqb5 qb5 q5 vdd vss sg13g2_inv_1
Xqt5 qt5 qb5 vdd vss sg13g2_inv_1

* the filter: V1 is the bandpass node, in phase with the input at f0
Xflt inp inn v1p v1n v2p v2n
+ at0 at1 at2 at3 at4 at5 at6 ab0 ab1 ab2 ab3 ab4 ab5 ab6
+ bt0 bt1 bt2 bt3 bt4 bt5 bt6 bb0 bb1 bb2 bb3 bb4 bb5 bb6
+ qt0 qt1 qt2 qt3 qt4 qt5 qb0 qb1 qb2 qb3 qb4 qb5 vddt vss filter

* comparator A squares the reference at the pins, B the bandpass node V1
XcmpA inp inn ref_sq vddt vdd vss comparator
XcmpB v1p v1n out_sq vddt vdd vss comparator
* output buffer, gain -1 from V1, drives the demodulator's 1 pF a side
Xbuf v1p v1n outp outn vddt vss out_buffer
* V2 dummies: the same comparator and buffer inputs on V2, so C1 = C2
* (design review R5); their outputs are left unloaded, since the input
* capacitance and kickback do not depend on it at 500 kHz. They draw about
* 22 uA; replicas of the input stages at 1/16 of the current (about 1.2 uA)
* held C1 - C2 within 0.6% but made HD3 at OUT 10-20 dB worse (-44.7 against
* -60.3 dBc at fast, hand runs of the tester's HD3 deck; doc/failures.md,
* entry 28), so the whole copies stay.
XcmpD v2p v2n dmy_sq vddt vdd vss comparator
XbufD v2p v2n dmy_op dmy_on vddt vss out_buffer

* phase flip-flop: samples the squared output on each rising reference edge
Xdff lead ref_sq out_sq rst_n vdd vss sg13g2_dfrbpq_1

* estimated wire loads: ref_sq runs to two flip-flops and the logic (about
* 100 um of Metal2, 10 fF); out_sq about 50 um (5 fF)
Xw_ref ref_sq vss cparasitic c=10f
Xw_osq out_sq vss cparasitic c=5f
.ends wigtrim
