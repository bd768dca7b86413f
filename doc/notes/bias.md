# Bias block

The bias block mirrors the 50 uA reference at iref into the core tail (100 uA into a diode that is one finger of the 48-finger tail), the buffer tail (50 uA, one of 7 fingers) and the gate replica (100 uA), which sets vgate. The headroom bench (`benches/headroom.sp`) prints the cycle minimum of V_DS - V_DSAT of every mirror and tail device over the settled part of an enable transient at code 0 and vtune 1.1 V, where the swing is largest.

## Mirror units in triode at ss_cold

The first cut used 16u/1u PMOS mirror units. At ss_cold they ran at about 0.27 V of overdrive, so V_DSAT was 0.24 V, while the 0.15 V across rc gave them only 0.20 V. Every mirror unit sat 35 to 42 mV inside triode, against the 50 mV of margin that the design review asks for.

Fix: the units and cascodes are three times wider (48u per unit). V_DSAT falls to about 0.16 V, and rc is 4.5 kOhm (0.22 V). The reference, buffer mirror and buffer cascode now keep 83 to 121 mV at ss_cold.

## No room for the tail cascode

The core tail diode sits near 0.7 V at ss_cold. A cascode between it and the mirror unit could not keep both devices 50 mV out of triode at any value of rc. With rc at 3.9 kOhm the cascode had 50 mV and the unit 57 mV at ss_cold, but the cascode fell to -5 mV at ss_hot. Widening the diode and the tail lowers the diode voltage, but the wider tail adds conductance and capacitance at the source node. That run lost 3 % of negres at ss_hot and raised the supply current to 5.99 mA with mismatch.

Fix: the tail branch has a plain PMOS output, like the replica branch. It keeps 240 mV at ss_cold. Pushing stays at 2.7 to 25 MHz/V (push bench at ss_cold, tt and ff_hot_wcs).

## Replica output still in triode

vgate must be about 0.96 V at ss_cold so that the core tail stays out of triode. M31, the PMOS that feeds the replica, then has 0.13 V across it against a V_DSAT of 0.18 V, and it sits about 98 mV inside triode (106 mV at ss_hot). Lowering vgate to give M31 its margin starved the tail instead. With a 1.3 kOhm replica resistor the tail's output conductance rose from 1.9 to 2.7 mS, and negres at ss_hot fell from 2.09 to 2.03. Dropping the resistor further and doubling the tail gave M31 64 mV of margin, but negres at ss_hot fell to 1.93, below the limit of 2.

This is left open. The supply of 1.08 V does not hold M31's saturation, the core tail's headroom and M1's Vgs at once. M31 in triode makes vgate depend on vdd, but the measured pushing is low, so the effect is small.

## Devices that leave saturation by design

M1 goes into triode at each gate peak (130 to 200 mV inside), because the gate swings about 1.8 V peak to peak. The buffer follower does too, because its gate is biased at vdd and swings above it. The buffer tail leaves saturation at each trough of buf_out. All three are large-signal effects of a current-limited oscillator and a follower driven hard. The buffer still gives 650 mV peak to peak or more at every corner.

## Layout

`layout/bias.tcl` draws the block from the kit's Magic generators and wires it with painted boxes and via stacks. Every device size is a variable at the top of the script. `make layout` writes `build/layout/bias.gds`, and `signoff run signoff/bias.toml` checks DRC, LVS and extraction and runs the tail finger row on the extracted netlist. You can redraw the picture with `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tools/plot_layout.py -rd cell=bias`.

![bias layout](../layout/bias.png)

The six PMOS mirror units (XMR1, two of XM11, XM21 and two of XM31) form one row of 36 fingers of 8u by 1u across the middle of the block. Each unit has its own source resistor, so neighbouring fingers of different units share no net, and every finger is drawn as its own diffusion on a 1.9 um pitch. Every finger therefore has the same neighbours, and two dummy fingers at each end, with gate, source and drain on vdd, give the outer ones the same. The west half of the row repeats XM31, XM11, XMR1, XM11, XM31, XM21 three times and the east half is its mirror image, so each unit has its centroid in the middle of the row and as many fingers with the source on the west side as on the east. Sources rise on Metal2 to four Metal3 tracks above the row, drains drop on Metal1 to four Metal2 tracks below it, and the nref gate strap runs along the top of the row.

The cascodes XMR2 and XM22 form a second row of 12 fingers of 8u by 0.5u, centred under the mirror, in the order XMR2, XM22 three times and then mirrored, with two dummy fingers at each end. Metal3 links at its west end join the mirror's mr and m2 tracks to its own, and a Metal3 riser in the middle of the mirror row takes nref from the cascode drains to the gate strap.

