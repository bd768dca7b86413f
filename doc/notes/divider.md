# Clock divider

The divider turns the buffer's small swing at buf_out into the full-swing clk_out and divides it by 8 in three TSPC stages. Its front end has two AC-coupled gain pairs. The first pair is the resistor-feedback self-biased inverter (divider_input_stage) and one gain inverter. The second pair starts with a self-biased inverter whose input is pulled up through a 280 kOhm resistor (divider_offset_stage), so its output rests about 45 mV below the next threshold. Two gain inverters follow, then the NAND that en gates. With en low, or with no input, the NAND output is high and clk_out and the TSPC clock rest low.

Each TSPC stage toggles on the rising edge of its clock, and each stage's inverted output clocks the next. While a stage's clock is low its q is left undriven, and while the clock is high its b node is undriven once a has fallen, so a stage holds its state as charge while the clock runs. A stop detector turns this into a static state when the clock rests. Its node stopped is emptied by MN40 on every high clock phase and charged through a 190 kOhm rhigh resistor, so two inverters raise reset once the clock has rested low for 1.6 to 2.4 ns on the extracted netlist (about four periods of the lowest band). Reset holds first_q low, second_b low (first_out then rests high, which leaves only b undriven in the second stage) and third_q low, through one extra NMOS finger in each stage. With reset high every node of every stage is driven and div8 rests low. The first high clock phases empty stopped again and release the reset, and the first div8 edge follows two clock edges later.

You can find the figures in three benches, all judged through `tools/divider.py`.

| Bench | Figures | What it runs |
|---|---|---|
| selfbias | settle_ns, phase_margin_deg | vddd ramp with no input, then AC loop gain of both self-biased stages, each broken at its gate and loaded by a copy of that gate |
| divider_speed | div_ratio_3g3 | 300 mV peak to peak at 3.3 GHz through 70 ohm, source cycles for each div8 cycle after 10 ns |
| deadtank | div8_edges, clk_rest_offset_mv, front_rest_offset_mv | buf_out held at 0.45 V, one copy with en low and one with en raised at 20 ns, 300 ns from a supply ramp; the last figure is how far the offset pair's output (restored) rests from a rail |

## Results on the schematic

| Corner | settle_ns | phase_margin_deg | div_ratio_3g3 | div8_edges | clk_rest_offset_mv | front_rest_offset_mv |
|---|---|---|---|---|---|---|
| tt | 9.9 | 76.4 | 7.9995 | 0 | 0.0 | 103.7 |
| ss_cold | 16.9 | 66.0 | no value | 0 | 0.0 | 33.3 |
| ss_hot | 12.6 | 71.8 | 8.0035 | 0 | 0.0 | 79.5 |
| ss_hot_bcs | 7.8 | 69.2 | 8.0000 | 0 | 0.0 | 86.3 |
| ff_hot_wcs | 11.0 | 85.1 | 7.9992 | 0 | 0.0 | 183.6 |

At ss_cold the front end does not toggle from 300 mV peak to peak at 3.3 GHz, so divider_speed prints nothing there. From 450 mV, the buffer's planned swing, it still drops more than half of the clock pulses. At ss_hot the front end starts only 9.0 ns after the supply, so the first div8 edges inside the bench's window come from clock pulses that are still growing. Before the reset was added that corner read 8.0004. The reset now holds the divider until 0.7 ns after the clock starts and lets the first div8 edge follow two clock edges later, which moves it to 8.0035.

## Failures met and their fixes

The first cut put the en-gated NAND straight after the self-biased inverter. Its skew came from a weak stacked pull-down and was only 17 to 57 mV over the corners, and the NAND was too slow to follow the small swing at ss. clk_out did not toggle at ss_hot or ss_cold. The fix moved the skew into the bias of a second self-biased stage (a resistor ratio that tracks the supply) and balanced the NAND.

An inverter biased at mid-supply runs near threshold at ss and 1.08 V (about 2 uA/um at -20 C), so one stage gains only 1 to 1.4 at 3.3 GHz. A DC-coupled chain of such stages amplifies its own threshold offsets until it saturates, so every second stage is AC-coupled and self-biased again. Wider stages did not help, because each one loads the stage before it as much as it gains.

