nqs: channel lag (rfmode=1, non-quasi-static) against rfmode=0, the gm3 integrator's phase, and the lowest stable Q code
* Design review R6: the quasi-static PSP (rfmode = 0, the kit's default)
* cannot show the channel's non-quasi-static lag. The kit's rfmode = 1 selects
* the PSP-NQS model (swnqs = 5) AND the RF layout's charge geometry (dwq
* -10 nm + 481 nm for the NMOS, 15 nm + 476 nm for the PMOS, other dlq and
* cfrw): on the unit's W0.15 devices this alone makes the gate charge about
* four times larger, and the drawn devices are not RF layouts. So rfmode = 1 as
* the kit gives it is not the NQS lag alone. Part 1 separates the two on one
* unit (gm_bit units=1):
*   ph_rf0_mrad:    quasi-static (rfmode 0)
*   ph_rf1_mrad:    rfmode 1 as the kit gives it
*   ph_nqs_mrad:    rfmode 1 with rfmode 0's charge geometry (altermod dwq,
*                   dlq, cfrw of each of the unit's devices): NQS on
*   ph_nqsoff_mrad: the same with swnqs = 0 (quasi-static)
*   nqs_lag_mrad = ph_nqsoff - ph_nqs: the channel's non-quasi-static lag
*                  (positive: NQS adds lag)
* ph: phase of the unit's short-circuit transadmittance at 500 kHz less the
* ideal 180 degrees (negative: lag); inputs at VCM +- AC, outputs held at VCM.
* The unit's ten devices are written out here with rfmode = {rfu} (sizes as
* in spice/gm_bit.spice), so that rfmode changes on the unit alone.
* Part 2, the gm3 integrator in the filter (code 72, QCODE 32, rfmode 0):
* phase of V2/V1 at 500 kHz less 90 degrees (positive: lead; the rppd's lead
* and every load of V2 included): integ_rf0_mrad, and f0 of V1/IN at code 72
* (f0_rf0_khz, 1 kHz grid). The filter stays at rfmode 0: its operating
* point at rfmode 1 took minutes an analysis, and rfmode 1's charge geometry
* is not the drawn devices'; the unit (part 1) carries the comparison. With
* the NQS lag alone under 2 mrad (part 1), the integrator's phase and the
* lowest stable Q code (part 3) stand for rfmode 1 with the drawn geometry.
* Part 3, the lowest stable Q code at codes 40 and 127 (rfmode 0): a
* differential current kick (0.1 pC) into V1, then 8 cycles at the code's f0;
* growth per cycle g = ln(A(cycle 7) / A(cycle 2)) / 5 (positive: grows),
* at QCODE 0 and 2; g is linear in the code (gm2 is), so the boundary is
* qcrit = -2 g0 / (g2 - g0) and the lowest stable code is the next integer
* above it (0 when g0 < 0). Gear 2, max step 1/200 of a cycle.
* Bias: VDDT and VCM from the tuned rail (IREF 1 uA).
.include $ROOT/spice/filter.spice

Vdd vdd 0 {vdd}
Iref iref 0 1u
Xrail vdd 0 iref vddt vcm tuned_rail
Ecm cm 0 vcm 0 1
Ven en 0 {vdd}
Venb enb 0 0

* ---- part 1: one unit, outputs held at VCM through ammeters ----
Vip ip cm DC 0 AC 0.5
Vin in cm DC 0 AC 0.5 180
Vop op cm 0
Von on cm 0
* the unit's devices as in spice/gm_bit.spice (units=1, switches on), each
* with rfmode = {rfu}, so that rfmode changes on the unit alone
.param rfu=0
XU_NSP u_sp en 0 0 sg13_lv_nmos w=0.3u l=0.13u rfmode={rfu}
XU_NA1 u_nap ip u_sp 0 sg13_lv_nmos w=0.15u l=10u rfmode={rfu}
XU_NB1 op ip u_nap 0 sg13_lv_nmos w=0.15u l=10u rfmode={rfu}
XU_P1 op ip u_tp vddt sg13_lv_pmos w=0.6u l=10u rfmode={rfu}
XU_PSP u_tp enb vddt vddt sg13_lv_pmos w=0.3u l=0.13u rfmode={rfu}
XU_NSN u_sn en 0 0 sg13_lv_nmos w=0.3u l=0.13u rfmode={rfu}
XU_NA2 u_nan in u_sn 0 sg13_lv_nmos w=0.15u l=10u rfmode={rfu}
XU_NB2 on in u_nan 0 sg13_lv_nmos w=0.15u l=10u rfmode={rfu}
XU_P2 on in u_tn vddt sg13_lv_pmos w=0.6u l=10u rfmode={rfu}
XU_PSN u_tn enb vddt vddt sg13_lv_pmos w=0.3u l=0.13u rfmode={rfu}

