filter_ac: wigtrim filter alone, AC at f0 codes 72, 40, 127 (QCODE 32) and HD3 at code 72
* Prints (schematic): f0_khz, q, peak_gain, q_over_g (code 72), f0_khz_40,
* q_40, peak_gain_40, f0_khz_127, q_127, peak_gain_127, v1_cm, v2_cm, vcm,
* vddt, idd_ua (supply current of the rail and the filter, code 72),
* hd3_dbc (20 mV differential peak at the code-72 f0), phase_at_f0_deg and
* f_zero_phase_khz (code 72: the phase of V1 against the input at the peak,
* and the frequency where it is zero, which the phase-method trim finds),
* f_zero_phase_khz_40 and _127, code_500k (the code where the zero-phase
* frequency is 500 kHz, by linear interpolation between 40, 72 and 127: the
* filter alone; the top's comparator and buffer inputs put it about 3 codes
* higher), and, at code 127, q0_127: the Q code where the damping runs out
* (1/peak gain is linear in the Q code: the line through QCODE 4 and 12
* crosses zero there), so the lowest stable Q code at code 127 is the next
* integer above it.
* f0: peak of |V1/Vin| on a fine log grid, refined by a parabola through the
* three highest points (in log f); q: f0 over the -3 dB width.
.include $ROOT/spice/filter.spice

Vdd vdd 0 {vdd}

* VDDT and VCM from the tuned rail, IREF 1 uA sunk from its pin
Iref iref 0 1u
Xrail vdd 0 iref vddt vcm tuned_rail

* Input: differential source with CM = VCM, 1 kohm per side.
Ecmp sp 0 vcm 0 1
Ecmn sn 0 vcm 0 1
Vsp sp2 sp dc 0 ac 0.5 sin(0 0 500k)
Vsn sn2 sn dc 0 ac 0.5 180 sin(0 0 500k 0 0 180)
Rsp sp2 inp 1k
Rsn sn2 inn 1k

