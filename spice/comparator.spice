* comparator: continuous-time comparator of wigtrim (reference and output squarers).
* out = 1 (VDD level) when inp > inn.
* Chain: Nauta-style pseudo-differential inverter preamp on VDDT (gain about 8,
* diode-connected inverter loads), a second inverter stage (gain about 4), a
* current-mirror stage that turns the difference into one node, two inverters
* on VDDT, a cross-coupled level shifter to VDD and an output inverter on VDD.
* No positive feedback before the level shifter: no hysteresis by design.
* Every inverter of the analog stages is built from the unit's finger widths
* (NMOS W 0.15 um, PMOS W 0.6 um a finger, PMOS W/L 8 times NMOS W/L), so each
* trips within about 1 mV (stage 1) and 10 mV (stage 2) of VCM at every corner
* and the stages' common modes follow the tuned rail without a bias network
* (wide input devices tripped 15-18 mV away from VCM at ss and ff; with the
* preamp's common-mode gain of 8 that moved its outputs 130 mV; doc/failures.md).
* Current from VDDT (schematic, comp_delay, 60 mV input): about 8 uA at typ;
* VDD: leakage only (the level shifter draws current only while it switches).
* Input capacitance: about 0.31 pF per side at typ (gate area 36 um2 a side,
* Miller included), loading the V1 node of about 24 pF by 1.3 %.
.subckt comparator inp inn out vddt vdd vss
* ---- stage 1: input inverters (inp -> a, inn -> b) ----
* NMOS 16 fingers W0.15/L10 (W/L 0.24 = 32 unit NMOS: about 1.4 uA, gm 33 uS
* per inverter at VCM); gate area 24 um2 for offset (sigma(Vt) 0.8 mV).
XN1A a inp vss vss sg13_lv_nmos w=2.4u l=10u ng=16
XN1B b inn vss vss sg13_lv_nmos w=2.4u l=10u ng=16
* PMOS 8 fingers W0.6/L2.5: W/L 1.92, 8 times the NMOS (the unit's ratio);
* 12 um2 (sigma(Vt) 0.64 mV). L 2.5 rather than 10 halves the input capacitance.
XP1A a inp vddt vddt sg13_lv_pmos w=4.8u l=2.5u ng=8
XP1B b inn vddt vddt sg13_lv_pmos w=4.8u l=2.5u ng=8
* diode-connected (self-loaded) inverter loads, 1/8 of the input inverter:
* differential and common-mode gain about 8, output common mode at the trip.
* No cross-coupled pair: the stage stays linear and fast (tau about 12 ns)
* at 200 mV, so its delay does not depend on the amplitude.
XNDA a a vss vss sg13_lv_nmos w=0.3u l=10u ng=2
XNDB b b vss vss sg13_lv_nmos w=0.3u l=10u ng=2
XPDA a a vddt vddt sg13_lv_pmos w=0.6u l=2.5u
XPDB b b vddt vddt sg13_lv_pmos w=0.6u l=2.5u
* wire load of the preamp outputs
Xwa a vss cparasitic c=2f
Xwb b vss cparasitic c=2f
* ---- stage 2: inverters a -> c, b -> d ----
* NMOS 2 fingers W0.15/L2.5, PMOS W0.6/L1.25 (W/L 0.12 and 0.96: about
* 0.65 uA, gm 15 uS): short for speed; their offset is divided by stage 1's gain.
XN2A c a vss vss sg13_lv_nmos w=0.3u l=2.5u ng=2
XN2B d b vss vss sg13_lv_nmos w=0.3u l=2.5u ng=2
XP2A c a vddt vddt sg13_lv_pmos w=0.6u l=1.25u
XP2B d b vddt vddt sg13_lv_pmos w=0.6u l=1.25u
* self-loaded inverters, 1/4 of stage 2 (W/L 0.03 and 0.24): gain about 4
XND2A c c vss vss sg13_lv_nmos w=0.15u l=5u
XND2B d d vss vss sg13_lv_nmos w=0.15u l=5u
XPD2A c c vddt vddt sg13_lv_pmos w=0.6u l=2.5u
XPD2B d d vddt vddt sg13_lv_pmos w=0.6u l=2.5u
Xwc c vss cparasitic c=1f
Xwd d vss cparasitic c=1f
* ---- stage 3: current mirror, o falls when c > d (inp > inn) ----
* NMOS W0.3/L1.25 (W/L 0.24: about 1.4 uA a branch at the common mode): the
* current sets how fast o crosses, the amplitude-dependent part of the delay
* (W/L 0.12 gave 5 ns between 60 and 200 mV, W/L 0.24 about 3.5 ns).
XNM1 m d vss vss sg13_lv_nmos w=0.3u l=1.25u
XNM2 o c vss vss sg13_lv_nmos w=0.3u l=1.25u
* PMOS mirror W1.2/L0.625 (W/L 1.92, the NMOS's ratio times 8)
XPM1 m m vddt vddt sg13_lv_pmos w=1.2u l=0.625u
XPM2 o m vddt vddt sg13_lv_pmos w=1.2u l=0.625u
Xwo o vss cparasitic c=1f
* ---- inverters on VDDT ----
* minimum devices: the smallest load on o (its slope sets the delay)
XNI1 x o vss vss sg13_lv_nmos w=0.15u l=0.13u
XPI1 x o vddt vddt sg13_lv_pmos w=0.3u l=0.13u
XNI2 xb x vss vss sg13_lv_nmos w=0.3u l=0.13u
XPI2 xb x vddt vddt sg13_lv_pmos w=0.6u l=0.13u
Xwx x vss cparasitic c=1f
* ---- level shifter to VDD ----
* NMOS W0.6/L0.13 driven at VDDT (0.65 V at ff 70 C) overcomes the weak PMOS
* W0.15/L0.5 held at VDD (1.26 V): the latch flips at every corner.
XNL1 lb x vss vss sg13_lv_nmos w=0.6u l=0.13u
XNL2 l xb vss vss sg13_lv_nmos w=0.6u l=0.13u
XPL1 lb l vdd vdd sg13_lv_pmos w=0.15u l=0.5u
XPL2 l lb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
* output inverter on VDD: drives a flip-flop clock or data pin and a bridge
XNO out lb vss vss sg13_lv_nmos w=0.3u l=0.13u
XPO out lb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends comparator
