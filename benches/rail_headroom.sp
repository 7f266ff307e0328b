rail_headroom: replica current of the tuned rail at VDD 1.14 V and 1.26 V
* The replica feed (a PMOS mirror of IREF) has only VDD - VDDT across it at the
* low supply (0.18 V at ss -10 C); the unit current, and with it every gm of the
* IP, must not follow VDD. VDD is set by alter to 1.14 V and then 1.26 V in one
* run; the replica current is the mirror device's drain current.
* Load: the filter at code 72 / QCODE 32 (arrays 3 x 72 + 32 = 248 pairs on,
* 196 off), common-mode networks (320 pairs), comparators and buffer (440 pairs,
* 40 uA): about 90 uA, units self-biased at their trip point.

Vdd vdd 0 {vdd}
* IREF: 1 uA sunk from the pin, with 1 Gohm of source impedance
Iref iref 0 dc 1u
Rir iref 0 1g

X1 vdd 0 iref vddt vcm tuned_rail

Von eon0 0 {vdd}
Ron eon0 eon 1k
Voff eoff0 0 0
Roff eoff0 eoff 1k
XLcm vl vl vl vl eon eoff vddt 0 gm_bit units=320
XLcb vl vl vl vl eon eoff vddt 0 gm_bit units=440
XLon vl vl vl vl eon eoff vddt 0 gm_bit units=248
XLof vl vl vl vl eoff eon vddt 0 gm_bit units=196

.control
set num_threads=1
option method=gear reltol=1e-4
alter Vdd dc = 1.14
alter Von dc = 1.14
op
let i_lo = @n.x1.x0.xmpr.nsg13_lv_pmos[ids]
let vddt_lo = v(vddt)
let vcm_lo = v(vcm)
set i_lov = $&i_lo
set vddt_lov = $&vddt_lo
set vcm_lov = $&vcm_lo
alter Vdd dc = 1.26
alter Von dc = 1.26
op
let i_hi = @n.x1.x0.xmpr.nsg13_lv_pmos[ids]
let err = 100*abs($i_lov/i_hi - 1)
let i_lo_na = 1e9*$i_lov
let i_hi_na = 1e9*i_hi
let dvddt = 1000*(v(vddt) - $vddt_lov)
let dvcm = 1000*(v(vcm) - $vcm_lov)
let vddt_lo_mv = 1000*$vddt_lov
let head_mv = 1140 - vddt_lo_mv
echo "replica_na_114 = $&i_lo_na"
echo "replica_na_126 = $&i_hi_na"
echo "vddt_at_114_mv = $&vddt_lo_mv"
echo "mirror_headroom_114_mv = $&head_mv"
echo "vddt_change_mv = $&dvddt"
echo "vcm_change_mv = $&dvcm"
echo "replica_vdd_err_pct = $&err"
.endc
.end
