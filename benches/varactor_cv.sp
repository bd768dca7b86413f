varactor_cv: C-V and Q of the drawn varactor block at ind_tune, 2.75 GHz

* block under test, with vtune through the loop filter's 100 ohm and the tank node held at 0.9 V
Xdut ind_tune vtune vhold 0 varactor
Vt tune_source 0 dc 0.1
Rt tune_source vtune 100
Vh vhold 0 dc 0.9
Iin 0 ind_tune dc 0 ac 1

.control
let cap_pf = vector(21)
let quality = vector(21)
let step = 0
let down_steps = 0

* Sweep vtune in 50 mV steps, C and Q from the admittance at ind_tune
while step < 21
  let volts = 0.1 + 0.05 * step
  alter vt dc = volts
  ac lin 1 2.75G 2.75G
  let admittance = 1 / v(ind_tune)
  let cap_pf[step] = 1e12 * imag(admittance) / (2 * pi * 2.75e9)
  let quality[step] = imag(admittance) / real(admittance)
  destroy ac1
  if step > 0
    if cap_pf[step] < cap_pf[step - 1]
      let down_steps = down_steps + 1
    end
  end
  let step = step + 1
end

* Report the extremes, the ratio, the steps where C falls and Q at both ends
let array_c_min_pf = vecmin(cap_pf)
let array_c_max_pf = vecmax(cap_pf)
let array_ratio = array_c_max_pf / array_c_min_pf
let array_down_steps = down_steps
let array_q_low = quality[0]
let array_q_high = quality[20]
print array_c_min_pf array_c_max_pf array_ratio array_down_steps array_q_low array_q_high
.endc
.end
