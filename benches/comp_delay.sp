comp_delay: comparator delay at 60 mV and 200 mV, 500 kHz, and at the trim's real inputs
* A 500 kHz sine, 60 mV then 200 mV differential peak, through 1 kohm per side
* at CM = VCM. Delay from the zero crossing of the differential voltage at the
* comparator's pins to out crossing VDD/2, rising and falling averaged (so the
* offset cancels), measured on the third cycle. delay_diff_ns = delay60 -
* delay200 becomes a phase error of the f0 trim. edge_period_ns is the time
* between two rising edges of out (2000 ns: one edge a cycle, no chatter).
* Supply currents are averaged over two cycles of the 60 mV run.
* out drives the clock pin of a kit flip-flop, as in the IP.
* The trim's inputs (second part): the phase flip-flop samples out_sq on the
* rising edge of ref_sq, so the rising delays decide. Comparator A sees the
* pins: 60 mV differential peak at VCM. Comparator B sees V1: about Q(32) x
* 60 mV (180 mV at typ, 240 mV at fast_hot; bench large_signal) with its
* common mode under VCM (gm2's narrow-PMOS unit, doc/failures.md entry 4:
* about 7 mV at typ, 11 mV in filter_ac's DC at code 72). Printed:
* rise60_ns (A) and riseB<amp>_cm<mV under VCM>_ns, and dB<..>_ns = B - A
* (positive: B later, the trim lands f0 high by 2 pi f0 dt / (2 Q)).
.option method=gear reltol=1e-4 abstol=1e-13 rshunt=1e12
Vdd vdd 0 {vdd}
* VDDT and VCM from the tuned rail (IREF 1 uA sunk from its pin); a bench
* buffer copies the high-impedance VCM pin as the sources' common mode
Iref iref 0 1u
* the reference source's own output: 1 Gohm and 1 pF, as in the tester (an
* ideal source alone stalled the run at ss, -10 C, 1.26 V: doc/failures.md, entry 30)
Riref iref 0 1g
Ciref iref 0 1p
Xrail vdd 0 iref vddt vcm tuned_rail
Ecm vcmb 0 vcm 0 1
Vcmo vcmo vcmb DC 0
Vsp sp vcmo SIN(0 15m 500k)
Vsn sn vcmo SIN(0 -15m 500k)
Rsp sp inp 1k
Rsn sn inn 1k
Vmt vddt vddtc 0
Vmd vdd vddc 0
Xc inp inn out vddtc vddc 0 comparator
* the rail's other loads in the IP, as at fcode 0 / QCODE 0: both common-mode
* networks (self-biased pairs) and the output buffer (inputs at VCM, 1 pF a
* side), about 45 uA. With the comparator alone (about 10 uA) the rail
* oscillated (about 130 mV at 450 kHz at typ) and the delays were void.
XL1 l1p l1n vddt 0 cm_ctrl
XL2 l2p l2n vddt 0 cm_ctrl
XLB vcmb vcmb lbp lbn vddt 0 out_buffer
CLBP lbp 0 1p
CLBN lbn 0 1p
Xw out 0 cparasitic c=5f
Xff q out d rb vdd 0 sg13g2_dfrbpq_1
Vd d 0 0
Vrb rb 0 {vdd}
.save v(inp) v(inn) v(out) v(vdd) v(vddt) i(Vmt) i(Vmd)
.control
let res = vector(7)
let k = 0
foreach a 0.03 0.1
  let na = -$a
  alter @Vsp[sin] = [ 0 $a 500k ]
  alter @Vsn[sin] = [ 0 $&na 500k ]
  tran 1n 6.5u 0
  let vd = v(inp)-v(inn)
  let vh = v(vdd)/2
  meas tran tir when vd=0 rise=1 td=3.5u
  meas tran tor when v(out)=vh rise=1 td=3.5u
  meas tran tif when vd=0 fall=1 td=4.5u
  meas tran tof when v(out)=vh fall=1 td=4.5u
  meas tran te1 when v(out)=vh rise=1 td=2.5u
  meas tran te2 when v(out)=vh rise=2 td=2.5u
  meas tran it avg i(Vmt) from=2.5u to=6.5u
  meas tran id avg i(Vmd) from=2.5u to=6.5u
  meas tran vtmax max v(vddt) from=2.5u to=6.5u
  meas tran vtmin min v(vddt) from=2.5u to=6.5u
  let rip = (vtmax - vtmin)*1e3
  if k = 0
    echo "vddt_ripple_mv = $&rip"
  end
  let res[k] = ((tor-tir)+(tof-tif))/2*1e9
  let res[k+1] = (te2-te1)*1e9
  let res[k+2] = it*1e6
  if k = 0
    let res[6] = id*1e6
  end
  let k = k+3
end
let delay60_ns = res[0]
let delay200_ns = res[3]
let delay_diff_ns = res[0]-res[3]
let edge_period60_ns = res[1]
let edge_period200_ns = res[4]
let ivddt60_ua = res[2]
let ivddt200_ua = res[5]
let ivdd60_ua = res[6]
echo "delay60_ns = $&delay60_ns"
echo "delay200_ns = $&delay200_ns"
echo "delay_diff_ns = $&delay_diff_ns"
echo "edge_period60_ns = $&edge_period60_ns"
echo "edge_period200_ns = $&edge_period200_ns"
echo "ivddt60_ua = $&ivddt60_ua"
echo "ivddt200_ua = $&ivddt200_ua"
echo "ivdd60_ua = $&ivdd60_ua"
* ---- the trim's inputs: rising delays ----------------------------------
* A: 60 mV at VCM
alter @Vsp[sin] = [ 0 0.03 500k ]
alter @Vsn[sin] = [ 0 -0.03 500k ]
alter Vcmo dc = 0
tran 1n 6.5u 0
let vd = v(inp)-v(inn)
let vh = v(vdd)/2
meas tran tir when vd=0 rise=1 td=3.5u
meas tran tor when v(out)=vh rise=1 td=3.5u
let ra = (tor - tir)*1e9
set ra_s = "$&ra"
echo "rise60_ns = $&ra"
* B: 180 and 240 mV, common mode 0, 6 and 11 mV under VCM
foreach amp 180 240
  foreach cmo 0 6 11
    let a = $amp/2000
    let na = -a
    let vc = -$cmo/1000
    alter @Vsp[sin] = [ 0 $&a 500k ]
    alter @Vsn[sin] = [ 0 $&na 500k ]
    alter Vcmo dc = $&vc
    tran 1n 6.5u 0
    let vd = v(inp)-v(inn)
    let vh = v(vdd)/2
    meas tran tir when vd=0 rise=1 td=3.5u
    meas tran tor when v(out)=vh rise=1 td=3.5u
    let rb = (tor - tir)*1e9
    let db = rb - $ra_s
    echo "riseB$amp{_}cm$cmo{_}ns = $&rb"
    echo "dB$amp{_}cm$cmo{_}ns = $&db"
  end
end
.endc
.end
