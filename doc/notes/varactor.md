# Tuning varactor

The varactor block sets the tank's tuning range. XV1 is 181 accumulation-mode units of sg13_lv_pmos (w 4 um, l 0.35 um, one finger each) with drain, source and n-well on vss and every gate on the internal node gates. XCB, a 15 pF cap_cmim, blocks DC between ind_tune and gates. XRT (rppd 1 um by 16 um) feeds vtune to the gates, and XRH (rppd 1 um by 12 um) holds ind_tune at vhold. As vtune rises the units move into accumulation, so the capacitance at ind_tune rises and the frequency falls.

## Layout

`layout/varactor.tcl` places the capacitor and both resistors from the kit's Magic generators, paints the finger rows, and wires the block with painted boxes and via stacks. The unit count, the number of finger rows, every size in a row, the capacitor array and both resistors are variables at the top of the script. `make layout` runs it in `build/layout` and then adds EXTBlock to the rppd cells with `tools/gds_layers.py`. You can redraw the picture below with `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tools/plot_layout.py -rd cell=varactor`.

![varactor layout](../layout/varactor.png)

The units sit at the bottom in three rows of 61, 60 and 60 fingers on a 0.73 um pitch, with a dummy gate at each end of a row. The rows are painted by the script rather than generated, so that no source or drain metal runs beside a gate. Each p+ stripe has one contact, at its lower end, and a 0.16 um Metal1 stub from it down to the n+ tap rail below the row. In accumulation the electrons under the gates come through the n-well from its taps, so the stripes only have to sit at vss. Each gate has its poly contact above the diffusion, with a Metal1 pad and a via to a 0.5 um Metal2 strap. The dummy gates are tied up to the next tap rail, and LVS drops them as shorted devices.

The rows share one n-well with four n+ taps, one below each row and one above the top row. Every finger therefore has a tap 0.35 um below its diffusion and another 1.2 um above it, beyond the gate strap, so no point of a gate lies more than 2 um along the finger from a diffusion end. The RF model's well resistance falls as the finger widens, so it cannot show the longer path through the well that a wider finger has, and fingers wider than 4 um were not kept for that reason (see Array overhead).

