deadtank: divider with no input, en low and en high

* supply ramped from zero, which kicks any stage that could free-run
Vddd vddd 0 pwl(0 0 1n 0 3n {vddd})

* en held low in one copy and raised at 20 ns in the other
Ven_high en_src 0 pwl(0 0 20n 0 20.1n {vdd})
Ren_low en_low 0 1k
Ren_high en_src en_high 1k

* follower output held at its DC level through its 70 ohm
Vbuf buf_dc 0 0.45
Rbuf_low buf_dc buf_low 70
Rbuf_high buf_dc buf_high 70
Cwire_low buf_low 0 15f
Cwire_high buf_high 0 15f

* divider copies and their loads
Xlow buf_low en_low clk_low div8_low vddd 0 divider
Xhigh buf_high en_high clk_high div8_high vddd 0 divider
Cclk_low clk_low 0 50f
Cclk_high clk_high 0 50f
Cdiv_low div8_low 0 20f
Cdiv_high div8_high 0 20f

* KLU solves the same matrices as the default sparse solver, about 14 % faster (doc/notes/run_time.md)
.option method=gear reltol=1e-4 klu
.control
set wr_singlescale
set wr_vecnames
save clk_low div8_low clk_high div8_high vddd xlow.restored xhigh.restored
tran 10p 300n 0 20p

* write each copy under the same column names, front being the offset pair's output
let clk_out = v(clk_low)
let div8 = v(div8_low)
let supply = v(vddd)
let front = v(xlow.restored)
wrdata dead_low.txt clk_out div8 supply front
let clk_out = v(clk_high)
let div8 = v(div8_high)
let front = v(xhigh.restored)
wrdata dead_high.txt clk_out div8 supply front
.endc
.end
