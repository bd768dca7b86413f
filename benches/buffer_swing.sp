buffer_swing: follower swing into the divider input

* gate node, 1.2 V peak to peak at 2.75 GHz from the tank's side
Vdd vdd 0 {vdd}
Vgate drive 0 sin(0.85 0.6 2.75g)
Rgate drive ind_gate 20

* tail bias as in the bias block's buffer branch
Ibias vdd nbuf 50u
XMBD nbuf nbuf 0 0 sg13_lv_nmos w=5u l=0.5u
XRBL nbuf vbuf 0 rppd w=1u l=8u
XCBL vbuf 0 cap_cmim w=14u l=14u

* buffer, its wire and the divider's input
* 30 fF stands for the divider's 8u x 8u coupling capacitor in series with its input stage.
Xdut ind_gate vbuf buf_out vdd 0 buffer
Cwire buf_out 0 15f
Cinput buf_out 0 30f

.option method=gear reltol=1e-4
.control
save buf_out
tran 1p 20n

* compare two windows of eight cycles, so a swing still drifting gives no figure
meas tran early_high max v(buf_out) from=11.0909n to=14n
meas tran early_low min v(buf_out) from=11.0909n to=14n
meas tran late_high max v(buf_out) from=17.0909n to=20n
meas tran late_low min v(buf_out) from=17.0909n to=20n
let early_vpp = early_high - early_low
let late_vpp = late_high - late_low
let drift = abs(late_vpp - early_vpp) / late_vpp
echo buffer swing drift $&drift between 11 and 20 ns
if drift < 0.02
  let buffer_vpp_mv = late_vpp * 1000
  print buffer_vpp_mv
else
  echo buffer swing has not settled, no figure
end
.endc
.end
