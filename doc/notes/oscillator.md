# Oscillator core, varactor and band bank

The core is a common-source Colpitts stage (M1 with C1 from gate to source and C2 from source to vss) that shows a negative resistance at ind_gate. M1 sits in an isolated p-well with its body on its source. The series tank is the off-core 5 nH inductor, C_gate of the core on one side and the varactor with the band bank on ind_tune on the other. The band bank has units on both tank nodes. A 5 kOhm hold resistor ties the tank's DC node (ind_tune, and through the inductor ind_gate) to vgate.

## Device models: the kit's RF mode

Every MOS on the tank (M1, the core tail, the varactor units and the band switches) uses the kit's RF mode, `rfmode=1`. The kit's default quasi-static models leave out the gate, bulk, well and channel resistances, and one varactor unit then reads a Q in the thousands at 2.75 GHz. In RF mode the same unit reads Q 43 at 0.1 V falling to 6 at 1.1 V (w 2 um, l 0.35 um, `benches/cv.sp` at tt). The schematic sets `pre_layout=0`, because the kit's pre-layout fringe estimate (1.45 fF for each 2 um varactor unit) would count the drawn wiring twice once the block is extracted. The schematic carries the wire estimates of the top netlist instead, and the extracted blocks carry their own.

In RF mode the kit scales the bulk and well resistance with ng/w, the inverse of one finger's width, so one device of many fingers gets the bulk resistance of a single finger. The schematic therefore draws parallel units with `m` on the kit's subcircuit (M1 is 80 units of two 4 um fingers, the varactor 172 units of one 4 um finger), which the model scales as parallel fingers. Magic extracts every finger as its own device, and signoff's extraction copies `rfmode=1 pre_layout=0` from the schematic onto each of them. The extracted netlists of the drawn blocks are then merged by `tools/merge_parallel.py`, which puts identical parallel fingers into one instance with `m`. Without the merge, the 750 RF-mode fingers of one macro made the zin bench take about 20 CPU minutes a corner instead of 15 s.

A hand estimate agrees with the model on the well and disagrees on the channel. Fitting R = a + b L to the unit's series resistance at 1.1 V (1.1 kOhm at l 0.35 um and 1.9 kOhm at l 1 um, 2 um fingers) gives a = 0.66 kOhm, close to the model's rwello of 0.001 ng/w = 500 ohm, and b = 1.26 kOhm per um. A distributed accumulation layer of 1/(mu C_ox (V - V_fb)) = 5.9 kOhm a square, fed from both sides, gives only a fifth of that b. The model's channel term is taken as it is, and it is why the gate is 0.35 um and not 1 um (Q 1.7 at 1.1 V). At the top of the band the tank loss adds up by hand to 9.0 ohm (inductor 7.2, varactor 0.8, hold resistor 0.25, feed resistor 0.5, bank and capacitor series resistance 0.2), against 8.5 to 8.7 ohm from the extracted zin bench.

## Re-centring on real losses

With RF mode on the first cut's circuit, the worst negres ratio fell from 2.12 to 1.51 at ss_hot (schematic, kit's pre-layout estimate on), and the tank loss rose from 7.4 to 9 ohm to 10 to 14 ohm, almost all of it the 1 um varactor at high vtune. These attempts followed, each a run of `signoff sim signoff/dubhe_tank.toml zin --samples 0` at every corner, and transients of the binding codes at ss_hot_bcs and ff_hot_wcs.

| Attempt | Change | Worst negres (corner) | Band family |
|---|---|---|---|
| 1 | varactor l 0.35 um, 400 units of 2 um; schematic | 2.26 (ss_hot) | top of code 0 at ff_hot_wcs and bottom at ss_hot_bcs missed by about 90 MHz in transients |
| 2 | C2 as a PMOS inversion capacitor to cut the capacitor corner spread; schematic | 2.21 (ss_hot) | the PMOS leaves inversion at the source's peaks at 1.08 V, and the large-signal shift at ss_hot_bcs fell from 5 % to 1.6 %, undoing the gain |
| 3 | tail 4.6 mA of 8u/1u fingers, buffer 0.35 mA, hold resistor, biased off switches, gate-side band units; schematic | 2.04 to 2.23 (ss_hot) | codes move top and bottom together; ss_hot_bcs and ff_hot_wcs covered with 10 to 20 MHz |
| 4 | the same on the extracted blocks | 2.28 (ss_hot) at 4.5 % lower frequencies | extraction added 0.23 pF on the varactor's gates and cut its C ratio from 2.28 to 2.04 |
| 5 | varactor redrawn in 4 um fingers with painted rows (ratio 2.13 extracted), 172 units, smaller band units, feed 3 kOhm, hold 5 kOhm; extracted | 2.02 (ss_hot, code 3, vtune 0.1 V) | see the sign-off run |

