# Clock divider

The divider turns the buffer's small swing at buf_out into the full-swing clk_out and divides it by 8 in three TSPC stages. Its front end has two AC-coupled gain pairs. The first pair is the resistor-feedback self-biased inverter (divider_input_stage) and one gain inverter. The second pair starts with a self-biased inverter whose input is pulled up through a 280 kOhm resistor (divider_offset_stage), so its output rests about 45 mV below the next threshold. Two gain inverters follow, then the NAND that en gates. With en low, or with no input, the NAND output is high and clk_out and the TSPC clock rest low.

You can find the figures in three benches, all judged through `tools/divider.py`.

| Bench | Figures | What it runs |
|---|---|---|
| selfbias | settle_ns, phase_margin_deg | vddd ramp with no input, then AC loop gain of both self-biased stages, each broken at its gate and loaded by a copy of that gate |
| divider_speed | div_ratio_3g3 | 300 mV peak to peak at 3.3 GHz through 70 ohm, source cycles for each div8 cycle after 10 ns |
| deadtank | div8_edges, clk_rest_offset_mv | buf_out held at 0.45 V, one copy with en low and one with en raised at 20 ns, 300 ns from a supply ramp |

## Results on the schematic

| Corner | settle_ns | phase_margin_deg | div_ratio_3g3 | div8_edges | clk_rest_offset_mv |
|---|---|---|---|---|---|
| tt | 9.9 | 76.4 | 7.9997 | 0 | 0.0 |
| ss_cold | 16.9 | 66.0 | no value | 0 | 0.0 |
| ss_hot | 12.6 | 71.8 | 8.0004 | 0 | 0.0 |
| ss_hot_bcs | 7.8 | 69.2 | 8.0000 | 0 | 0.0 |
| ff_hot_wcs | 11.0 | 85.1 | 7.9996 | 0 | 0.0 |

At ss_cold the front end does not toggle from 300 mV peak to peak at 3.3 GHz, so divider_speed prints nothing there. From 450 mV, the buffer's planned swing, it still drops more than half of the clock pulses. Mismatch was not run.

## Failures met and their fixes

The first cut put the en-gated NAND straight after the self-biased inverter. Its skew came from a weak stacked pull-down and was only 17 to 57 mV over the corners, and the NAND was too slow to follow the small swing at ss. clk_out did not toggle at ss_hot or ss_cold. The fix moved the skew into the bias of a second self-biased stage (a resistor ratio that tracks the supply) and balanced the NAND.

An inverter biased at mid-supply runs near threshold at ss and 1.08 V (about 2 uA/um at -20 C), so one stage gains only 1 to 1.4 at 3.3 GHz. A DC-coupled chain of such stages amplifies its own threshold offsets until it saturates, so every second stage is AC-coupled and self-biased again. Wider stages did not help, because each one loads the stage before it as much as it gains.

A resistor-loaded NMOS gain stage was tried between the boost inverter and the offset pair (NMOS 3 um in 1 um fingers, 2.4 kOhm rppd load, gate biased through 20 kOhm from a diode replica at a third of the current, AC-coupled on both sides). Its bias does not depend on the inverter thresholds, so it gains at ss_cold. The input stage feedback resistor was halved to 23 kOhm so that the front end settles sooner. With this stage divider_speed passed at every corner (tt 8.0000, ss_cold 7.9994, ss_hot 7.9996, ss_hot_bcs 7.9999, ff_hot_wcs 8.0008), deadtank gave 0 edges and at most 0.005 mV at every corner, and the divider drew 1.42 mA at tt. From 275 mV peak to peak it still divided at ss_cold (8.0036). Two such stages in a row also passed at ss_cold, but the divider then drew 1.9 mA at tt.

It failed selfbias once that bench drove the offset loop from the gain stage, as in the circuit. The offset loop's phase margin fell to 32 deg at tt (35 to 46 deg at the other corners), while the input loop rose to 75 to 80 deg. The coupling capacitor now ends on a low-impedance node, so the offset stage sees nearly its whole value as input capacitance. The margin improved with less capacitance or a smaller feedback resistor, and fell with more of either. At tt a 24 fF coupling capacitor with a quarter of the feedback resistance gave 55 deg, and 13 fF across the feedback resistor gave 59 deg, but each of these stopped the divider at ss_cold. Replacing the sharpening inverter with a resistor-loaded NMOS instead left the offset loop as it was. That version divided at ss_cold (first div8 edge at 20 ns) but not at ss_hot or ss_hot_bcs. The divider was therefore returned to the version in the table.

