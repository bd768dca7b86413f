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

1. the zin sweeps of every code at vtune 0.1, 0.35, 0.6, 0.85 and 1.1 V, for the AC resonances;
2. the tune transients (the deck of the tune bench, 100 ns from en, with the divider cut after its front end) that the tune bench runs to find the covering code, which are the covering code at the five steps and the ends of any code predicted near it (see the datasheet's tuning section);
3. the tune transients of one other code at the five steps, the code that the AC resonances, scaled by the large-signal shift measured at the covering code's ends, put nearest to covering;
4. the vtune_bw deck, for the pole at both tuning ends (the mean of the lightest and heaviest code at each end).

Decks that the tune bench also runs are simulated once in a sign-off run and read by both benches. The covering code is chosen from the transient ends as the tune bench chooses it, and it is held out. At each tuning step the ratio of the other code's transient frequency to its AC resonance gives the large-signal shift (0.958 to 0.977 over the corners), and the tank parameters (C_GATE, C_GATE_UNIT, C_TUNE_UNIT and the four of C_var) are fitted by Levenberg-Marquardt on log f to the AC resonances of all four codes times that shift. The swing's level and slope are fitted by least squares to the other code's five runs. Its code term AMP_CODE is 0, because one code gives no slope across codes. Start-up, growth and settling come from the covering code's five runs, as the tune bench measures start-up (90 % of the settled envelope) and as `measure.envelope_time_constants` measures the two time constants.

On the tt record of the working tree with the enlarged gate-side units (`tests/cases/model_runs_tt.json`), this fit gives freq_error_pct 0.169 against 0.052 for the fit to the 15 transients of the other three codes that the bench made before. The large-signal shift dips near vtune 0.6 V, where the varactor's capacitance changes fastest, and differs by up to 0.2 % from code to code, which sets that error.

The bench then writes the fit as a defparam module, runs the model in Icarus at the covering code's five tuning points (`model/model_bench.sv`), and prints:

| Figure | Meaning |
|---|---|
| freq_error_pct | Largest difference between the model's clk_out frequency and the transistors', covering code, five points (the row model_agreement) |
| fit_error_pct | Largest residual of the tank fit on the 20 shifted AC resonances |
| amp_error_pct | Largest difference of the settled gate swing, covering code |
| gate_vpp_mv, transistor_gate_vpp_mv | Smallest settled gate swing, model and transistors |
| startup_ns, transistor_startup_ns | Longest start-up, model and transistors |
| c_gate_ff and the other capacitances, pole_low_mhz, pole_high_mhz | The fitted parameters |

The frequency of the covering code is a true prediction, because none of its runs enters the tank fit. Its swing is predicted from the other code too. Its start-up is fitted to its own five runs, so startup_ns beside transistor_startup_ns shows only how well a straight line in vtune holds.

A tank parameter with no netlist counterpart has no bound: C_GATE_UNIT and C_TUNE_UNIT are the bank units' effective capacitance, smaller than their cap_cmim because the off switch sits in series. A fixed tune-side capacitance was dropped from the first form of the fit, because it could not be told apart from C_VAR_LOW through cb and the fit left it anywhere.

The module's default parameters are the tt fit of the present model bench on the record `tests/cases/model_runs_tt.json`: the tt runs of `signoff sim signoff/dubhe_tank.toml tune model --corner tt --samples 0` on the working tree that became the commit which enlarged the gate-side band units (XG0 5.1 um, XG1 7.25 um), with the zin sweeps of the same run, keeping the ten transients that the bench now runs (codes 1 and 0 at the five steps; `tests/cases/model_record.py` replays the bench's choice on the stored runs and wrote the file). That fit gives freq_error_pct 0.169, fit_error_pct 0.0759, amp_error_pct 1.380 and start-up 36.8 ns against 37.48 ns. The fitted capacitances are not unique (C_GATE_F 1.77 pF here against 1.23 pF from the transients of the other three codes), while the frequencies they give agree within the errors above. The record's transients ran the whole divider. With the divider cut after its front end, as the bench now runs, the tt fit gave freq_error_pct 0.1702 and start-up 36.79 ns against 37.39 ns (`signoff sim signoff/dubhe_tank.toml tune model --corner tt --samples 0` on commit a8fed26), so the defaults were kept.

## Records on the model

`make model-records` sweeps every code over vtune 0.1 to 1.1 V in 25 mV steps with the default (tt) parameters, times clk_out over 512 cycles after the vtune pole has settled, and measures start-up at each point (`model/record_bench.sv`, `tools/model_records.py`). A run on the model with the defaults above (the working tree that became the commit which fits the tank to the shifted AC resonances) gave:

| Code | f over 0.1 to 1.1 V | Kvco, flattest to steepest | Steepest over flattest | Swing | Start-up |
|---|---|---|---|---|---|
| 0 | 2.9449 to 2.5984 GHz | -109 to -493 MHz/V | 4.53 | 1266 to 1487 mV | 36.6 to 36.8 ns |
| 1 | 2.8923 to 2.5710 GHz | -99 to -458 MHz/V | 4.62 | 1266 to 1487 mV | 36.6 to 36.8 ns |
| 2 | 2.8441 to 2.5452 GHz | -91 to -427 MHz/V | 4.68 | 1266 to 1487 mV | 36.6 to 36.8 ns |
| 3 | 2.7996 to 2.5208 GHz | -85 to -399 MHz/V | 4.72 | 1266 to 1487 mV | 36.6 to 36.8 ns |

The swing is the same for every code, because the fit's code term is 0. Kvco is flattest at 0.1 V and steepest near 0.85 V, where the accumulation varactor turns on. A PLL loop designed for the steepest Kvco sees a loop gain four to five times lower at the bottom of the tuning range. The model is deterministic, so its start-up has no spread. The spread of the transistors' start-up over mismatch is judged by the row startup_mismatch, not here.

## Failures met

- The first envelope took the rise of en in a process of its own. An en edge that fell on the envelope's 50 ps step could then be read with the time of the previous rise, and the record bench read a start-up of 0.01 ns at its first point. The rise is now taken in the envelope's own process.
- The first placeholder defaults gave 3.8 GHz, outside every band, and the counter bench's band-edge cases failed until the tt fit replaced them.

## Circuit faults and the model

The planted fault `tail_narrow` (`tests/faults/tail_narrow.patch`) draws the core tail's fingers 4 um wide in place of 8 um, in the schematic and the layout, so M1 runs at about half its current. The model bench at tt on a patched copy (layouts and extraction rebuilt, `signoff sim signoff/dubhe_tank.toml model --corner tt --samples 0`) fitted a settled gate swing of 549 mV in place of 1293 mV and c_gate_ff 1160 in place of 1339, and the model still followed the patched transistors (freq_error_pct 0.177). The row that catches the fault is negres: 1.635 at ss_hot against the limit of 2 in the faults check of the CI run of commit 3d3c859.

The planted fault `c1_oversized` draws C1 25.5 um square in place of 23.5 um. On the core with M1's body on vss it moved c_gate_ff from 1251 to 1431 in a model run at tt and took negres to 1.955 at ss_hot. Since the body sits on the source, negres reads 2.345 at ss_hot with it, and the slip shows only as a band about 1.5 % lower, which the tune bench's cover rows would see. A fault reruns its row at every corner, and tune costs about 17 minutes of the 8 cores there, so the fault stays planted against negres and is listed in `signoff/pending` as a miss.
