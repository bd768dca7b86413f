* dubhe-tank output buffer
.subckt buffer ind_gate vbuf buf_out vdd vss
* AC coupling from the gate node
XCC ind_gate bg cap_cmim w=14u l=14u ; 0.3 pF, follower input capacitance is far smaller
XRB vdd bg vss rhigh w=0.5u l=36u ; about 100 kOhm, biases the follower gate at vdd

* source follower
XMF vdd bg buf_out vss sg13_lv_nmos w=40u l=0.13u ng=10 ; gm about 8 mS at 0.35 mA
XMFT buf_out vbuf vss vss sg13_lv_nmos w=35u l=0.5u ng=7 ; 0.35 mA tail, 7 fingers of the bias diode; the divider needs 450 mV at ss_cold, and the rest goes to the core
.ends buffer
