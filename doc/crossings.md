# Corner crossings

The five sign-off corners pair slow transistors with low supply and fast transistors with high supply. The specification's ranges also allow the crossings below, which CI does not run. You run them with `make crossings`, which runs each block's shortest bench and the macro's AC bench (zin) once at every corner of `crossings/crossings.toml`, with the drawn blocks extracted as in the sign-off. The results below are from that command on commit 5e8c0f6 (M1 in its isolated p-well), run on 2026-12-26. The tune line at ss_cold_bcs is from `signoff sim crossings/crossings.toml tune --corner ss_cold_bcs --samples 0` on commit cfde686, run on the same day.

The pairings of 1.08 V and 85 C with every transistor and passive corner (tt, ss and ff transistors, each with typical, wcs and bcs passives) are not here: CI runs them, through zin, in `signoff/low_supply_hot.toml` (2.395 worst, tt transistors with wcs passives, in the CI run of commit 3d3c859).

| Corner | MOS | Passives | Supply | Temperature |
|---|---|---|---|---|
| ss_cold_bcs | ss | bcs | 1.08 V | -20 C |
| ff_cold_wcs | ff | wcs | 1.32 V | -20 C |
| ff_hot_low | ff | typical | 1.08 V | 85 C |
| ff_cold_high | ff | typical | 1.32 V | -20 C |
| ss_hot_bcs_high | ss | bcs | 1.32 V | 85 C |

## Results

| Bench and figure | Limit of its row | ss_cold_bcs | ff_cold_wcs | ff_hot_low | ff_cold_high | ss_hot_bcs_high |
|---|---|---|---|---|---|---|
| core_za re_za_ohm | at most -18 | -35.85 | -30.97 | -29.00 | -33.59 | -33.86 |
| varactor_cv array_down_steps | 0 | 0 | 0 | 0 | 0 | 0 |
| varactor_cv array_ratio | | 2.111 | 2.162 | 2.127 | 2.145 | 2.086 |
| bank_steps bank_steps_down | 0 | 0 | 0 | 0 | 0 | 0 |
| bias_currents tail_finger_ua | 90 to 110 | 100.64 | 104.06 | 102.74 | 104.56 | 102.01 |
| buffer_swing buffer_vpp_mv | at least 300 | 707.4 | 780.4 | 727.4 | 774.0 | 742.5 |
| deadtank div8_edges | 0 | 0 | 0 | 0 | 0 | 0 |
| divider_speed div_ratio_3g3 | 7.99 to 8.01 | no division | 7.9983 | 7.9996 | 7.9992 | 8.0000 |
| zin negres_ratio | at least 2 | 2.860 | 2.741 | 2.506 | 2.835 | 2.771 |
| zin band_overlap_ratio | at least 1.0962 | 1.0893 | 1.0924 | 1.0921 | 1.0905 | 1.0879 |

Every block works at every crossing. Two rows miss, both as at the sign-off corners and both listed in signoff/pending. The divider gives no div8 edge from 300 mV at 3.3 GHz at ss_cold_bcs, as at ss_cold (the tune bench, where the buffer gives 700 mV or more, divides by exactly 8 there). The band overlap misses 1.0962 everywhere, as at the five corners.

At ss_cold_bcs, where cold slow transistors and fast passives put the band highest, the tune bench covers 2.60 to 2.85 GHz with code 3, the lowest band, and 4.4 MHz of margin: code 3 runs from 2884 MHz at vtune 0.1 V to 2596 MHz at 1.1 V, so the bottom of the band sets it. It starts in 32.0 to 33.5 ns, gives 758 to 833 mV at the buffer and divides by 8.0000. That margin is thinner than at any sign-off corner (10.1 MHz at ss_hot_bcs) and than the 9.4 MHz of the mismatch samples at ff_hot_wcs; mismatch was not run at this crossing. Capacitance added at the tank ports lowers the band, which widens this margin at the bottom and narrows the 34 MHz at the top, so the datasheet's port budget does not shrink here. Before M1's isolated p-well the same crossing gave 13.15 MHz. The other crossings were not run through tune.
