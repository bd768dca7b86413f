# Oscillator core, varactor and band bank

The core is a common-source Colpitts stage (M1 with C1 from gate to source and C2 from source to vss) that shows a negative resistance at ind_gate. The series tank is the off-core 5 nH inductor, C_gate of the core on one side and the varactor with the band bank on ind_tune on the other. The figures below are schematic runs of `signoff sim` on scratch copies of the configuration, with the divider replaced by a 30 fF load.

## Drain not at RF ground

The first cut fed the drain through 22 ohm with 0.94 pF to vss. At 2.75 GHz that node has about 60 ohm of impedance, so M1's drain swings and part of the negative resistance is lost in Cgd feedback. Re Za at ss_hot gave a negres ratio of 1.906 against the minimum of 2.

Fix: the drain resistor is now 3 ohm (rppd 40u by 0.4u) and the decoupling capacitor 9.6 pF, 6 ohm at the carrier. The drain stays within 12 mV of vdd.

## Source-node conductance limits C1 and C2

With an ideal device, Re Za = -gm / (w^2 C1' C2) is largest for C1' = C2 at a given C_gate. In the kit the source node also carries gmb of M1 and the tail's drain capacitance, so a balanced split loses negative resistance. Runs with C1 28u/C2 32u and C1 26u/C2 36u dropped the ss_hot ratio to 1.94 and 2.01. C2 stays at 2.5 pF, large against the source-node conductance, and C_gate is set with C1.

## Large-signal frequency shift

The settled transient runs 3 to 5 % below the frequency where the AC imaginary parts cancel. The varactor and Cgs see about 1.8 V peak to peak at ind_gate, and their average capacitance rises with swing. The shift is largest at code 0 and low vtune, where the varactor is the largest share of the tank.

The first tune bench chose its code from the AC sweep and missed the band at tt by 80.7 MHz with a code that the transients do not support. The tune bench now runs every code at both tuning ends and takes the code with the largest transient margin, as a production trim would. The AC figures stay in the zin bench for negres, slope and band overlap.

## Bank leverage at the bottom of the range

At vtune 1.1 V the varactor is large and C_T approaches C_gate, so the bank moves the bottom of each code's range by about 1 % in total while it moves the top by about 7 %. The corner spread (ss_hot_bcs about 3 % high, ff_hot_wcs about 3 % low) cannot be traded code by code at the bottom. It must fit inside the range of one code, which depends on C_gate against the varactor. A larger C_gate widens the range but lowers negres as 1/C_gate^2.

## Retuning attempts

| Attempt | Change | Transient cover margin (MHz) | negres at ss_hot |
|---|---|---|---|
| 1 | C1 26u (1.0 pF), C2 41u, tail 4.4 mA, M1 320u | tt -80.7 (code 3 from AC), ss_hot_bcs 8.9, ff_hot_wcs -30.0 | 2.094 |
| 2 | M1 640u, C1 22u, varactor 370u | tt 118.6, ss_hot_bcs 60.4, ff_hot_wcs 8.4 | 2.051 |
| 3 | C1 21u | tt 89.0, ss_cold 129.5, ss_hot 109.5, ss_hot_bcs 43.4, ff_hot_wcs 39.6 | 2.086 |

Attempt 2 doubled M1 at the same tail current. gm per mA rises and more of C1' comes from Cgs, which has no capacitor corner, so the spread between ss_hot_bcs and ff_hot_wcs fell from about 8 % to 5.5 %. The smaller varactor raised the band and the tuning ratio together, because C_T then follows the varactor more closely. Attempt 3 raised the band by 1 % to balance the margins of ss_hot_bcs (code 2) and ff_hot_wcs (code 0).

A variant of attempt 2 with the gate replica in the bias at the new density of M1 (16u) was also run. It lowered vgate and the tail's headroom, and negres at ss_hot fell to 2.034, so the replica stays at 8u. It now runs at twice M1's current density and lifts the source by about 30 mV.

## Core layout

`layout/osc_core.tcl` draws the core from the kit's Magic generators and wires it with painted boxes and via areas. Every device size is a variable at the top of the script, so you can re-centre C1 and C2 by changing `c1_side` and `c2_unit` (both were redrawn at other sizes and still passed DRC and LVS). `make layout` writes `build/layout/osc_core.gds`, and `signoff run signoff/osc_core.toml` checks DRC, LVS and extraction and runs `core_za` on the extracted netlist in the kit's RF mode. You can redraw the picture below with `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tools/plot_layout.py -rd cell=osc_core`.

![core layout](../layout/osc_core.png)

M1 is ten generated devices of 16 fingers (4 um, L 0.13 um) in two rows of five. The rows face each other and share their gate heads, so one gate strap on the centre line serves 32 fingers and the gate carries half the heads. A substrate tie runs between every pair of groups and along both outer edges, so no N+ point of the block is more than 4.44 um from a tie (`tools/layout_rules.py`). Each source stripe takes the outer part of its finger and leaves the array sideways on a Metal2 plate, south to the tail and west to C1's bottom plate, or north to C2. Each drain stripe takes the inner part and runs east on Metal3 to a link that rises to XCD's top plates.

The gate is fed from C1's top plate by a TopMetal1 bar, 2 um wide, along the centre line. The bar drops to the middle 2 um of each group's gate strap through two TopVia1, ten Via3 and Via4, and five Via2 and Via1. C1 is west of the array, with ind_gate on a TopMetal1 tab at the block's west edge, which faces the inductor pad. C2 is north of the array, joined to C1's bottom plate on Metal5, and its bottom plates meet XCD's on Metal5 above the drain resistor. The tail's two rows of 24 fingers lie under the array, XCG is south-west under C1, XRG stands between C1 and the array, and XRD is turned on end beside the drain link.

The capacitors above 30 um are arrays of equal units (C2 four of 18.5 um, XCD sixteen of 30 um, XCG four of 20 um) under one Metal5 sheet and one TopMetal1 sheet. LVS compares their summed area with the schematic's single device, so `cells/osc_core.spice` keeps one line each.

| Pin | Layer | Place |
|---|---|---|
| ind_gate | TopMetal1 | tab on C1's top plate, west edge |
| vgate | Metal2 | XRG's lower head, above XCG |
| vtail | Metal2 | tail gate link, east end of the tail |
| vdd | Metal3 | XRD's south end |
| vss | Metal1 | tie spine west of the tail |

### Results

The capacitances are from `build/extracted/osc_core.spice`. The M1 groups with their ties, and C1, were also extracted alone by Magic with signoff's extraction settings, to separate their own capacitance from the wiring's.

| Figure | Value |
|---|---|
| Size | 216.8 um by 126.6 um, 27442 um2 (osc_core.area_um2) |
| Wiring capacitance | 492.1 fF (osc_core.wiring_fF) |
| ind_gate, to every net | 51.0 fF: vss 19.3, source 17.8, drain 13.8, vtail 0.1 |
| ind_gate, M1 groups alone | 30.0 fF, of which 14.0 fF to the substrate |
| ind_gate, C1 alone | 5.0 fF |
| ind_gate, wiring | 16.0 fF, against a budget of 25 fF |
| vgate, source and drain to vss | 16.3 fF, 90.6 fF and 100.1 fF |
| re_za_ohm, extracted | -25.64 tt, -25.19 ss_cold, -22.55 ss_hot, -24.42 ss_hot_bcs, -23.67 ff_hot_wcs (limit -18) |
| re_za_ohm, schematic | -28.22 tt, -24.66 ss_hot |

The extracted core loses 2.6 ohm of negative resistance at tt and 2.1 ohm at ss_hot against the schematic. Almost all of it is the capacitance on ind_gate. These runs of `core_za` on edited copies of the extracted netlist give the cost of each parasitic at tt.

| Change to the extracted netlist | re_za_ohm at tt |
|---|---|
| none | -25.64 |
| every wiring capacitor on ind_gate removed | -27.99 |
| 1 ohm in series with M1's gates | -25.50 |
| 0.5 ohm in series with M1's sources | -25.08 |
| 0.5 ohm in series with M1's drains | -25.57 |

A fF on ind_gate therefore costs about 0.05 ohm, an ohm of gate feed 0.14 ohm and an ohm of source resistance 1.1 ohm. The layout is drawn to that order. The sources leave each finger directly onto wide plates, the gate drops are only 2 um long, and the drain straps stay on Metal3 alone. From the via counts and sheet resistances, the gate feed is about 1.8 ohm (1.3 ohm of it in the drops' vias), the source side about 0.2 ohm and the drain side about 1 ohm.

### Failures met and their fixes

The schematic's XRD (rppd 40u by 0.4u) is shorter than rppd's 0.5 um minimum salicide block (Rppd.e), and the generator raises l to 0.5 um. XRD is now 46u by 0.5u, which the kit's model puts within 0.6 % of the old value at every resistor corner (4.35 ohm at typical).

Tie strips 0.3 um from the M1 diffusion left the p+ implant 0.27 um from the gate ends, under the 0.3 um of pSD.j. The ties now keep 0.4 um from every diffusion.

A TopVia1 area 0.60 um wide holds no via, because Magic needs 0.62 um for one cut with its border. XCG's top plates were left off vgate, and LVS reported the port lacking a top plate. Every TopVia1 area is now at least 0.62 um.

The rhigh generator with `vias 0` leaves a head with too little Metal1 for a via (M1.d, V1.c). The script paints its own 0.46 by 0.5 um pad on each head.

The first vss wiring left the array, tail and XCG ties joined to C2 and XCD only through the substrate. LVS rejected a tail finger that "reaches the rest of its net only through the well or substrate". The array's south tie now runs east to XRD's guard ring, and a tie column west of C2 joins C2's bottom plates to the array's ties.

A tie strip drawn into XRD's guard ring put its contacts closer than 0.18 um to the ring's (Cnt.b). The strip now stops 0.7 um short of the ring and meets it on Metal1.

The first floorplan put C2 east of the tail, so C1's current reached C2 along the source straps, about 1 ohm in series with both capacitors by sheet resistance. Its gate ran on a 0.6 um Metal2 line along the centre line, which put 63 fF on ind_gate, and its TopMetal1 drain bus ran 1.66 um from the gate bar. Dropping the bar straight onto each gate strap through one via per layer removed the Metal2 line but left about 7.6 ohm of gate feed, and full-length drops beside Metal3 to Metal5 drain straps brought ind_gate to 72 fF. The present floorplan, with C2 north, sources leaving the array sideways and 2 um drops, gives 51.0 fF and the resistances above.

## Open

The gate swings from about 0 V to 1.85 V at tt (reported by the phase-noise bench). The peak gate-to-source and gate-to-drain voltages of M1 have not been checked against the kit's rating. The tail current could be cut with an amplitude loop, but none is built.

The first flow ran `signoff extract` and then a project script that put every MOS of the extraction in RF mode, and named that netlist in the configuration's `extracted` key. signoff refused the key while the file did not exist, and the script refused the netlist, because signoff's extraction already copies `rfmode=1` and `pre_layout=0` from the schematic onto every extracted finger. The script and the key were removed, and the block is signed off on signoff's own extraction (`signoff extract CONFIG CELL` writes it to `build/extracted/CELL.spice`).