The inductor's 7.2 ohm is 83 % of the loss at the top of the band, so only the active side can grow. Re Za is limited by M1's Cgd (0.36 pF for 640 um in RF mode) and by the conductance at the source node, and more current buys little: two more tail fingers (4 % more current) raised the ratio by 1 %. The tuning range needs a larger C_gate against C_T, which costs negres as 1/C_gate^2, and the capacitor corners move C_gate by 7 % between ss_hot_bcs and ff_hot_wcs.

## Isolated p-well

With M1's body on vss, the body effect (gmb about 5 mS beside gm of 60 mS, DC at tt and 4.2 mA) and the capacitances from the source and gate to the body load the two nodes that make the negative resistance. Putting the body on the source raised the worst ratio by 23 % in a scratch run (1.99 to 2.44 at tt transistors, wcs passives, 1.08 V and 85 C, edited extracted netlist), and by 21 % with M1 in the kit's quasi-static mode, so the gain is not an artefact of the RF bulk network. M1 therefore sits in an isolated p-well: a drawn nBuLay under the whole array and an n-well ring around the array's ties, with the ring and the nBuLay on vdd. The ties inside the ring carry M1's body to its source plates, so the body follows the source and gmb does no work. With the well, and with C2 and the tail re-sized as below, the five corners give 2.43 to 2.68, where the core with its body on vss gave 2.02 to 2.20 (zin, extracted).

The well adds two junctions that Magic does not extract: the isolated p-well to the nBuLay, which hangs about 0.44 pF from the source node to vdd, and the nBuLay to the substrate. The macro netlist models both with the kit's isolbox model on the core's port `source`, sized by the drawn nBuLay (51.36 um by 12.86 um, with the 1.05 um ring that the model assumes), and the core_za bench carries the same instance. `tools/well_box.py`, run by `make test`, compares both instances with the nBuLay and ring of the drawn core. The well's own resistance in series with that junction is in no model, so the junction is simulated as lossless.

The junction is part of C2, so C2 shrank from four units of 18.5 um to four of 16 um and the source still sees about 2 pF. The core tail went from 48 to 42 fingers (4.8 mA to 4.2 mA). With the body on its source the gate swings about 12 % further at the same current, the varactor averages a larger swing, and each code narrows in the transients. At 46 fingers the transient cover margins fell to 3.8 MHz at ff_hot_wcs and 5.8 MHz at ss_hot_bcs (from 6.8 and 13.9), and at 42 fingers they were 13.2 and 10.1 MHz (CI run of commit 3d3c859), with about 0.5 mA less supply current; the enlarged gate-side units below moved them to 11.9 and 12.2 MHz.

## Gate-side band units

A unit on ind_tune moves the top of a band far more than the bottom, because near vtune 1.1 V the varactor is large and C_gate sets the frequency. The corner spread is mostly C_gate (cap_cmim at -10 % and +10 %), so it is largest at the bottom. Each band bit therefore switches one unit on ind_tune and one smaller unit on ind_gate, and every code moves the top and the bottom of its band by about the same ratio. The units on ind_gate cost negres, because they add to C_gate, so code 3 has the lowest ratio at every corner.

## Tank DC node

The first cut held the tank's DC node only through rg (50 kOhm) to vgate, and cb coupled vtune onto it almost one to one. A vtune ramp or step moved the gate's DC by up to 0.9 times the step and recovered in about 1.5 us. The hold resistor XRH (5 kOhm from ind_tune to vgate, with XCG holding vgate) returns the node in tens of nanoseconds. The vtune_ramp and vtune_step benches show it at every corner. The hold costs about 0.25 ohm of tank loss at the top of the band, and the feed and hold resistors with cb set the vtune pole (vtune_bw bench).

