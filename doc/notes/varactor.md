# Tuning varactor

The varactor block sets the tank's tuning range. XV1 is 385 accumulation-mode units of sg13_lv_pmos (w 2 um, l 0.35 um, one finger each) with drain, source and n-well on vss and every gate on the internal node gates. XCB, a 15 pF cap_cmim, blocks DC between ind_tune and gates. XRT (rppd 1 um by 16 um) feeds vtune to the gates, and XRH (rppd 1 um by 12 um) holds ind_tune at vhold. As vtune rises the units move into accumulation, so the capacitance at ind_tune rises and the frequency falls.

## Layout

`layout/varactor.tcl` draws the block from the kit's Magic generators and wires it with painted boxes and via stacks. The unit count, the number of finger rows, the capacitor array and both resistors are variables at the top of the script. `make layout` runs it in `build/layout` and then adds EXTBlock to the rppd cells with `tools/gds_layers.py`. You can redraw the picture below with `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tools/plot_layout.py -rd cell=varactor`.

![varactor layout](../layout/varactor.png)

The units sit at the bottom in three rows of 129, 128 and 128 fingers on a 0.73 um pitch. Each row is one generated device with two more fingers than it has units and with `conn_gates 0`. The end fingers are dummies whose gates are tied on Metal1 to the outer vss stripe, and LVS drops them as shorted devices. The rows share one n-well. An n+ tap strip runs 0.35 um below the diffusion of every row, so every finger has a well tie along its whole width, and its Metal1 rail also joins every source and drain stripe. The gate contacts are on the other side of each row, strapped on Metal1 and Metal2 with a via on each contact.

Magic extracts capacitance only, so gate resistance appears in no simulation. To keep it low anyway, Metal2 spines join every gate strap at both ends of the rows and rise to a Metal5 bar under the capacitor's bottom plates. A strap fed from both ends adds a twelfth of its end-to-end resistance in series with its row, against a third when fed from one end. Substrate ties run in a ring around the block and in bars on both sides of the rows and above them.

XCB is the generator's 4 by 3 array of 28.85 um units on a 30.65 um pitch, because the generator stops at 30 um a side. The generator joins each column with tabs. A Metal5 bar along the bottom joins the bottom plates (gates) and a 2 um TopMetal1 bar along the top joins the top plates (ind_tune). The twelve units hold 9,988 um2 against the schematic's 10,000 um2 (15.04 pF against 15.02 pF in the kit's model, 1.5 fF/um2 and 0.04 fF/um of perimeter). LVS merges them into the schematic's single device within its 1 % tolerance, so `cells/varactor.spice` keeps one XCB. XRT stands beside the finger rows with its gate end on the left spine. XRH stands beside the top row of capacitors, and its ind_tune end is stacked from Metal1 up to the TopMetal1 bar.

| Pin | Layer | Place |
|---|---|---|
| ind_tune | TopMetal1 | top plate bar, middle of the top edge |
| vtune | Metal2 | left edge, near the bottom |
| vhold | Metal2 | left edge, near the top |
| vss | Metal1 | substrate tie ring, middle of the bottom edge |

## Parasitics

The figures below are from Magic's extraction of the block (`build/extracted/varactor.spice`). The plate figures come from the same Magic commands run on the generator's 4 by 3 array alone. The bottom plate shields most of the top plate from the substrate, so the top plate carries a fifth of the bottom plate's parasitic.

| Capacitance | Whole block | Plates alone | Wiring |
|---|---|---|---|
| ind_tune to vss | 21.70 fF | 18.25 fF | 3.45 fF |
| gates to vss | 253.5 fF | 90.86 fF | 162.6 fF |
| ind_tune to gates, beside XCB | 38.53 fF | 33.78 fF | 4.75 fF |
| ind_tune to vhold | 0.005 fF | | |
| gates to vhold | 0.012 fF | | |
| vtune to vss | 0.51 fF | | |
| vhold to vss | 0.50 fF | | |

The wiring on ind_tune must stay below 25 fF, so that the tank node is not loaded beyond the plate. Most of the wiring on gates is fringe between the gate poly, its contacts and the vss stripes of each finger, about 0.42 fF for each unit. Magic also gives each resistor body its own floating net, with 3.04 fF (XRT) and 2.21 fF (XRH) to vss, which the netlist leaves unconnected.

| Figure | Value |
|---|---|
| Size | 128.26 um by 110.36 um, 14,155 um2 |
| Wiring capacitance (varactor.wiring_fF, plates included) | 320.6 fF |

## Results

`signoff/varactor.toml` is of kind analog and signs off the drawn block alone on its extracted netlist. Its bench, `benches/varactor_cv.sp`, drives vtune from a DC source through 100 ohm, holds vhold at 0.9 V and sweeps vtune from 0.1 V to 1.1 V in 50 mV steps. At each step it reads the admittance at ind_tune at 2.75 GHz from an AC current source. Its row requires that the capacitance never falls from one step to the next, so that Kvco keeps one sign. The bench also prints the lowest and highest capacitance, their ratio and Q at 0.1 V and 1.1 V.

| Corner | C min (pF) | C max (pF) | Ratio | Falling steps | Q at 0.1 V | Q at 1.1 V |
|---|---|---|---|---|---|---|
| tt | 1.429 | 2.912 | 2.038 | 0 | 26.4 | 7.59 |
| ss_cold | 1.412 | 2.904 | 2.056 | 0 | 27.9 | 7.72 |
| ss_hot | 1.434 | 2.913 | 2.032 | 0 | 27.2 | 7.69 |
| ss_hot_bcs | 1.408 | 2.808 | 1.995 | 0 | 24.6 | 7.85 |
| ff_hot_wcs | 1.474 | 3.025 | 2.052 | 0 | 27.2 | 7.30 |
| tt, schematic | 1.195 | 2.719 | 2.276 | 0 | 21.1 | 6.80 |

The extracted block reads 0.23 pF more than the schematic at 0.1 V and 0.19 pF more at 1.1 V, and its ratio falls from 2.28 to 2.04. Nearly all of the difference is the 254 fF from gates to vss, seen through XCB, with the 22 fF on ind_tune. These capacitances are lossless, so Q rises with them. The schematic carries neither, so the tank's band on the extracted block sits lower than on the schematic, and the unit count may need to move.

## Failures met and their fixes

An n-well tap 0.25 um from the diffusion, where the generator's own guard ring puts it, failed Magic's pFET to tap space (pSD.i with pSD.d1, 0.33 um). The tap now lies 0.35 um below the diffusion.

The substrate tie bars beside the rows first started just above the ring, which left their contacts 0.14 um from the ring's contacts (Cnt.b). The bars now overlap the ring, so the contact areas merge.

The right tie bar first lay inside the n-well edge (NW.f). It now sits 0.4 um outside the well, as the left bar does.

The first flow ran `signoff extract` and then a project script that put every MOS of the extraction in RF mode, and named that netlist in the configuration's `extracted` key. signoff refused the key while the file did not exist, and the script refused the netlist, because signoff's extraction already copies `rfmode=1` and `pre_layout=0` from the schematic onto every extracted finger. The script and the key were removed, and the block is signed off on signoff's own extraction (`signoff extract CONFIG CELL` writes it to `build/extracted/CELL.spice`).