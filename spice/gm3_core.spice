* gm3_core: the filter's gm3 integrator, gm_array7 (code_a) from V1 into V2,
* with C2: per side an rppd in series with a bank of cap_cmim to VSS (top
* plate, PLUS, towards the signal node; bottom plate on VSS).
* This is the block drawn in common centroid: its unity-gain frequency
* gm3 / (2 pi C2_total) is the f0 of each code (bench f0_step).
* Ports: inp inn (V1) outp outn (V2) c0..c6 cb0..cb6 vddt vss.
.subckt gm3_core inp inn outp outn c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 vddt vss
XG3 inp inn outp outn c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 vddt vss gm_array7
* C2 = four 31.9 x 31.9 um cap_cmim a side (6.1 pF): with what the filter
* hangs on V2 (gm4's gates 5.6 pF at code 72, the cm_ctrl 10.7 pF, the gm2
* dummy, wire) the node holds about 23.7 pF, which puts f0 = 500 kHz at code
* 72 at typ (benches filter_ac, f0_step). The node is mostly gate capacitance.
* Four units a side: eight units of one size for the common-centroid core.
XC2P r2p vss cap_cmim w=31.9u l=31.9u m=4
XC2N r2n vss cap_cmim w=31.9u l=31.9u m=4
* rppd 19.2 kohm (W0.5/L36.8, 260 ohm/sq) in series with C2: a zero that leads
* by about w R Cm^2 / Ctot and cancels the transconductors' excess phase (the
* two-device NMOS stack lags 0.05-0.07 rad at 500 kHz even with quasi-static
* models). Sized so that Q(QCODE 32) at code 72 is 2.7 at typ and the
* integrator stays near -90 degrees around 500 kHz at every corner.
XR2P outp r2p vss rppd w=0.5u l=36.8u
XR2N outn r2n vss rppd w=0.5u l=36.8u
.ends gm3_core
