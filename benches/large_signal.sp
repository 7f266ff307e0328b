large_signal: where the trim locks against where f0 is, at the corner's trimmed code (whole analog top)
* The whole analog top of wigtrim (tuned rail, filter, comparators A and B,
* output buffer with 1 pF a side, V2 dummies, phase flip-flop, code drivers),
* with the code buses held at the code that the tester's trim settled on at
* this corner (code_a = code_b) and QCODE 32, as during the trim's decisions.
* The 60 mV reference (differential peak, CM = VCM, 1 kohm a side) runs at a
* few frequencies near f0; at each, after SETTLE cycles:
*   phi_ls: phase of V1's fundamental against the pins' (Fourier over the last
*           2 whole cycles): positive when V1 leads;
*   theta:  what the flip-flop sees: -2 pi f (t(out_sq rises) - t(ref_sq rises)),
*           positive when out_sq rises first (the flip-flop samples 1, 'lead').
* Frequencies: f1 = the small-signal phase zero of V1/IN (AC), f2 one secant
* step from it; phi_ls and theta are interpolated linearly between them:
*   ls_fz_khz:    V1 in phase with the pins at 60 mV (large signal);
*   trim_f_khz:   theta = 0, the frequency at which this code's decision flips.
* AC at the same operating point: ac_fz_khz (V1/IN phase zero), ac_f0_khz
* (peak of V1/IN), out_f0_khz (peak of OUT/IN, the tester's f0), q_phase
* (-(f/2) dphi/df at ac_fz).
* Terms of the trimmed f0 error (signed, % of f0; + = f0 above 500 kHz):
*   t_peak_pct = out_f0 / ac_fz - 1        peak of OUT/IN against V1's phase zero
*   t_ls_pct   = ac_fz / ls_fz - 1         60 mV against small signal
*   t_cmp_pct  = ls_fz / trim_f - 1        comparators A, B and the flip-flop
*   t_land_pct = trim_f / 500 kHz - 1      where this code's decision lies
*                                          against the reference (code step)
* and their product, sum_pct = out_f0 / 500 kHz - 1 (an identity; the check is
* that t_land lies within the code's rounding window: see doc/trim_budget.md).
*   t_qstep_pct = out_f0(qcode_trim) / out_f0(32) - 1: the tester reads f0
*                 after its Q step (peak gain at QCODE 32 and 48, 1/G linear,
*                 the code for G = 3), not at QCODE 32;
*   tester_f0_err_pct = out_f0(qcode_trim) / 500 kHz - 1, signed: what the
*                 tester's f0_err_pct states (as a magnitude) at this code.
* The same split by zero crossings (zc1_mrad, zc2_mrad: V1's rising zero
* crossing against the pins', i.e. theta less 2 pi f (delay_a - delay_b)):
*   t_ls_zc_pct = ac_fz / zc_fz - 1, t_cmp_zc_pct = zc_fz / trim_f - 1.
* Step check: the first frequency again with max step 20 ns (the tester's
* trim deck: step20_dtheta_mrad, step20_dphi_mrad, and t_step20_pct, the
* shift of the lock frequency that it implies, as a term of the tester's
* figure), and at typ only with 1 ns (step1_dtheta_mrad, step1_dphi_mrad).
* Integration: backward Euler (gear, maxord = 1) as the tester's trim deck,
* max step 2 ns; reltol 1e-4 and rshunt 1e12, the tester's reference and
* fallback settings (its fast trim settings, reltol 1e-3 and rshunt 1e10, are
* not used here: the step check changes the step only).
.include $ROOT/spice/filter.spice
.include $ROOT/spice/wigtrim.spice

.options method=gear maxord=1 reltol=1e-4 rshunt=1e12

Vdd vdd 0 {vdd}
Iref iref 0 1u
Riref iref 0 1g
Ciref iref 0 1p

Xtop vdd 0 iref inp inn vcm outp outn rst_n ref_sq lead
+ a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 q0 q1 q2 q3 q4 q5 wigtrim
Clp outp 0 1p
Cln outn 0 1p
* phase flip-flop held in reset: it only loads out_sq and ref_sq here
Vrst rst_n 0 0

* reference: CM from the VCM pin through a bench buffer, 1 kohm a side
Ecm cm 0 vcm 0 1
Vsp sp cm DC 0 AC 0.5 SIN(0 0.03 500k)
Vsn sn cm DC 0 AC 0.5 180 SIN(0 -0.03 500k)
Rsp sp inp 1k
Rsn sn inn 1k

* temperature as a node voltage (for the corner's code table)
Btemp tnode 0 V=temper
Rtemp tnode 0 1meg

* code buses (code_a = code_b) and QCODE 32, VDD levels through 100 ohm;
* the .control part sets the code
Va0 as0 0 0
Va1 as1 0 0
Va2 as2 0 0
Va3 as3 0 0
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
Vq0 q0 0 0
Vq1 q1 0 0
Vq2 q2 0 0
Vq3 q3 0 0
Vq4 q4 0 0
Vq5 q5 0 {vdd}

.save v(inp) v(inn) v(xtop.v1p) v(xtop.v1n) v(ref_sq) v(xtop.out_sq) v(vcm) v(xtop.vddt) v(vdd) v(tnode) v(outp) v(outn)

.control
* ---- the corner, and the code its tester trim settled on ----------------
* (bench tester, CI run at commit 3613d3c, schematic, no mismatch, the
* circuit after the Q fix of doc/failures.md entries 16-18: typ 75, slow 90,
* fast 63, slow_cold 63, fast_hot 93; its Q codes 32, 37, 27, 30, 34, which
* this deck recomputes as qcode_trim). slow and fast_hot share 70 C and
* 1.14 V: VDDT at code 64 splits them (about 0.90 V at ss, 0.65 V at ff).
op
let tc = v(tnode)
let vs = v(vdd)
let vt = v(xtop.vddt)
let vcm0 = v(vcm)
let v1cm0 = (v(xtop.v1p) + v(xtop.v1n))/2
let code = 0
set typ_s = "0"
if abs(tc - 27) < 1
  let code = 75
  set typ_s = "1"
end
if abs(tc - 70) < 1
  if vt > 0.78
    let code = 90
  else
    let code = 93
  end
end
if abs(tc + 10) < 1
  * fast (1.26 V) and slow_cold (1.14 V) both settled on 63
  let code = 63
end
if code = 0
  echo "large_signal: this corner is not one of the five with a tester code"
  let stop_here = no_such_vector_code_unknown
end
set vdl = "$&vs"
set code_s = "$&code"
let rem = code
let k = 0
while k < 7
  let bit = rem - 2*floor(rem/2)
  let rem = floor(rem/2)
  let lv = bit*$vdl
  alter va$&k dc = $&lv
  let k = k + 1
end
op
let vt = v(xtop.vddt)
let vcm0 = v(vcm)
let v1cm0 = (v(xtop.v1p) + v(xtop.v1n))/2
let v1cm_off_mv = (v1cm0 - vcm0)*1e3
echo "code = $code_s"
echo "vddt = $&vt"
echo "vcm = $&vcm0"
echo "v1_cm_offset_mv = $&v1cm_off_mv"

* ---- small signal ------------------------------------------------------
ac lin 3001 250k 1.1meg
let hv = mag(v(xtop.v1p,xtop.v1n)/v(inp,inn))
let ho = mag(v(outp,outn)/v(inp,inn))
let ph = cph(v(xtop.v1p,xtop.v1n)/v(inp,inn))
let fr = real(frequency)
let n = length(hv)
* peaks: parabola through the three points about the largest sample
let i = 0
let iv = 0
let io = 0
let hvm = 0
let hom = 0
while i < n
  if hv[i] > hvm
    let hvm = hv[i]
    let iv = i
  end
  if ho[i] > hom
    let hom = ho[i]
    let io = i
  end
  let i = i + 1
end
let df = fr[1] - fr[0]
let den = hv[iv-1] - 2*hv[iv] + hv[iv+1]
let acf0 = fr[iv] + 0.5*(hv[iv-1] - hv[iv+1])/den*df
let den = ho[io-1] - 2*ho[io] + ho[io+1]
let outf0 = fr[io] + 0.5*(ho[io-1] - ho[io+1])/den*df
let pkgain = hom - 0.125*(ho[io-1] - ho[io+1])*(ho[io-1] - ho[io+1])/(ho[io-1] - 2*ho[io] + ho[io+1])
meas ac acfz when ph=0 cross=1
let fa = acfz*0.995
let fb = acfz*1.005
meas ac pha find ph at=$&fa
meas ac phb find ph at=$&fb
* dphi/df (rad/Hz) and the phase-slope Q
let sac = (phb - pha)/(fb - fa)
let qph = -acfz/2*sac
let acf0k = acf0/1e3
let acfzk = acfz/1e3
let outf0k = outf0/1e3
echo "ac_f0_khz = $&acf0k"
echo "ac_fz_khz = $&acfzk"
echo "out_f0_khz = $&outf0k"
echo "out_peak_gain = $&pkgain"
echo "q_phase = $&qph"
* carried to the transient runs as strings (each analysis opens a new plot)
set acfz_s = "$&acfz"
set acf0_s = "$&acf0"
set outf0_s = "$&outf0"
set sac_s = "$&sac"
set g32_s = "$&pkgain"

* ---- the tester's Q step: peak of OUT/IN at QCODE 48, 1/G linear in the
* code, the code for G = 3; then f0 of OUT/IN at that code (the tester's
* f0 is taken there, not at QCODE 32)
alter vq4 dc = $vdl
ac lin 3001 250k 1.1meg
let ho = mag(v(outp,outn)/v(inp,inn))
let n = length(ho)
let i = 0
let io = 0
let hom = 0
while i < n
  if ho[i] > hom
    let hom = ho[i]
    let io = i
  end
  let i = i + 1
end
let g32 = $g32_s
let g48 = hom - 0.125*(ho[io-1] - ho[io+1])*(ho[io-1] - ho[io+1])/(ho[io-1] - 2*ho[io] + ho[io+1])
let alpha = (1/g48 - 1/g32)/16
let beta = 1/g32 - alpha*32
let qt = floor((1/3 - beta)/alpha + 0.5)
echo "peak_gain_q48 = $&g48"
echo "qcode_trim = $&qt"
set qt_s = "$&qt"
let rem = qt
let k = 0
while k < 6
  let bit = rem - 2*floor(rem/2)
  let rem = floor(rem/2)
  let lv = bit*$vdl
  alter vq$&k dc = $&lv
  let k = k + 1
end
ac lin 3001 250k 1.1meg
let ho = mag(v(outp,outn)/v(inp,inn))
let fr = real(frequency)
let n = length(ho)
let i = 0
let io = 0
let hom = 0
while i < n
  if ho[i] > hom
    let hom = ho[i]
    let io = i
  end
  let i = i + 1
end
let df = fr[1] - fr[0]
let den = ho[io-1] - 2*ho[io] + ho[io+1]
let outq = fr[io] + 0.5*(ho[io-1] - ho[io+1])/den*df
let outqk = outq/1e3
echo "out_f0_qtrim_khz = $&outqk"
set outq_s = "$&outq"
* back to QCODE 32 for the trim's transients
alter vq0 dc = 0
alter vq1 dc = 0
alter vq2 dc = 0
alter vq3 dc = 0
alter vq4 dc = 0
alter vq5 dc = $vdl

* ---- large signal: two frequencies, then the step check ------------------
* Backward Euler; max step 2 ns (about 1000 points a cycle); the check run
* repeats the first frequency with 1 ns. SETTLE = 9 cycles before the
* 2-cycle Fourier window (tau = Q/pi cycles, about 1.2 at Q 3.8: e^-7).
set fcur_s = "$acfz_s"
foreach run 0 1 2 3
  set fs = "$fcur_s"
  set tm = "2e-9"
  if $run = 2
    set fs = "$f_0"
    set tm = "20e-9"
  end
  if $run = 3
    set fs = "$f_0"
    set tm = "1e-9"
    if $typ_s = 0
      * the 1 ns check runs once, at typ
      continue
    end
  end
  let fcur = $fs
  let per = 1/fcur
  let tstop = (9 + 0.75)*per
  let tbeg = 7*per
  let tmax = $tm
  alter @Vsp[sin] = [ 0 0.03 $&fcur ]
  alter @Vsn[sin] = [ 0 -0.03 $&fcur ]
  tran $&tmax $&tstop $&tbeg $&tmax
  * a new plot: the run's numbers again, from the strings
  let fcur = $fs
  let per = 1/fcur
  let nset = 9
  let vh = v(vdd)/2
  let vin = v(inp) - v(inn)
  let vv1 = v(xtop.v1p) - v(xtop.v1n)
  let vc1 = (v(xtop.v1p) + v(xtop.v1n))/2 - v(vcm)
  let tref0 = nset*per - per/2
  meas tran tr when v(ref_sq)=vh rise=1 td=$&tref0
  let tq0 = tr - per/2
  meas tran tq when v(xtop.out_sq)=vh rise=1 td=$&tq0
  meas tran tiz when vin=0 rise=1 td=$&tq0
  let tb0 = tq - per/2
  meas tran t1z when vv1=0 rise=1 td=$&tb0
  let tw1 = (nset - 2)*per
  let tw2 = nset*per
  meas tran cmav avg vc1 from=$&tw1 to=$&tw2
  let th = -2*pi*fcur*(tq - tr)
  let cmv = cmav*1e3
  let tda = (tr - tiz)*1e9
  let tdb = (tq - t1z)*1e9
  set th_$run = "$&th"
  set cm_$run = "$&cmv"
  set ta_$run = "$&tda"
  set tb_$run = "$&tdb"
  * Fourier over the window on a uniform grid (linearize opens a new plot)
  linearize vin vv1
  let fcur = $fs
  let per = 1/fcur
  let tw1 = 7*per
  let tw2 = 9*per
  let tt = time
  let m = (tt ge tw1) * (tt lt tw2)
  let w = 2*pi*fcur
  let nm = mean(m)
  let ai = 2*mean(m*vin*cos(w*tt))/nm
  let bi = 2*mean(m*vin*sin(w*tt))/nm
  let a1 = 2*mean(m*vv1*cos(w*tt))/nm
  let b1 = 2*mean(m*vv1*sin(w*tt))/nm
  let pz = (b1 + j(a1))/(bi + j(ai))
  let phi = ph(pz)
  let amp = sqrt(a1*a1 + b1*b1)*1e3
  set f_$run = "$&fcur"
  set phi_$run = "$&phi"
  set amp_$run = "$&amp"
  if $run = 0
    * next frequency: one secant step (AC slope) towards the middle of
    * phi = 0 and theta = 0, at least 0.5% away
    let sac = $sac_s
    let fnext = fcur - (phi + $th_0)/2/sac
    if abs(fnext/fcur - 1) < 0.005
      if fnext < fcur
        let fnext = fcur*0.995
      else
        let fnext = fcur*1.005
      end
    end
    set fcur_s = "$&fnext"
  end
  destroy all
end
* linear interpolation between the two frequencies
let f0v = $f_0
let f1v = $f_1
let p0 = $phi_0
let p1 = $phi_1
let h0 = $th_0
let h1 = $th_1
let sphi = (p1 - p0)/(f1v - f0v)
let sth = (h1 - h0)/(f1v - f0v)
let lsfz = f0v - p0/sphi
let ftrim = f0v - h0/sth
let lsfzk = lsfz/1e3
let ftrimk = ftrim/1e3
let f1k = f0v/1e3
let f2k = f1v/1e3
let phi1 = p0*1e3
let phi2 = p1*1e3
let th1 = h0*1e3
let th2 = h1*1e3
* tester-like step (20 ns, the tester's trim deck) against 2 ns
let dth20 = ($th_2 - h0)*1e3
let dph20 = ($phi_2 - p0)*1e3
* phase of V1's rising zero crossing against the pins' (what an ideal
* comparator pair would see): theta less the comparators' delay difference
let z0 = h0 - 2*pi*f0v*($ta_0 - $tb_0)*1e-9
let z1 = h1 - 2*pi*f1v*($ta_1 - $tb_1)*1e-9
let szc = (z1 - z0)/(f1v - f0v)
let zcfz = f0v - z0/szc
let zcfzk = zcfz/1e3
let z0m = z0*1e3
let z1m = z1*1e3
echo "f1_khz = $&f1k"
echo "f2_khz = $&f2k"
echo "phi1_mrad = $&phi1"
echo "phi2_mrad = $&phi2"
echo "theta1_mrad = $&th1"
echo "theta2_mrad = $&th2"
echo "v1_amp_mv = $amp_0"
echo "v1_cm_tran_offset_mv = $cm_0"
echo "delay_a_ns = $ta_0"
echo "delay_b_ns = $tb_0"
echo "delay_b2_ns = $tb_1"
echo "ls_fz_khz = $&lsfzk"
echo "trim_f_khz = $&ftrimk"
echo "step20_dtheta_mrad = $&dth20"
echo "step20_dphi_mrad = $&dph20"
if $typ_s = 1
  let dthchk = ($th_3 - h0)*1e3
  let dphchk = ($phi_3 - p0)*1e3
  echo "step1_dtheta_mrad = $&dthchk"
  echo "step1_dphi_mrad = $&dphchk"
end
echo "zc1_mrad = $&z0m"
echo "zc2_mrad = $&z1m"
echo "zc_fz_khz = $&zcfzk"
let acfz = $acfz_s
let acf0 = $acf0_s
let outf0 = $outf0_s
let t_peak = (outf0/acfz - 1)*100
let t_ls = (acfz/lsfz - 1)*100
let t_cmp = (lsfz/ftrim - 1)*100
let t_land = (ftrim/500e3 - 1)*100
let t_sum = (outf0/500e3 - 1)*100
let t_v1pk = (acf0/acfz - 1)*100
let outq = $outq_s
let t_q = (outq/outf0 - 1)*100
let t_tester = (outq/500e3 - 1)*100
echo "t_v1peak_pct = $&t_v1pk"
* the same split by zero crossings: large signal as an ideal comparator pair
* sees it, and the comparators' delays alone
let t_lszc = (acfz/zcfz - 1)*100
let t_cmpzc = (zcfz/ftrim - 1)*100
let t_step20 = ($th_2 - h0)/sth/ftrim*100
echo "t_ls_zc_pct = $&t_lszc"
echo "t_cmp_zc_pct = $&t_cmpzc"
echo "t_step20_pct = $&t_step20"
echo "t_peak_pct = $&t_peak"
echo "t_ls_pct = $&t_ls"
echo "t_cmp_pct = $&t_cmp"
echo "t_land_pct = $&t_land"
echo "sum_pct = $&t_sum"
echo "t_qstep_pct = $&t_q"
echo "tester_f0_err_pct = $&t_tester"
.endc
.end
