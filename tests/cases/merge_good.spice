* merge_good: a flat extracted cell for tests/test_merge_extracted.py (written by hand)
.subckt cell a b y vdd vss en
* three exact parallels (one with a larger drain area): one instance, m = 3
X1 y a n1 vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u pre_layout=0
X2 y a n1 vss sg13_lv_nmos ad=0.4p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u pre_layout=0
C1 y vss 2.5e-15
X3 y a n1 vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=1.5e-7 l=10u pre_layout=0
* differs in the source net only: kept apart
X4 y a n2 vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u pre_layout=0
* differs in W only: kept apart
X5 y a n1 vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=10u pre_layout=0
* drain and source exchanged: kept apart
X6 n1 a y vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u pre_layout=0
* a PMOS pair, one already m=2 and on two lines: one instance, m = 3
X7 y a p1 vdd sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.6u l=10u m=2
X8 y a p1 vdd sg13_lv_pmos ad=0.5p pd=1.9u
+ as=0.2p ps=1.9u w=0.6u l=10u
* a capacitor and resistor instance and a plain resistor: kept as written
X9 r1 vss cap_cmim l=47.6u w=47.6u
X10 r1 y vss rppd l=11.5u w=1u b=0
R1 n1 0 1e15
X11 vss en n1 vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
* a dummy whose source area is zero (the kit computes it): kept apart from X13
X12 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1.3u as=0 ps=0 w=0.15u l=10u
X13 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1.3u as=463p ps=1.6m w=0.15u l=10u
X14 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1.3u as=0 ps=0 w=0.15u l=10u
.ends cell
