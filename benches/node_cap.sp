node_cap: differential admittance of the filter nodes V1 and V2 in the whole analog top, and the three transconductances
* The top (rail, filter, comparators A and B, output buffer into 1 pF a
* side, V2's dummy loads) at f0 code 72 on both buses and QCODE 32, inputs
* held at VCM through the source's 1 kohm a side. Small-signal at 500 kHz.
* Run 1: an AC current of +-0.5 A into v1p/v1n, V2 held at AC ground by 1 F
*   (through a 0 V meter) a side: Y1 = 1/(v1p - v1n) per side; the current
*   into V2's hold is gm3's (Y21).
* Run 2: the same into V2 with V1 held: Y2, and gm4 (Y12) from V1's hold.
* Run 3: the input driven (+-0.5 V a side) with V1 and V2 held: gm1 (Y10).
* The holds are 1 F (about 0.3 uohm at 500 kHz) and carry no DC, so the
* operating point is the closed filter's; an unused hold is set to 1e-21 F.
* Prints (schematic): c1_pf and c2_pf (Im(Y)/w per side), c_diff_pct
* (100 (C1/C2 - 1)), g1_us and g2_us (Re(Y)), gm1_us, gm3_us, gm4_us (the
* magnitudes of the transfer admittances per side), gm1_gm3_pct and
* gm4_gm3_pct (100 (ratio - 1)), and ph3_mrad and ph4_mrad, the phase error
* of gm3 and gm4 against an ideal inverting transconductor (negative: lag).
.include spice/filter.spice
.include spice/wigtrim.spice
Xtop vdd 0 iref inp inn vcm outp outn rst_n ref_sq lead
+ a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 q0 q1 q2 q3 q4 q5 wigtrim
Clp outp 0 1p
Cln outn 0 1p
Vdd vdd 0 {vdd}
Iref iref 0 1u
Riref iref 0 1g
Ciref iref 0 1p
Vrst rst_n 0 0
* input: two halves about VCM (a bench buffer of the VCM pin), 1 kohm a side
Ecm cm 0 vcm 0 1
Vsp sp cm dc 0 ac 0
Vsn sn cm dc 0 ac 0 180
Rsp sp inp 1k
Rsn sn inn 1k
* code 72 (1001000) on both buses, QCODE 32 (100000), VDD levels through 100 ohm
Va0 as0 0 0
Va1 as1 0 0
Va2 as2 0 0
Va3 as3 0 {vdd}
Va4 as4 0 0
Va5 as5 0 0
Va6 as6 0 {vdd}
Ra0 as0 a0 100
Ra1 as1 a1 100
Ra2 as2 a2 100
Ra3 as3 a3 100
Ra4 as4 a4 100
Ra5 as5 a5 100
Ra6 as6 a6 100
Rb0 as0 b0 100
Rb1 as1 b1 100
Rb2 as2 b2 100
Rb3 as3 b3 100
Rb4 as4 b4 100
Rb5 as5 b5 100
Rb6 as6 b6 100
Vq0 qs0 0 0
Rq0 qs0 q0 100
Rq1 qs0 q1 100
Rq2 qs0 q2 100
Rq3 qs0 q3 100
Rq4 qs0 q4 100
Vq5 qs5 0 {vdd}
Rq5 qs5 q5 100
* AC current drives (the AC magnitudes are set in the runs)
I1p 0 xtop.v1p dc 0 ac 0
I1n 0 xtop.v1n dc 0 ac 0 180
I2p 0 xtop.v2p dc 0 ac 0
I2n 0 xtop.v2n dc 0 ac 0 180
* AC holds with current meters
Ch1p xtop.v1p h1p 1
Vm1p h1p 0 0
Ch1n xtop.v1n h1n 1
Vm1n h1n 0 0
Ch2p xtop.v2p h2p 1
Vm2p h2p 0 0
Ch2n xtop.v2n h2n 1
Vm2n h2n 0 0
.control
set num_threads=1
let w = 2*pi*500e3
* ---- run 1: drive V1, hold V2 ----
alter ch1p = 1e-21
alter ch1n = 1e-21
alter @I1p[acmag] = 0.5
alter @I1n[acmag] = 0.5
ac lin 1 500k 500k
let y1 = 1/(v(xtop.v1p) - v(xtop.v1n))
let c1 = imag(y1)/w*1e12
let g1 = real(y1)*1e6
* gm3: current out of V2p into its hold per volt of V1 a side; the inverter
* sinks current from v2p when v1p rises, so the ideal is -gm3 (real)
let y21 = (i(vm2p) - i(vm2n))/(v(xtop.v1p) - v(xtop.v1n))
let gm3 = abs(y21)*1e6
let ph3 = (cph(-y21))*1e3
set sc1 = "$&c1"
set sg1 = "$&g1"
set sgm3 = "$&gm3"
set sph3 = "$&ph3"
* ---- run 2: drive V2, hold V1 ----
alter ch1p = 1
alter ch1n = 1
alter ch2p = 1e-21
alter ch2n = 1e-21
alter @I1p[acmag] = 0
alter @I1n[acmag] = 0
alter @I2p[acmag] = 0.5
alter @I2n[acmag] = 0.5
ac lin 1 500k 500k
let y2 = 1/(v(xtop.v2p) - v(xtop.v2n))
let c2 = imag(y2)/w*1e12
let g2 = real(y2)*1e6
* gm4 is crossed (v2p drives v1n): the current into V1's holds per volt of
* V2, with the sign of the cross, ideal -gm4 (real)
let y12 = -(i(vm1p) - i(vm1n))/(v(xtop.v2p) - v(xtop.v2n))
let gm4 = abs(y12)*1e6
let ph4 = (cph(-y12))*1e3
set sc2 = "$&c2"
set sg2 = "$&g2"
set sgm4 = "$&gm4"
set sph4 = "$&ph4"
* ---- run 3: drive the input, hold V1 and V2 ----
alter ch2p = 1
alter ch2n = 1
alter @I2p[acmag] = 0
alter @I2n[acmag] = 0
alter @Vsp[acmag] = 0.5
alter @Vsn[acmag] = 0.5
ac lin 1 500k 500k
* gm1 is crossed (inp drives v1n): ideal -gm1 (real) with this sign
let y10 = -(i(vm1p) - i(vm1n))/(v(inp) - v(inn))
let gm1 = abs(y10)*1e6
let ph1 = (cph(-y10))*1e3
let cd = 100*($sc1/$sc2 - 1)
let r13 = 100*(gm1/$sgm3 - 1)
let r43 = 100*($sgm4/$sgm3 - 1)
echo "c1_pf = $sc1"
echo "c2_pf = $sc2"
echo "c_diff_pct = $&cd"
echo "g1_us = $sg1"
echo "g2_us = $sg2"
echo "gm1_us = $&gm1"
echo "gm3_us = $sgm3"
echo "gm4_us = $sgm4"
echo "gm1_gm3_pct = $&r13"
echo "gm4_gm3_pct = $&r43"
echo "ph1_mrad = $&ph1"
echo "ph3_mrad = $sph3"
echo "ph4_mrad = $sph4"
.endc
.end
