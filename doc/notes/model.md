# Real-number model

The model (`model/dubhe_tank_model.sv`) is a timed SystemVerilog module with the macro's pins en, band0, band1 and vtune, and the outputs clk_out, div8, freq_hz and amp_vpp_v. It runs in Icarus Verilog (`iverilog -g2012`) with a timescale of 1 ns / 1 fs.

## Equations

The oscillation is the series resonance of the off-core inductor between the gate-side capacitance C_a and the tune-side capacitance C_t:

    f = 1 / (2 pi sqrt(L C_loop)),   C_loop = C_a C_t / (C_a + C_t)
    C_a = C_GATE + n C_GATE_UNIT
    C_t = n C_TUNE_UNIT + C_BLOCK C_var / (C_BLOCK + C_var)
    C_var(v) = C_VAR_LOW + (C_VAR_HIGH - C_VAR_LOW) (1 + tanh((v - V_VAR_MID) / V_VAR_WIDTH)) / 2

n is the band code {band1, band0}, L is the 5 nH inductor and C_BLOCK the 15 pF of cb. C_var is the varactor array's capacitance averaged over the tank swing, so it carries the large-signal shift. v is the varactor gate voltage, which follows vtune through one pole whose frequency runs linearly from POLE_LOW at 0.1 V to POLE_HIGH at 1.1 V.

The settled gate swing is AMP_VPP + AMP_SLOPE (v - 0.6) + AMP_CODE n. After en rises, the envelope grows as exp(t / GROWTH) up to 70 % of that swing and then approaches it as exp(-t / SETTLE), passing 90 % at STARTUP + STARTUP_SLOPE (v - 0.6). clk_out toggles at f once the envelope passes 40 %, and div8 is clk_out divided by 8. That share is set by hand, not fitted. In the CI run of commit 3d3c859 (covering code, vtune 0.6 V, div8 rising through vddd/2) the transistors' first div8 edge came 25.2 ns after en at tt, 26.5 ns at ff_hot_wcs, 31.1 ns at ss_cold, 34.4 ns at ss_hot and 29.3 ns at ss_hot_bcs. The model with each corner's fit, run in Icarus from the same en edge, puts it at 26.8, 29.3, 28.3, 30.5 and 26.8 ns. The model therefore places the first div8 edge within 1.6 to 3.9 ns, and early at the slow corners, where the slow divider needs more swing. With en low, both clocks stop low, the divider's count is cleared, and freq_hz reads 0.

## Fitting

The model bench (`tools/model.py`, signoff bench `model`) runs at every corner on the extracted leaf blocks:

1. the tune transient (the deck of the tune bench, 100 ns from en) of every band code at vtune 0.1, 0.35, 0.6, 0.85 and 1.1 V, 20 runs;
2. the vtune_bw deck, for the pole at both tuning ends (the mean of the lightest and heaviest code at each end).

The covering code is chosen from the transient ends as the tune bench chooses it, and it is held out. The tank parameters (C_GATE, C_GATE_UNIT, C_TUNE_UNIT and the four of C_var) are fitted to the other three codes' 15 frequencies by Levenberg-Marquardt on log f, and the swing by least squares on the same runs. Start-up, growth and settling come from the covering code's five runs, as the tune bench measures start-up (90 % of the settled envelope) and as `measure.envelope_time_constants` measures the two time constants.

The bench then writes the fit as a defparam module, runs the model in Icarus at the covering code's five tuning points (`model/model_bench.sv`), and prints:

| Figure | Meaning |
|---|---|
| freq_error_pct | Largest difference between the model's clk_out frequency and the transistors', covering code, five points (the row model_agreement) |
| fit_error_pct | Largest residual of the tank fit on the 15 training runs |
| amp_error_pct | Largest difference of the settled gate swing, covering code |
| gate_vpp_mv, transistor_gate_vpp_mv | Smallest settled gate swing, model and transistors |
| startup_ns, transistor_startup_ns | Longest start-up, model and transistors |
| c_gate_ff and the other capacitances, pole_low_mhz, pole_high_mhz | The fitted parameters |

The frequency of the covering code is a true prediction, because none of its runs enters the tank fit. Its swing is predicted from the other codes too. Its start-up is fitted to its own five runs, so startup_ns beside transistor_startup_ns shows only how well a straight line in vtune holds.