## Off band switches

The first cut held an off switch's drain at vdd through 50 kOhm, so the tank swing took it to 1.74 V at ff_hot_wcs. The drains now sit at 0.45 vdd (a divider of two rhigh resistors, 2.2 uA), and the stress bench reads at most the 1.32 V supply on any switch terminal pair.

## Inversion mode, for the specification

The specification asks for accumulation-mode varactors, and the circuit keeps them. Two project rows stay unmet with them: the unit's C ratio of at least 3 (varactor_ratio, 2.55 in RF mode against 3.31 quasi-static) and the band overlap of 1.0962 (band_overlap, about 1.09). The same unit (w 2 um, l 0.35 um, RF mode, tt, 2.75 GHz) biased into inversion, gate below the well, reads 9.9 fF at -1.2 V with Q 35, 7.7 fF at -0.45 V with Q 7 and 3.3 fF near 0 V with Q 47 (a C-V sweep of the unit in 0.15 V steps). A window from 0 to -1.2 V would give a ratio of 3.0 with Q 35 where the capacitance is largest, where accumulation gives Q 6 at 1.1 V. This is a recommendation for the specification: inversion needs the gate below the well by up to 1.2 V, so the gates must sit below vtune's range or the wells above it, and the C-V curve turns steeply near -0.45 V, where the swing would reach. The circuit is not changed.

## Earlier failures

The first cut fed the drain through 22 ohm with 0.94 pF to vss, about 60 ohm at 2.75 GHz, so M1's drain swung and Cgd fed part of the negative resistance back. The drain resistor is 4 ohm and the decoupling capacitor 21.6 pF.

The settled transient runs 3 to 5 % below the frequency where the AC imaginary parts cancel, because the varactor and Cgs average their capacitance over the swing. A tune bench that chose its code from the AC sweep missed the band at tt by 80.7 MHz. The tune bench therefore predicts each code's margin from the AC resonances times the large-signal shift at each tuning end (0.970 at 0.1 V and 0.963 at 1.1 V, the middle of 0.964 to 0.977 and 0.958 to 0.969 seen over every code at the five corners on commit 610647c), runs the best code at all five steps, and then runs the ends of every other code that the shift measured on that code puts within 10 MHz of its margin. It takes the code with the largest transient margin among those, as a production trim would. Running every code at both ends, as the bench did before, took eight transients a corner where this takes five to seven.

The middle steps run the macro with its divider cut after the front end (`tools/front_netlist.py`: the coupling capacitors, the self-biased input and offset stages and the two inverters after them). That front end carries the whole load on buf_out. The stages after it switch rail to rail on vddd and reach buf_out only back through it, and they took more than half of each run's CPU time (270.5 against 135.1 CPU-s at tt, code 1, vtune 0.1 V). The tuning ends, which set the cover margin and the start-up and where the buffer swing is smallest (vtune 0.1 V at every corner and sample of the CI run of commit c1d6c81), run the whole macro. The cut moved the frequency by -0.08 to +0.90 MHz against the whole macro at the ends of the covering code at the five corners (CI runs of commits c1d6c81 and a8fed26, the cut at every step in the second), far less than the 10 to 30 MHz between neighbouring steps, so the middle steps still show that the frequency falls at every step. At a mismatch sample, where only the cover and start-up rows read the bench, the covering code runs at its tuning ends alone.

### Negative resistance at low supply, hot, with slow passives

With M1's body on vss the worst sign-off corner left the negres ratio 1.2 % above 2 (2.024 at ss_hot), and no corner paired tt or ff transistors with slow passives at 1.08 V and 85 C. There the ratio was 1.987 (tt) and 1.995 (ff), code 3 at vtune 0.1 V, with iref exactly 50 uA and the divider powered. The zin bench had sunk about 1 % more than 50 uA through a 1 MOhm resistor beside its iref source and had left vddd at 0 V, both kinder than the macro's use. The bench now sinks exactly 50 uA, powers vddd, loads clk_out with 50 fF and div8 with 20 fF, and `signoff/low_supply_hot.toml` runs it at 1.08 V and 85 C for tt, ss and ff transistors, each with typical, wcs and bcs passives.

