* merge_garbled_nets: a MOS line with three nets (the bulk lost)
.subckt cell a y vss
X1 y a vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
X2 y a vss vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
.ends cell