At ss_cold with the supply already up, the operating point fails because TSPC nodes float at DC. The divider benches start from a supply ramp instead. The push bench, which holds two macros, met the same failure at ss_cold. The configuration now puts a 1 Tohm shunt on every node (`rshunt`), which gives the floating nodes a DC path, and push then converges.

## Open items

- divider_speed at ss_cold from 300 mV, after three attempts (first cut, two self-biased pairs, replica-biased gain stage). The whole chain still divides by exactly 8 at ss_cold in the tune bench, where the buffer gives 650 mV or more. A replica-biased gain stage gives the speed, but the offset pair after it needs a new bias loop (or no loop) to keep 60 deg of phase margin.
- Input load on buf_out and the rest state with mismatch are not measured yet.

## Layout

The divider is drawn by `layout/divider.tcl`, which places the kit's Magic generators and wires them with painted boxes. `make layout` runs it in `build/layout` and then `tools/gds_layers.py`, which adds the EXTBlock and nSD layers that Magic leaves off rhigh. `signoff run signoff/divider.toml` checks DRC, LVS and extraction and simulates the deadtank row on the extracted netlist. You can redraw the picture below with `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tools/plot_layout.py -rd cell=divider`.

![divider layout](../layout/divider.png)

Every transistor sits in one strip, in signal order from the input stage on the left to the div8 driver on the right. NMOS are placed below four Metal2 tracks and PMOS above them, on a 0.51 um stripe grid shared by both rows, so a gate or drain of one net in both rows is one straight wire. Gates reach the tracks on Metal1 and drains on Metal3. The vss and vddd rails carry a continuous substrate tie and n-well tie. The input coupling capacitor sits beside the input stage, with buf_out on its TopMetal1 plate. The second coupling capacitor and the rhigh resistors lie below the strip, each resistor in its own guard ring. The 108 um bias resistor is drawn as six 18 um segments in series, which LVS merges; their five extra pairs of contact heads add about 1.6 kOhm to its 294 kOhm.

| Figure | Value | Source |
|---|---|---|
| Size | 45.9 x 30.1 um | `signoff run signoff/divider.toml` (divider.area_um2 1381.7) |
| Wiring capacitance | 93.5 fF | same run (divider.wiring_fF) |
| Load on buf_out at 2.75 GHz, tt | 21.8 fF extracted, 21.8 fF schematic | AC current into buf_out at 0.45 V, en high |

## Dead tank on the extracted netlist

On the extracted netlist, deadtank gives 77 div8 edges at tt and 11 at ss_cold (0 at the other three corners), against 0 everywhere on the schematic. With the clock stopped low, first_q is driven by neither MP13 nor MN13. The supply ramp leaves it at 0.62 V through the wiring capacitance to vddd, first_out and the clock, and leakage moves it by well under a millivolt in 300 ns. first_out then rests at 0.6 V, so the second stage's clocked devices are all half on and its three inverting nodes ring at about 300 MHz. On the schematic the device capacitance alone happened to pull first_q to a rail. The flaw is in the circuit, not the drawing: any stage whose q floats near mid-supply with its clock stopped does the same.

A weak keeper on each stage's q (an inverter of w 0.15 um and l 1 um from the stage's out back to q) was tried by adding it to the extracted netlist and running the deadtank and divider_speed decks on it at each corner. At tt first_q falls to 0 V within 5 ns of the ramp and first_out rests at vddd.

| Corner | div8_edges | div_ratio_3g3 |
|---|---|---|
| tt | 0 | 7.9994 |
| ss_cold | 1 (one stage flips at 84.5 ns) | no value, as on the schematic |
| ss_hot | 0 | 8.0004 |
| ss_hot_bcs | 0 | 8.0071 |
| ff_hot_wcs | 0 | 7.9993 |

The keeper is not in `cells/divider.spice`. A stronger one would settle sooner at ss_cold, but it also slows the first stage, which already moves the ratio at ss_hot_bcs from 8.0001 to 8.0071.