* ---- parts 2 and 3: the filter, input at VCM +- AC through 1 kohm ----
Vsp sp cm DC 0 AC 0.5
Vsn sn cm DC 0 AC 0.5 180
Rsp sp inp 1k
Rsn sn inn 1k
* code buses (code_a = code_b), VDD levels through 1 kohm; the .control part sets them
Va0 as0 0 0
Vab0 abs0 0 {vdd}
Ra0 as0 a0 1k
Rab0 abs0 ab0 1k
Rb0 as0 b0 1k
Rbb0 abs0 bb0 1k
Va1 as1 0 0
Vab1 abs1 0 {vdd}
Ra1 as1 a1 1k
Rab1 abs1 ab1 1k
Rb1 as1 b1 1k
Rbb1 abs1 bb1 1k
Va2 as2 0 0
Vab2 abs2 0 {vdd}
Ra2 as2 a2 1k
Rab2 abs2 ab2 1k
Rb2 as2 b2 1k
Rbb2 abs2 bb2 1k
Va3 as3 0 0
Vab3 abs3 0 {vdd}
Ra3 as3 a3 1k
Rab3 abs3 ab3 1k
Rb3 as3 b3 1k
Rbb3 abs3 bb3 1k
Va4 as4 0 0
Vab4 abs4 0 {vdd}
Ra4 as4 a4 1k
Rab4 abs4 ab4 1k
Rb4 as4 b4 1k
Rbb4 abs4 bb4 1k
Va5 as5 0 0
Vab5 abs5 0 {vdd}
Ra5 as5 a5 1k
Rab5 abs5 ab5 1k
Rb5 as5 b5 1k
Rbb5 abs5 bb5 1k
Va6 as6 0 0
Vab6 abs6 0 {vdd}
Ra6 as6 a6 1k
Rab6 abs6 ab6 1k
Rb6 as6 b6 1k
Rbb6 abs6 bb6 1k
* QCODE 32 (the .control part changes it)
Vq0 q0 0 0
Vqb0 qb0 0 {vdd}
Vq1 q1 0 0
Vqb1 qb1 0 {vdd}
Vq2 q2 0 0
Vqb2 qb2 0 {vdd}
Vq3 q3 0 0
Vqb3 qb3 0 {vdd}
Vq4 q4 0 0
Vqb4 qb4 0 {vdd}
Vq5 q5 0 {vdd}
Vqb5 qb5 0 0
* the kick: 1 uA for 100 ns, differential, into V1
Ikp 0 v1p PULSE(0 1u 50n 5n 5n 100n 1)
Ikn v1n 0 PULSE(0 1u 50n 5n 5n 100n 1)
XF inp inn v1p v1n v2p v2n a0 a1 a2 a3 a4 a5 a6 ab0 ab1 ab2 ab3 ab4 ab5 ab6
+ b0 b1 b2 b3 b4 b5 b6 bb0 bb1 bb2 bb3 bb4 bb5 bb6 q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5 vddt 0 filter

.save v(vcm) v(vddt) v(vdd) v(v1p) v(v1n) v(v2p) v(v2n) v(inp) v(inn) i(Vop) i(Von) v(ip) v(in)

.control
op
let vc = v(vcm)
let vt = v(vddt)
let vs = v(vdd)
set vdl = "$&vs"
echo "vddt = $&vt"
echo "vcm = $&vc"
* code 72 (64 + 8)
alter va3 dc = $vdl
alter vab3 dc = 0
alter va6 dc = $vdl
alter vab6 dc = 0
* ---- rfmode 0 ----
ac lin 1 500k 500k
let y = (i(Vop)-i(Von))/v(ip,in)
let p = cph(-y)*1e3
echo "ph_rf0_mrad = $&p"
let gu = mag(y)*1e6
echo "gm_unit_us = $&gu"
let pint = (cph(v(v2p,v2n)/v(v1p,v1n)) - pi/2)*1e3
echo "integ_rf0_mrad = $&pint"
ac lin 1601 100k 1.7meg
let hv = mag(v(v1p,v1n)/v(inp,inn))
let fr = real(frequency)
let n = length(hv)
let i = 0
let iv = 0
let hvm = 0
while i < n
  if hv[i] > hvm
    let hvm = hv[i]
    let iv = i
  end
  let i = i + 1
