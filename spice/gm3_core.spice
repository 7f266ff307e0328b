* gm3_core: the filter's gm3 integrator, gm_array7 (code_a) from V1 into V2,
* with C2: per side an rppd in series with a bank of cap_cmim to VSS (top
* plate, PLUS, towards the signal node; bottom plate on VSS).
* This is the block drawn in common centroid: its unity-gain frequency
* gm3 / (2 pi C2_total) is the f0 of each code (bench f0_step).
* Ports: inp inn (V1) outp outn (V2) c0..c6 cb0..cb6 vddt vss.
.subckt gm3_core inp inn outp outn c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 vddt vss
XG3 inp inn outp outn c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 vddt vss gm_array7
* C2 = four 47.6 x 47.6 um cap_cmim a side (3.41 pF each, 13.6 pF a side):
* with what the filter hangs on V2 (gm4's gates at the code, the gm2 dummy,
* the cm_ctrl, the comparator and buffer input replicas, wire) the node holds
* 24.3 pF at code 72 at typ (bench node_cap), 56% of it MIM. The filter alone
* reaches 500 kHz at code 71 at typ, 60 at fast, 86.5 at slow (bench
* filter_ac, code_500k); the top's comparator and buffer inputs add about 4
* codes (hand AC runs of the top: 75, 63, 90).
* The first cut had 6.1 pF of MIM in a 23.7 pF node (26%): see the rppd.
* Four units a side: eight units of one size for the common-centroid core.
XC2P r2p vss cap_cmim w=47.6u l=47.6u m=4
XC2N r2n vss cap_cmim w=47.6u l=47.6u m=4
* rppd W1/L11.5 (3.0 kohm at typ, 2.7 to 3.3 kohm over the corners) in series
* with C2: its branch leads by about w R Cm (Cm / Ctot), which cancels the
* transconductors' excess phase (the NMOS stack lags 63-81 mrad at 500 kHz
* with quasi-static models, bench node_cap). The same branch narrows the
* -3 dB width: the MIM part's susceptance w Cm / (1 + x^2), x = w R Cm,
* rises more slowly than w, so Q falls under the peak gain by about x times
* the lead. With 26% MIM the first cut needed x = 0.37 (19.2 kohm with
* 6.1 pF) and lost 4-7%; with 56% MIM the same lead at code 127 takes
* x = 0.13 at 500 kHz: Q over peak gain of V1 is 0.992-0.995 at code 72 at
* every corner (bench filter_ac, q_over_g; 0.955 in the first cut at typ).
* L11.5 rather than less: the damping left at code 127 and QCODE 0 must stay
* positive at the cold corners (the lowest stable Q code, bench filter_ac);
* L10 made it worse than the first cut's.
XR2P outp r2p vss rppd w=1u l=11.5u
XR2N outn r2n vss rppd w=1u l=11.5u
.ends gm3_core
