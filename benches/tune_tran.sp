tune_tran: one enable transient of the macro
* The divider is cut after its front end, which carries its whole load on buf_out; tune puts the
* whole macro back at the tuning ends
.include $ROOT/build/netlist/dubhe_tank_front.spice
.param b0=0 b1=0 vt=0.6

* supplies and static pins
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref iref 0 50u
Rref iref 0 1meg
Vb0 band0 0 {b0*vdd}
Vb1 band1 0 {b1*vdd}
Vtune vtune_src 0 {vt}
Rtune vtune_src vtune 100

* enable edge at 2 ns
Ven en_src 0 pulse(0 {vdd} 2n 100p 100p 1 2)
Ren en_src en 1k

* macro, off-core inductor and output loads
Xdut vdd vddd 0 iref en band0 band1 vtune ind_gate ind_tune clk_out div8 dubhe_tank_front
Xind ind_gate ind_tune inductor
Cclk clk_out 0 50f
Cdiv div8 0 20f

* KLU solves the same matrices as the default sparse solver, about 14 % faster (doc/notes/run_time.md)
.option method=gear reltol=1e-4 klu
.control
set wr_singlescale
set wr_vecnames
save ind_gate xdut.buf_out div8 clk_out
tran 4p 100n 0 8p
let buf_out = v(xdut.buf_out)
let gate = v(ind_gate)
let divided = v(div8)
let clock = v(clk_out)
wrdata tran.txt gate buf_out divided clock
.endc
.end