A tank parameter with no netlist counterpart has no bound: C_GATE_UNIT and C_TUNE_UNIT are the bank units' effective capacitance, smaller than their cap_cmim because the off switch sits in series. A fixed tune-side capacitance was dropped from the first form of the fit, because it could not be told apart from C_VAR_LOW through cb and the fit left it anywhere.

The module's default parameters are the tt fit of the model bench from `signoff sim signoff/dubhe_tank.toml tune model --corner tt --samples 0` on the working tree that became the commit which enlarged the gate-side band units (XG0 5.1 um, XG1 7.25 um), whose tt figures were freq_error_pct 0.0522, fit_error_pct 0.0357, amp_error_pct 1.103 and start-up 36.8 ns against 37.48 ns. The fitted capacitances moved by up to 17 % against the fit before that change (C_VAR_HIGH_F 2.24 to 2.62 pF, C_GATE_F 1.34 to 1.23 pF) while the frequencies they give moved by a few MHz, because the fit is not unique. `tests/cases/model_runs_tt.json` is the record of an earlier tt run (the working tree that became commit 2807ff3, before M1's isolated well), kept as a test input of the fit, not as the defaults' source.

## Records on the model

`make model-records` sweeps every code over vtune 0.1 to 1.1 V in 25 mV steps with the default (tt) parameters, times clk_out over 512 cycles after the vtune pole has settled, and measures start-up at each point (`model/record_bench.sv`, `tools/model_records.py`). A run on the model of commit d5e4a3f gave:

| Code | f over 0.1 to 1.1 V | Kvco, flattest to steepest | Steepest over flattest | Swing | Start-up |
|---|---|---|---|---|---|
| 0 | 2.9445 to 2.5987 GHz | -103 to -501 MHz/V | 4.88 | 1282 to 1471 mV | 36.6 to 36.8 ns |
| 1 | 2.8905 to 2.5673 GHz | -94 to -469 MHz/V | 4.98 | 1277 to 1465 mV | 36.6 to 36.8 ns |
| 2 | 2.8400 to 2.5371 GHz | -86 to -441 MHz/V | 5.10 | 1271 to 1460 mV | 36.6 to 36.8 ns |
| 3 | 2.7926 to 2.5081 GHz | -80 to -415 MHz/V | 5.20 | 1266 to 1454 mV | 36.6 to 36.8 ns |

Kvco is flattest at 0.1 V and steepest near 0.85 V, where the accumulation varactor turns on. A PLL loop designed for the steepest Kvco sees a loop gain about five times lower at the bottom of the tuning range. The model is deterministic, so its start-up has no spread. The spread of the transistors' start-up over mismatch is judged by the row startup_mismatch, not here.

## Failures met

- The first envelope took the rise of en in a process of its own. An en edge that fell on the envelope's 50 ps step could then be read with the time of the previous rise, and the record bench read a start-up of 0.01 ns at its first point. The rise is now taken in the envelope's own process.
- The first placeholder defaults gave 3.8 GHz, outside every band, and the counter bench's band-edge cases failed until the tt fit replaced them.

## Circuit faults and the model

The planted fault `tail_narrow` (`tests/faults/tail_narrow.patch`) draws the core tail's fingers 4 um wide in place of 8 um, in the schematic and the layout, so M1 runs at about half its current. The model bench at tt on a patched copy (layouts and extraction rebuilt, `signoff sim signoff/dubhe_tank.toml model --corner tt --samples 0`) fitted a settled gate swing of 549 mV in place of 1293 mV and c_gate_ff 1160 in place of 1339, and the model still followed the patched transistors (freq_error_pct 0.177). The row that catches the fault is negres: 1.635 at ss_hot against the limit of 2 in the faults check of the CI run of commit 3d3c859.

The planted fault `c1_oversized` draws C1 25.5 um square in place of 23.5 um. On the core with M1's body on vss it moved c_gate_ff from 1251 to 1431 in a model run at tt and took negres to 1.955 at ss_hot. Since the body sits on the source, negres reads 2.345 at ss_hot with it, and the slip shows only as a band about 1.5 % lower, which the tune bench's cover rows would see. A fault reruns its row at every corner, and tune costs about 17 minutes of the 8 cores there, so the fault stays planted against negres and is listed in `signoff/pending` as a miss.
