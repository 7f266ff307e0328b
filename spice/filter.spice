* filter: 500 kHz second-order Gm-C bandpass (the wigtrim core).
*   H(s) = V1 / Vin = gm1 C2 s / (s^2 C1 C2 + s C2 gm2 + gm3 gm4)
* gm1 (gm_array7, code_a) from the input into V1; gm2 (gm_array6, QCODE) with
* inputs on outputs at V1, the damping; gm3 (gm3_core, code_a, with C2) from V1
* into V2; gm4 (gm_array7, code_b) from V2 back into V1; C1 on V1.
* Every transconductor inverts each side. gm3 is straight and gm4 crossed
* (v2p drives v1n), so the differential loop gm3-gm4 is a resonator.
* gm1 is crossed too (inp drives v1n): at f0, V1 = (v1p - v1n) is IN PHASE
* with the input (inp - inn), with gain gm1 / gm2; below f0 V1 leads, above
* it lags. V2 = (v2p - v2n) is then -gm3 V1 / (s C2): it lags V1 by 90 degrees.
* Common mode: a cm_ctrl on each pair holds it at the unit trip point.
* V2 carries a gm2-sized dummy (gates on V2, bits on QCODE like gm2, drains on
* a private node) so that C1 = C2 with gm2's gate state included; the top level
* adds on V2 a second comparator and a second output buffer as dummies.
* The code lines (a, b, q) are at VDD level (1 = on), ab, bb, qb complements.
.subckt filter inp inn v1p v1n v2p v2n a0 a1 a2 a3 a4 a5 a6 ab0 ab1 ab2 ab3 ab4 ab5 ab6
+ b0 b1 b2 b3 b4 b5 b6 bb0 bb1 bb2 bb3 bb4 bb5 bb6 q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5 vddt vss
* gm1: input -> V1, crossed (in phase at f0)
XG1 inp inn v1n v1p a0 a1 a2 a3 a4 a5 a6 ab0 ab1 ab2 ab3 ab4 ab5 ab6 vddt vss gm_array7
* gm2: damping at V1
XG2 v1p v1n v1p v1n q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5 vddt vss gm_array6
* gm3 with C2: V1 -> V2, straight
XG3 v1p v1n v2p v2n a0 a1 a2 a3 a4 a5 a6 ab0 ab1 ab2 ab3 ab4 ab5 ab6 vddt vss gm3_core
* gm4: V2 -> V1, crossed (resonator)
XG4 v2p v2n v1n v1p b0 b1 b2 b3 b4 b5 b6 bb0 bb1 bb2 bb3 bb4 bb5 bb6 vddt vss gm_array7
* C1: the same bank as C2 in gm3_core (four 47.6 x 47.6 um cap_cmim a side,
* 13.6 pF, behind an rppd W1/L11.5 that cancels the excess phase of gm4 and
* gm2), plus 19.7 x 19.7 um of cap_cmim (0.59 pF) straight on each V1 node.
* Why the extra: gm2 has its gates on its own drains, so its gate-drain
* capacitance and its off units' gate-to-channel capacitance (the channel
* floats on the drain) are shorted out on V1, while V2's gm2 dummy has its
* drains on a quiet node (xd) and carries both in full. Without it C2 was
* 1.9-2.7% above C1 at QCODE 32 over the corners, Q 1-1.3% under the peak
* gain; with it C1 - C2 is -0.5 to +0.6% (bench node_cap, c_diff_pct).
XR1P v1p r1p vss rppd w=1u l=11.5u
XC1P r1p vss cap_cmim w=47.6u l=47.6u m=4
XR1N v1n r1n vss rppd w=1u l=11.5u
XC1N r1n vss cap_cmim w=47.6u l=47.6u m=4
XC1TP v1p vss cap_cmim w=19.7u l=19.7u
XC1TN v1n vss cap_cmim w=19.7u l=19.7u
* common mode of each pair
XCM1 v1p v1n vddt vss cm_ctrl
XCM2 v2p v2n vddt vss cm_ctrl
* V2 dummy of gm2: same array, gates on V2, bits on QCODE so that the gate
* state (an on unit's gate is about four times an off unit's capacitance)
* follows gm2's. Both sides' drains meet on one private node xd, where the
* differential currents cancel; a self-loaded 16-unit gm_bit holds xd at the
* trip point (3 mV above VCM at typ, QCODE 32, bench filter_ac xd_dummy),
* keeping the dummy's devices saturated.
XD2 v2p v2n xd xd q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5 vddt vss gm_array6
XDH xd xd xd xd vddt vss vddt vss gm_bit units=16
* Estimated wire loads (cparasitic follows the cap corner).
* V1 and V2: each net runs from its capacitor bank over the four arrays and
* both common-mode networks, about 400 um of Metal2-Metal4 at about 0.1 fF/um,
* plus fringe to the capacitor bank: 50 fF a net.
XW1P v1p vss cparasitic c=50f
XW1N v1n vss cparasitic c=50f
XW2P v2p vss cparasitic c=50f
XW2N v2n vss cparasitic c=50f
* Inputs: from the pins to gm1's gates and comparator A, about 200 um: 20 fF.
XWIP inp vss cparasitic c=20f
XWIN inn vss cparasitic c=20f
.ends filter
