# Band-select bank

The bank switches capacitance onto both ends of the tank from the static code on band0 and band1. Each of its four units is a cap_cmim with its top plate on a tank node, in series with an RF-mode NMOS switch to vss. XC0 and XC1 sit on ind_tune and move the top of each band, while XG0 and XG1 sit on ind_gate and move the bottom. The band1 units are twice the band0 units, so the code counts up in equal steps. An off switch's drain is held at vbank (0.45 vdd) through its own 200 kOhm rhigh, and vbank comes from the XRBT and XRBB divider with XCBK as its RF ground.

| Unit | Capacitor | Switch | Drain | Gate |
|---|---|---|---|---|
| tuning, band0 | XC0, 8.5 x 8.5 um | XS0, 16 units of two 2 um fingers | drain0 | band0 |
| tuning, band1 | XC1, 12 x 12 um | XS1, 32 units | drain1 | band1 |
| gate, band0 | XG0, 5.1 x 5.1 um | XGS0, 8 units | gdrain0 | band0 |
| gate, band1 | XG1, 7.25 x 7.25 um | XGS1, 16 units | gdrain1 | band1 |

The units were re-sized after the first drawing, when the tank was re-centred on the extracted blocks; the layout figures further down are from the first drawing.

## Layout

`layout/band_bank.tcl` places the kit's Magic generators and wires them with painted boxes and vias. Every device size, the rows of each switch and the contact cover of the switch stripes are variables at the top of the script. `make layout` writes `build/layout/band_bank.gds`, and `signoff/band_bank.toml` signs off signoff's extraction of it, `build/extracted/band_bank.spice`.

![band bank layout](../layout/band_bank.png)

The block is a row of four columns, with the tuning side on the left, the bias network in the middle and the gate side on the right. In each column the capacitor sits above its switch, and the switch rows lie directly under the bottom plate. A Metal5 sheet continues the bottom plate down over the rows, and each row's drains reach it through a Metal2 to Metal4 strap with via arrays along its length. The drain resistor stands beside its unit, with its lower end lifted to the plate and its upper end on the vbank rail (Metal2) along the top edge. XRBT, XRBB and XCBK fill the middle. The two plates of each side are joined by a TopMetal1 bridge, and each tank port is a TopMetal1 tab at its own edge of the block.

Every switch row has its gates at the bottom and its sources on the substrate tie rail above it. The gates reach band0 and band1, which run as Metal2 tracks along the bottom edge, through a Metal3 riser at the left end of each unit. The band wiring therefore stays more than 3 um below the tank plates and every resistor.

| Pin | Layer | Place |
|---|---|---|
| ind_tune | TopMetal1 | tab from XC1's top plate, left edge |
| ind_gate | TopMetal1 | tab from XG1's top plate, right edge |
| band0, band1 | Metal2 | tracks along the bottom edge, labelled at the left edge |
| vdd | Metal1 | upper end of XRBT, top edge |
| vss | Metal1 | lower tie rail, left edge |

## Results

The figures below are from `signoff run signoff/band_bank.toml`, which ends with SIGNOFF PASS (DRC, LVS, extraction and the row at five corners), and from `python3 tools/net_caps.py build/extracted/band_bank.spice NET ...`. A plate figure is Magic's extraction of a lone cap_cmim of the same size.

| Figure | Value |
|---|---|
| Size | 98.56 um by 25.60 um, 2523.1 um2 |
| Wiring capacitance, whole block | 173.8 fF |
| ind_tune to vss | 3.58 fF, of which 3.32 fF are the XC0 and XC1 top plates (budget 15 fF for the wiring) |
| ind_gate to vss | 1.92 fF, of which 1.45 fF are the XG0 and XG1 top plates (budget 10 fF for the wiring) |
| drain0, drain1 to vss | 10.3 fF, 19.2 fF |
| gdrain0, gdrain1 to vss | 4.6 fF, 7.7 fF |

Most of each drain's figure is not wiring that the script draws. The bottom plate gives 2.1 fF (XC0) and 3.3 fF (XC1), and the sidewall between the generator's source and drain stripes gives about 0.14 fF per finger. The sheet, straps, vias and resistor head add 3.8 fF to drain0, 7.2 fF to drain1, 2.1 fF to gdrain0 and 3.1 fF to gdrain1. Beyond what the lone plates show, ind_tune sees 0.47 fF to the drains and 0.27 fF to the inner nets of the drain resistors, and ind_gate 0.39 fF and 0.15 fF. Each tank node sees at most 0.02 fF to band0 and band1 together. No capacitance from vbank to either band net is extracted.

