* Test input of tools/merge_extracted.py --max-units: 64 exact parallel NMOS,
* 20 PMOS and 3 NMOS, two NMOS that differ in the source net only, and a wire
* capacitor. Areas: units of the 20-set alternate 0.1p and 0.3p of ad.
.subckt grp a b y s vss
XA1 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA2 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA3 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA4 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA5 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA6 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA7 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA8 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA9 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA10 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA11 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA12 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA13 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA14 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA15 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA16 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA17 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA18 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA19 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA20 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA21 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA22 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA23 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA24 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA25 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA26 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA27 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA28 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA29 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA30 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA31 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA32 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA33 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA34 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA35 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA36 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA37 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA38 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA39 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA40 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA41 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA42 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA43 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA44 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA45 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA46 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA47 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA48 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA49 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA50 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA51 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA52 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA53 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA54 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA55 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA56 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA57 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA58 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA59 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA60 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA61 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA62 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA63 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XA64 y a s vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
C1 y vss 2.5e-15
XB1 y b s vss sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.6u l=10u
XB2 y b s vss sg13_lv_pmos ad=0.3p pd=1.3u as=0.1p ps=1.3u w=0.6u l=10u
XB3 y b s vss sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.6u l=10u
XB4 y b s vss sg13_lv_pmos ad=0.3p pd=1.3u as=0.1p ps=1.3u w=0.6u l=10u
XB5 y b s vss sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.6u l=10u
XB6 y b s vss sg13_lv_pmos ad=0.3p pd=1.3u as=0.1p ps=1.3u w=0.6u l=10u
XB7 y b s vss sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.6u l=10u
XB8 y b s vss sg13_lv_pmos ad=0.3p pd=1.3u as=0.1p ps=1.3u w=0.6u l=10u
XB9 y b s vss sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.6u l=10u
XB10 y b s vss sg13_lv_pmos ad=0.3p pd=1.3u as=0.1p ps=1.3u w=0.6u l=10u
XB11 y b s vss sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.6u l=10u
XB12 y b s vss sg13_lv_pmos ad=0.3p pd=1.3u as=0.1p ps=1.3u w=0.6u l=10u
XB13 y b s vss sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.6u l=10u
XB14 y b s vss sg13_lv_pmos ad=0.3p pd=1.3u as=0.1p ps=1.3u w=0.6u l=10u
XB15 y b s vss sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.6u l=10u
XB16 y b s vss sg13_lv_pmos ad=0.3p pd=1.3u as=0.1p ps=1.3u w=0.6u l=10u
XB17 y b s vss sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.6u l=10u
XB18 y b s vss sg13_lv_pmos ad=0.3p pd=1.3u as=0.1p ps=1.3u w=0.6u l=10u
XB19 y b s vss sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.6u l=10u
XB20 y b s vss sg13_lv_pmos ad=0.3p pd=1.3u as=0.1p ps=1.3u w=0.6u l=10u
XC1 s b vss vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u
XC2 s b vss vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u
XC3 s b vss vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u
XD1 y a n1 vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
XD2 y a n2 vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
.ends grp
