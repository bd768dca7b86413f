# dubhe-tank

dubhe-tank is a single-ended S-band VCO hard macro for IHP SG13G2. It tunes 2.60 to 2.85 GHz from one of four band codes at every corner, with an estimated phase noise of -108.9 dBc/Hz or better at 1 MHz from 2.75 GHz. It gives the transmit PLL a full-swing clock and a divide-by-8 clock, and it counts its own frequency against limit pins for a production tester that has only a 100 MHz clock and digital pins.

The core is an sg13_lv NMOS in common source with cap_cmim feedback, which shows a negative resistance at its gate. The NMOS sits in an isolated p-well (nBuLay under an n-well ring) with its body on its source, so the body effect takes nothing from that negative resistance. A series tank hangs from the gate: an off-core 5 nH inductor, then accumulation-mode varactors behind a DC block and a 2-bit band bank whose units sit on both tank nodes. A 5 kOhm hold resistor ties the tank's DC node to the gate bias, so vtune steps do not drag the core out of its working range. A PMOS cascode mirror biases the core, a source follower buffers the gate, and a self-biased inverter front end drives three TSPC divide-by-2 stages, which are reset only while their clock stops. The test-mode counter is SystemVerilog.

```
 iref ─┐                          vdd (rd, 4 ohm)                                     vddd
 en ───┤ bias ── vtail ─┐          │                                                   │
       │      ── vgate ─┼─ rg ─┬───┼──────────────┐                                    │
       │      ── vbuf ──┼──────┼───┼──────┐       │                                    │
       └────────────────┘      │   │      │       │                                    │
                        ind_gate ──┤ osc_core     buffer ── buf_out ── divider ── clk_out
                           │   │   (M1, C1, C2,   (cc from ind_gate,  (self-biased front
                           │   │    tail)          follower)           end, TSPC /2 x3) ── div8 ─┐
                    L 5 nH, Q 12                                                                 │
                     (off core)└── band_bank, gate-side units                                    │
                           │       band0, band1                      ref_clk ────┐               │
                        ind_tune ── cb ── varactor gates ── rt ── vtune   test_start ┤ freq_counter ┘
                           │  └── rh ── vgate  (wells on vss)          limit_lo/hi ┘ ── count, test_done, test_pass
                           └──────── band_bank, tuning-side units
```

Every MOS on the tank (M1, the core tail, the varactor units and the band switches) is simulated in the kit's RF mode, which carries its gate, bulk, well and channel losses. All six leaf blocks are drawn in Magic from the kit's generators, pass the kit's DRC and LVS, and are simulated from their extraction. The wiring between blocks and the inductor are not drawn; `netlist/dubhe_tank.spice` holds the lumped inductor (5 nH with 7.2 ohm, Q 12 at 2.75 GHz), labelled estimates of the wiring between blocks, and the kit's isolbox model of the core's isolated p-well, whose junctions Magic does not extract.

## Results

Every figure, unless its row names its run, is from the sign-off runs in `.ci/run` on a clean clone of commit 85dcedb on 2026-12-27 (its check lines are copied in doc/ci_run.md). The column From says what was simulated. Extracted means the six leaf blocks extracted from their layouts (capacitance only), with every MOS on the tank in the kit's RF mode, and the inductor and the wiring between blocks as the lumped estimates of `netlist/dubhe_tank.spice`. The benches that judge the tank (the middle tuning steps of tune and model, vtune_ramp, vtune_step, push, current, stress and pnoise's transients) cut the divider after its front end, which is taken from its schematic (`make netlist`). The tuning ends of tune and model, the system bench and the divider's own benches hold the whole drawn divider. Model means the real-number model, fitted in the same run, and the counter's rows run on its RTL or its routed layout. The worst value over the corners is given with its corner.

