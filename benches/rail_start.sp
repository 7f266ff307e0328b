rail_start: tuned-rail start-up from a supply ramp, then a load step light -> heavy -> light
* VDD ramps 0 -> {vdd} in 10 us with the IREF sink on from the start. The sink
* is the tester's 1 uA with 1 Gohm of output impedance and a compliance near
* -0.3 V (an NMOS diode from ground clamps the pin while VDD is still low).
* settle_us: from the end of the ramp until VDDT stays within 1% of its value
* at 39 us. Then the load group (arrays at fcode 127 / QCODE 63, trim-swing
* excess, the comparators' and buffer's larger share) switches on at 40 us and
* off at 60 us through its source switches, with 10 ns edges through 1 kohm.
* Loads as in rail_loop: self-biased gm_bit units; light about 43 uA, heavy
* about 160 uA.

Vdd vdd 0 pwl(0 0 10u {vdd})
* tester's IREF sink
Iref iref 0 dc 1u
Rir iref 0 1g
XMC 0 0 iref 0 sg13_lv_nmos w=1u l=1u

X1 vdd 0 iref vddt vcm tuned_rail

* enables: the always-on loads follow VDD; the load group is off until 40 us
Von eon0 0 pwl(0 0 10u {vdd})
Ron eon0 eon 1k
Voff eoff0 0 0
Roff eoff0 eoff 1k
Vlen len0 0 pwl(0 0 40u 0 40.01u {vdd} 60u {vdd} 60.01u 0)
Rlen len0 len 1k
Vlenb lenb0 0 pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0 60u 0 60.01u {vdd})
Rlenb lenb0 lenb 1k

XLcm vl vl vl vl eon eoff vddt 0 gm_bit units=320
XLcb vl vl vl vl eon eoff vddt 0 gm_bit units=150
XLar vl vl vl vl len lenb vddt 0 gm_bit units=444
XLsw vl vl vl vl len lenb vddt 0 gm_bit units=266
XLcx vl vl vl vl len lenb vddt 0 gm_bit units=565

.save v(vddt) v(vcm) v(vdd) v(x1.x0.vref) v(x1.pg) i(Vdd) v(vl)
.control
set num_threads=1
option method=gear reltol=1e-4
tran 10n 80u 0 50n
meas tran vfin find v(vddt) at = 39u
meas tran vcmfin find v(vcm) at = 39u
meas tran vreffin find v(x1.x0.vref) at = 39u
let err = abs(v(vddt)/vfin - 1)
meas tran vpk max v(vddt) from = 0 to = 39u
meas tran tlast when err = 0.01 cross = last from = 0 to = 39u
let settle = (tlast - 10u)/1u
if settle < 0
  let settle = 0
end
* load step
meas tran vmin_on min v(vddt) from = 40u to = 50u
meas tran vmax_on max v(vddt) from = 40.5u to = 59u
meas tran vh find v(vddt) at = 59u
meas tran vmax_off max v(vddt) from = 60u to = 70u
meas tran vmin_off min v(vddt) from = 60.5u to = 79u
meas tran iq_l avg i(Vdd) from = 35u to = 39u
meas tran iq_h avg i(Vdd) from = 55u to = 59u
let vddt_mv = 1000*vfin
let vcm_mv = 1000*vcmfin
let offs_mv = 1000*(vfin - vreffin)
let und_mv = 1000*(vfin - vmin_on)
let ovs_on_mv = 1000*(vmax_on - vh)
let shift_mv = 1000*(vh - vfin)
let ovs_off_mv = 1000*(vmax_off - vfin)
let und_off_mv = 1000*(vfin - vmin_off)
let il_ua = -1e6*iq_l
let ih_ua = -1e6*iq_h
echo "settle_us = $&settle"
let start_ovs = 100*(vpk/vfin - 1)
echo "start_overshoot_pct = $&start_ovs"
echo "vddt_mv = $&vddt_mv"
echo "vcm_mv = $&vcm_mv"
echo "vddt_minus_vref_mv = $&offs_mv"
echo "step_on_undershoot_mv = $&und_mv"
echo "step_on_overshoot_mv = $&ovs_on_mv"
echo "step_on_shift_mv = $&shift_mv"
echo "step_off_overshoot_mv = $&ovs_off_mv"
echo "step_off_undershoot_mv = $&und_off_mv"
echo "supply_light_ua = $&il_ua"
echo "supply_heavy_ua = $&ih_ua"
.endc
.end
