* a finger whose width is not a number
.subckt garbled d g s vss
X0 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2x l=0.13u
.ends