Magic extracts capacitance only, so gate resistance appears in no simulation. Metal2 spines join every gate strap at both ends of the rows and rise to the bottom plate sheet of the capacitor. A strap fed from both ends adds a twelfth of its end-to-end resistance in series with its row. At 88 mohm per square (Magic's Metal2 value) each 48 um strap adds about 0.7 ohm, and the three rows together about 0.24 ohm. Substrate ties run in a ring around the block and in bars on both sides of the rows and above them.

XCB is the generator's 4 by 3 array of 28.85 um units on a 30.65 um pitch, because the generator stops at 30 um a side. The generator joins each column with tabs. A Metal5 sheet over the whole array, reaching down to the spines, joins the bottom plates (gates), and a 2 um TopMetal1 bar along the top joins the top plates (ind_tune). The sheet fills the 0.6 um gaps that the generator leaves between the bottom plates. The twelve units hold 9,988 um2 against the schematic's 10,000 um2 (15.04 pF against 15.02 pF in the kit's model, 1.5 fF/um2 and 0.04 fF/um of perimeter). LVS merges them into the schematic's single device within its 1 % tolerance, so `cells/varactor.spice` keeps one XCB. XRT stands beside the finger rows with its gates end on the left spine. XRH stands beside the top row of capacitors, and its ind_tune end is stacked from Metal1 up to the TopMetal1 bar.

| Pin | Layer | Place |
|---|---|---|
| ind_tune | TopMetal1 | top plate bar, middle of the top edge |
| vtune | Metal2 | left edge, near the bottom |
| vhold | Metal2 | left edge, near the top |
| vss | Metal1 | substrate tie ring, middle of the bottom edge |

## Parasitics

The figures below are from signoff's extraction of the block (`python3 tools/net_caps.py build/extracted/varactor.spice gates ind_tune vtune vhold`). The plate figures come from Magic's extraction of the generator's 4 by 3 array alone, without the sheet. The bottom plate shields most of the top plate from the substrate, so the top plate carries a fifth of the bottom plate's parasitic.

| Capacitance | Whole block | Plates alone | Rest of the block |
|---|---|---|---|
| gates to vss | 149.25 fF | 90.86 fF | 58.39 fF |
| ind_tune to vss | 19.98 fF | 18.25 fF | 1.73 fF |
| ind_tune to gates, beside XCB | 51.09 fF | | |
| gates to vhold | 0.012 fF | | |
| vtune to vss | 0.51 fF | | |
| vhold to vss | 0.50 fF | | |

The wiring on ind_tune must stay below 25 fF, so that the tank node is not loaded beyond the plate. The wiring on gates is 0.32 fF for each unit. Most of it is the units' own poly: the gate heads and ends over the well, and the fringe of each gate edge, which grows with the finger's width. The straps and stubs add less, as a strap from 0.3 to 0.9 um wide moves the total by 3.7 fF. Magic also gives each resistor body its own floating net, with 3.08 fF (XRT) and 2.21 fF (XRH) to vss, which the netlist leaves unconnected.

| Figure | Value |
|---|---|
| Size | 128.26 um by 118.36 um, 15,181 um2 |
| Wiring capacitance (varactor.wiring_fF, plates included) | 227.1 fF |

## Array overhead

The capacitance on gates that does not tune sets how far the block's ratio falls below the schematic's, and the tuning range is the design's binding limit. The generated rows of 320 units of 2 um, with contacts along every source and drain stripe, a tap rail over the gate ends and Metal1 and Metal2 gate straps, gave 227 fF from gates to vss. Of that, 91 fF is the bottom plate and 0.42 fF for each unit is wiring. The generator draws its stripe contacts at the middle of the stripe whatever their coverage, so a short contact still needs Metal1 along half the stripe to reach a rail, and the generated rows were replaced.

Each row below changes the variables named in layout/varactor.tcl from the committed values (181 units of 4 um, 3 rows, gate_strap 0.5, head_clearance 1.2, tap_space 0.35), with XV1's w and m in cells/varactor.spice to match. The Metal3 row adds a Metal2 to Metal3 stack along each strap, and the row without the sheet joins the bottom plates with a Metal5 bar and column tabs instead. Each was built with `make layout extract` and measured with `python3 tools/net_caps.py build/extracted/varactor.spice gates ind_tune` and `signoff sim signoff/varactor.toml varactor_cv --corner tt --samples 0`.

| Units | Finger (um) | Change | gates to vss (fF) | C min (pF) | C max (pF) | Ratio | Q at 1.1 V |
|---|---|---|---|---|---|---|---|
| 320 | 2 | generated rows, before this change | 227.12 | 1.2243 | 2.5149 | 2.054 | 7.32 |
| 328 | 2 | unit_w 2 | 168.58 | 1.1975 | 2.5224 | 2.106 | 7.19 |
| 181 | 4 | committed rows, without the Metal5 sheet | 148.68 | 1.1805 | 2.5098 | 2.126 | 7.52 |
| 182 | 4 | one more unit | 148.90 | 1.1859 | 2.5209 | 2.126 | 7.53 |
| 125 | 6 | unit_w 6 | 141.55 | 1.1745 | 2.5025 | 2.131 | 7.38 |
| 96 | 8 | unit_w 8 | 139.04 | 1.1776 | 2.5075 | 2.129 | 7.08 |
| 181 | 4 | gate_strap 0.3 | 147.63 | 1.1796 | 2.5091 | 2.127 | 7.52 |
| 181 | 4 | gate_strap 0.9 | 151.32 | 1.1827 | 2.5116 | 2.124 | 7.53 |
| 181 | 4 | head_clearance 0.8 | 150.90 | 1.1824 | 2.5114 | 2.124 | 7.53 |
| 181 | 4 | head_clearance 1.6 | 148.15 | 1.1801 | 2.5095 | 2.127 | 7.52 |
| 181 | 4 | gate_strap 0.3, head_clearance 0.6 | 153.96 | 1.1850 | 2.5135 | 2.121 | 7.54 |
| 181 | 4 | tap_space 0.6 | 148.28 | 1.1802 | 2.5096 | 2.126 | 7.52 |
| 181 | 4 | rows 2 | 148.19 | 1.1801 | 2.5095 | 2.127 | 7.52 |
| 181 | 4 | rows 4 | 149.72 | 1.1814 | 2.5106 | 2.125 | 7.53 |
| 181 | 4 | Metal3 strap over the Metal2 strap | 154.02 | 1.1851 | 2.5136 | 2.121 | 7.54 |
| 181 | 4 | Metal5 sheet under the DC block (committed) | 149.25 | 1.1792 | 2.5086 | 2.128 | 7.52 |

Painting the rows with one contact per stripe took the wiring from 0.42 to 0.24 fF for each 2 um unit. Wider fingers then share the fixed gate head among more width, but the RF model gives a wide finger less capacitance per um. At 1.1 V, `benches/cv.sp` reads 8.58 fF for a 2 um unit and 15.56 fF for a 4 um one, which is 3.5 fF/um plus 1.6 fF a finger. The ratio therefore gains only 0.005 from 4 um to 6 um and 0.003 at 8 um, while the path through the well grows. Q at 1.1 V stays within 4 % of the generated rows' 7.32 at every width tried. Gate straps and tap spacing move the ratio by a few thousandths. A gate pad or strap 0.23 um from the next tap rail costs 2 to 6 fF. The Metal5 sheet adds 0.6 fF on gates but takes 1.9 fF off ind_tune.

The bottom plate was kept on gates. Moving it to ind_tune was tried on an earlier extraction of 180 units (head_clearance 0.8) by moving the bottom plate's 90.86 fF to ind_tune and the top plate's 18.25 fF to gates. The ratio went from 2.124 to 2.123 and the capacitance on ind_tune to vss rose to 94.5 fF, far above the 25 fF allowed there.

## Results

`signoff/varactor.toml` is of kind analog and signs off the drawn block alone on its extracted netlist. Its bench, `benches/varactor_cv.sp`, drives vtune from a DC source through 100 ohm, holds vhold at 0.9 V and sweeps vtune from 0.1 V to 1.1 V in 50 mV steps. At each step it reads the admittance at ind_tune at 2.75 GHz from an AC current source. Its row requires that the capacitance never falls from one step to the next, so that Kvco keeps one sign. The bench also prints the lowest and highest capacitance, their ratio and Q at 0.1 V and 1.1 V.

| Corner | C min (pF) | C max (pF) | Ratio | Falling steps | Q at 0.1 V | Q at 1.1 V |
|---|---|---|---|---|---|---|
| tt | 1.179 | 2.509 | 2.128 | 0 | 22.7 | 7.52 |
| ss_cold | 1.163 | 2.492 | 2.144 | 0 | 23.9 | 7.67 |
| ss_hot | 1.181 | 2.501 | 2.118 | 0 | 23.5 | 7.64 |
| ss_hot_bcs | 1.164 | 2.423 | 2.083 | 0 | 21.2 | 7.73 |
| ff_hot_wcs | 1.217 | 2.604 | 2.140 | 0 | 23.6 | 7.26 |
| tt, schematic | 1.030 | 2.380 | 2.311 | 0 | 19.2 | 6.93 |

The corner rows are from `signoff run signoff/varactor.toml`. The schematic row is the same bench run with ngspice on cells/varactor.spice in place of the extraction. The extracted block reads 0.15 pF more than the schematic at 0.1 V and 0.13 pF more at 1.1 V, and its ratio falls from 2.31 to 2.13. Nearly all of the difference is the 149 fF from gates to vss, seen through XCB, with the 20 fF on ind_tune. These capacitances are lossless, so Q rises with them.

## Failures met and their fixes

An n-well tap 0.25 um from the diffusion, where the generator's own guard ring puts it, failed Magic's pFET to tap space (pSD.i with pSD.d1, 0.33 um). The tap now lies 0.35 um below the diffusion.

The substrate tie bars beside the rows first started just above the ring, which left their contacts 0.14 um from the ring's contacts (Cnt.b). The bars now overlap the ring, so the contact areas merge.

The right tie bar first lay inside the n-well edge (NW.f). It now sits 0.4 um outside the well, as the left bar does.

The first flow ran `signoff extract` and then a project script that put every MOS of the extraction in RF mode, and named that netlist in the configuration's `extracted` key. signoff refused the key while the file did not exist, and the script refused the netlist, because signoff's extraction already copies `rfmode=1` and `pre_layout=0` from the schematic onto every extracted finger. The script and the key were removed, and the block is signed off on signoff's own extraction (`signoff extract CONFIG CELL` writes it to `build/extracted/CELL.spice`).

A Metal2 gate strap 0.2 um wide, the width of the via under it, gave 724 Magic DRC errors (M2.c1, Metal2 must overlap Via1 by 0.045 um on two opposite sides). The strap must be at least 0.3 um wide, with 0.05 um beyond each via.

Cutting the generator's source and drain contact coverage (diffcov) left each stripe's contact at its middle, away from a tap rail that lay over the stripe ends, so the rail no longer joined the stripes. The rows are now painted by the script, with each stripe's one contact at its tap end and a Metal1 stub down to the rail.
