cv: small-signal C-V and Q of one varactor unit at 2.75 GHz

* one unit of the array, drain, source and well on vss, in the kit's RF mode as in the cell
Vg gate 0 dc 0.1 ac 1
XU 0 gate 0 0 sg13_lv_pmos w=4u l=0.35u ng=1 rfmode=1 pre_layout=0

.control
let cap_ff = vector(21)
let quality = vector(21)
let step = 0
let down_steps = 0

* Sweep the gate in 50 mV steps, C from the current out of vg
while step < 21
  let volts = 0.1 + 0.05 * step
  alter vg dc = volts
  ac lin 1 2.75G 2.75G
  let cap_ff[step] = -1e15 * imag(i(vg)) / (2 * pi * 2.75e9)
  let quality[step] = imag(i(vg)) / real(i(vg))
  destroy ac1
  if step > 0
    if cap_ff[step] < cap_ff[step - 1]
      let down_steps = down_steps + 1
    end
  end
  let step = step + 1
end

* Report the ends, the ratio and every step where C falls
let cv_min_ff = cap_ff[0]
let cv_max_ff = cap_ff[20]
let cv_ratio = cv_max_ff / cv_min_ff
let cv_down_steps = down_steps
let cv_q_low = quality[0]
let cv_q_high = quality[20]
print cv_min_ff cv_max_ff cv_ratio cv_down_steps cv_q_low cv_q_high
.endc
.end
