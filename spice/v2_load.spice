* v2_load: V2's copy of the input capacitance that comparator B and the output
* buffer put on V1 (design review R5), so that C1 = C2 without copying
* their current.
* The input capacitance of an inverter is its gate area at its inversion
* level (Cgs, the channel's share) plus its gate-drain overlap times one plus
* its gain (Miller). Each replica keeps the gate area and the inversion
* coefficient of the stage it copies, but its devices are the same fingers
* stacked four in series (length times 4, width divided by 4): W/L and
* current fall 16 times while the gate area, the current a square and so the
* gate charge per area stay the same; the stack's lower devices are in
* triode as the inside of one long channel. Each replica drives a load
* scaled the same way, so its gain and Miller part are the copied stage's.
* Only the stack's top device has a drain overlap on the output, a quarter
* of the original's: the Miller part, estimated from the overlap, is about
* 0.1% of the node.
* Current from VDDT: about 1.2 uA for both replicas and both sides (typ),
* against 22-24 uA for the whole comparator and buffer it replaces (hand op
* runs of the top at code 72, QCODE 32, five corners).
* Ports: inp inn (V2), vddt, vss.
.subckt v2_load inp inn vddt vss
* ---- comparator B's stage 1 (NMOS 16 x W0.15/L10, PMOS 8 x W0.6/L2.5 a
* side, diode-connected loads of 1/8, gain about 8) ----
* positive side: NMOS 4 in series of 4 fingers (gate area 24 um2, W/L 1/16
* of 0.24), PMOS 4 in series of 2 fingers (12 um2, W/L 1/16 of 1.92)
XCN1P ca1 inp vss vss sg13_lv_nmos w=0.6u l=10u ng=4
XCN2P ca2 inp ca1 vss sg13_lv_nmos w=0.6u l=10u ng=4
XCN3P ca3 inp ca2 vss sg13_lv_nmos w=0.6u l=10u ng=4
XCN4P ca inp ca3 vss sg13_lv_nmos w=0.6u l=10u ng=4
XCP1P cb1 inp vddt vddt sg13_lv_pmos w=1.2u l=2.5u ng=2
XCP2P cb2 inp cb1 vddt sg13_lv_pmos w=1.2u l=2.5u ng=2
XCP3P cb3 inp cb2 vddt sg13_lv_pmos w=1.2u l=2.5u ng=2
XCP4P ca inp cb3 vddt sg13_lv_pmos w=1.2u l=2.5u ng=2
* its diode-connected load, 1/8 of the replica as in the comparator: NMOS
* W/L 0.0019 (W0.15, 8 x L10 in series), PMOS W/L 0.015 (W0.3, 2 x L10 in
* series), 1/16 of the comparator's loads
XCL1P cl1 ca vss vss sg13_lv_nmos w=0.15u l=10u
XCL2P cl2 ca cl1 vss sg13_lv_nmos w=0.15u l=10u
XCL3P cl3 ca cl2 vss sg13_lv_nmos w=0.15u l=10u
XCL4P cl4 ca cl3 vss sg13_lv_nmos w=0.15u l=10u
XCL5P cl5 ca cl4 vss sg13_lv_nmos w=0.15u l=10u
XCL6P cl6 ca cl5 vss sg13_lv_nmos w=0.15u l=10u
XCL7P cl7 ca cl6 vss sg13_lv_nmos w=0.15u l=10u
XCL8P ca ca cl7 vss sg13_lv_nmos w=0.15u l=10u
XCM1P cm1 ca vddt vddt sg13_lv_pmos w=0.3u l=10u
XCM2P ca ca cm1 vddt sg13_lv_pmos w=0.3u l=10u
* negative side: the same devices
XCN1N da1 inn vss vss sg13_lv_nmos w=0.6u l=10u ng=4
XCN2N da2 inn da1 vss sg13_lv_nmos w=0.6u l=10u ng=4
XCN3N da3 inn da2 vss sg13_lv_nmos w=0.6u l=10u ng=4
XCN4N da inn da3 vss sg13_lv_nmos w=0.6u l=10u ng=4
XCP1N db1 inn vddt vddt sg13_lv_pmos w=1.2u l=2.5u ng=2
XCP2N db2 inn db1 vddt sg13_lv_pmos w=1.2u l=2.5u ng=2
XCP3N db3 inn db2 vddt sg13_lv_pmos w=1.2u l=2.5u ng=2
XCP4N da inn db3 vddt sg13_lv_pmos w=1.2u l=2.5u ng=2
XCL1N dl1 da vss vss sg13_lv_nmos w=0.15u l=10u
XCL2N dl2 da dl1 vss sg13_lv_nmos w=0.15u l=10u
XCL3N dl3 da dl2 vss sg13_lv_nmos w=0.15u l=10u
XCL4N dl4 da dl3 vss sg13_lv_nmos w=0.15u l=10u
XCL5N dl5 da dl4 vss sg13_lv_nmos w=0.15u l=10u
XCL6N dl6 da dl5 vss sg13_lv_nmos w=0.15u l=10u
XCL7N dl7 da dl6 vss sg13_lv_nmos w=0.15u l=10u
XCL8N da da dl7 vss sg13_lv_nmos w=0.15u l=10u
XCM1N dm1 da vddt vddt sg13_lv_pmos w=0.3u l=10u
XCM2N da da dm1 vddt sg13_lv_pmos w=0.3u l=10u
* ---- the output buffer's driver (NMOS 48 x W0.15/L10, PMOS 24 x W0.6/L2.5
* a side) into its self-loaded inverter (gain -1) ----
* positive side: NMOS 4 in series of 12 fingers (72 um2), PMOS 4 in series
* of 6 fingers (36 um2): W/L and current 1/16 of the driver's
XBN1P ba1 inp vss vss sg13_lv_nmos w=1.8u l=10u ng=12
XBN2P ba2 inp ba1 vss sg13_lv_nmos w=1.8u l=10u ng=12
XBN3P ba3 inp ba2 vss sg13_lv_nmos w=1.8u l=10u ng=12
XBN4P bo inp ba3 vss sg13_lv_nmos w=1.8u l=10u ng=12
XBP1P bb1 inp vddt vddt sg13_lv_pmos w=3.6u l=2.5u ng=6
XBP2P bb2 inp bb1 vddt sg13_lv_pmos w=3.6u l=2.5u ng=6
XBP3P bb3 inp bb2 vddt sg13_lv_pmos w=3.6u l=2.5u ng=6
XBP4P bo inp bb3 vddt sg13_lv_pmos w=3.6u l=2.5u ng=6
* its load: the buffer's self-loaded inverter scaled the same way; the top
* device of each stack one finger narrower gives W/L 0.978 (NMOS) and 0.952
* (PMOS) of the replica driver's, against 47/48 and 23/24 in the buffer:
* gain about -1 as there
XBL1P bl1 bo vss vss sg13_lv_nmos w=1.8u l=10u ng=12
XBL2P bl2 bo bl1 vss sg13_lv_nmos w=1.8u l=10u ng=12
XBL3P bl3 bo bl2 vss sg13_lv_nmos w=1.8u l=10u ng=12
XBL4P bo bo bl3 vss sg13_lv_nmos w=1.65u l=10u ng=11
XBM1P bm1 bo vddt vddt sg13_lv_pmos w=3.6u l=2.5u ng=6
XBM2P bm2 bo bm1 vddt sg13_lv_pmos w=3.6u l=2.5u ng=6
XBM3P bm3 bo bm2 vddt sg13_lv_pmos w=3.6u l=2.5u ng=6
XBM4P bo bo bm3 vddt sg13_lv_pmos w=3.0u l=2.5u ng=5
* negative side: the same devices
XBN1N ea1 inn vss vss sg13_lv_nmos w=1.8u l=10u ng=12
XBN2N ea2 inn ea1 vss sg13_lv_nmos w=1.8u l=10u ng=12
XBN3N ea3 inn ea2 vss sg13_lv_nmos w=1.8u l=10u ng=12
XBN4N eo inn ea3 vss sg13_lv_nmos w=1.8u l=10u ng=12
XBP1N eb1 inn vddt vddt sg13_lv_pmos w=3.6u l=2.5u ng=6
XBP2N eb2 inn eb1 vddt sg13_lv_pmos w=3.6u l=2.5u ng=6
XBP3N eb3 inn eb2 vddt sg13_lv_pmos w=3.6u l=2.5u ng=6
XBP4N eo inn eb3 vddt sg13_lv_pmos w=3.6u l=2.5u ng=6
XBL1N el1 eo vss vss sg13_lv_nmos w=1.8u l=10u ng=12
XBL2N el2 eo el1 vss sg13_lv_nmos w=1.8u l=10u ng=12
XBL3N el3 eo el2 vss sg13_lv_nmos w=1.8u l=10u ng=12
XBL4N eo eo el3 vss sg13_lv_nmos w=1.65u l=10u ng=11
XBM1N em1 eo vddt vddt sg13_lv_pmos w=3.6u l=2.5u ng=6
XBM2N em2 eo em1 vddt sg13_lv_pmos w=3.6u l=2.5u ng=6
XBM3N em3 eo em2 vddt sg13_lv_pmos w=3.6u l=2.5u ng=6
XBM4N eo eo em3 vddt sg13_lv_pmos w=3.0u l=2.5u ng=5
* the buffer's input wire load (5 fF a side), as on V1
Xwip inp vss cparasitic c=5f
Xwin inn vss cparasitic c=5f
.ends v2_load
