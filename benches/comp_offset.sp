comp_offset: comparator input offset and hysteresis from DC sweeps, up and down
* The differential input is swept at DC through 1 kohm per side at CM = VCM,
* from -10 mV to +10 mV and back in 20 uV steps. Each point is an operating
* point reached from the one before it, so VDDT is the tuned rail's steady
* value at every point, as in the top, where the whole filter loads the rail
* (this comparator alone is too light a load to hold VDDT through a
* transient: doc/failures.md, entry 48), and a comparator with hysteresis
* would keep its state past the other sweep's trip.
* The trips of the rising and of the falling output are read at the
* comparator's pins; offset = their mean, hysteresis = their difference.
* out drives the clock pin of a kit flip-flop, as in the IP.
.option method=gear reltol=1e-4 abstol=1e-13 rshunt=1e12
Vdd vdd 0 {vdd}
* VDDT and VCM from the tuned rail (IREF 1 uA sunk from its pin); a bench
* buffer copies the high-impedance VCM pin as the sources' common mode
Iref iref 0 1u
Xrail vdd 0 iref vddt vcm tuned_rail
Ecm vcmb 0 vcm 0 1
* differential input: half of Vdif on each side of VCM
Vdif dif 0 0
Esp sp vcmb dif 0 0.5
Esn sn vcmb dif 0 -0.5
Rsp sp inp 1k
Rsn sn inn 1k
Vmt vddt vddtc 0
Xc inp inn out vddtc vdd 0 comparator
Xw out 0 cparasitic c=5f
Xff q out d rb vdd 0 sg13g2_dfrbpq_1
Vd d 0 0
Vrb rb 0 {vdd}
.control
* up: out rises where inp - inn crosses the offset
dc Vdif -10m 10m 20u
let vd = v(inp)-v(inn)
let vh = v(vdd)/2
meas dc vup find vd when v(out)=vh rise=1
meas dc upmax max v(vddt)
meas dc upmin min v(vddt)
meas dc ivddt find i(Vmt) at=-7.5m
set vup = $&vup
set upmax = $&upmax
set upmin = $&upmin
set idle_ua = $&ivddt
* down, from the up sweep's end
dc Vdif 10m -10m -20u
let vd = v(inp)-v(inn)
let vh = v(vdd)/2
meas dc vdn find vd when v(out)=vh fall=1
meas dc dnmax max v(vddt)
meas dc dnmin min v(vddt)
let vu = $vup
* to 1 uV, under the 20 uV step's resolution
let offset_mv = floor((vu+vdn)/2*1e6+0.5)/1000
let hyst_mv = floor((vu-vdn)*1e6+0.5)/1000
let iv = $idle_ua
let idle_ua = iv*1e6
* VDDT's excursion over both sweeps
let vtmax = dnmax
let vtmin = dnmin
if $upmax > dnmax
  let vtmax = $upmax
end
if $upmin < dnmin
  let vtmin = $upmin
end
let vddt_exc_mv = (vtmax-vtmin)*1000
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
echo "idle_ua = $&idle_ua"
echo "vddt_exc_mv = $&vddt_exc_mv"
.endc
.end
