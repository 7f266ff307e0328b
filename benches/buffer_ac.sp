buffer_ac: out_buffer gain, noise, input capacitance, current and HD3
* Inputs at CM = VCM through 1 kohm per side (noiseless here, so that the noise
* figure is the buffer's own); each output loaded by 1 pF (the demodulator).
* gain = differential output over differential input at the buffer's pins, at
* 500 kHz; gain_err_pct = (|gain| - 1) x 100, signed; phase_deg its phase less
* 180 degrees. noise_uvrms: differential output noise, .noise, 1 kHz to 5 MHz.
* cin_ff: capacitance into one input (the other held), 500 kHz.
* idd_ua: current from VDDT at rest. hd3_db: third harmonic of the differential
* output for 30 mV peak per side (60 mV differential) at 500 kHz.
.option method=gear reltol=1e-4 abstol=1e-13 rshunt=1e12
Vdd vdd 0 {vdd}
* VDDT and VCM from the tuned rail (IREF 1 uA sunk from its pin); a bench
* buffer copies the high-impedance VCM pin as the sources' common mode
Iref iref 0 1u
Xrail vdd 0 iref vddt vcm tuned_rail
Ecm vcmb 0 vcm 0 1
Vsp sp vcmb dc 0 ac 0.5 SIN(0 30m 500k)
Vsn sn vcmb dc 0 ac 0.5 180 SIN(0 -30m 500k)
Rsp sp inp 1k noisy=0
Rsn sn inn 1k noisy=0
Vmt vddt vddtc 0
Xb inp inn outp outn vddtc 0 out_buffer
XCLP outp 0 cap_cmim w=25.8u l=25.8u
XCLN outn 0 cap_cmim w=25.8u l=25.8u
.control
let res = vector(6)
op
let res[0] = i(Vmt)*1e6
let res[1] = ((v(outp)+v(outn))/2 - v(vcm))*1000
ac lin 1 500k 500k
let g = (v(outp)-v(outn))/(v(inp)-v(inn))
let res[2] = (mag(g)-1)*100
let res[3] = 180 - abs(cph(g)*180/pi)
noise v(outp,outn) Vsp dec 20 1k 5meg
setplot noise2
let res[4] = onoise_total*1e6
alter @Vsn[acmag] = 0
ac lin 1 500k 500k
let yin = ((v(sp)-v(inp))/1k)/v(inp)
let res[5] = imag(yin)/(2*pi*500k)*1e15
tran 5n 10u 6u 5n
let vo = v(outp)-v(outn)
linearize vo
let t = time[0,798]
let y = vo[0,798]
let w = 2*pi*500k
let a1 = mean(y*sin(w*t))
let b1 = mean(y*cos(w*t))
let a3 = mean(y*sin(3*w*t))
let b3 = mean(y*cos(3*w*t))
let h1 = 2*sqrt(a1*a1+b1*b1)
let h3 = 2*sqrt(a3*a3+b3*b3)
let hd3_db = 20*log10(h3/h1)
let out_pk_mv = h1*1000
let idd_ua = res[0]
let ocm_mv = res[1]
let gain_err_pct = res[2]
let phase_deg = res[3]
let noise_uvrms = res[4]
let cin_ff = res[5]
echo "gain_err_pct = $&gain_err_pct"
echo "phase_deg = $&phase_deg"
echo "noise_uvrms = $&noise_uvrms"
echo "cin_ff = $&cin_ff"
echo "idd_ua = $&idd_ua"
echo "ocm_mv = $&ocm_mv"
echo "hd3_db = $&hd3_db"
echo "out_pk_mv = $&out_pk_mv"
.endc
.end