A resistor-loaded NMOS gain stage was tried between the boost inverter and the offset pair (NMOS 3 um in 1 um fingers, 2.4 kOhm rppd load, gate biased through 20 kOhm from a diode replica at a third of the current, AC-coupled on both sides). Its bias does not depend on the inverter thresholds, so it gains at ss_cold. The input stage feedback resistor was halved to 23 kOhm so that the front end settles sooner. With this stage divider_speed passed at every corner (tt 8.0000, ss_cold 7.9994, ss_hot 7.9996, ss_hot_bcs 7.9999, ff_hot_wcs 8.0008), deadtank gave 0 edges and at most 0.005 mV at every corner, and the divider drew 1.42 mA at tt. From 275 mV peak to peak it still divided at ss_cold (8.0036). Two such stages in a row also passed at ss_cold, but the divider then drew 1.9 mA at tt.

It failed selfbias once that bench drove the offset loop from the gain stage, as in the circuit. The offset loop's phase margin fell to 32 deg at tt (35 to 46 deg at the other corners), while the input loop rose to 75 to 80 deg. The coupling capacitor now ends on a low-impedance node, so the offset stage sees nearly its whole value as input capacitance. The margin improved with less capacitance or a smaller feedback resistor, and fell with more of either. At tt a 24 fF coupling capacitor with a quarter of the feedback resistance gave 55 deg, and 13 fF across the feedback resistor gave 59 deg, but each of these stopped the divider at ss_cold. Replacing the sharpening inverter with a resistor-loaded NMOS instead left the offset loop as it was. That version divided at ss_cold (first div8 edge at 20 ns) but not at ss_hot or ss_hot_bcs. The divider was therefore returned to the version in the table.

The drawn divider gave div8 edges with a dead tank (77 at tt and 11 at ss_cold on the extracted netlist, 0 on the schematic). With the clock stopped low, first_q is driven by neither MP13 nor MN13. The supply ramp left it at 0.62 V through the wiring capacitance to vddd, first_out and the clock, and leakage moved it by well under a millivolt in 300 ns. first_out then rested at 0.6 V, so the second stage's clocked devices were all half on and its three inverting nodes rang at about 300 MHz. On the schematic the device capacitance alone happened to pull first_q to a rail, so the flaw was in the circuit.

A weak keeper on each q (w 0.15 um, l 1 um) still let one stage flip at 84.5 ns at ss_cold, and it would not have defined a second-stage b, which floats while first_out rests high. The fix is the stop detector and reset described above.

Two placements of it failed first. A PMOS reset on every q with its gate track beside the q tracks added about 1 fF to each q, and a reset track under the clock track added 0.9 fF to the clock and made the whole channel taller. Either way the first stage's q reached only 0.80 V of 1.08 V at ss_hot_bcs on the extracted netlist, so the second stage missed every other clock edge and div8 came out at a sixteenth of the input. The drawn fix keeps the front end's channel as it was, raises the PMOS row only from the detector on, and keeps the reset track 0.3 um further from the q tracks. MP13 grew from 2 um to 3 um in two fingers, which lifts first_q at ss_hot_bcs to 1.05 V, against 0.93 V before the fix. Refreshing stopped through a PMOS on clock_bar, or through an NMOS on clk_out, re-armed the reset during operation at ss_hot_bcs, where the clock is high for only about 40 % of each period.

At ss_cold with the supply already up, the operating point fails because TSPC nodes float at DC. The divider benches start from a supply ramp instead. The push bench, which holds two macros, met the same failure at ss_cold. The configuration now puts a 1 Tohm shunt on every node (`rshunt`), which gives the floating nodes a DC path, and push then converges.

## Open items

