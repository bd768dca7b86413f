* small_block, extracted by Magic
.subckt small_block in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0 rfmode=1
X1 vss in out vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0 rfmode=1
X2 out in vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0 rfmode=1
X3 vss in out vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u
+ l=0.5u pre_layout=0 rfmode=1
X4 out in vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X5 in out cap_cmim l=14u w=14u
X6 vdd out vss rhigh l=6u w=0.5u
X7 out in vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0 rfmode=1
Cw0 in out 7.6937e-16
.ends