* Code bits: VDD/0 level sources through 1 kohm (the code lines' drivers).
* code_a = code_b = fcode, QCODE 32; the .control loop alters the levels.
Va0 a0s 0 0
Va1 a1s 0 0
Va2 a2s 0 0
Va3 a3s 0 {vdd}
Va4 a4s 0 0
Va5 a5s 0 0
Va6 a6s 0 {vdd}
Vab0 ab0s 0 {vdd}
Vab1 ab1s 0 {vdd}
Vab2 ab2s 0 {vdd}
Vab3 ab3s 0 0
Vab4 ab4s 0 {vdd}
Vab5 ab5s 0 {vdd}
Vab6 ab6s 0 0
Ra0 a0s a0 1k
Ra1 a1s a1 1k
Ra2 a2s a2 1k
Ra3 a3s a3 1k
Ra4 a4s a4 1k
Ra5 a5s a5 1k
Ra6 a6s a6 1k
Rab0 ab0s ab0 1k
Rab1 ab1s ab1 1k
Rab2 ab2s ab2 1k
Rab3 ab3s ab3 1k
Rab4 ab4s ab4 1k
Rab5 ab5s ab5 1k
Rab6 ab6s ab6 1k
* code_b: its own drivers, the same levels as code_a
Rb0 a0s b0 1k
Rb1 a1s b1 1k
Rb2 a2s b2 1k
Rb3 a3s b3 1k
Rb4 a4s b4 1k
Rb5 a5s b5 1k
Rb6 a6s b6 1k
Rbb0 ab0s bb0 1k
Rbb1 ab1s bb1 1k
Rbb2 ab2s bb2 1k
Rbb3 ab3s bb3 1k
Rbb4 ab4s bb4 1k
Rbb5 ab5s bb5 1k
Rbb6 ab6s bb6 1k
* QCODE 32: q5 on
Vq0 q0s 0 0
Vq1 q1s 0 0
Vq2 q2s 0 0
Vq3 q3s 0 0
Vq4 q4s 0 0
Vq5 q5s 0 {vdd}
Vqb0 qb0s 0 {vdd}
Vqb1 qb1s 0 {vdd}
Vqb2 qb2s 0 {vdd}
Vqb3 qb3s 0 {vdd}
Vqb4 qb4s 0 {vdd}
Vqb5 qb5s 0 0
Rq0 q0s q0 1k
Rq1 q1s q1 1k
Rq2 q2s q2 1k
Rq3 q3s q3 1k
Rq4 q4s q4 1k
Rq5 q5s q5 1k
Rqb0 qb0s qb0 1k
Rqb1 qb1s qb1 1k
Rqb2 qb2s qb2 1k
Rqb3 qb3s qb3 1k
Rqb4 qb4s qb4 1k
Rqb5 qb5s qb5 1k

XF inp inn v1p v1n v2p v2n a0 a1 a2 a3 a4 a5 a6 ab0 ab1 ab2 ab3 ab4 ab5 ab6
+ b0 b1 b2 b3 b4 b5 b6 bb0 bb1 bb2 bb3 bb4 bb5 bb6 q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5 vddt 0 filter

.control
set num_threads=1
op
let vd = v(vdd)
set vdl = "$&vd"
let v1cm = (v(v1p) + v(v1n))/2
let v2cm = (v(v2p) + v(v2n))/2
let vc = v(vcm)
let vt = v(vddt)
let idd = -i(Vdd)*1e6
echo "v1_cm = $&v1cm"
echo "v2_cm = $&v2cm"
echo "vcm = $&vc"
echo "vddt = $&vt"
let vxd = v(xf.xd)
echo "xd_dummy = $&vxd"
echo "idd_ua = $&idd"
let v1dm = (v(v1p) - v(v1n))*1e3
let v2dm = (v(v2p) - v(v2n))*1e3
echo "v1_dm_mv = $&v1dm"
echo "v2_dm_mv = $&v2dm"
set f72 = "0"
foreach code 40 127 72
  * set the code bits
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
  ac dec 2000 100k 2Meg
  let h = mag(v(v1p,v1n)/v(inp,inn))
  let fr = real(frequency)
  let n = length(h)
  let i = 0
  let imax = 0
  let hmax = 0
  while i < n
    if h[i] > hmax
      let hmax = h[i]
      let imax = i
    end
    let i = i + 1
  end
  * parabola through the three points about the maximum, in log f
  let y0 = h[imax-1]
  let y1 = h[imax]
  let y2 = h[imax+1]
  let x0 = ln(fr[imax-1])
  let x1 = ln(fr[imax])
  let dx = x1 - x0
  let den = y0 - 2*y1 + y2
  let off = 0.5*(y0 - y2)/den
  let fpk = exp(x1 + off*dx)/1e3
  let gpk = y1 - 0.25*(y0 - y2)*off
  let hl = gpk/sqrt(2)
  meas ac flo when h=hl rise=1
  meas ac fhi when h=hl fall=1
  let qq = fpk*1e3/(fhi - flo)
  * phase of V1 against the input at the peak, and where it crosses zero
  let ph = 180/pi*cph(v(v1p,v1n)/v(inp,inn))
  let fpkhz = fpk*1e3
  meas ac phpk find ph at=$&fpkhz
  meas ac fz when ph=0 cross=1
  let fzk = fz/1e3
  if $code = 72
    set f72 = "$&fpk"
    set fz72 = "$&fzk"
    let qg = qq/gpk
    echo "f0_khz = $&fpk"
    echo "q = $&qq"
    echo "peak_gain = $&gpk"
    echo "q_over_g = $&qg"
    echo "phase_at_f0_deg = $&phpk"
    echo "f_zero_phase_khz = $&fzk"
  else
    echo "f0_khz_$code = $&fpk"
    echo "q_$code = $&qq"
    echo "peak_gain_$code = $&gpk"
    echo "f_zero_phase_khz_$code = $&fzk"
    if $code = 40
      set fz40 = "$&fzk"
    else
      set fz127 = "$&fzk"
    end
  end
end
* the code whose zero-phase frequency is 500 kHz
if $fz72 > 500
  let c5 = 40 + 32*(500 - $fz40)/($fz72 - $fz40)
else
  let c5 = 72 + 55*(500 - $fz72)/($fz127 - $fz72)
end
echo "code_500k = $&c5"
* ---- code 127: peak gain at QCODE 4 and 12, the damping's zero crossing ----
alter va0 dc = $vdl
alter va1 dc = $vdl
alter va2 dc = $vdl
alter va3 dc = $vdl
alter va4 dc = $vdl
alter va5 dc = $vdl
alter va6 dc = $vdl
alter vab0 dc = 0
alter vab1 dc = 0
alter vab2 dc = 0
alter vab3 dc = 0
alter vab4 dc = 0
alter vab5 dc = 0
alter vab6 dc = 0
alter vq5 dc = 0
alter vqb5 dc = $vdl
set ginv = ( 0 0 )
foreach qc 4 12
  if $qc = 4
    alter vq2 dc = $vdl
    alter vqb2 dc = 0
  else
    alter vq3 dc = $vdl
    alter vqb3 dc = 0
  end
  ac dec 4000 500k 1.5Meg
  let h = mag(v(v1p,v1n)/v(inp,inn))
  let gmx = vecmax(h)
  if $qc = 4
    set g4 = "$&gmx"
  else
    set g12 = "$&gmx"
  end
end
let alpha = (1/$g12 - 1/$g4)/8
let beta = 1/$g4 - 4*alpha
let q0 = -beta/alpha
echo "q0_127 = $&q0"
* back to QCODE 32 at code 72 for the HD3 run
alter vq2 dc = 0
alter vqb2 dc = $vdl
alter vq3 dc = 0
alter vqb3 dc = $vdl
alter vq5 dc = $vdl
alter vqb5 dc = 0
alter va0 dc = 0
alter va1 dc = 0
alter va2 dc = 0
alter va4 dc = 0
alter va5 dc = 0
alter vab0 dc = $vdl
alter vab1 dc = $vdl
alter vab2 dc = $vdl
alter vab4 dc = $vdl
alter vab5 dc = $vdl
* HD3: 20 mV differential peak (10 mV a side) at the code-72 f0; 20 cycles
* to settle (tau = Q/(pi f0), about 1 cycle), then 10 whole cycles analysed.
let fin = $f72*1e3
let famp = 0.01
alter @vsp[sin] = [ 0 $&famp $&fin 0 0 0 ]
alter @vsn[sin] = [ 0 $&famp $&fin 0 0 180 ]
let tper = 1/fin
let tstop = 30*tper
let tstart = 20*tper
let tstep = tper/200
set fins = "$&fin"
set tst = "$&tstart"
tran $&tstep $&tstop $&tstart
linearize v(v1p) v(v1n)
let vo = v(v1p) - v(v1n)
let tt = time - $tst
let w = 2*pi*$fins
let a1 = 2*mean(vo*cos(w*tt))
let b1 = 2*mean(vo*sin(w*tt))
let a3 = 2*mean(vo*cos(3*w*tt))
let b3 = 2*mean(vo*sin(3*w*tt))
let h1 = sqrt(a1*a1 + b1*b1)
let h3 = sqrt(a3*a3 + b3*b3)
let hd3 = 20*log10(h3/h1)
let v1pk_mv = h1*1e3
echo "v1_amp_mv = $&v1pk_mv"
echo "hd3_dbc = $&hd3"
.endc
.end
