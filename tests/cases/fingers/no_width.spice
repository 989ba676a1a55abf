* a finger without its width
.subckt no_width d g s vss
X0 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u l=0.13u
.ends
