core_za: active impedance of the core alone at ind_gate

* supply
Vdd vdd 0 {vdd}

* gate bias as in the bias block's replica branch: one M1 unit pair as a diode on rppd
Igate vdd vgate 100u
XMGR vgate vgate rep 0 sg13_lv_nmos w=8u l=0.13u ng=2
XRGR rep 0 0 rppd w=1u l=9u

* tail bias as in the bias block's tail branch: one tail finger as a diode, 2 kOhm and 0.6 pF
Itail vdd ntail 100u
XMTD ntail ntail 0 0 sg13_lv_nmos w=8u l=1u
XRTL ntail vtail 0 rppd w=1u l=8u
XCTL vtail 0 cap_cmim w=20u l=20u

* core, its gate biased only through its own gate resistor, and its isolated well's junctions as in the macro netlist
Xdut ind_gate vgate vtail vdd 0 source osc_core
Xwell source vdd 0 isolbox w=51.36u l=12.86u
Iprobe 0 ind_gate dc 0 ac 1

.control
op
echo core bias: vgate $&v(vgate) V, vtail $&v(vtail) V, ind_gate $&v(ind_gate) V
ac lin 1 2.85G 2.85G
let re_za_ohm = real(v(ind_gate))
let im_za_ohm = imag(v(ind_gate))
print re_za_ohm im_za_ohm
.endc
.end
