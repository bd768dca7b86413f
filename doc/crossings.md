# Corner crossings

The five sign-off corners pair slow transistors with low supply and fast transistors with high supply. The specification's ranges also allow the crossings below, which CI does not run. You run them with `make crossings`, which runs each block's shortest bench and the macro's AC bench (zin) once at every corner of `crossings/crossings.toml`, with the drawn blocks extracted as in the sign-off. The results below are from that command on the working tree that became the commit which enlarged the gate-side band units (XG0 5.1 um, XG1 7.25 um), run on 2026-12-26. Only the zin figures moved against the run before that change; the blocks that the other benches run were not changed.

The pairings of 1.08 V and 85 C with every transistor and passive corner (tt, ss and ff transistors, each with typical, wcs and bcs passives) are not here: CI runs them, through zin, in `signoff/low_supply_hot.toml` (2.324 worst, tt transistors with wcs passives, `signoff run signoff/low_supply_hot.toml` on commit 610647c).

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
| zin negres_ratio | at least 2 | 2.779 | 2.659 | 2.434 | 2.753 | 2.693 |
| zin band_overlap_ratio | at least 1.0962 | 1.0889 | 1.0919 | 1.0916 | 1.0900 | 1.0874 |

Every block works at every crossing. Two rows miss, both as at the sign-off corners and both listed in signoff/pending. The divider gives no div8 edge from 300 mV at 3.3 GHz at ss_cold_bcs, as at ss_cold (the tune bench, where the buffer gives 700 mV or more, divides by exactly 8 there). The band overlap misses 1.0962 everywhere, as at the five corners.

Slow cold transistors with bcs passives put the band highest, and there the bottom of code 3, the lowest band, sets the cover. CI runs the tune bench at that pairing at 1.08 V and 1.32 V, with vddd following vdd, in `signoff/cold_bcs.toml` (trapezoidal integration at 3 ps, codes 2 and 3, the end that sets the margin rerun at 1.5 ps); its figures are in the README. With fast transistors and bcs passives at 1.32 V, which CI does not run, `signoff sim` of the tune bench on a copy of the project with the same circuit and the same integration gave 7.135 MHz at -20 C and 12.73 MHz at 85 C, both with code 2 and set by its bottom, with shifts of -0.225 and -0.271 MHz at half the step; code 3's top reached 2850 MHz at -20 C. The other crossings were not run through tune.
