current: supply current of core, bias and buffer after start-up
* The divider is cut after its front end, which carries its whole load on buf_out
.include $ROOT/build/netlist/dubhe_tank_front.spice

* supplies and static pins, band code 1 at mid tuning
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref iref 0 50u
Rref iref 0 1meg
Vb0 band0 0 {vdd}
Vb1 band1 0 0
Vtune vtune_src 0 0.6
Rtune vtune_src vtune 100

* enable edge at 2 ns
Ven en_src 0 pulse(0 {vdd} 2n 100p 100p 1 2)
Ren en_src en 1k

* macro, off-core inductor and output loads
Xdut vdd vddd 0 iref en band0 band1 vtune ind_gate ind_tune clk_out div8 dubhe_tank_front
Xind ind_gate ind_tune inductor
Cclk clk_out 0 50f
Cdiv div8 0 20f

* KLU solves the same matrices as the default sparse solver, about 14 % faster. reltol 1e-3 reads the
* mean current of tt sample 1 at 5.1518 mA against 5.1540 mA at 1e-4, in 108 CPU-s against 246
* (doc/notes/run_time.md).
.option method=gear reltol=1e-3 klu
.control
set wr_singlescale
set wr_vecnames
save ind_gate vdd#branch
tran 4p 80n 0 8p
let gate = v(ind_gate)
let idd = -i(vdd)
wrdata current.txt gate idd
.endc
.end