These attempts were scratch runs of that deck on edited copies of the extracted netlists, at tt transistors with wcs passives, 1.08 V and 85 C (1.987 as drawn). The cost column is from the same AC runs at the corner that binds that figure.

| Change | Worst ratio | Cost |
|---|---|---|
| buffer coupling capacitor 0.15 pF in place of 0.3 pF | 1.993 | buffer swing lower, not run |
| two more tail fingers (4 % more current) | 2.008 | 0.2 mA more, where three sigma of the supply current was 0.05 mA under 6 mA |
| C2 10 % smaller | 2.017 | band overlap 0.0026 lower |
| tuning-side band switches twice as wide | 2.017 | top of code 0 21 MHz lower at ff_hot_wcs, where the transient margin was 6.8 MHz |
| hold resistor 20 kOhm in place of 5 kOhm | 2.032 | vtune step, ramp and phase noise not run |
| M1 480 um with C1 25 um, the top of code 0 held | 2.034 | bottom of code 3 15 MHz higher at ss_hot_bcs, where the transient margin was 13.9 MHz |
| M1 560 um | 2.045 | every code about 25 MHz higher, band overlap 0.0019 lower |
| M1's body on its source | 2.439 | frequencies within 10 MHz, band overlap within 0.001 |

Each of the first seven stays within 2.3 % of the limit and spends a margin that another row holds, among them the band overlap, which is a listed miss. The body tie moves the ratio by a fifth at no such cost, so M1 went into the isolated p-well described above. The well's junction, the smaller C2 and 46 tail fingers then gave 2.43 in the same run, and the transients of the tune bench narrowed the tail to 42 fingers.

The listed misses moved as follows between the CI run of commit 394933b (body on vss) and the CI runs of commits 361936d and 5e8c0f6 (isolated well): band_overlap 1.0885 to 1.0893 (better), varactor_ratio 2.51 and divider_speed (no division at ss_cold) unchanged, and phase_noise_stretch -109.1 to -108.955 dBc/Hz at ff_hot_wcs, 0.15 dB worse against a miss of 2.9 dB, so under a tenth of it. The pnoise bench of commit 5e8c0f6 lands its transient at 2.7504 GHz in place of 2.7553 GHz, and reads -108.857 dBc/Hz there (doc/notes/run_time.md).

### Band too high with slow transistors and bcs passives, cold

Slow cold transistors with bcs passives put the band highest, and there the bottom of code 3, the lowest band, sets the cover. Before the gate-side units were enlarged, the tune bench at ss transistors, bcs passives, -20 C and 1.32 V (vddd following vdd) settled code 3 at 2601.5 MHz at vtune 1.1 V, 1.53 MHz above 2.60 GHz, so no code covered; codes 0, 1 and 2 bottomed out at 2677, 2651 and 2624 MHz. The same corner at 1.08 V had kept 2.5 MHz, and before the isolated well 11.1 MHz. The isolated well (M1's body on its source, the smaller C2 beside the well's junction, 42 tail fingers) had moved every band up, and a higher supply lifts the bottom of code 3 by a few MHz more. No configuration ran tune at that pairing, and the tune bench's gear integration at 8 ps reads the bottom of the band low there, by about the margin itself: on the mended design the bottom of code 3 at 1.32 V read 2588.03 MHz with gear at 8 ps against 2589.46 MHz with the trapezoidal rule at 3 ps and 2589.67 MHz at 1.5 ps (one deck of the cold_bcs run, rerun by hand with gear).

The configuration `signoff/cold_bcs.toml` runs tune at that pairing at 1.08 V and 1.32 V with the trapezoidal rule at steps of at most 3 ps, and reruns the end that sets the margin at 1.5 ps. Its first run, on the design before the mend (`signoff sim signoff/cold_bcs.toml tune --corner ss_cold_bcs_high --samples 0`), gave a cover margin of -1.53 MHz and a shift of -0.208 MHz at half the step (0.136 of the margin), so both of its rows missed.

The mend enlarges the gate-side band units, XG0 from 4.7 to 5.1 um and XG1 from 6.7 to 7.25 um (37 and 73 fF). A unit on ind_gate moves the bottom of its code, and code 3 holds both units, so the bottom of code 3 moves most and code 0, which sets the top of the band at ff_hot_wcs, hardly moves. These runs of the zin bench (AC, `signoff sim` on a copy of the project with the corners named below) and of the tune bench (`signoff sim signoff/cold_bcs.toml tune --samples 0`, and the same bench on that copy for ff transistors) were made with the isolated well, before the commit that enlarged the units:

