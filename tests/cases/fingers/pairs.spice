* two fingers of one device in each orientation, and fingers that must stay apart
.subckt same d g s vss
X0 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u
X1 d g s vss sg13_lv_nmos ad=0 pd=0 as=0.38p ps=2.38u w=2u l=0.13u
C0 d vss 1.5f
C1 g s 0
.ends

.subckt flipped d g s vss
X0 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u
X1 s g d vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u
.ends

.subckt apart d g h s vdd vss
X0 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X1 d h s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X2 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.25u
X3 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=0.13u
X4 d g s vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X5 d g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
.ends

.subckt varactor x t vdd
X0 t x t vdd sg13_lv_pmos ad=1.2p pd=7.88u as=0 ps=0 w=3.6u l=0.2u
X1 t x t vdd sg13_lv_pmos ad=0.6p pd=3.98u as=0 ps=0 w=3.6u l=0.2u
XC1 x t cap_cmim l=14.14u w=14.14u
.ends
