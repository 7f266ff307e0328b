startup: supply ramp of the whole analog top, and the common mode at code 127, QCODE 0
* Run 1: VDD ramps 0 -> vdd in 10 us with IREF ramped alongside, RST_N low,
* so the logic holds f0 code 64 on both buses and QCODE is 32 (its reset
* state, design review R11). settle_us = time from the end of the ramp until
* VDDT stays within 1% of its final value and the V1 and V2 common modes stay
* within 1% of theirs. v2_diff_mv: V2's differential voltage in reset.
* Run 2: the same ramp at f0 code 127 and QCODE 0, the filter's weakest
* common-mode damping against the strongest gm3 x gm4 (a positive loop for the
* common mode), then a 2 us common-mode kick of 1 uA into both V1 nodes;
* settle_us again from the end of the kick. The code buses are driven as the
* logic drives them: VDD levels through 100 ohm.
.include spice/filter.spice
.include spice/wigtrim.spice
.param tr=10u
Xtop vdd 0 iref inp inn vcm outp outn rst_n ref_sq lead
+ a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 q0 q1 q2 q3 q4 q5 wigtrim
Clp outp 0 1p
Cln outn 0 1p
Vdd vdd 0 PWL(0 0 {tr} {vdd})
Iref iref 0 PWL(0 0 {tr} 1u)
Riref iref 0 1g
Ciref iref 0 1p
* input pins held at VCM through the source's 1 kohm (bench buffer of VCM)
Ecm cm 0 vcm 0 1
Rsp cm inp 1k
Rsn cm inn 1k
Vrst rst_n 0 0
* code 64 on both buses, QCODE 32: the reset state
Va6 as6 0 {vdd}
Vb6 bs6 0 {vdd}
Vq5 qs5 0 {vdd}
Va0 as0 0 0
Va1 as1 0 0
Va2 as2 0 0
Va3 as3 0 0
Va4 as4 0 0
Va5 as5 0 0
Vb0 bs0 0 0
Vb1 bs1 0 0
Vb2 bs2 0 0
Vb3 bs3 0 0
Vb4 bs4 0 0
Vb5 bs5 0 0
Vq0 qs0 0 0
Vq1 qs1 0 0
Vq2 qs2 0 0
Vq3 qs3 0 0
Vq4 qs4 0 0
Ra0 as0 a0 100
Ra1 as1 a1 100
Ra2 as2 a2 100
Ra3 as3 a3 100
Ra4 as4 a4 100
Ra5 as5 a5 100
Ra6 as6 a6 100
Rb0 bs0 b0 100
Rb1 bs1 b1 100
Rb2 bs2 b2 100
Rb3 bs3 b3 100
Rb4 bs4 b4 100
Rb5 bs5 b5 100
Rb6 bs6 b6 100
Rq0 qs0 q0 100
Rq1 qs1 q1 100
Rq2 qs2 q2 100
Rq3 qs3 q3 100
Rq4 qs4 q4 100
Rq5 qs5 q5 100
* common-mode kick for run 2 (zero in run 1)
Ikp 0 xtop.v1p PWL(0 0 1 0)
Ikn 0 xtop.v1n PWL(0 0 1 0)
.save v(vdd) v(xtop.vddt) v(xtop.v1p) v(xtop.v1n) v(xtop.v2p) v(xtop.v2n) v(vcm)
.control
* ---- run 1: reset state ----
tran 20n 60u 0 50n
let vt = v(xtop.vddt)
let cm1 = (v(xtop.v1p) + v(xtop.v1n)) / 2
let cm2 = (v(xtop.v2p) + v(xtop.v2n)) / 2
meas tran vt_end find vt at=60u
meas tran cm1_end find cm1 at=60u
meas tran cm2_end find cm2 at=60u
let v2d = v(xtop.v2p) - v(xtop.v2n)
meas tran v2d_end find v2d at=60u
meas tran vcm_end find v(vcm) at=60u
meas tran vdd_end find v(vdd) at=60u
let evt = abs(vt / vt_end - 1)
let ec1 = abs(cm1 / cm1_end - 1)
let ec2 = abs(cm2 / cm2_end - 1)
meas tran t_vt when evt=0.01 cross=last
meas tran t_c1 when ec1=0.01 cross=last
meas tran t_c2 when ec2=0.01 cross=last
let s1 = (max(t_vt, max(t_c1, t_c2)) - 10u) * 1e6
echo "settle_us = $&s1"
let x = abs(v2d_end) * 1e3
echo "v2_diff_mv = $&x"
let x = vt_end
echo "vddt_v = $&x"
let x = vcm_end
echo "vcm_v = $&x"
let x = cm1_end
echo "cm_v1_v = $&x"
let x = cm2_end
echo "cm_v2_v = $&x"
* ---- run 2: f0 code 127, QCODE 0, common-mode kick at 40 us ----
alter Va0 dc = $&vdd_end
alter Va1 dc = $&vdd_end
alter Va2 dc = $&vdd_end
alter Va3 dc = $&vdd_end
alter Va4 dc = $&vdd_end
alter Va5 dc = $&vdd_end
alter Vb0 dc = $&vdd_end
alter Vb1 dc = $&vdd_end
alter Vb2 dc = $&vdd_end
alter Vb3 dc = $&vdd_end
alter Vb4 dc = $&vdd_end
alter Vb5 dc = $&vdd_end
alter Vq5 dc = 0
alter @Ikp[pwl] = [ 0 0 40u 0 40.01u 1u 42u 1u 42.01u 0 ]
alter @Ikn[pwl] = [ 0 0 40u 0 40.01u 1u 42u 1u 42.01u 0 ]
tran 20n 90u 0 50n
let cm1 = (v(xtop.v1p) + v(xtop.v1n)) / 2
let cm2 = (v(xtop.v2p) + v(xtop.v2n)) / 2
meas tran cm1_end2 find cm1 at=90u
meas tran cm2_end2 find cm2 at=90u
meas tran cm1_kick max cm1 from=40u to=43u
let ec1 = abs(cm1 / cm1_end2 - 1)
let ec2 = abs(cm2 / cm2_end2 - 1)
meas tran t_d1 when ec1=0.01 cross=last
meas tran t_d2 when ec2=0.01 cross=last
let s2 = (max(t_d1, t_d2) - 42u) * 1e6
echo "settle_us = $&s2"
let x = (cm1_kick - cm1_end2) * 1e3
echo "cm127_kick_mv = $&x"
let x = cm1_end2
echo "cm127_v1_v = $&x"
let x = cm2_end2
echo "cm127_v2_v = $&x"
.endc
.end
