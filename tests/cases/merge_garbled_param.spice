* merge_garbled_param: a drain area that is not a number
.subckt cell a y vss
X1 y a vss vss sg13_lv_nmos ad=0.1xp pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
X2 y a vss vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=10u
.ends cell
