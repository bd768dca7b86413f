stress: terminal voltages of the tank and buffer devices, codes 0 and 3 at both tuning ends
* The divider is cut after its front end, which carries its whole load on buf_out
.include $ROOT/build/netlist/dubhe_tank_front.spice
.param b0=0 b1=0 vt=0.1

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

* A 1e-3 tolerance moves the carrier by about 0.3 % and the swing and mean currents by less,
* far inside this bench's margins; it halves the run.
* KLU solves the same matrices as the default sparse solver, about 14 % faster (doc/notes/run_time.md)
.option method=gear reltol=1e-3 klu
.control
set wr_singlescale
set wr_vecnames
* Save every node of the device table in tools/stress.py, and no other.
set nodes = ( ind_gate xdut.xcore.drain xdut.core_source xdut.vtail xdut.xbuffer.bg
+ xdut.buf_out xdut.vbuf xdut.xbank.drain0 xdut.xbank.drain1 xdut.xbank.gdrain0 xdut.xbank.gdrain1 band0 band1
+ xdut.xvaractor.gates vdd )
save $nodes

* Run code 0 and code 3 at both tuning ends
foreach code 0 3
  foreach volts 0.1 1.1
    if $code = 0
      alterparam b0 = 0
      alterparam b1 = 0
    else
      alterparam b0 = 1
      alterparam b1 = 1
    end
    alterparam vt = $volts
    reset
    tran 4p 80n 0 8p
    wrdata stress_c{$code}_v{$volts}.txt $nodes
    destroy all
  end
end
.endc
.end