- divider_speed at ss_cold from 300 mV, after three attempts (first cut, two self-biased pairs, replica-biased gain stage). The whole chain still divides by exactly 8 at ss_cold in the tune bench, where the buffer gives 650 mV or more. A replica-biased gain stage gives the speed, but the offset pair after it needs a new bias loop (or no loop) to keep 60 deg of phase margin.
- A clock that rests high is not detected. Mismatch that flips the offset pair would leave every stage's b (or q) as charge again. front_rest_offset_mv shows how far each sample is from that, and it read 78.5 to 151.8 mV over the 8 samples of the extracted divider at tt.
- The input load on buf_out is measured by the divider_load bench (AC at 2.75 GHz, en high) against the 30 fF that the buffer's own row assumes. Its row divider_input_cap runs 8 mismatch samples at tt, which gave 21.6 to 22.3 fF in the CI run of commit 394933b. A trial run at ss_hot_bcs gave 15.6 to 15.9 fF over 8 samples. It is a small-signal figure at the self-biased operating point, not the large-signal load of a running clock.

## Layout

The divider is drawn by `layout/divider.tcl`, which places the kit's Magic generators and wires them with painted boxes. `make layout` runs it in `build/layout` and then `tools/gds_layers.py`, which adds the EXTBlock and nSD layers that Magic leaves off rhigh. `signoff run signoff/divider.toml` checks DRC, LVS and extraction and simulates the two deadtank rows on the extracted netlist. You can redraw the picture below with `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tools/plot_layout.py -rd cell=divider`.

![divider layout](../layout/divider.png)

Every transistor sits in one strip, in signal order from the input stage on the left to the div8 driver on the right. NMOS are placed below four Metal2 tracks and PMOS above them, on a 0.51 um stripe grid shared by both rows, so a gate or drain of one net in both rows is one straight wire. From the stop detector on, the PMOS row, its n-well and the vddd rail sit 0.82 um higher, which leaves room for a fifth track, the reset, 0.3 um further from the q tracks than the grid. The front end keeps the shorter channel, because the longer wires of a taller channel delayed its start-up at ss_hot_bcs by a clock period. Each reset finger sits beside the node it holds (first_q and third_q beside MN13 and MN33, so they add no q diffusion, and second_b beside MN25). Gates reach the tracks on Metal1 and drains on Metal3. The vss and vddd rails carry a continuous substrate tie and n-well tie. The input coupling capacitor sits beside the input stage, with buf_out on its TopMetal1 plate. The second coupling capacitor and the rhigh resistors lie below the strip, each resistor in its own guard ring. The 108 um bias resistor is drawn as six 18 um segments in series, which LVS merges; their five extra pairs of contact heads add about 1.6 kOhm to its 294 kOhm. The 72 um detector resistor is drawn as four more segments to their right, and its stopped end reaches MN40 on Metal3 below the vss rail.

| Figure | Value | Source |
|---|---|---|
| Size | 50.5 x 30.7 um | `signoff run signoff/divider.toml` (divider.area_um2 1547.2) |
| Wiring capacitance | 117.9 fF | same run (divider.wiring_fF) |
| Load on buf_out at 2.75 GHz, tt | 21.8 fF extracted, 21.8 fF schematic | AC current into buf_out at 0.45 V, en high |

## Results on the extracted netlist

`signoff run signoff/divider.toml` simulates the deadtank rows on the extracted netlist. It gave 0 div8 edges at every corner and in each of 8 mismatch samples at tt. The other figures below come from the same decks run with `signoff sim` on the extracted netlist. The current is the average supply current from 10 to 30 ns with the divider_speed input, and from 20 to 30 ns with buf_out held at 0.45 V and en high.

| Corner | div_ratio_3g3 | Current, 3.3 GHz input (uA) | Current at rest (uA) |
|---|---|---|---|
| tt | 7.9995 | 1193 | 228 |
| ss_cold | no value | 68 | 25 |
| ss_hot | 8.0012 | 815 | 78 |
| ss_hot_bcs | 8.0002 | 738 | 79 |
| ff_hot_wcs | 7.9990 | 1523 | 727 |

Before the fix the divider read 7.9995, no value, 8.0002, 8.0001 and 7.9994 at the same corners and drew 1170 uA at tt with the 3.3 GHz input. The current at rest did not change, because the detector resistor carries no current once stopped has reached vddd.
