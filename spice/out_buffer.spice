* out_buffer: output buffer of wigtrim, gain -1 from the bandpass node V1 to
* OUTP/OUTN (1 pF per side, the demodulator). Pseudo-differential: per side an
* inverter (driver) into a self-loaded inverter (load), no feedback; on VDDT.
* Gain = -gm1 / (gm2 + gds1 + gds2): the load has 47/48 of the driver's NMOS
* and 23/24 of its PMOS, which makes up for the output conductance (equal
* inverters gave -2.6 %; this ratio gives -0.1 to +0.6 % over the corners).
* All devices are the unit's finger widths (NMOS W0.15, L10; PMOS W0.6, L2.5),
* so the inverters trip within about 1 mV of VCM on every corner and the output
* common mode stays within about 5 mV of VCM (fingers of L2.5/L1.25 tripped
* 4-11 mV high; the output common mode then moved twice that and the gain
* error spread from -1 to +4 %; doc/failures.md).
* gm about 100 uS a side (8kT gamma/gm over 5 MHz: under 80 uVrms differential).
* Current about 17 uA from VDDT, both sides. Input capacitance about 0.84 pF a
* side (gate area 108 um2, Miller included), about 3.5 % of the V1 node.
.subckt out_buffer inp inn outp outn vddt vss
* driver, positive side: NMOS 48 fingers W0.15/L10 (W/L 0.72, 96 units:
* about 4.3 uA, gm about 100 uS with the PMOS); PMOS 24 fingers W0.6/L2.5
* (W/L 5.76, 8 times the NMOS: trip at VCM).
XN1P outp inp vss vss sg13_lv_nmos w=7.2u l=10u ng=48
XP1P outp inp vddt vddt sg13_lv_pmos w=14.4u l=2.5u ng=24
* load, positive side: self-loaded inverter, NMOS 47 and PMOS 23 fingers
XN2P outp outp vss vss sg13_lv_nmos w=7.05u l=10u ng=47
XP2P outp outp vddt vddt sg13_lv_pmos w=13.8u l=2.5u ng=23
* negative side: the same devices
XN1N outn inn vss vss sg13_lv_nmos w=7.2u l=10u ng=48
XP1N outn inn vddt vddt sg13_lv_pmos w=14.4u l=2.5u ng=24
XN2N outn outn vss vss sg13_lv_nmos w=7.05u l=10u ng=47
XP2N outn outn vddt vddt sg13_lv_pmos w=13.8u l=2.5u ng=23
* wire loads: inputs from the V1 node, outputs to the pins
Xwip inp vss cparasitic c=5f
Xwin inn vss cparasitic c=5f
Xwop outp vss cparasitic c=10f
Xwon outn vss cparasitic c=10f
.ends out_buffer
