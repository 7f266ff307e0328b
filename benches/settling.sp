settling: settling of V1's phase after a code step during the trim (QCODE 32)
* The filter with its tuned rail at QCODE 32 and the 60 mV reference at
* 500 kHz (CM = VCM, 1 kohm a side). The code (code_a = code_b) steps as the
* trim steps it, 10 ns after rising zero crossings of the reference (the
* logic's clock edge):
*   cycles 0-8: 64 (the first trial);  8-20: 96 (the second trial: the
*   largest code any corner's search reaches, and its largest step);
*   20-32: the corner's trimmed code cf; 32-44: cf + 1 (one LSB, as the
*   rounding decision).
* Per cycle k: theta_k = -2 pi f (t(V1 rises through 0) - t(pins rise through
* 0)), lead positive (V1's phase against the reference, comparators left out).
* After each step: res<step>_<m>_mrad = theta m cycles after the step less
* the settled theta (mean of the segment's last two cycles), m = 1..8;
* lsb_mrad = |theta(cf+1) - theta(cf)| settled (one code step at cf, 60 mV);
* settle<step>_q_cycles, settle<step>_t_cycles: the first m from which the
* residual stays under a quarter and a tenth of lsb_mrad.
* Each vote takes the flip-flop output of the previous edge, so the settling
* before the first vote is NS - 1 cycles: ns_supported = settle_q (worst
* step) + 1.
* Integration: gear 2, max step 4 ns (smooth waveforms, no comparators).
.include $ROOT/spice/filter.spice
.options method=gear reltol=1e-4 rshunt=1e12
.func bit(c,k) {floor(c/pow(2,k)) - 2*floor(c/pow(2,k+1))}
.param cf=75 t1=16.01u t2=40.01u t3=64.01u

Vdd vdd 0 {vdd}
Iref iref 0 1u
Xrail vdd 0 iref vddt vcm tuned_rail
Ecm cm 0 vcm 0 1
Vsp sp cm SIN(0 0.03 500k)
Vsn sn cm SIN(0 -0.03 500k)
Rsp sp inp 1k
Rsn sn inn 1k

Btemp tnode 0 V=temper
Rtemp tnode 0 1meg

* code buses through 1 kohm, 2 ns ramps
Ba0 as0 0 V = vdd*(bit(64,0) + (bit(96,0)-bit(64,0))*(uramp(time-t1)-uramp(time-t1-2n))/2n + (bit(cf,0)-bit(96,0))*(uramp(time-t2)-uramp(time-t2-2n))/2n + (bit(cf+1,0)-bit(cf,0))*(uramp(time-t3)-uramp(time-t3-2n))/2n)
Bab0 abs0 0 V = vdd - v(as0)
Ra0 as0 a0 1k
Rab0 abs0 ab0 1k
Rb0 as0 b0 1k
Rbb0 abs0 bb0 1k
Ba1 as1 0 V = vdd*(bit(64,1) + (bit(96,1)-bit(64,1))*(uramp(time-t1)-uramp(time-t1-2n))/2n + (bit(cf,1)-bit(96,1))*(uramp(time-t2)-uramp(time-t2-2n))/2n + (bit(cf+1,1)-bit(cf,1))*(uramp(time-t3)-uramp(time-t3-2n))/2n)
Bab1 abs1 0 V = vdd - v(as1)
Ra1 as1 a1 1k
Rab1 abs1 ab1 1k
Rb1 as1 b1 1k
Rbb1 abs1 bb1 1k
Ba2 as2 0 V = vdd*(bit(64,2) + (bit(96,2)-bit(64,2))*(uramp(time-t1)-uramp(time-t1-2n))/2n + (bit(cf,2)-bit(96,2))*(uramp(time-t2)-uramp(time-t2-2n))/2n + (bit(cf+1,2)-bit(cf,2))*(uramp(time-t3)-uramp(time-t3-2n))/2n)
Bab2 abs2 0 V = vdd - v(as2)
Ra2 as2 a2 1k
Rab2 abs2 ab2 1k
Rb2 as2 b2 1k
Rbb2 abs2 bb2 1k
Ba3 as3 0 V = vdd*(bit(64,3) + (bit(96,3)-bit(64,3))*(uramp(time-t1)-uramp(time-t1-2n))/2n + (bit(cf,3)-bit(96,3))*(uramp(time-t2)-uramp(time-t2-2n))/2n + (bit(cf+1,3)-bit(cf,3))*(uramp(time-t3)-uramp(time-t3-2n))/2n)
Bab3 abs3 0 V = vdd - v(as3)
Ra3 as3 a3 1k
Rab3 abs3 ab3 1k
Rb3 as3 b3 1k
Rbb3 abs3 bb3 1k
Ba4 as4 0 V = vdd*(bit(64,4) + (bit(96,4)-bit(64,4))*(uramp(time-t1)-uramp(time-t1-2n))/2n + (bit(cf,4)-bit(96,4))*(uramp(time-t2)-uramp(time-t2-2n))/2n + (bit(cf+1,4)-bit(cf,4))*(uramp(time-t3)-uramp(time-t3-2n))/2n)
Bab4 abs4 0 V = vdd - v(as4)
Ra4 as4 a4 1k
Rab4 abs4 ab4 1k
Rb4 as4 b4 1k
Rbb4 abs4 bb4 1k
Ba5 as5 0 V = vdd*(bit(64,5) + (bit(96,5)-bit(64,5))*(uramp(time-t1)-uramp(time-t1-2n))/2n + (bit(cf,5)-bit(96,5))*(uramp(time-t2)-uramp(time-t2-2n))/2n + (bit(cf+1,5)-bit(cf,5))*(uramp(time-t3)-uramp(time-t3-2n))/2n)
Bab5 abs5 0 V = vdd - v(as5)
Ra5 as5 a5 1k
Rab5 abs5 ab5 1k
Rb5 as5 b5 1k
Rbb5 abs5 bb5 1k
Ba6 as6 0 V = vdd*(bit(64,6) + (bit(96,6)-bit(64,6))*(uramp(time-t1)-uramp(time-t1-2n))/2n + (bit(cf,6)-bit(96,6))*(uramp(time-t2)-uramp(time-t2-2n))/2n + (bit(cf+1,6)-bit(cf,6))*(uramp(time-t3)-uramp(time-t3-2n))/2n)
Bab6 abs6 0 V = vdd - v(as6)
Ra6 as6 a6 1k
Rab6 abs6 ab6 1k
Rb6 as6 b6 1k
Rbb6 abs6 bb6 1k
* QCODE 32
Vq0 q0 0 0
Vq1 q1 0 0
Vq2 q2 0 0
Vq3 q3 0 0
Vq4 q4 0 0
Vq5 q5 0 {vdd}
Vqb0 qb0 0 {vdd}
Vqb1 qb1 0 {vdd}
Vqb2 qb2 0 {vdd}
Vqb3 qb3 0 {vdd}
Vqb4 qb4 0 {vdd}
Vqb5 qb5 0 0

XF inp inn v1p v1n v2p v2n a0 a1 a2 a3 a4 a5 a6 ab0 ab1 ab2 ab3 ab4 ab5 ab6
+ b0 b1 b2 b3 b4 b5 b6 bb0 bb1 bb2 bb3 bb4 bb5 bb6 q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5 vddt 0 filter

.save v(inp) v(inn) v(v1p) v(v1n) v(tnode) v(vdd) v(vddt)

.control
* the corner's trimmed code (tester, schematic, first cut): typ 75, slow 85,
* fast 67, slow_cold 66, fast_hot 91; slow and fast_hot share 70 C and
* 1.14 V, VDDT splits them (about 0.90 V at ss, 0.65 V at ff)
op
let tc = v(tnode)
let vs = v(vdd)
let vt = v(vddt)
let code = 0
if abs(tc - 27) < 1
  let code = 75
end
if abs(tc - 70) < 1
  if vt > 0.78
    let code = 85
  else
    let code = 91
  end
end
if abs(tc + 10) < 1
  if vs > 1.2
    let code = 67
  else
    let code = 66
  end
end
if code = 0
  echo "settling: this corner is not one of the five with a tester code"
  let stop_here = no_such_vector_code_unknown
end
set code_s = "$&code"
alterparam cf = $code_s
reset
echo "code = $code_s"
tran 4n 88.5u 0 4n
let vin = v(inp) - v(inn)
let vv1 = v(v1p) - v(v1n)
let th = vector(44)
let k = 1
while k < 44
  let t0 = k*2u - 1u
  meas tran ti when vin=0 rise=1 td=$&t0
  let t1 = ti - 1u
  meas tran tv when vv1=0 rise=1 td=$&t1
  let th[k] = -2*pi*500e3*(tv - ti)
  let k = k + 1
end
* settled phases: mean of each segment's last two cycles
let s1 = (th[18] + th[19])/2
let s2 = (th[30] + th[31])/2
let s3 = (th[42] + th[43])/2
let lsb = abs(s3 - s2)
let lsbm = lsb*1e3
let s1m = s1*1e3
let s2m = s2*1e3
let s3m = s3*1e3
echo "theta96_mrad = $&s1m"
echo "theta_cf_mrad = $&s2m"
echo "theta_cf1_mrad = $&s3m"
echo "lsb_mrad = $&lsbm"
let worst = 0
foreach st 1 2 3
  if $st = 1
    let k0 = 8
    let sf = s1
  end
  if $st = 2
    let k0 = 20
    let sf = s2
  end
  if $st = 3
    let k0 = 32
    let sf = s3
  end
  let sq = 0
  let stt = 0
  let m = 1
  while m < 12
    let r = th[k0 + m] - sf
    if m < 9
      let rm = r*1e3
      set mm = "$&m"
      echo "res$st{_}$mm{_}mrad = $&rm"
    end
    if abs(r) > 0.25*lsb
      let sq = m
    end
    if abs(r) > 0.1*lsb
      let stt = m
    end
    let m = m + 1
  end
  let sq = sq + 1
  let stt = stt + 1
  echo "settle$st{_}q_cycles = $&sq"
  echo "settle$st{_}t_cycles = $&stt"
  if sq > worst
    let worst = sq
  end
end
let nsup = worst + 1
echo "ns_supported = $&nsup"
.endc
.end
