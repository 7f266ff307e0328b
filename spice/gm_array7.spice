* gm_array7: 7-bit binary-weighted Nauta transconductor (gm1, gm3 and gm4 of
* the filter). Bit k is one gm_bit instance of 2^k unit inverters per side,
* so gm = code x u (u about 1.0 uS at tt 27 C) and each side inverts
* (inp -> outp, inn -> outn).
* c0..c6 enable the bits at VDD level (1 = on), cb0..cb6 are their complements.
* Off bits keep their gates and drains on the nodes (series source switches),
* so the node capacitance moves only by the gate state of the switched units.
.subckt gm_array7 inp inn outp outn c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 vddt vss
XB0 inp inn outp outn c0 cb0 vddt vss gm_bit units=1     ; LSB: one unit, the code step
XB1 inp inn outp outn c1 cb1 vddt vss gm_bit units=2
XB2 inp inn outp outn c2 cb2 vddt vss gm_bit units=4
XB3 inp inn outp outn c3 cb3 vddt vss gm_bit units=8
XB4 inp inn outp outn c4 cb4 vddt vss gm_bit units=16
XB5 inp inn outp outn c5 cb5 vddt vss gm_bit units=32
XB6 inp inn outp outn c6 cb6 vddt vss gm_bit units=64    ; MSB: 64 units against 63 below it
.ends gm_array7