The source resistors stand above the source tracks in one row of 1 um wide rppd segments on a 1.75 um pitch: dummy, XRS3, XRS1, XRSR, XRS2, XRS1, XRS3, dummy. XRS1 and XRS3 are each two segments in parallel, which LVS merges into the schematic's 2 um width, so XRSR and XRS2 sit on either side of the centre with XRS1 around them. The rppd generator has no dummy option, so the dummies are plain segments with both heads on vdd, and LVS drops them. The upper heads share a vdd rail, and each lower head drops on Metal4 to its source track.

XMTD and XMBD are each drawn in one diffusion with two dummy fingers on either side, at the pitch of the tail they bias (1.38 um for the core tail, 0.88 um for the buffer tail), so the diode's edges see what a finger inside that tail sees. The dummies on the source side are tied to vss. On the drain side the dummies have their gates on the drain as well, so all their terminals are on one net and LVS drops them.

The west region holds XMTD, XRTL, XMOT, the replica XMGR and XRGR, and the east region holds XMBD, XRBL, XMOB and the enable inverter, with XIEP in its own n-well. XRC lies across the block under the cascode row. XCTL and XCBL sit in the top corners. Their bottom plates reach vss through Metal3 risers along the block's edges, and their top plates are fed from Metal4 risers through TopVia1 pads just below the plates. Substrate ties run under each NMOS group and along the bottom edge, and each of the three n-wells has its own tap.

| Pin | Layer | Place |
|---|---|---|
| iref | Metal2 | east edge, on the line from XRC's east head |
| en | Metal1 | east edge, inverter gate strap |
| vgate | Metal2 | west edge, end of the vgate drain track |
| vtail | Metal2 | west edge, on the line from XRTL's lower head |
| vbuf | Metal2 | foot of the vbuf riser, east side |
| vdd | Metal1 | west end of the mirror's tap rail |
| vss | Metal1 | west end of the bottom substrate rail |

### Results

`benches/bias_currents.sp` sinks 50 uA from iref through a current source with 1 MOhm across it and holds en at vdd through 1 kOhm. It loads vtail with one core tail finger (8u by 1u) and vbuf with one buffer tail finger (5u by 0.5u), both with their drains at 0.45 V, and vgate with 1 MOhm. The row asks for 90 to 110 uA in the core tail finger at every corner. The block measures 76.78 um by 51.96 um (3989.5 um2), and its wiring adds 336.7 fF in all. Of that, 38.3 fF is on vgate (`python3 tools/net_caps.py build/signoff/bias/netlists/bias.spice vgate`).

| Corner | Tail finger | Buffer finger | vgate | Supply current |
|---|---|---|---|---|
| tt | 102.24 uA | 50.60 uA | 0.932 V | 344.0 uA |
| ss_cold | 99.66 uA | 49.01 uA | 0.957 V | 319.0 uA |
| ss_hot | 99.60 uA | 49.70 uA | 0.923 V | 321.9 uA |
| ss_hot_bcs | 100.62 uA | 49.76 uA | 0.886 V | 330.6 uA |
| ff_hot_wcs | 103.47 uA | 52.12 uA | 0.902 V | 348.5 uA |

These are extracted figures from `signoff sim signoff/bias.toml bias_currents --corner CORNER --samples 0`. On the schematic (`--schematic`) the tail finger reads 99.38 uA at ss_cold. With 8 mismatch samples at tt (`--samples 8`) the tail finger spans 99.85 to 105.49 uA (sigma 1.99 uA), the buffer finger 48.28 to 54.64 uA (sigma 2.49 uA) and vgate 0.926 to 0.939 V.

The supply current exceeds the 300 uA that the four branches are sized for, because the replica branch carries about 143 uA at tt (0.33 V across XRGR). This is M31 in triode, the open item described above.

### Failures met and their fixes

The via stacks first took their via areas 0.06 um inside each pad, which leaves 0.18 um in a 0.3 um pad, and Magic cuts no via in an area under 0.2 um. LVS then found 34 nets against 18, with the source resistors' lower heads and the vdd drops open. The via areas now lie 0.05 um inside the pads.

A TopMetal1 strap centred on a TopVia1 pad outside the capacitor's top plate overlapped the plate's edge with a 0.5 um wide step (TM1.a, 1.64 um). The pads now sit 1.62 um inside the plate's west or east edge, so each strap lies within the plate's width.

The nref riser first ended flush with its Via2 on the cascode track (M3.c1). It now runs 0.15 um past the via.

XIEP's tap pad, drawn along the tap strip, came 0.18 um from the vbuf wire on Metal2 (M2.b, 0.21 um). It is now drawn across the strip.
