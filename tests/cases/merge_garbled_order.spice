* merge_garbled_order: a net after the parameters
.subckt cell a y vss
X1 y a vss sg13_lv_nmos w=0.15u l=10u vss
.ends cell
