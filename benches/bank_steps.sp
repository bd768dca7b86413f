bank_steps: band bank capacitance and Q at 2.75 GHz at each code

.param hold=0.9
.csparam supply={vdd}
Vdd vdd 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0

* tuning side driven, gate side held
Vhold_t hold_t 0 {hold}
Rtune_t hold_t tune_t 1g
Rgate_t hold_t gate_t 1g
Rb0_t b0 band0_t 1k
Rb1_t b1 band1_t 1k
Xtune gate_t tune_t band0_t band1_t vdd 0 band_bank
Itune 0 tune_t dc 0 ac 1

* gate side driven, tuning side held
* Each copy has its own band resistors, so no signal crosses between them through a gate.
Vhold_g hold_g 0 {hold}
Rtune_g hold_g tune_g 1g
Rgate_g hold_g gate_g 1g
Rb0_g b0 band0_g 1k
Rb1_g b1 band1_g 1k
Xgate gate_g tune_g band0_g band1_g vdd 0 band_bank
Igate 0 gate_g dc 0 ac 1

.control
let tune_c = vector(4)
let gate_c = vector(4)
let tune_q = vector(4)
let gate_q = vector(4)
let omega = 2 * pi * 2.75e9
let hold_g = 1e-9
compose bit0 values 0 1 0 1
compose bit1 values 0 0 1 1

* Step through the codes, with the 1 A injection giving Z = V and the hold resistor removed from Y
let code = 0
while code < 4
  let volts0 = bit0[code] * supply
  let volts1 = bit1[code] * supply
  alter vb0 dc = volts0
  alter vb1 dc = volts1
  ac lin 1 2.75G 2.75G
  let y_tune = 1 / v(tune_t) - hold_g
  let y_gate = 1 / v(gate_g) - hold_g
  let tune_c[code] = 1e15 * imag(y_tune) / omega
  let gate_c[code] = 1e15 * imag(y_gate) / omega
  let tune_q[code] = imag(y_tune) / real(y_tune)
  let gate_q[code] = imag(y_gate) / real(y_gate)
  destroy ac1
  let code = code + 1
end

* Count the steps at which either side fails to rise
let down_steps = 0
let step = 1
while step < 4
  if tune_c[step] <= tune_c[step - 1] | gate_c[step] <= gate_c[step - 1]
    let down_steps = down_steps + 1
  end
  let step = step + 1
end

let tune_c_ff_0 = tune_c[0]
let tune_c_ff_1 = tune_c[1]
let tune_c_ff_2 = tune_c[2]
let tune_c_ff_3 = tune_c[3]
let gate_c_ff_0 = gate_c[0]
let gate_c_ff_1 = gate_c[1]
let gate_c_ff_2 = gate_c[2]
let gate_c_ff_3 = gate_c[3]
let tune_q_on = tune_q[3]
let gate_q_on = gate_q[3]
let bank_steps_down = down_steps
print tune_c_ff_0 tune_c_ff_1 tune_c_ff_2 tune_c_ff_3
print gate_c_ff_0 gate_c_ff_1 gate_c_ff_2 gate_c_ff_3
print tune_q_on gate_q_on bank_steps_down
.endc
.end
