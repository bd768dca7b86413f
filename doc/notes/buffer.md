# Output buffer

The buffer is an NMOS source follower (XMF) on ind_gate, with a 7-finger NMOS tail (XMFT, 0.35 mA) that mirrors the bias block's buffer diode. XCC couples the gate node to the follower's gate (bg), and XRB holds bg at vdd. buf_out drives the divider's coupling capacitor.

## Layout

`layout/buffer.tcl` draws the block from the kit's Magic generators and wires it with painted boxes and via stacks. Every device size is a variable at the top of the script. `make layout` runs it in `build/layout`, where it writes `buffer.gds`, and then adds the resistor layers with `tools/gds_layers.py`. The picture `doc/layout/buffer.png` comes from `tools/plot_layout.py`.

XCC sits at the left with its top plate (TopMetal1) on ind_gate, and the ind_gate label is on the plate itself, so the node has no wire of its own. The generator makes Metal5 the bottom plate. Magic extracts 1.95 fF from the top plate to the substrate and 3.32 fF from the bottom plate, for a lone 14 um by 14 um cap_cmim, so the schematic's order (ind_gate first) is kept. The bottom plate reaches the follower's gate strap through a Metal5 tab and one via stack.

The follower sits above the tail in one column. A Metal2 plate, as wide as the follower and about 3 um long, joins its sources to the tail's drains and runs on to the buf_out pin. The tail's sources and drains alternate finger by finger (it had 16 fingers when the figures below were taken; it now has 7), and the sources drop onto the vss rail, which is also the substrate tie under the tail. XRB is six segments of 6 um in series beside the follower, with both ends at the top, and LVS merges them back into the schematic's 36 um.

| Pin | Layer | Place |
|---|---|---|
| ind_gate | TopMetal1 | XCC's top plate, left |
| vbuf | Metal1 | tail gate strap, right edge |
| buf_out | Metal2 | tail drain strap, right edge |
| vdd | Metal1 | rail between tail and follower, right edge |
| vss | Metal1 | substrate tie rail, right edge |

## Results

`signoff/buffer.toml` is of kind analog and signs off the drawn buffer alone. Its bench, `benches/buffer_swing.sp`, drives ind_gate with 1.2 V peak to peak at 2.75 GHz around 0.85 V through 20 ohm, biases vbuf from 50 uA into a one-finger diode behind 2 kOhm and 0.3 pF, and loads buf_out with 30 fF for the divider's input and 15 fF of wire. The deck prints no figure unless the swing over 17 to 20 ns is within 2 % of that over 11 to 14 ns.

| Figure | Value |
|---|---|
| Area | 476.85 um2 (31.3 um by 15.2 um) |
| Extracted capacitance from ind_gate to vss | 1.82 fF |
| Extracted capacitance from bg to vss | 5.24 fF |
| Swing at buf_out, extracted, worst corner | 758.3 mV at ss_hot_bcs (limit 300 mV) |
| Swing at buf_out, tt, extracted and schematic | 806.7 mV and 842.8 mV |

The 30 fF load was checked against the divider's own input stage and boost inverter behind its 8u by 8u cap_cmim. At tt on the schematic that load gave 841.4 mV against 842.8 mV.

## Failures met and their fixes

The resistor generator's default via stacks leave a Metal2 pad of 0.133 um2 at each end, below the 0.144 um2 minimum (M2.d). The script asks for `vias 0` and joins the segments on Metal1.

A Metal1 jumper drawn to the pad's nominal height left a 5 nm notch against the generator's pad (M1.b). The jumpers now overlap each pad by 10 nm at both edges.

With the generator's own eight-segment array (nx 8, 0.48 um between bodies), the EXTBlock that `tools/gds_layers.py` grows over each poly left gaps of 0.12 um at the heads, against a minimum space of 0.31 um (EXTB.b). Separate cells on a 1.25 um pitch keep the salicide blocks, and the EXTBlock over them, 0.35 um apart.

A first bench loaded buf_out with the divider's own stages, listed as cells without a layout. An analog configuration fails a row whose bench uses such cells, so the bench now loads buf_out with the equivalent capacitance.