| Attempt | Change | AC: code 3 bottom at ss_cold_bcs, 1.32 V | AC: worst negres (ss_hot), band overlap (ss_hot_bcs) | Transients | Verdict |
|---|---|---|---|---|---|
| as drawn before | XG0 4.7 um, XG1 6.7 um | 2730.0 MHz | 2.430, 1.0893 | cover -1.53 MHz at 1.32 V | the fault |
| 1 | XG0 4.95 um, XG1 7.05 um | 2722.6 MHz (-7.4) | 2.384, 1.0891 | not run | too small: about 6 MHz of margin at 1.32 V by the AC shift |
| 2 | XG0 5.1 um, XG1 7.25 um | 2718.1 MHz (-11.9) | 2.357, 1.0889 | cover 10.538 MHz at 1.32 V and 14.486 MHz at 1.08 V (code 3, half-step shifts -0.204 and -0.224 MHz); ff with bcs passives at 1.32 V: 7.135 MHz at -20 C and 12.73 MHz at 85 C (code 2) | kept |

The gate-side units also move the top of each code almost as far as its bottom (code 3's top 10.7 MHz lower in the AC run of attempt 2), so the margin at ff with bcs passives at -20 C and 1.32 V moved from the top of code 3 (9.9 MHz before) to the bottom of code 2. They cost negres, 0.073 at ss_hot, because they load ind_gate (Re Za at code 3 and vtune 0.1 V from -20.92 to -20.31 ohm there, the loss at 8.61 to 8.62 ohm). The band overlap moved 0.0004 lower, under a tenth of its listed miss (0.0069).

Not tried: a larger C1 lowers every code by about the same ratio (the planted fault c1_oversized lowers every band by about 1.5 % for 8.5 % more side), which takes the top of code 0 at ff_hot_wcs down as far as the bottom of code 3, and that top holds the thinnest cover of the mismatch samples; larger tuning-side units move the tops of codes 1 to 3 far more than their bottoms.

## Core layout

`layout/osc_core.tcl` draws the core from the kit's Magic generators and wires it with painted boxes and via areas. Every device size is a variable at the top of the script, so you can re-centre C1 and C2 by changing `c1_side` and `c2_unit` (both were redrawn at other sizes and still passed DRC and LVS). `make layout` writes `build/layout/osc_core.gds`, and `signoff run signoff/osc_core.toml` checks DRC, LVS and extraction and runs `core_za` on the extracted netlist in the kit's RF mode. You can redraw the picture below with `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tools/plot_layout.py -rd cell=osc_core`.

![core layout](../layout/osc_core.png)

M1 is ten generated devices of 16 fingers (4 um, L 0.13 um) in two rows of five. The rows face each other and share their gate heads, so one gate strap on the centre line serves 32 fingers and the gate carries half the heads. A tie runs between every pair of groups and along both outer edges, so no N+ point of the block is more than 4.5 um from a tie (`tools/layout_rules.py`). These ties sit in M1's isolated p-well and join the source plates through Via1 along the outer edges. The well is an nBuLay box 51.36 um by 12.86 um under the array, with an n-well ring 1.05 um wide on its edge, 0.4 um from the ties (nmosi.b and nmosi.c of the kit's rules), whose n+ tie is fed from XRD's vdd end on Metal4. Each source stripe takes the outer part of its finger and leaves the array sideways on a Metal2 plate, south to the tail and west to C1's bottom plate, or north to C2. Each drain stripe takes the inner part and runs east on Metal3 to a link that rises to XCD's top plates.

The gate is fed from C1's top plate by a TopMetal1 bar, 2 um wide, along the centre line. The bar drops to the middle 2 um of each group's gate strap through two TopVia1, ten Via3 and Via4, and five Via2 and Via1. C1 is west of the array, with ind_gate on a TopMetal1 tab at the block's west edge, which faces the inductor pad. C2 is north of the array, joined to C1's bottom plate on Metal5, and its bottom plates meet XCD's on Metal5 above the drain resistor. The tail's two rows of 21 fingers lie under the well, 1.5 um from its nBuLay (NBL.e asks 1 um), XCG is south-west under C1, XRG stands between C1 and the array, and XRD is turned on end beside the drain link. A vss tie strip between the well and the tail runs from the spine to XRD's guard ring, and a Metal1 column west of the well joins C2's bottom plates to XRG's guard ring and its strap to the spine.

