# Phase-noise estimate

ngspice has no periodic noise analysis, and its devices are silent in transient. The pnoise bench (`tools/pnoise.py`) therefore gives an estimate of the phase noise at 1 MHz from 2.75 GHz, built from `.noise` of the linear circuit at its DC operating point, the loaded Q of the AC loop, Leeson's formula and a baseband FM term. Every figure it prints is such an estimate and must be labelled so wherever it is quoted.

You run it at one corner with `signoff sim CONFIG pnoise --corner tt`. It takes about 25 s of CPU at each corner. Its progress, the operating point it found and the largest noise contributors go to `command.log` in the bench's run folder.

## How the estimate is made

1. `benches/pnoise_rcheck.sp` runs `.noise` on one rppd and one rhigh resistor with the far end open. Each density must lie within 0.8 to 1.25 times 4kTR, or the bench stops with no figures, because a resistor without noise would make every later density read low.
2. `benches/zin.sp` gives the AC oscillation frequency of every band code at the five vtune steps. The code is the one whose range holds 2.75 GHz with the largest band margin.
3. `benches/pnoise_ac.sp` is run at interpolated tuning voltages until the AC frequency lies within 5 MHz of the aim. A transient (`benches/pnoise_tran.sp`, the macro with its divider cut after the front end) at that point gives the settled frequency. The transient runs about 4% below the AC frequency, so the aim and the code are scaled by the measured shift and the search is repeated until the transient lands within 10 MHz of 2.75 GHz.
4. The loaded Q is f0 / (2 Re Zt) times the slope of Im(Za + Zt) against frequency at the AC oscillation point. Re Zt holds the inductor, varactor and bank losses.
5. The tank power Ps is the mean square of the inductor current over the settled window, less its mean, times Re Zt.
6. `benches/pnoise_noise.sp` gives the open-circuit noise density of the active side (S_a, at the gate with the tank removed) and of the tank side (S_t) at the AC f0. The noise factor is F = (S_a + S_t) / S_t. S_t must be within 0.8 to 1.25 times 4kT Re Zt.
7. The Leeson term is 2FkT/Ps (1 + (f0 / (2 Q fm))^2), with f0 from the transient.
8. Kvco comes from two more transients at vtune 50 mV either side. The same `.noise` deck gives the density S_v across the varactors (gate minus well) at 1 MHz with the whole macro in place. The FM term is Kvco^2 S_v / (2 fm^2).
9. pn_1mhz_dbc is the power sum of the two terms.

## Printed figures

| Figure | Meaning |
|---|---|
| pn_1mhz_dbc | power sum of the Leeson and FM terms, in dBc/Hz, judged by the specification's phase-noise rows |
| pn_leeson_dbc, pn_fm_dbc | the two terms |
| f0_ghz, f0_ac_ghz | transient and AC frequency of the chosen point |
| band_code, vtune_v | chosen point |
| kvco_mhz_per_v | large-signal Kvco from the two transients |
| q_loaded, noise_factor_db, ps_uw | Leeson inputs |
| tank_thermal_ratio, rppd_thermal_ratio, rhigh_thermal_ratio | noise checks against 4kTR |

## Results on the extracted core

These figures are from the pnoise bench in the sign-off run of `signoff/dubhe_tank.toml` in the CI run of commit 3d3c859 (doc/ci_run.md), with every drawn block extracted and every MOS on the tank in the kit's RF mode. Every one is an estimate. The bench aims its first transient with a large-signal shift of 0.963 and takes the first transient that lands within 10 MHz of 2.75 GHz; four corners landed at the first, ss_hot at the second.

| Corner | pn_1mhz_dbc | Leeson | FM | Q | F (dB) | Ps (uW) | Kvco (MHz/V) | Code, vtune | f0 |
|---|---|---|---|---|---|---|---|---|---|
| tt | -110.5 | -122.7 | -110.8 | 10.7 | 4.5 | 703 | -449 | 1, 0.678 V | 2.7407 GHz |
| ss_cold | -112.1 | -122.6 | -112.5 | 10.6 | 4.5 | 608 | -507 | 0, 0.694 V | 2.7500 GHz |
| ss_hot | -110.8 | -121.1 | -111.2 | 10.4 | 4.0 | 564 | -476 | 0, 0.613 V | 2.7517 GHz |
| ss_hot_bcs | -112.6 | -121.9 | -113.1 | 10.9 | 4.2 | 636 | -386 | 3, 0.628 V | 2.7470 GHz |
| ff_hot_wcs | -108.9 | -121.9 | -109.1 | 10.6 | 4.2 | 675 | -448 | 0, 0.571 V | 2.7504 GHz |

The FM term sets the total at every corner. The 3 kOhm varactor feed resistor gives 39 to 76 % of S_v. At tt and ff_hot_wcs, the two worst corners, another 38 to 46 % comes from three devices of the bias block, whose noise on vgate reaches the varactor gates through the hold resistor and cb (the extraction renumbers the devices, so the log names them x1, x10 and x19). At the carrier M1 gives about 60 % of the active side's noise and the tail about 25 %. The loaded Q is 10.4 to 10.9, below the inductor's 12, because the varactor and the resistors add about 1.9 ohm to its 7.2 ohm (Re Zt 9.0 to 9.2 ohm).

## Limits of the method

- The densities are small-signal at the DC operating point. The real noise is cyclostationary, and the gate swings about 1.8 V peak to peak (0.03 to 1.85 V at tt), so the noise factor is a rough figure.
- Upconversion of flicker noise through amplitude-to-phase conversion in M1 and the tail is not counted. The FM term counts baseband noise across the varactors only.
- Bias noise that moves C_gate (through vgate and the tail) is not counted.
- The FM term includes the bench's 100 ohm tuning source. A PLL loop filter with a higher source impedance at 1 MHz adds to it.
- Q is taken from the small-signal loop at the AC f0, while the carrier runs about 4% lower.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The parts file had 2569 header words for 1729 columns | The kit's OSDI models name some noise vectors with spaces (`nr1_body thermal noise`, `nr1_end 1 parasitic shot noise`) | A header word starts a new name only when it begins with frequency, inoise_ or onoise_, and the name count must equal the column count of every row |
| One of two flicker sources of each PSP device was lost | Every PSP device writes two vectors named `_flicker`, and the second was dropped as a repeat | Repeated noise names are added in power. The two frequency columns that `wrdata all` writes must agree |
| The bench resistors rtune_a and rref_a were left out of the contributor list | A name that began with another name and an underscore was taken as a part of that device, so rtune_a looked like a part of rtune | Parts are accepted only when their powers add up to the device's own vector, longest names first. The device totals must still add up to onoise_spectrum within 1% |