| Row | Limit | Worst | Corner | Bench | From |
|---|---|---|---|---|---|
| Some code covers 2.60 to 2.85 GHz (transient margin) | at least 0 MHz | 11.9 MHz | ff_hot_wcs | tune | extracted |
| Same, typical corner | at least 0 MHz | 33.3 MHz | tt | tune | extracted |
| Same, 3 mismatch samples (project) | at least 0 MHz | 8.1 MHz | ff_hot_wcs | tune | extracted |
| Same, ss transistors with bcs passives at -20 C, 1.08 V and 1.32 V, trapezoidal rule at 3 ps (project, `signoff/cold_bcs.toml`) | at least 0 MHz | 10.5 MHz (14.5 MHz at 1.08 V) | ss, bcs, -20 C, 1.32 V | tune | extracted |
| Shift of that margin when its end is rerun at 1.5 ps, over the margin (project) | at most 0.1 | 0.019 (-0.204 MHz) | ss, bcs, -20 C, 1.32 V | tune | extracted |
| Start-up from en, both tuning ends | at most 100 ns | 42.7 ns | ff_hot_wcs | tune | extracted |
| Negative resistance over tank loss, every code and vtune | at least 2 | 2.357 | ss_hot | zin | extracted |
| Same, 8 mismatch samples | at least 2 | 2.566 | tt | zin | extracted |
| Same, at 1.08 V and 85 C for tt, ss and ff transistors, each with typical, wcs and bcs passives (project, `signoff/low_supply_hot.toml`) | at least 2 | 2.324 | tt, wcs passives | zin | extracted |
| Tank reactance slope | at least 0 | 39.6 ohm/GHz | ss_hot_bcs | zin | extracted |
| Phase noise at 1 MHz from 2.75 GHz (estimate) | at most -106 dBc/Hz | -108.9 dBc/Hz | ff_hot_wcs | pnoise | extracted |
| Same, stretch | at most -112 dBc/Hz | -108.9 dBc/Hz (missed) | ff_hot_wcs | pnoise | extracted |
| Buffer swing into the inverter | at least 300 mV | 688 mV | ss_hot | tune | extracted |
| Divide ratio | 7.99 to 8.01 | 7.9998 | ss_cold | tune | extracted |
| Self-biased inverter settling (the drawn divider; signoff marks the row schematic, because the deck also holds the schematic stages of the loop rows) | at most 100 ns | 17.0 ns | ss_cold | selfbias | extracted |
| Self-biased loop phase margin (stages from the schematic) | at least 60 deg | 66.0 deg | ss_cold | selfbias | schematic |
| Supply current of core, bias and buffer, 8 mismatch samples | at most 6 mA | 5.329 mA | tt | current | extracted |
| Pushing (stretch), band code 1 at vtune 0.6 V, vdd moved with vddd held | at most 60 MHz/V | 16.2 MHz/V | ff_hot_wcs | push | extracted |
| Test-mode count against the transistor frequency | at most 1 count | 0.50 count | ss_cold | system | extracted |
| Model frequency against extracted transistors, covering code held out | at most 1.5 % | 0.234 % | ff_hot_wcs | model | model against extracted |
| Counter testbench around the model, failed checks | 0 | 0 | tt | logic_bench | RTL and model |
| Unknown counter outputs after reset, Icarus | 0 | 0 | tt | logic_reset | RTL |
| Routed counter, route and antenna violations | 0 | 0 | flow | flow | routed counter |
| Routed counter, setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.231 ns | slow | flow | routed counter |
| Routed counter, hold slack, same | at least 0 ns | 0.114 ns | fast | flow | routed counter |
| Next code's top over this code's bottom (project) | at least 1.0962 | 1.0889 (missed) | ss_hot_bcs | zin | extracted |
| Bandwidth from vtune to the varactor gates (project) | at least 2 MHz | 2.22 MHz | ss_cold | vtune_bw | extracted |
| Divide ratio at 3.3 GHz from 300 mV (project) | 7.99 to 8.01 | no division at ss_cold | ss_cold | divider_speed | extracted |
| div8 edges with a dead tank, and over 8 samples at every corner (project) | 0 | 0 | every corner | deadtank | extracted |
| clk_out rest distance from a rail, dead tank (project) | at most 100 mV | 0.005 mV | ff_hot_wcs | deadtank | extracted |
| Frequency spread over the counting window (project) | at most 25 MHz | 0.40 MHz | ss_cold | system | extracted |
| Varactor unit C-V falls nowhere (project) | 0 steps | 0 | every corner | cv | one kit device, as in the cell |
| Varactor unit C ratio, 1.1 V over 0.1 V, RF mode (project) | at least 3 | 2.51 (missed) | ss_hot | cv | one kit device, as in the cell |
| Swing through vtune ramps at 2 V/us, over settled (project) | at least 0.5 | 0.924 | ss_hot | vtune_ramp | extracted |
| Recovery to 1 % after the ramps (project) | at most 100 ns | 0 ns | every corner | vtune_ramp | extracted |
| Swing through 0.2 V vtune steps, over settled (project) | at least 0.5 | 0.974 | ss_cold | vtune_step | extracted |
| Recovery to 1 % after the steps (project) | at most 100 ns | 8.0 ns | ss_cold | vtune_step | extracted |
| Peak V_GS, V_GD or V_DS on the tank and buffer devices (project) | at most 1.65 V | 1.348 V | ff_hot_wcs | stress | extracted |
| Supply current, mean plus three sigma of 30 samples (project) | at most 6 mA | 5.401 mA | tt | current | extracted |
| Start-up, 3 mismatch samples (project) | at most 100 ns | 41.8 ns | ff_hot_wcs | tune | extracted |
| Divider input capacitance at buf_out, 8 mismatch samples (project) | at most 30 fF | 22.3 fF | tt | divider_load | extracted |

