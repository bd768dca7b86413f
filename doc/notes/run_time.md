# CI run time

The specification aims CI at 30 minutes. `.ci/run` on a clean clone takes 95 minutes (5710 s) on this machine's 8 cores (the CI run of commit 394933b, doc/ci_run.md), inside the plan's 120-minute hard limit but not inside the aim. Before the model bench it took 73 minutes (4363 s, the CI run of commit 7d54879). The row `ci_time` in `signoff/pending` keeps it open.

## Where the time goes

Almost all of it is the spec check of `signoff/dubhe_tank.toml` (3756 s in the log of the run of commit 7d54879, and 466 s more for its two planted faults then). Its longest bench is tune: at each corner it runs 11 enable transients of 100 ns on the extracted macro (4 codes at both tuning ends to choose the covering code, then the 3 middle tuning steps of that code), and at ff_hot_wcs again for each of the 3 mismatch samples of cover_mismatch, 88 transients in all. One transient (code 1, vtune 0.6 V, tt: the deck `tune/tt/tran_c1_v0.6/run.sp` that signoff wrote in the CI run of commit 7d54879, copied to a scratch folder) takes 145 s of CPU on one thread when run alone with `ngspice -b run.sp`, so tune alone holds about 3.5 CPU-hours, about 27 minutes of the 8 cores. pnoise, vtune_ramp, vtune_step, stress and system add their own transients at every corner.

The model bench added 22 minutes to the spec check (4994 s against 3756 s). It runs the same deck for every code at all five tuning steps, 20 transients a corner and 100 in all, about 4 CPU-hours, because its rows need the three codes that the fit learns from as well as the held-out one. Benches share no results, so the 11 transients a corner that tune also runs are run twice. The two new planted faults added 134 s to the faults check (600 s against 466 s), because each reruns only a short bench (negres on zin, and the counter's logic bench).

## Attempts to shorten a transient

Each attempt changed one line of the same copied deck. The deck as in CI ran alone, and the three attempts side by side, each on one thread of the otherwise idle 8 cores; f and start-up come from `tools/tune.py`'s `run_figures` on the written waveform.

| Attempt | CPU time | f | start-up | Verdict |
|---|---|---|---|---|
| as in CI: gear, reltol 1e-4, largest step 8 ps | 145 s | 2766.46 MHz | 41.52 ns | kept |
| reltol 1e-3 | 72 s | 2761.15 MHz (-5.3) | 41.88 ns | rejected: the shift is larger than the 2 MHz least cover margin of the mismatch samples |
| trapezoidal integration | 121 s | 2767.27 MHz (+0.8) | 41.55 ns | not adopted: 16 % saved, and the change of method would need its own comparison with gear at every corner and code |
| largest step 12 ps | 132 s | 2766.46 MHz (0.0) | 41.11 ns | not adopted: 9 % saved |

None of these brings CI near 30 minutes: even halving every tune transient leaves about 14 minutes of the 8 cores for tune alone, beside the other long benches. What would reach the aim is fewer transients: choosing the code from the AC prediction and running only its neighbours, or running the tuning points of the mismatch samples on the real-number model once it exists. Both change what the rows judge, so neither is done here.
