zin: active and tank impedance at the gate node
.include $ROOT/netlist/dubhe_tank.spice
.param b0=0 b1=0 vt=0.1

* supplies and pins
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref_a iref_a 0 50u
Iref_b iref_b 0 50u
Ven en 0 {vdd}
Vb0 band0 0 {b0*vdd}
Vb1 band1 0 {b1*vdd}
Vtune vtune_src 0 {vt}
Rtune vtune_src vtune 100

* active side, tank removed
Xactive vdd vddd 0 iref_a en band0 band1 vtune gate_a tune_a clk_a div_a dubhe_tank
Cclk_a clk_a 0 50f
Cdiv_a div_a 0 20f
Rfloat_a tune_a 0 1g
Ia 0 gate_a dc 0 ac 1

* tank side, inductor into the tuning network
Xtank vdd vddd 0 iref_b en band0 band1 vtune gate_b tune_b clk_b div_b dubhe_tank
Cclk_b clk_b 0 50f
Cdiv_b div_b 0 20f
Xind probe_b tune_b inductor
Rfloat_b probe_b 0 1g
Ib 0 probe_b dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
foreach b1 0 1
  foreach b0 0 1
    alterparam b0 = $b0
    alterparam b1 = $b1
    foreach volts 0.1 0.35 0.6 0.85 1.1
      alterparam vt = $volts
      reset
      ac lin 401 1.8G 3.8G
      let za_re = real(v(gate_a))
      let za_im = imag(v(gate_a))
      let zt_re = real(v(probe_b))
      let zt_im = imag(v(probe_b))
      set fname = zin_b{$b1}{$b0}_v{$volts}.txt
      wrdata $fname za_re za_im zt_re zt_im
      destroy all
    end
  end
end
.endc
.end