The bench `benches/bank_steps.sp` holds both tank nodes at 0.9 V through 1 GOhm, drives band0 and band1 through 1 kOhm at each code, and injects 1 A of AC current into one node of each of two copies. It prints C and Q at 2.75 GHz, and bank_steps_down counts the code steps at which either side does not rise.

| Figure, tt | Schematic | Extracted |
|---|---|---|
| tune_c_ff, codes 0 to 3 | 75.1, 202.5, 324.0, 447.4 | 98.3, 220.9, 335.7, 454.1 |
| gate_c_ff, codes 0 to 3 | 28.6, 50.4, 73.0, 93.5 | 35.1, 56.1, 77.2, 97.0 |
| tune_q_on, gate_q_on | 37.3, 67.2 | 37.4, 67.7 |
| bank_steps_down | 0 | 0 |

The schematic column is from `signoff sim signoff/band_bank.toml bank_steps --corner tt --samples 0 --schematic`, the extracted one from the same command without `--schematic`. On the extracted netlist bank_steps_down is 0 at every corner. tune_q_on is lowest at ss_hot (24.4) and gate_q_on too (44.1).

## Failures met and their fixes

The first script computed the resistor height as `72 / 5` in Tcl, which is integer division, so the resistors' upper contacts came out 0.4 um low. The Metal5 tab from each lower resistor head then reached below the bottom plate, and at XG0, whose drain sheet stopped 0.15 um inside the plate's edge, it left a 0.05 um notch (M5.b). The segment length is now computed in floating point, and a sheet edge that falls short of the plate's by less than 0.3 um moves out to it. At XC1 the sheet stands 0.2 um beyond the plate, and the tab above it left a 0.2 um notch. The tab now reaches down to the plate's lower edge.

The TopMetal1 strap over XCBK's TopVia1 had 0.2 um of enclosure against the 0.42 um of TV1.d. The strap now runs past the via by more than that.

The first flow ran `signoff extract` and then a project script that put every MOS of the extraction in RF mode, and named that netlist in the configuration's `extracted` key. signoff refused the key while the file did not exist, and the script refused the netlist, because signoff's extraction already copies `rfmode=1` and `pre_layout=0` from the schematic onto every extracted finger. The script and the key were removed, and the block is signed off on signoff's own extraction (`signoff extract CONFIG CELL` writes it to `build/extracted/CELL.spice`).

On the first extraction the bank at code 0 read 105.4 fF on the tuning side and 36.9 fF on the gate side, against 75.1 fF and 28.6 fF on the schematic. The schematic's switches use pre_layout=0, which leaves out the Metal1 stripe sidewall, and that sidewall was more than half of the added drain capacitance. With the generator's contacts on half of each stripe (`contact_cover 50`) the sidewall halves, and code 0 reads 98.3 fF and 35.1 fF. The kit's own layout estimate, a copy of the schematic with pre_layout=1 in the same tt deck, gives 88.7 fF and 33.1 fF. The shorter contact rows add source and drain resistance, which the c-only extraction that signs off does not see.

## Wiring resistance

The row is signed off on capacitance only. A scratch copy of the configuration with `parasitics = "rc"` in place of `extracted`, run with `signoff sim signoff/scratch_bank_rc.toml bank_steps --corner tt --samples 0`, shows how much the wiring resistance costs at code 3.

| Layout | tune_q_on | gate_q_on |
|---|---|---|
| capacitance only | 37.4 | 67.7 |
| single-cut via stacks on every second drain stripe | 20.6 | 24.3 |
| drain via arrays, contact cover 50 (as drawn) | 24.4 | 27.1 |
| drain via arrays, contact cover 100 | 25.3 | 27.7 |

Most of the remaining loss is the vss return. With the vss wiring resistors of that netlist set to 0.1 mOhm in a copy, Q rises to 33.1 and 61.1. The only metal from the gate side to the vss pin at the left edge is the 0.6 um Metal1 tie rail, about 85 um long. With a second vss label at the right edge, Magic's extraction takes that label as the pin, and the tuning side then falls to 8.5. The bank needs a low-resistance vss return, for example a TopMetal2 spine along the bottom edge with via arrays down to the rails, or vss straps from the level above onto both ends, before its Q can be trusted in the macro.

## Open items

- The vss return above, which the signed-off row does not see.
- The Metal3 and Metal4 drain straps add about 2 fF to drain1 and 1 fF to drain0 (2.3 fF at code 0 on ind_tune), which could be traded back against Q once the vss return is fixed.
- Mismatch was not simulated.
