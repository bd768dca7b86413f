push: frequency at the corner's supply and 50 mV from it
* The divider is cut after its front end, which carries its whole load on buf_out
.include $ROOT/build/netlist/dubhe_tank_front.spice
* The second supply point lies 50 mV inside the 1.08 to 1.32 V range, above or below the corner's.
.param step={vdd > 1.27 ? -0.05 : 0.05}

* two macros with their own supplies, band code 1 at mid tuning
Vdd_a vdd_a 0 {vdd}
Vdd_b vdd_b 0 {vdd+step}
Vddd vddd 0 {vddd}
Iref_a iref_a 0 50u
Rref_a iref_a 0 1meg
Iref_b iref_b 0 50u
Rref_b iref_b 0 1meg
Vb0_a band0_a 0 {vdd}
Vb0_b band0_b 0 {vdd+step}
Vb1 band1 0 0
* a tuning source for each oscillator, so neither pulls the other
Vtune_a vtune_src_a 0 0.6
Rtune_a vtune_src_a vtune_a 100
Vtune_b vtune_src_b 0 0.6
Rtune_b vtune_src_b vtune_b 100

* enable edges at 2 ns
Ven_a en_src_a 0 pulse(0 {vdd} 2n 100p 100p 1 2)
Ren_a en_src_a en_a 1k
Ven_b en_src_b 0 pulse(0 {vdd+step} 2n 100p 100p 1 2)
Ren_b en_src_b en_b 1k

* macros, inductors and loads
Xa vdd_a vddd 0 iref_a en_a band0_a band1 vtune_a gate_a tune_a clk_a div_a dubhe_tank_front
Xind_a gate_a tune_a inductor
Cclk_a clk_a 0 50f
Cdiv_a div_a 0 20f
Xb vdd_b vddd 0 iref_b en_b band0_b band1 vtune_b gate_b tune_b clk_b div_b dubhe_tank_front
Xind_b gate_b tune_b inductor
Cclk_b clk_b 0 50f
Cdiv_b div_b 0 20f

* KLU solves the same matrices as the default sparse solver, about 14 % faster (doc/notes/run_time.md)
.option method=gear reltol=1e-4 klu
.control
set wr_singlescale
set wr_vecnames
save gate_a gate_b
tran 4p 80n 0 8p
let corner = v(gate_a)
let moved = v(gate_b)
wrdata push.txt corner moved
.endc
.end
