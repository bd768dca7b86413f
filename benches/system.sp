system: whole macro counted by the test-mode counter
.include $ROOT/netlist/dubhe_tank.spice
.param tref=10n
.param t_en=2n
.param t_test=70n

* supplies and pins
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vzero zero 0 0
Iref iref 0 50u
Rref iref 0 1meg
Vb0 band0 0 0
Vb1 band1 0 0
Vtune vtune_src 0 0.6
Rtune vtune_src vtune 100

* enable after the operating point
Ven en_src 0 pulse(0 {vdd} {t_en} 100p 100p 1 2)
Ren en_src en 1k

* macro and its tank inductor
Xdut vdd vddd 0 iref en band0 band1 vtune ind_gate ind_tune clk_out div8 dubhe_tank
Xind ind_gate ind_tune inductor
Cclk clk_out 0 50f
Cdiv div8 0 20f

* tester clock, reset and start
Vref ref_src 0 pulse(0 {vddd} 3n 50p 50p {tref/2-50p} {tref})
Rrefclk ref_src ref_clk 50
Crefclk ref_clk 0 20f
Vrst rst_src 0 pwl(0 0 1n 0 1.1n {vddd})
Rrst rst_src rst_n 50
Crst rst_n 0 20f
Vstart start_src 0 pwl(0 0 {t_test} 0 {t_test+100p} {vddd})
Rstart start_src test_start 50
Cstart test_start 0 20f

* logic levels into the counter
.model to_logic adc_bridge(in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=2p fall_delay=2p)
ain [ref_clk rst_n test_start div8 vddd zero] [d_ref d_rst d_start d_div d_one d_zero] to_logic

* counter with limits 100 and 120, pins MSB first
.model counter d_cosim simulation="$ROOT/build/rtl/freq_counter_cosim.so" delay=5p
acount [d_zero d_one d_one d_one d_one d_zero d_zero d_zero
+       d_zero d_one d_one d_zero d_zero d_one d_zero d_zero
+       d_start d_rst d_ref d_div]
+      [d_pass d_done d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] counter

* counter outputs into small loads
.model to_analog dac_bridge(out_low=0 out_high={vddd} t_rise=20p t_fall=20p)
aout [d_pass d_done d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+    [test_pass test_done c7 c6 c5 c4 c3 c2 c1 c0] to_analog
Cpass test_pass 0 5f
Cdone test_done 0 5f
Cc7 c7 0 5f
Cc6 c6 0 5f
Cc5 c5 0 5f
Cc4 c4 0 5f
Cc3 c3 0 5f
Cc2 c2 0 5f
Cc1 c1 0 5f
Cc0 c0 0 5f

* A 1e-3 tolerance moves the carrier the same in every window of a run, which the figures of this
* bench compare with each other; it halves the run.
* KLU solves the same matrices as the default sparse solver, about 14 % faster (doc/notes/run_time.md)
.option method=gear reltol=1e-3 klu

.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for the whole circuit once an A device is in it, which halves
* every step. The bridges only sample the analog nodes, so the analog default is kept (tt: 2.8074
* against 2.8142 GHz, count error 0.296 against 0.432, 626 against 1334 CPU-s).
set xtrtol=7
set wr_singlescale
set wr_vecnames
save en ind_gate div8 ref_clk test_start test_done test_pass c7 c6 c5 c4 c3 c2 c1 c0
echo "system: enable transient with one count"
tran 20p 450n 0 20p
wrdata system.txt v(en) v(ind_gate) v(div8) v(ref_clk) v(test_start) v(test_done) v(test_pass) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
echo "system: waveforms written to system.txt"
.endc
.end
