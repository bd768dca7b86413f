bias_currents: mirror outputs of the bias block into one tail finger of each tail

* supply, reference sink with its output resistance, enable held high
Vdd vdd 0 {vdd}
Iref iref 0 50u
Rref iref 0 1meg
Ren vdd en 1k

* one finger of the core tail and one of the buffer tail, drains held at 0.45 V
XMT tail_drain vtail 0 0 sg13_lv_nmos w=8u l=1u
Vtail_drain tail_drain 0 0.45
XMB buffer_drain vbuf 0 0 sg13_lv_nmos w=5u l=0.5u
Vbuffer_drain buffer_drain 0 0.45

* gate replica output into 1 MOhm
Rgate vgate 0 1meg

Xdut iref en vgate vtail vbuf vdd 0 bias

.option reltol=1e-4
.control
op
let tail_finger_ua = -i(Vtail_drain) * 1e6
let buffer_finger_ua = -i(Vbuffer_drain) * 1e6
let vgate_v = v(vgate)
let bias_supply_ua = -i(Vdd) * 1e6
print tail_finger_ua
print buffer_finger_ua
print vgate_v
print bias_supply_ua
.endc
.end
