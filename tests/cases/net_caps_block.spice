* small_bank, extracted by Magic
.subckt small_bank tank drain gate vss
X0 drain gate vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 tank drain cap_cmim l=10u w=10u
X2 net_1_2_3 drain vss rhigh l=14.4u w=0.5u
C0 drain vss 2.5f
C1 vss drain 0.5fF
C2 tank drain 1.25e-15
C3 tank vss 0.4f
C4 drain net_1_2_3 30a
C5 drain net_4_5_6 0.02f
C6 gate gate 1f
.ends
