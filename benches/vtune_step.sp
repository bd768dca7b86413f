vtune_step: 0.2 V vtune steps with 1 ns edges at both tuning ends, code 0
* The divider is cut after its front end, which carries its whole load on buf_out
.include $ROOT/build/netlist/dubhe_tank_front.spice
.param rest=0.1 away=0.3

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

* Hold the resting vtune for 100 ns after en, because tune judges the settled swing of a
* 100 ns run. Hold the far value for 100 ns, the recovery row's limit, so that the step back
* meets a settled tank. Hold the resting value for 150 ns at the end, so a recovery up to
* the limit is followed by 32 settled cycles and some margin.
Vtune vtune_src 0 pwl(0 {rest} 100n {rest} 101n {away} 201n {away} 202n {rest})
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

* Step from the bottom end, then from the top end, each from its own operating point
foreach top 0 1
  if $top = 0
    set end = low
    alterparam rest = 0.1
    alterparam away = 0.3
  else
    set end = high
    alterparam rest = 1.1
    alterparam away = 0.9
  end
  reset
  tran 4p 352n 0 8p
  let gate = v(ind_gate)
  let tuning = v(vtune_src)
  wrdata step_{$end}.txt gate tuning
  destroy all
end
.endc
.end
