comp_offset: comparator input offset from a slow differential ramp, up and down
* The ramp runs through 1 kohm per side at CM = VCM, from -15 mV to +15 mV and
* back (10 mV/us). The trip of the rising and of the falling output edge are
* read at the comparator's pins; offset = their mean, so that the delay (and any
* hysteresis) cancels; hysteresis = their difference.
* out drives the clock pin of a kit flip-flop, as in the IP.
.option method=gear reltol=1e-4 abstol=1e-13 rshunt=1e12
Vdd vdd 0 {vdd}
* VDDT and VCM from the tuned rail (IREF 1 uA sunk from its pin); a bench
* buffer copies the high-impedance VCM pin as the sources' common mode
Iref iref 0 1u
Xrail vdd 0 iref vddt vcm tuned_rail
Ecm vcmb 0 vcm 0 1
* differential ramp, 10 ns edges at the turns
Vsp sp vcmb PWL(0 -7.5m 0.5u -7.5m 3.5u 7.5m 6.5u -7.5m)
Vsn sn vcmb PWL(0 7.5m 0.5u 7.5m 3.5u -7.5m 6.5u 7.5m)
Rsp sp inp 1k
Rsn sn inn 1k
Vmt vddt vddtc 0
Xc inp inn out vddtc vdd 0 comparator
Xw out 0 cparasitic c=5f
Xff q out d rb vdd 0 sg13g2_dfrbpq_1
Vd d 0 0
Vrb rb 0 {vdd}
.save v(inp) v(inn) v(out) v(vdd) v(vddt) i(Vmt)
.control
tran 5n 6.5u 0
let vd = v(inp)-v(inn)
let vh = v(vdd)/2
meas tran tup when v(out)=vh rise=1 td=0.5u
meas tran tdn when v(out)=vh fall=1 td=3.5u
meas tran vup find vd at=tup
meas tran vdn find vd at=tdn
let offset_mv = (vup+vdn)/2*1000
let hyst_mv = (vup-vdn)*1000
meas tran ivddt avg i(Vmt) from=0.2u to=0.5u
let idle_ua = ivddt*1e6
* VDDT's excursion while the trips are read
meas tran vtmax max v(vddt) from=0.5u to=6.5u
meas tran vtmin min v(vddt) from=0.5u to=6.5u
let vddt_exc_mv = (vtmax-vtmin)*1000
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
echo "idle_ua = $&idle_ua"
echo "vddt_exc_mv = $&vddt_exc_mv"
.endc
.end
