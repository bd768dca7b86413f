# dubhe-tank datasheet

dubhe-tank is an S-band VCO hard macro for IHP SG13G2 with a band-select bank, a buffer, a divide-by-8 and a test-mode frequency counter. You connect a 5 nH inductor of Q 12 or better between ind_gate and ind_tune, choose the band code once at test, and steer vtune from the PLL loop filter.

Every figure below comes from the extracted leaf blocks (drawn in Magic, capacitance extracted, every MOS on the tank in the kit's RF mode) with the lumped inductor and the estimated wiring between blocks, in the sign-off runs of `.ci/run` (the CI run of commit 85dcedb on 2026-12-27, whose check lines are copied in doc/ci_run.md), unless a line names another run or says model, schematic or flow. Model figures come from the real-number model fitted in the same run, and the counter's area and slack from its OpenROAD flow in the same run. Every phase-noise figure is an estimate (see below).

## Operating conditions

| Quantity | Range |
|---|---|
| vdd, vddd | 1.08 to 1.32 V |
| vtune | 0.1 to 1.1 V |
| Temperature | -20 to 85 C |
| iref | 50 uA, sunk from the pin |
| Inductor | 5 nH, 7.2 ohm in series (Q 12 at 2.75 GHz), off core |
| clk_out, div8 loads | 50 fF, 20 fF |

The five corners are tt (1.2 V, 27 C), ss_cold (ss, wcs passives, 1.08 V, -20 C), ss_hot (ss, wcs, 1.08 V, 85 C), ss_hot_bcs (ss, bcs, 1.08 V, 85 C) and ff_hot_wcs (ff, wcs, 1.32 V, 85 C). The negative resistance is also judged in CI at 1.08 V and 85 C for tt, ss and ff transistors, each with typical, wcs and bcs passives (`signoff/low_supply_hot.toml`), and the band cover with ss transistors and bcs passives at -20 C at 1.08 V and 1.32 V (`signoff/cold_bcs.toml`). Five more crossings were run once outside CI (doc/crossings.md).

## Tuning

The tune bench predicts each band code's margin from the zin sweeps, scaled by the large-signal shift at each tuning end, and runs the best code at five vtune steps from en. The shift measured on that code then predicts the others, and every code that comes within 10 MHz of its margin runs at both tuning ends too. The covering code is the one with the largest transient margin. The tuning ends run the whole macro. The middle steps cut the divider after its front end, which carries the whole load on buf_out and moved the frequency by less than 1 MHz. The frequencies are settled transient values, 3.5 to 5 % below the AC values of the zin bench. On the earlier runs of every code at the five corners, the three mismatch samples and cold_bcs (commits 610647c and 06dedd3) this choice gives the code that running every code gave, and in the CI run no other code came within 10 MHz. The five corners integrate with gear at steps of at most 8 ps. Gear reads a little low: at ss transistors, bcs passives, -20 C and 1.32 V the bottom of code 3 read 2588.03 MHz with gear at 8 ps against 2589.46 MHz with the trapezoidal rule at 3 ps and 2589.67 MHz at 1.5 ps (one deck of the cold_bcs run on commit 610647c, rerun by hand). The two cold_bcs rows, where slow cold transistors and fast passives put the band highest, integrate with the trapezoidal rule at 3 ps. Halving the step at the end that sets the margin, the bottom of code 3 at both, moved the margin by -0.224 MHz (1.08 V) and -0.204 MHz (1.32 V), under 2 % of it.

| Corner | Covering code | Margin to 2.60 and 2.85 GHz | f at vtune 0.1 / 1.1 V, covering code |
|---|---|---|---|
| tt | 1 | 33.3 MHz | 2.889 / 2.567 GHz |
| ss_cold | 0 | 42.9 MHz | 2.922 / 2.557 GHz |
| ss_hot | 0 | 48.8 MHz | 2.904 / 2.551 GHz |
| ss_hot_bcs | 3 | 12.2 MHz | 2.862 / 2.577 GHz |
| ff_hot_wcs | 0 | 11.9 MHz | 2.862 / 2.532 GHz |
| ss, bcs passives, -20 C, 1.08 V (cold_bcs) | 3 | 14.5 MHz | 2.875 / 2.586 GHz |
| ss, bcs passives, -20 C, 1.32 V (cold_bcs) | 3 | 10.5 MHz | 2.880 / 2.589 GHz |

With 3 mismatch samples at ff_hot_wcs, where the band sits lowest, the margin is 8.1 MHz (8.098 to 10.269 MHz). Kvco is negative, and the frequency falls at every vtune step. The table gives the mean Kvco of each code from its two tuning ends (frequency at 1.1 V less that at 0.1 V, over 1 V), from the runs of every code at both ends on commit 610647c (`signoff sim signoff/dubhe_tank.toml tune zin --samples 0`, when tune still ran every code; the circuit has not changed since). The local Kvco near 2.75 GHz is steeper, -381 to -507 MHz/V (pnoise bench), because most of the tuning happens between 0.6 and 1.1 V.

| Corner | Code 0 | Code 1 | Code 2 | Code 3 |
|---|---|---|---|---|
| tt | -345 | -322 | -303 | -285 MHz/V |
| ss_cold | -365 | -335 | -311 | -289 MHz/V |
| ss_hot | -353 | -326 | -304 | -283 MHz/V |
| ss_hot_bcs | -340 | -319 | -302 | -285 MHz/V |
| ff_hot_wcs | -330 | -307 | -289 | -270 MHz/V |

![Tuning curves at tt](tuning_tt.png)

![Covering code at each corner](tuning_corners.png)

Both plots are drawn by `tools/plot_tuning.py` from the logs of the tune and zin benches of the CI run of commit 85dcedb. The first shows the transient ends only of the codes that ran.

The model bench runs the covering code and one other code at all five tuning steps (the whole macro at the ends, the divider cut after its front end at the middle steps). Kvco between neighbouring steps, from those extracted transients, is given below. It is smallest at the bottom of the tuning range and largest between 0.6 and 0.85 V, where the varactor's capacitance rises fastest, so a loop designed for the steepest Kvco sees three to four times less loop gain near vtune 0.1 V.

| Corner | Code | Kvco at vtune 0.225, 0.475, 0.725, 0.975 V (MHz/V) |
|---|---|---|
| tt | 0 | -158, -360, -480, -384 |
| tt | 1 | -146, -331, -451, -362 |
| ss_cold | 0 | -165, -345, -502, -446 |
| ss_cold | 1 | -146, -311, -468, -415 |
| ss_hot | 0 | -198, -390, -480, -345 |
| ss_hot | 1 | -180, -356, -448, -321 |
| ss_hot_bcs | 2 | -165, -328, -416, -297 |
| ss_hot_bcs | 3 | -153, -307, -396, -283 |
| ff_hot_wcs | 0 | -120, -383, -470, -348 |
| ff_hot_wcs | 1 | -113, -351, -439, -326 |

![Tuning curves of every code, transistors and model](tuning_codes.png)

The plot gives every code at tt and at ff_hot_wcs, the corner with the least cover margin. The dots are the extracted transients of the two codes that the model bench runs, and the lines the model's tank equation with that corner's fit. The covering code is held out of the fit (see Real-number model). `tools/plot_datasheet.py` draws it, and the two plots below, from the folders of the sign-off run, and prints the Kvco table.

The bandwidth from the vtune pin to the varactor gates is 2.22 MHz or more (vtune_bw bench, 100 ohm source, lightest and heaviest code at both ends, worst at ss_cold), because the hold resistor and cb load the varactor gates. A loop filter sees no pole from the macro below that. The model bench's run of the same deck, averaged over the lightest and heaviest code at each tuning end, gives the model's pole: 5.72 MHz at 0.1 V and 4.00 MHz at 1.1 V at tt, and 2.53 and 2.26 MHz at ss_cold, the slowest corner.

A vtune ramp from 0.1 to 1.1 V and back at 2 V/us keeps at least 0.924 (ss_hot) of the settled swing, and after 0.2 V steps with 1 ns edges at both tuning ends the swing stays above 0.974 of it (ss_cold) and the frequency is back within 1 % in 8.0 ns or less (ss_cold); after the ramp it is within 1 % as the ramp ends (0 ns) at every corner (vtune_ramp and vtune_step benches, code 0, the divider cut after its front end).

## Negative resistance and the tank ports

The zin bench finds where the imaginary parts of the active and tank impedances cancel, for every code at five vtune steps. The worst ratio of |Re Za| to the tank loss is 2.357 at ss_hot (code 3, vtune 0.1 V), 2.48 to 2.61 at the other corners, and 2.566 to 2.625 over 8 mismatch samples at tt. At 1.08 V and 85 C, where `signoff/low_supply_hot.toml` pairs tt, ss and ff transistors with typical, wcs and bcs passives, it is 2.324 or more, lowest with tt transistors and wcs passives. The tank reactance slope is 39.6 ohm/GHz or more. M1's body sits on its source in an isolated p-well, and the ratio rests on that (doc/notes/oscillator.md).

From the same stored AC data, the zin bench computes how much capacitance each tank port tolerates beyond the macro's own (the drawn blocks and a 15 fF estimate of the wiring between them) before the worst ratio reaches 2.

| Corner | Extra at ind_gate | Extra at ind_tune |
|---|---|---|
| tt | 176.1 fF | more than 1 pF |
| ss_cold | 182.0 fF | more than 1 pF |
| ss_hot | 116.2 fF | more than 1 pF |
| ss_hot_bcs | 149.2 fF | more than 1 pF |
| ff_hot_wcs | 151.5 fF | more than 1 pF |
| tt transistors, wcs passives, 1.08 V, 85 C (`signoff/low_supply_hot.toml`) | 106.6 fF | more than 1 pF |

![Active and tank impedance at tt](impedance_tt.png)

The plot gives the active impedance Za at the gate and the tank impedance Zt of the covering code at tt and vtune 0.6 V from the zin bench's stored sweep of the CI run of commit 85dcedb. The oscillation sits where the reactances cancel.

Capacitance at either port also lowers the band, and the band cover sets the tighter budget. At ff_hot_wcs, where the band sits lowest, 10 fF at ind_gate moves the top of code 0 down by 0.20 % and 10 fF at ind_tune by 0.16 % (the stored zin sweeps, AC). Against the 8.1 MHz cover margin of the mismatch samples, the inductor's pad and routing may therefore add about 14 fF at ind_gate or 17 fF at ind_tune (the sensitivities are from the stored zin sweeps of the CI run of commit 3d3c859), an estimate that applies the AC shift to the transient frequency. At ss_hot_bcs the same capacitance lowers code 3, whose top keeps 23 MHz of margin.

## Phase noise

The pnoise bench finds the code and vtune where the transient runs at 2.75 GHz. It takes the noise factor from `.noise` densities of the active and tank sides at the AC oscillation frequency, the loaded Q from the slope of the loop reactance, the tank power from the inductor current of a transient (the macro with its divider cut after the front end), and the Kvco from two transients 50 mV apart. The Leeson term and the FM term (every baseband noise source across the varactors, through Kvco) are summed in power. ngspice has no periodic noise analysis, so the figures are estimates, and flicker upconversion in M1 and the tail is not counted.

| Corner | Code, vtune | Leeson | FM | Total at 1 MHz | Q | F | Ps |
|---|---|---|---|---|---|---|---|
| tt | 1, 0.668 V | -122.7 | -110.9 | -110.6 dBc/Hz | 10.8 | 4.4 dB | 691 uW |
| ss_cold | 0, 0.691 V | -122.6 | -112.5 | -112.1 dBc/Hz | 10.6 | 4.5 dB | 604 uW |
| ss_hot | 0, 0.610 V | -121.1 | -111.3 | -110.8 dBc/Hz | 10.4 | 4.0 dB | 561 uW |
| ss_hot_bcs | 3, 0.602 V | -121.9 | -113.3 | -112.7 dBc/Hz | 10.9 | 4.1 dB | 615 uW |
| ff_hot_wcs | 0, 0.568 V | -121.8 | -109.1 | -108.9 dBc/Hz | 10.6 | 4.2 dB | 672 uW |

The FM term sets the total. The 3 kOhm varactor feed resistor is its largest single source (39 to 76 %), and at tt and ff_hot_wcs a third or more comes from the bias block's noise on vgate, which reaches the varactor gates through the hold resistor. A loop filter with a high source impedance at 1 MHz adds to it. The stretch goal of -112 dBc/Hz is met at ss_cold and ss_hot_bcs only.

## Supply, buffer and divider

| Quantity | Value | Run |
|---|---|---|
| Supply current of core, bias and buffer, tt, nominal devices | 5.239 mA | current (`signoff sim signoff/dubhe_tank.toml current --corner tt --samples 0` on commit a8fed26) |
| Supply current of core, bias and buffer, tt, 8 mismatch samples | 5.329 mA at most | current |
| Same, 30 mismatch samples at tt | mean plus three sigma 5.401 mA | current |
| Pushing at band code 1 and vtune 0.6 V, vdd moved 50 mV inside 1.08 to 1.32 V with vddd held | 0.4 to 16.2 MHz/V (ff_hot_wcs worst) | push. Other codes, the covering code at ff_hot_wcs among them, were not measured. |
| Start-up from en to 90 % of the settled swing, en raised after vdd and the bias have settled | 35.7 to 42.7 ns (ff_hot_wcs worst) | tune. Raise en after vdd and the bias have settled. vgate charges the 15 pF DC block through the 5 kOhm hold resistor, a 75 ns time constant, so allow several of them after vdd enters its range. The start-up time is counted from that en edge. With en already high while vdd ramps, start-up from the ramp does not meet the 100 ns start-up row. |
| Buffer swing into the divider | 688 to 874 mV peak to peak (covering code at both tuning ends, every corner) | tune |
| Divide ratio | 7.9998 to 8.0000 (covering code at both tuning ends) | tune |
| Divider from 300 mV at 3.3 GHz | 7.9990 to 8.0013 at tt, ss_hot, ss_hot_bcs and ff_hot_wcs; no division at ss_cold | divider_speed |
| div8 edges with a dead tank, en low and en high, and over 8 samples at every corner | 0 | deadtank |
| Self-biased front end settling from power-up | 17.0 ns at most (ss_cold, the drawn divider) | selfbias |
| Self-biased loop phase margin | 66.0 deg at least (ss_cold, stages from the schematic) | selfbias |
| Peak V_GS, V_GD or V_DS of the tank and buffer devices | 1.348 V at most (ff_hot_wcs), against 1.65 V | stress |

![Start-up at tt](startup_tt.png)

The plot gives ind_gate and div8 of the covering code at tt and vtune 0.1 V from en (tune bench transient). div8 starts before the envelope settles, and the envelope passes 90 % of its settled swing 35.7 ns after en.

The divider is not in the 6 mA budget because it runs from vddd. Its small-signal input capacitance at buf_out at 2.75 GHz is 21.6 to 22.3 fF over 8 mismatch samples at tt (divider_load bench), inside the 30 fF that the buffer is designed to drive. The selfbias bench breaks each self-biased loop inside a divider stage, so its stages are simulated from the divider's schematic, and its start-up copy from the drawn divider. The peak device voltage is the on switches' gate at the supply; the kit's rating is the V_GS of 1.65 V at 125 C that the SG13G2 Process Specification gives for its thin-oxide MOS (section 2, Process Control Parameters).

## Test mode

Raise test_start with limit_lo and limit_hi set. The counter opens a window of 32 ref_clk cycles and counts div8 edges, N = f × 40 ns (110 at 2.75 GHz, 25 MHz a count), then raises test_done and sets test_pass when N lies within the limits. With no div8, test_done rises 48 ref_clk cycles after the window with test_pass low and count zero. In the system bench (code 0, vtune 0.6 V) the count is within 0.50 count (ss_cold) of the transistor frequency at every corner, and the carrier moves by at most 0.40 MHz (ss_cold) over the window.

The counter's self-checking testbench (logic_bench) drives it from the real-number model's div8 and checks every result against the model's own frequency. It counts at both band edges and at the band centre, sets the limits to the count and one beyond either side, stops div8 from reset, mid-window and just after the window opens, raises test_start twice during a count, resets during a count, and counts again without a reset after a passing count and a stopped div8. Every case passed (failures 0 in the same CI run). The Icarus reset test (logic_reset) samples count, test_done and test_pass at every ref_clk and div8 edge from one ref_clk cycle after rst_n falls, through a count without div8, a count with it and a reset during a count, and finds no unknown bit.

| Timing of the routed counter (5 % derate) | Setup slack | Hold slack |
|---|---|---|
| Slow Liberty (1.08 V, 125 C) | 0.231 ns | 0.270 ns |
| Fast Liberty (1.32 V, -40 C) | 1.416 ns | 0.114 ns |

div8 is constrained at 2.2 ns (3.64 GHz before the divider, above the highest code 0 frequency at any corner) and ref_clk at 10 ns. The router leaves no violation and no antenna net. The figures come from the flow bench of the same CI run (doc/notes/flow.md).

## Real-number model

`model/dubhe_tank_model.sv` is a timed SystemVerilog model of the macro for PLL simulations in Icarus. Its frequency follows the series tank, f = 1 / (2 pi sqrt(L C_loop)), where C_loop is the gate-side capacitance in series with the tune-side capacitance, the band bank adds its units to both sides, and the varactor's capacitance over the swing, behind cb, follows a tanh in the varactor gate voltage. That voltage follows vtune through the pole above. The model also gives the settled gate swing, the start-up envelope after en, clk_out at f and div8 at f/8 (doc/notes/model.md has the equations).

The model bench fits the model at every corner from the zin sweeps of every code, the extracted tune transients of the covering code and of one other code at five vtune steps (the whole macro at the ends, the divider cut after its front end at the middle steps), and the vtune pole run. The covering code is held out. The tank is fitted to the AC resonances of all four codes times the large-signal shift that the other code shows at each step, and the swing to the other code's runs. The model is then run in Icarus at the covering code's five tuning points.

| Corner | Held-out code | Frequency error (limit 1.5 %) | Fit residual | Swing error | Start-up, model / transistors |
|---|---|---|---|---|---|
| tt | 1 | 0.169 % | 0.076 % | 1.4 % | 36.8 / 37.4 ns |
| ss_cold | 0 | 0.181 % | 0.052 % | 1.1 % | 40.0 / 39.9 ns |
| ss_hot | 0 | 0.165 % | 0.043 % | 1.6 % | 42.0 / 42.3 ns |
| ss_hot_bcs | 3 | 0.154 % | 0.040 % | 1.6 % | 36.8 / 37.0 ns |
| ff_hot_wcs | 0 | 0.234 % | 0.150 % | 2.7 % | 42.0 / 42.7 ns |

The frequency and swing errors are predictions for a code whose transients the fit never saw. Fitting the tank to the shifted AC resonances in place of the transients of the other three codes, which halved the model bench's transients, raised the frequency error from 0.035 to 0.182 % (CI run of commit 3d3c859) to these figures. The start-up is fitted to the covering code's own five runs, so its two columns show only how well a straight line in vtune holds. The fitted capacitances are not unique, so only the frequency they give is judged. The model's first div8 edge after en is within 1.6 to 3.9 ns of the transistors' (doc/notes/model.md). The module's default parameters are the tt fit.

`make model-records` sweeps the model with its tt parameters over every code and 41 vtune steps. Its Kvco runs from -85 to -109 MHz/V at 0.1 V to -399 to -493 MHz/V near 0.85 V, the steepest being 4.5 to 4.7 times the flattest for each code (the record in doc/notes/model.md, model).

## Layout

| Block | Size | Area |
|---|---|---|
| osc_core | 216.8 x 126.6 um | 27442 um2 |
| varactor | 128.3 x 118.4 um | 15181 um2 |
| band_bank | 101.3 x 25.6 um | 2593 um2 |
| bias | 76.8 x 52.0 um | 3989 um2 |
| buffer | 30.4 x 15.2 um | 463 um2 |
| divider | 50.5 x 30.7 um | 1547 um2 |
| All leaf blocks | | 51215 um2 |

Areas are signoff's CELL.area_um2 figures from each block's configuration in the same CI run. The top level, which places the blocks and routes the wiring between them, is not drawn, so the macro has no area yet.

The counter is placed and routed on its own by the stock OpenROAD flow (flow bench, same CI run): 318 cells, not counting fillers, take 4730 um2 of a 12155 um2 core (39 % utilisation).

![Core layout](layout/osc_core.png)
