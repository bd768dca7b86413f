vtune_ramp: full-range vtune ramps at 2 V/us, code 0
* The divider is cut after its front end, which carries its whole load on buf_out
.include $ROOT/build/netlist/dubhe_tank_front.spice

* supplies and static pins, code 0
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref iref 0 50u
Rref iref 0 1meg
Vb0 band0 0 0
Vb1 band1 0 0

* enable edge at 2 ns
Ven en_src 0 pulse(0 {vdd} 2n 100p 100p 1 2)
Ren en_src en 1k

* Hold 0.1 V for 100 ns after en, because tune judges the settled swing of a 100 ns run.
* Ramp up for 500 ns and hold 1.1 V for 100 ns, the recovery row's limit, so that the ramp
* back down starts from a settled tank. Hold 0.1 V for 150 ns at the end, so a recovery up
* to the limit is followed by 32 settled cycles and some margin.
Vtune vtune_src 0 pwl(0 0.1 100n 0.1 600n 1.1 700n 1.1 1200n 0.1)
Rtune vtune_src vtune 100

* macro, off-core inductor and output loads
Xdut vdd vddd 0 iref en band0 band1 vtune ind_gate ind_tune clk_out div8 dubhe_tank_front
Xind ind_gate ind_tune inductor
Cclk clk_out 0 50f
Cdiv div8 0 20f

* A 1e-3 tolerance moves the carrier by about 0.3 %, the same in every window of a run, which
* the figures of this bench compare with each other; it halves the run.
* KLU solves the same matrices as the default sparse solver, about 14 % faster (doc/notes/run_time.md)
.option method=gear reltol=1e-3 klu
.control
set wr_singlescale
set wr_vecnames
save ind_gate vtune_src
tran 4p 1350n 0 8p
let gate = v(ind_gate)
let tuning = v(vtune_src)
wrdata ramp.txt gate tuning
.endc
.end
