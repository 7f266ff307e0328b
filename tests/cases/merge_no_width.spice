* merge_no_width: a MOS line with no w=
.subckt cell a y vss
X1 y a vss vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u l=10u
.ends cell