The capacitors above 30 um are arrays of equal units (C2 four of 16 um, XCD sixteen of 30 um, XCG four of 20 um) under one Metal5 sheet and one TopMetal1 sheet. LVS compares their summed area with the schematic's single device, so `cells/osc_core.spice` keeps one line each.

| Pin | Layer | Place |
|---|---|---|
| ind_gate | TopMetal1 | tab on C1's top plate, west edge |
| vgate | Metal2 | XRG's lower head, above XCG |
| vtail | Metal2 | tail gate link, east end of the tail |
| vdd | Metal3 | XRD's south end |
| vss | Metal1 | tie spine west of the tail |
| source | Metal2 | west end of the south source plate |

### Results

The capacitances are from `build/extracted/osc_core.spice`. The isolated well lies under the array and the gate drops, so Magic counts the gate's capacitance to that well as capacitance to the source, where the body on vss put it on vss.

| Figure | Value |
|---|---|
| Size | 216.8 um by 126.6 um, 27442 um2 (osc_core.area_um2) |
| Wiring capacitance | 472.4 fF (osc_core.wiring_fF) |
| ind_gate, to every net | 51.6 fF: source 32.2, drain 13.8, vss 5.2, vdd 0.3 |
| vgate, source and drain to vss | 16.4 fF, 63.4 fF and 96.5 fF |
| re_za_ohm, extracted | -31.84 tt, -30.73 ss_cold, -27.57 ss_hot, -31.51 ss_hot_bcs, -28.78 ff_hot_wcs (limit -18; CI run of commit 3d3c859) |

The extracted core before the isolated well lost 2.6 ohm of negative resistance at tt and 2.1 ohm at ss_hot against the schematic, almost all of it to the capacitance on ind_gate. These runs of `core_za` on edited copies of that extracted netlist gave the cost of each parasitic at tt.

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

The first vss wiring left the array, tail and XCG ties joined to C2 and XCD only through the substrate. LVS rejected a tail finger that "reaches the rest of its net only through the well or substrate". The array's ties then carried vss to XRD's guard ring and to C2's bottom plates until they moved into the isolated well. The vss tie strip south of the well and the Metal1 column west of it now carry that current.

A tie strip drawn into XRD's guard ring put its contacts closer than 0.18 um to the ring's (Cnt.b). The strip now stops 0.7 um short of the ring and meets it on Metal1.

The first floorplan put C2 east of the tail, so C1's current reached C2 along the source straps, about 1 ohm in series with both capacitors by sheet resistance. Its gate ran on a 0.6 um Metal2 line along the centre line, which put 63 fF on ind_gate, and its TopMetal1 drain bus ran 1.66 um from the gate bar. Dropping the bar straight onto each gate strap through one via per layer removed the Metal2 line but left about 7.6 ohm of gate feed, and full-length drops beside Metal3 to Metal5 drain straps brought ind_gate to 72 fF. The present floorplan, with C2 north, sources leaving the array sideways and 2 um drops, gives 51.0 fF and the resistances above.

## Open

The extraction is capacitance only. The isolated well's resistance in series with its junction is in no model, so the 0.44 pF from the source to vdd is simulated as lossless. The band bank's vss return adds enough resistance to pull the code 3 unit's Q from 37 to 24 on the tuning side (a scratch run with resistance extracted), which no sign-off figure includes. The tail current could be cut with an amplitude loop, but none is built.

The first flow ran `signoff extract` and then a project script that put every MOS of the extraction in RF mode, and named that netlist in the configuration's `extracted` key. signoff refused the key while the file did not exist, and the script refused the netlist, because signoff's extraction already copies `rfmode=1` and `pre_layout=0` from the schematic onto every extracted finger. The script and the key were removed, and the block is signed off on signoff's own extraction (`signoff extract CONFIG CELL` writes it to `build/extracted/CELL.spice`).