rail_loop: tuned-rail regulator loop gain, broken at the pass gate (Tian probe), lightest and heaviest load
* The loop is broken between the OTA output (og) and the pass gate (pg) of
* tuned_rail_core (the devices of tuned_rail, with those two nets on pins).
* Tian's method: run 1 injects a voltage in series (Vi), run 2 a current into
* the pass gate (Ii); the return ratio follows from both without loading error,
* and the DC operating point is that of the closed loop.
* Two copies of the regulator, each with its own IREF and load, in one run:
* X1 at the lightest load, X2 at the heaviest. Loads are gm_bit units
* self-biased at their trip point (in = out on a node of their own, at the
* replica's VCM by matching), counted in inverter units of 45 nA:
*   light (fcode 0 / QCODE 0, TRIM_EN 0): common-mode networks 4 x 80 x 2 = 640
*     (units=320) and comparators and buffer, 300 (units=150), on; the arrays
*     3 x 127 + 63 = 444 pairs off (their switch junctions stay on VDDT);
*     about 43 uA.
*   heavy (fcode 127 / QCODE 63 in the trim): common-mode networks 640; the
*     arrays' 444 pairs on, plus 60% for the trim swing (266 more pairs);
*     comparators and buffer at 65 uA (units=715); about 160 uA.

Vdd vdd 0 {vdd}
* IREF: 1 uA sunk from each pin, with 1 Gohm of source impedance
Iref1 iref1 0 dc 1u
Rir1 iref1 0 1g
Iref2 iref2 0 dc 1u
Rir2 iref2 0 1g

X1 vdd 0 iref1 vddt1 vcm1 og1 pg1 tuned_rail_core
X2 vdd 0 iref2 vddt2 vcm2 og2 pg2 tuned_rail_core
* Tian probes: pg is the driven side
Vi1 pg1 og1 dc 0 ac 0
Ii1 0 pg1 dc 0 ac 0
Vi2 pg2 og2 dc 0 ac 0
Ii2 0 pg2 dc 0 ac 0

* The block itself (tuned_rail, the two nets joined inside) at the light load:
* its VDDT must equal the broken copy's, which shows that the probe keeps the
* closed loop's operating point.
Iref0 iref0 0 dc 1u
Rir0 iref0 0 1g
X0 vdd 0 iref0 vddt0 vcm0 tuned_rail
XL0cm vl0 vl0 vl0 vl0 eon eoff vddt0 0 gm_bit units=320
XL0cb vl0 vl0 vl0 vl0 eon eoff vddt0 0 gm_bit units=150
XL0ar vl0 vl0 vl0 vl0 eoff eon vddt0 0 gm_bit units=444

* Dropout (third copy, heavy load as a current): the pass gate is driven from
* the bench, the OTA output og3 only loaded by a wire. First the pass is held
* off, so VDDT3 is low and the OTA output sits at its lowest level; then the
* pass gate is set to that level with the heavy load's current drawn from
* VDDT3: VDD - VDDT3 is the least headroom at which the rail still carries the
* heavy load (dropout).
Iref3 iref3 0 dc 1u
Rir3 iref3 0 1g
X3 vdd 0 iref3 vddt3 vcm3 og3 pg3 tuned_rail_core
Cog3 og3 0 10f
Vpg3 pg3 0 {vdd}
Il3 vddt3 0 dc 0
Rl3 vddt3 0 1meg

* enables (logic levels, through 1 kohm as a gate driver would)
Von eon0 0 {vdd}
Ron eon0 eon 1k
Voff eoff0 0 0
Roff eoff0 eoff 1k

* light load on vddt1
XL1cm vl1 vl1 vl1 vl1 eon eoff vddt1 0 gm_bit units=320
XL1cb vl1 vl1 vl1 vl1 eon eoff vddt1 0 gm_bit units=150
XL1ar vl1 vl1 vl1 vl1 eoff eon vddt1 0 gm_bit units=444
* heavy load on vddt2
XL2cm vl2 vl2 vl2 vl2 eon eoff vddt2 0 gm_bit units=320
XL2cb vl2 vl2 vl2 vl2 eon eoff vddt2 0 gm_bit units=715
XL2ar vl2 vl2 vl2 vl2 eon eoff vddt2 0 gm_bit units=444
XL2sw vl2 vl2 vl2 vl2 eon eoff vddt2 0 gm_bit units=266

.control
set num_threads=1
option method=gear reltol=1e-4
op
print v(vddt1) v(vcm1) v(vl1) v(x1.vref) v(x1.a) v(x1.b) v(x1.t) v(x1.x) v(og1)
print v(vddt2) v(vcm2) v(vl2) v(x2.vref) v(x2.a) v(x2.b) v(x2.t) v(x2.x) v(og2)
print @n.x1.xmn1.nsg13_lv_nmos[vdss] @n.x1.xmn2.nsg13_lv_nmos[vdss] @n.x2.xmn1.nsg13_lv_nmos[vdss] @n.x2.xmn2.nsg13_lv_nmos[vdss]
* OTA pair margin (R1): each side is two devices in series; the upper one
* (drain side) must saturate, so the margin is its Vds - Vdsat.
let m1 = v(x1.x) - v(x1.n1) - @n.x1.xmn1.nsg13_lv_nmos[vdss]
let m2 = v(og1) - v(x1.n2) - @n.x1.xmn2.nsg13_lv_nmos[vdss]
let m3 = v(x2.x) - v(x2.n1) - @n.x2.xmn1.nsg13_lv_nmos[vdss]
let m4 = v(og2) - v(x2.n2) - @n.x2.xmn2.nsg13_lv_nmos[vdss]
let mmin = 1000*min(min(m1, m2), min(m3, m4))
* the tail sink's margin (same R1 case, the node below the pair)
let tm1 = v(x1.t) - @n.x1.xmnt.nsg13_lv_nmos[vdss]
let tm2 = v(x2.t) - @n.x2.xmnt.nsg13_lv_nmos[vdss]
let tmin = 1000*min(tm1, tm2)
let il = @n.x1.xmpp.nsg13_lv_pmos[ids]*1e6
let ih = @n.x2.xmpp.nsg13_lv_pmos[ids]*1e6
let vddt_l = 1000*v(vddt1)
let vddt_h = 1000*v(vddt2)
let shift = vddt_h - vddt_l
let vcm_mv = 1000*v(vcm1)
let drop_h = 1000*(v(vdd) - v(vddt2))
let gate_h = 1000*v(og2)
let gate_l = 1000*v(og1)
* the rail's own supply current (IREF's diode, the mirrors, followers and OTA)
let iq = @n.x1.xmpd.nsg13_lv_pmos[ids] + @n.x1.xmpr.nsg13_lv_pmos[ids] + @n.x1.xmpb.nsg13_lv_pmos[ids] + @n.x1.xmf1.nsg13_lv_nmos[ids] + @n.x1.xmf2.nsg13_lv_nmos[ids] + @n.x1.xmp1.nsg13_lv_pmos[ids] + @n.x1.xmp2.nsg13_lv_pmos[ids]
let iq_ua = 1e6*abs(iq)
echo "rail_quiescent_ua = $&iq_ua"
let cvb = 1e3*(v(vddt1) - v(vddt0))
echo "core_vs_block_mv = $&cvb"
echo "load_light_ua = $&il"
echo "load_heavy_ua = $&ih"
echo "vddt_light_mv = $&vddt_l"
echo "vddt_heavy_mv = $&vddt_h"
echo "vddt_load_shift_mv = $&shift"
echo "vcm_mv = $&vcm_mv"
echo "pass_vsd_heavy_mv = $&drop_h"
echo "pass_gate_light_mv = $&gate_l"
echo "pass_gate_heavy_mv = $&gate_h"
echo "ota_vds_margin_mv = $&mmin"
echo "ota_tail_margin_mv = $&tmin"
* dropout at the heavy load
let ogmin = v(og3)
let ih_a = @n.x2.xmpp.nsg13_lv_pmos[ids]
set ogminv = $&ogmin
set ihv = $&ih_a
alter Vpg3 dc = $ogminv
alter Il3 dc = $ihv
op
let ogmin_mv = 1000*$ogminv
let drop_mv = 1000*(v(vdd) - v(vddt3))
echo "ota_out_min_mv = $&ogmin_mv"
echo "dropout_heavy_mv = $&drop_mv"
* run 1: voltage injection into both loops
alter Vi1 ac = 1
alter Vi2 ac = 1
ac dec 40 10 1g
set p1 = $curplot
* run 2: current injection
alter Vi1 ac = 0
alter Vi2 ac = 0
alter Ii1 ac = 1
alter Ii2 ac = 1
ac dec 40 10 1g
let t1 = -1/(1-1/(2*({$p1}.i(Vi1)*v(pg1) - {$p1}.v(pg1)*i(Vi1)) + {$p1}.v(pg1) + i(Vi1)))
let t2 = -1/(1-1/(2*({$p1}.i(Vi2)*v(pg2) - {$p1}.v(pg2)*i(Vi2)) + {$p1}.v(pg2) + i(Vi2)))
let m1 = abs(t1)
let m2 = abs(t2)
let ph1 = 180/pi*cph(t1)
let ph2 = 180/pi*cph(t2)
meas ac ugf1 when m1 = 1 fall = 1
meas ac ugf2 when m2 = 1 fall = 1
meas ac phu1 find ph1 at = ugf1
meas ac phu2 find ph2 at = ugf2
let pm1 = 180 + phu1
let pm2 = 180 + phu2
let u1 = ugf1/1e6
let u2 = ugf2/1e6
let g1 = 20*log10(m1[0])
let g2 = 20*log10(m2[0])
echo "pm_deg = $&pm1"
echo "pm_deg = $&pm2"
echo "ugf_light_mhz = $&u1"
echo "ugf_heavy_mhz = $&u2"
echo "loop_gain_dc_light_db = $&g1"
echo "loop_gain_dc_heavy_db = $&g2"
.endc
.end