Every phase-noise figure is an estimate. ngspice has no periodic noise analysis, so the pnoise bench combines `.noise` densities at the DC operating point, the loaded Q of the AC loop and the tank power of a transient into a Leeson term, and adds the baseband FM from every noise source across the varactors through the large-signal Kvco (doc/notes/pnoise.md).

Each drawn block also has its own configuration of kind analog, which runs the kit's DRC, LVS and capacitance extraction and one row on that block alone. All six, `signoff/low_supply_hot.toml`, which runs the zin bench at the nine crossings of the row above, and `signoff/cold_bcs.toml` ended in SIGNOFF PASS in the same CI run.

| Block | Area (um2) | Row | Worst |
|---|---|---|---|
| osc_core | 27442 | Re Za at 2.85 GHz, core alone, at most -18 ohm | -27.6 ohm (ss_hot) |
| varactor | 15181 | capacitance at ind_tune never falls with vtune | 0 steps |
| band_bank | 2593 | every code adds capacitance on both tank nodes | 0 steps |
| bias | 3989 | tail finger current 90 to 110 uA | 103.5 uA (ff_hot_wcs) |
| buffer | 463 | swing into the divider's input, at least 300 mV | 707 mV |
| divider | 1547 | div8 edges with a dead tank, also over 8 samples | 0 |

The drawn leaf blocks take 51215 um2. The top level is not drawn.

The latest verdict of `signoff/dubhe_tank.toml`, in the CI run of commit 85dcedb, is SIGNOFF OPEN. Every failing item is in `signoff/pending`, which CI prints at its end. It holds the three rows that stay unmet after three recorded attempts (band_overlap, varactor_ratio, divider_speed at ss_cold), the missed stretch goal of phase noise, the planted fault c1_oversized (C1 one size too large), which negres no longer catches since M1's body sits on its source, the margins that no row holds (M31's headroom in the bias replica, the band bank's vss resistance), the divider's undetected high clock, the selfbias loop judged on the schematic stages, and the CI time against its 30-minute aim. Every row of the specification is built.

## Run time

`.ci/run` on a clean clone of commit 85dcedb took 5666 s on the 8 cores of this session's machine (the run's last line, `ci: finished in 5666 s`): 3990 s for the spec check of `signoff/dubhe_tank.toml` and 1594 s for its five planted faults, with the other configurations beside the faults. The judging machine ran the spec check of commit 34b2261 in 7089 s, about what it took here, so about 5400 to 5700 s are expected there, inside the 7200 s after which CI is refused. The benches that judge the tank run the macro with its divider cut after the front end, which halves each of their transients, and the whole run took 40,722 CPU-s of ngspice against 72,710 in the CI run of commit c1d6c81 (doc/notes/run_time.md has them bench by bench). That is still nearly three times the specification's 30-minute aim on 8 cores, so `ci_time` stays in `signoff/pending`.

