* an internal net that the drawing did not name
.subckt unnamed d g vss
X0 d g a_n738_0# vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
.ends
