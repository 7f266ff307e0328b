gm_swing: large-signal transconductance and gate capacitance of the unit against swing
* One unit (gm_bit units=1, switches on) on the tuned rail: inputs at VCM
* +- a 500 kHz sine of A a side (the trim's V1 swing is about Q(32) x 30 mV a
* side: 72 mV at fast_hot, 84 mV at typ, bench large_signal), outputs held at
* VCM through ammeters (the next node's voltage). Over the last 2 of 5
* cycles (Fourier, uniform 1 ns grid), first with the outputs held at VCM,
* then (suffix _osw) with the outputs swinging as V2 does against V1 at f0
* (same amplitude, 90 degrees behind), which the held case leaves out:
*   gm = in-phase fundamental of the differential output current / (2 A)
*   cg = quadrature fundamental of the positive input's current / (w A): the
*        gate charge of one side (Miller part at a held output included)
* and, against A = 5 mV (small signal), gm<A>_pct and cg<A>_pct (% change)
* for A = 30, 60, 75, 90, 120 mV a side. The filter's f0 goes as
* sqrt(gm3 gm4 / (C1 C2)): about gm_pct - (gate share of C) x cg_pct; the gate
* share is about 74% (doc/failures.md, entry 2), so
*   f0est<A>_pct = gm<A>_pct - 0.74 x cg<A>_pct
* (every gate on V1 and V2 is an inverter of the unit's devices).
* Gear 2, max step 1 ns.
.options method=gear reltol=1e-4 rshunt=1e12
Vdd vdd 0 {vdd}
Iref iref 0 1u
Xrail vdd 0 iref vddt vcm tuned_rail
Ecm cm 0 vcm 0 1
Ven en 0 {vdd}
Venb enb 0 0
Vip ip cm SIN(0 5m 500k)
Vin in cm SIN(0 -5m 500k)
Vop op cm SIN(0 0 500k 0 0 -90)
Von on cm SIN(0 0 500k 0 0 90)
XU ip in op on en enb vddt 0 gm_bit units=1
.save i(Vop) i(Von) i(Vip) v(ip) v(in)
.control
set g5 = "0"
set c5 = "0"
* outputs held at VCM (osw = 0), then swinging as V2 does against V1 in the
* filter at f0 (osw = 1: the same amplitude, lagging by 90 degrees); the
* second set of figures carries the suffix _osw
foreach osw 0 1
if $osw = 1
  set sfx = "_osw"
else
  set sfx = ""
end
foreach amv 5 30 60 75 90 120
  let a = $amv/1000
  let na = -a
  alter @Vip[sin] = [ 0 $&a 500k ]
  alter @Vin[sin] = [ 0 $&na 500k ]
  let ao = a*$osw
  alter @Vop[sin] = [ 0 $&ao 500k 0 0 -90 ]
  alter @Von[sin] = [ 0 $&ao 500k 0 0 90 ]
  tran 1n 10u 6u 1n
  let id = i(Vop) - i(Von)
  let ig = i(Vip)
  linearize id ig
  let a = $amv/1000
  let w = 2*pi*500e3
  let tt = time
  let ic = 2*mean(id*cos(w*tt))
  let is = 2*mean(id*sin(w*tt))
  let gc = 2*mean(ig*cos(w*tt))
  * current into the gate lags... i(Vip) flows into the source's + node:
  * the gate current is -i(Vip); sine input, so its capacitive part is the
  * cosine term
  let gm = abs(is)/(2*a)
  let cg = abs(gc)/(w*a)
  let gmu = gm*1e6
  let cgf = cg*1e15
  echo "gm$amv{_}us$sfx = $&gmu"
  echo "cg$amv{_}ff$sfx = $&cgf"
  if $amv = 5
    set g5 = "$&gm"
    set c5 = "$&cg"
  else
    let gp = (gm/$g5 - 1)*100
    let cp = (cg/$c5 - 1)*100
    let fe = gp - 0.74*cp
    echo "gm$amv{_}pct$sfx = $&gp"
    echo "cg$amv{_}pct$sfx = $&cp"
    echo "f0est$amv{_}pct$sfx = $&fe"
  end
  destroy all
end
end
.endc
.end
