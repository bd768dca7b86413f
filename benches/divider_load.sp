divider_load: divider input capacitance at buf_out

* supplies, en high
Vddd vddd 0 {vddd}
Ven en 0 {vdd}

* follower output at its DC level, with a small-signal drive
Vbuf buf_out 0 dc 0.45 ac 1

* divider and its loads
Xdut buf_out en clk_out div8 vddd 0 divider
Cclk clk_out 0 50f
Cdiv div8 0 20f

.control
ac lin 3 2.5G 3.0G
let input_cap = -imag(i(vbuf)) / (2 * 3.14159265 * frequency)
meas ac cin_f find input_cap at=2.75e9
let input_cap_ff = cin_f * 1e15
print input_cap_ff
.endc
.end