## Ports

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vdd, vddd, vss | supply | 1.08 to 1.32 V | vdd feeds bias, core and buffer; vddd feeds the divider and counter |
| iref | input | vdd | 50 uA reference current, sunk by the bench |
| en | input | vdd | enable, active high; switches the core and buffer tails and gates the divider clock. Raise en after vdd and the bias have settled. vgate charges the 15 pF DC block through the 5 kOhm hold resistor, a 75 ns time constant, so allow several of them after vdd enters its range. The start-up time is counted from that en edge. With en already high while vdd ramps, start-up from the ramp does not meet the 100 ns start-up row. |
| band0, band1 | input | vdd | static band code, 0 is the highest band |
| vtune | input | analog | 0.1 to 1.1 V from the PLL loop filter; f falls as vtune rises |
| ind_gate, ind_tune | analog | | the two ends of the off-core 5 nH inductor |
| clk_out | output | vddd | full-swing clock at f, 50 fF load |
| div8 | output | vddd | f / 8, 20 fF load, also the counter's clock |
| ref_clk, rst_n, test_start | input | vddd | tester clock (100 MHz), reset, start of a count |
| limit_lo[7:0], limit_hi[7:0] | input | vddd | count limits, static during a count |
| count[7:0], test_done, test_pass | output | vddd | last count, done flag, count within limits |

## Using the project

You need the sign-off tool `signoff`, which judges the design; only its verdict SIGNOFF PASS means signed off. You also need ngspice 45 with OSDI and d_cosim, Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with NumPy and KLayout's Python module (Matplotlib only to redraw the plots).

| Command | What it does |
|---|---|
| `make` | builds the counter's d_cosim model, the layouts, their merged extractions and the macro netlist with the divider cut after its front end |
| `make layout` | runs every `layout/CELL.tcl` in Magic and adds the resistor layers that Magic leaves out (`build/layout/CELL.gds`) |
| `make extract` | signoff's extraction of each drawn block, with identical parallel fingers merged (`build/extracted/CELL.merged.spice`) |
| `make main` | the whole circuit at tt from en, with the counter in d_cosim; prints the frequency, the count, the count error and the start-up time |
| `make test` | the tests of the measurement and layout code, the project's own LU.b and wide-metal space check on every layout, the check that the isolated well's model in the netlists matches the drawn well, the counter lint and a d_cosim smoke run |
| `make model-records` | sweeps the real-number model over every code and the whole tuning range with its typical-corner parameters (Kvco, swing, start-up) |
| `make flow` | runs the counter through the stock OpenROAD flow alone, as its bench does |
| `make signoff` | `signoff run` on every configuration |
| `make crossings` | each block's shortest bench at the corner crossings outside CI (doc/crossings.md) |
| `.ci/run` | installs what it uses, builds, runs `make test`, signs off every configuration and prints `signoff/pending` |

While you work on one block, run one bench at one corner, for example `signoff sim signoff/dubhe_tank.toml zin --corner tt`. The headroom bench (V_DS - V_DSAT of the core, tails and mirrors) has no row and probes devices by their schematic names, so it runs only on request with `--schematic`.

The real-number model is `model/dubhe_tank_model.sv`. It runs in Icarus with the macro's pins, and its default parameters are the typical corner's fit. doc/notes/model.md gives its equations, how the model bench fits it and the records of `make model-records`.

The datasheet is `doc/datasheet.md`, the review table `doc/design_review.rst`, the corner crossings `doc/crossings.md`, and the design notes (each failure met, with its cause and fix) are in `doc/notes/`. The layout pictures in `doc/layout/` are drawn by `tools/plot_layout.py`.

The design follows the negative-impedance approach of "An S-Band, 0.6-um GaAs, Voltage Controlled Oscillator" (Levy and Williams, section II.B): the real part of the active impedance must exceed the tank loss where the reactances cancel, with a positive tank-reactance slope there.
