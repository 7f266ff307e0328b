* cm_ctrl: Nauta common-mode network on one node pair (p, n).
* Two self-loaded inverters (p -> p, n -> n) and two cross-coupled inverters
* (n -> p, p -> n) of equal size: to a common-mode voltage they are a
* conductance of 2 g a node, pulling the pair to the inverters' trip point;
* to a differential voltage the self-loaded +g and the cross-coupled -g
* cancel, so the network adds no differential damping (only the drains'
* output conductance) and no odd-order distortion.
* Size: each inverter has the W/L of 80 units (g = 80 u). The filter's
* common-mode loop through gm3 and gm4 is positive, and stays stable while
* (2g + gm2)(2g) > gm3 gm4; with g = 80 u, gm2 = 0 and gm3 = gm4 = 127 u:
* 160 x 160 = 25600 > 16129, a 1.6x margin (bench startup, run 2).
* Gate area: the first cut built it from 80 gm_bit units (NMOS two L10 in
* series, PMOS W0.6/L10), 720 um2 of gate an inverter and 10.7 pF on each
* node, which made the node 74% gate capacitance: the rppd's lead then needed
* a large R C against the MIM part and narrowed the -3 dB width (Q 3-6%
* under the peak gain). Here the same W/L in shorter devices: NMOS 40
* fingers W0.15/L10 (W/L 0.6, one L10 instead of two in series), PMOS 21
* fingers W0.6/L2.5 (W/L 5.04): 91 um2 an inverter, an eighth. These are the
* comparator's and the buffer's finger shapes (NMOS L10, PMOS L2.5), whose
* inverters trip at VCM when the PMOS W/L is about 8 times the NMOS's; at
* L2.5 the PMOS needs 21 fingers rather than 20 (PMOS/NMOS W/L 8.4): with 20
* the network held V1 and V2 0.7-1.7 mV under VCM (hand op runs of the top),
* with 21 within 1.3 mV at every corner (bench filter_ac, v1_cm and v2_cm
* against vcm). Current as before: about 3.6 uA an inverter.
* Source switches: the unit's (W0.3/L0.13, one a unit), held on, so the
* trip point carries the arrays' switch drop.
.subckt cm_ctrl p n vddt vss
* self-loaded inverter on p
XNSP sp vddt vss vss sg13_lv_nmos w=0.3u l=0.13u m=80
XNP p p sp vss sg13_lv_nmos w=6u l=10u ng=40          ; 40 x W0.15/L10: W/L 0.6 = 80 unit stacks
XPP p p tp vddt sg13_lv_pmos w=12.6u l=2.5u ng=21     ; 21 x W0.6/L2.5: W/L 5.04, trips at VCM
XPSP tp vss vddt vddt sg13_lv_pmos w=0.3u l=0.13u m=80
* self-loaded inverter on n
XNSN sn vddt vss vss sg13_lv_nmos w=0.3u l=0.13u m=80
XNN n n sn vss sg13_lv_nmos w=6u l=10u ng=40
XPN n n tn vddt sg13_lv_pmos w=12.6u l=2.5u ng=21
XPSN tn vss vddt vddt sg13_lv_pmos w=0.3u l=0.13u m=80
* cross-coupled inverter n -> p
XNSC sc vddt vss vss sg13_lv_nmos w=0.3u l=0.13u m=80
XNC p n sc vss sg13_lv_nmos w=6u l=10u ng=40
XPC p n tc vddt sg13_lv_pmos w=12.6u l=2.5u ng=21
XPSC tc vss vddt vddt sg13_lv_pmos w=0.3u l=0.13u m=80
* cross-coupled inverter p -> n
XNSD sd vddt vss vss sg13_lv_nmos w=0.3u l=0.13u m=80
XND n p sd vss sg13_lv_nmos w=6u l=10u ng=40
XPD n p td vddt sg13_lv_pmos w=12.6u l=2.5u ng=21
XPSD td vss vddt vddt sg13_lv_pmos w=0.3u l=0.13u m=80
.ends cm_ctrl