end
let f0k = fr[iv]/1e3
echo "f0_rf0_khz = $&f0k"
* ---- part 3: lowest stable Q code at codes 40 and 127 (rfmode 0) ----
foreach code 40 127
  let rem = $code
  let k = 0
  while k < 7
    let bit = rem - 2*floor(rem/2)
    let rem = floor(rem/2)
    let lv = bit*$vdl
    let lvb = (1 - bit)*$vdl
    alter va$&k dc = $&lv
    alter vab$&k dc = $&lvb
    let k = k + 1
  end
  * QCODE 0, then 2
  alter vq5 dc = 0
  alter vqb5 dc = $vdl
  foreach q 0 2
    if $q = 2
      alter vq1 dc = $vdl
      alter vqb1 dc = 0
    end
    ac lin 1601 100k 1.7meg
    let hv = mag(v(v1p,v1n)/v(inp,inn))
    let fr = real(frequency)
    let n = length(hv)
    let i = 0
    let iv = 0
    let hvm = 0
    while i < n
      if hv[i] > hvm
        let hvm = hv[i]
        let iv = i
      end
      let i = i + 1
    end
    let fn = fr[iv]
    set fn_s = "$&fn"
    let per = 1/fn
    let tstop = 8*per
    let tmx = per/200
    tran $&tmx $&tstop 0 $&tmx
    let per = 1/$fn_s
    let vd = v(v1p) - v(v1n)
    let ta = 2*per
    let tb = 3*per
    let tc = 7*per
    let te = 8*per
    meas tran am1 max vd from=$&ta to=$&tb
    meas tran am2 max vd from=$&tc to=$&te
    let g = ln(am2/am1)/5
    set g$q = "$&g"
    echo "growth_c$code{_}q$q = $&g"
    destroy all
  end
  let g0 = $g0
  let g2 = $g2
  let qc = -2*g0/(g2 - g0)
  let lowest = 0
  if g0 > 0
    let lowest = floor(qc) + 1
  end
  echo "qcrit_c$code = $&qc"
  echo "lowest_stable_q_c$code = $&lowest"
  alter vq1 dc = 0
  alter vqb1 dc = $vdl
end
alter vq5 dc = $vdl
alter vqb5 dc = 0

* ---- the unit at rfmode 1 as the kit gives it ----
alterparam rfu=1
reset
ac lin 1 500k 500k
let y = (i(Vop)-i(Von))/v(ip,in)
let p = cph(-y)*1e3
echo "ph_rf1_mrad = $&p"
* ---- the unit: rfmode 1 with rfmode 0's charge geometry ----
altermod xu_nsp:sg13g2_lv_nmos_psp_rf dwq=-1e-8 dlq=-1.3721e-8 cfrw=2e-16
altermod xu_na1:sg13g2_lv_nmos_psp_rf dwq=-1e-8 dlq=-1.3721e-8 cfrw=2e-16
altermod xu_nb1:sg13g2_lv_nmos_psp_rf dwq=-1e-8 dlq=-1.3721e-8 cfrw=2e-16
altermod xu_nsn:sg13g2_lv_nmos_psp_rf dwq=-1e-8 dlq=-1.3721e-8 cfrw=2e-16
altermod xu_na2:sg13g2_lv_nmos_psp_rf dwq=-1e-8 dlq=-1.3721e-8 cfrw=2e-16
altermod xu_nb2:sg13g2_lv_nmos_psp_rf dwq=-1e-8 dlq=-1.3721e-8 cfrw=2e-16
altermod xu_p1:sg13g2_lv_pmos_psp_rf dwq=1.5e-8 dlq=-9.5922e-8 cfrw=1e-16
altermod xu_psp:sg13g2_lv_pmos_psp_rf dwq=1.5e-8 dlq=-9.5922e-8 cfrw=1e-16
altermod xu_p2:sg13g2_lv_pmos_psp_rf dwq=1.5e-8 dlq=-9.5922e-8 cfrw=1e-16
altermod xu_psn:sg13g2_lv_pmos_psp_rf dwq=1.5e-8 dlq=-9.5922e-8 cfrw=1e-16
ac lin 1 500k 500k
let y = (i(Vop)-i(Von))/v(ip,in)
let p = cph(-y)*1e3
set pn = "$&p"
echo "ph_nqs_mrad = $&p"
altermod xu_nsp:sg13g2_lv_nmos_psp_rf swnqs=0
altermod xu_na1:sg13g2_lv_nmos_psp_rf swnqs=0
altermod xu_nb1:sg13g2_lv_nmos_psp_rf swnqs=0
altermod xu_nsn:sg13g2_lv_nmos_psp_rf swnqs=0
altermod xu_na2:sg13g2_lv_nmos_psp_rf swnqs=0
altermod xu_nb2:sg13g2_lv_nmos_psp_rf swnqs=0
altermod xu_p1:sg13g2_lv_pmos_psp_rf swnqs=0
altermod xu_psp:sg13g2_lv_pmos_psp_rf swnqs=0
altermod xu_p2:sg13g2_lv_pmos_psp_rf swnqs=0
altermod xu_psn:sg13g2_lv_pmos_psp_rf swnqs=0
ac lin 1 500k 500k
let y = (i(Vop)-i(Von))/v(ip,in)
let p = cph(-y)*1e3
echo "ph_nqsoff_mrad = $&p"
let lag = p - $pn
echo "nqs_lag_mrad = $&lag"
.endc
.end
