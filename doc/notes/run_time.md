# CI run time

The specification aims CI at 30 minutes, and CI is refused after 7200 s. `.ci/run` on a clean clone took 101 minutes (6043 s) on the 8 cores of an earlier session's machine (the CI run of commit 3d3c859, doc/ci_run.md), and the CI of commit abebf15, with the same benches, 7147 s on the machine that judges the project: inside the 7200 s, not inside the aim. The row `ci_time` in `signoff/pending` keeps it open. No whole CI run of the commits for issue 21 was made (below).

## Failure: CI over 7200 s

The CI of commit 0a00e8a did not finish inside 7200 s: its spec check of `signoff/dubhe_tank.toml` alone took 6519 s, and the planted faults came after it. A local `.ci/run` of commit 361936d, its parent, whose benches are the same but for the stress bench's probe, took 7882 s: 6188 s of spec check and 1480 s of faults (1453 s of it the planted fault rt_oversized).

Cause, read from the run folders of that local run (the times between each deck's writing and its log's):

- The model bench ran 20 enable transients a corner, 11 of them on decks that the tune bench had already run, byte for byte but for the title and a comment line. Those 55 runs, at about 127 CPU-s each alone, held about 15 minutes of the 8 cores.
- pnoise ran its transients one after another: the aimed one, a second aimed one after the first missed 2.75 GHz by more than 10 MHz (at all five corners), then the two Kvco transients. A fault reruns its bench corner after corner, so rt_oversized took 1453 s with one ngspice at a time.
- The isolated p-well of commit 361936d added a configuration (zin at nine crossings, 67 s) and two planted faults (tail_narrow about 160 s, nbulay_missing 4 s), which are small beside these.

Fix (commit 5e8c0f6), which changes no deck and no row:

- `tools/spice_run.py` keeps each passed run of a shared deck in the signoff run's spec folder, under a hash of the deck without its title and comment lines. A bench that writes a deck of the same hash takes the finished run in place of simulating it. tune and model share their transients, tune and pnoise their AC sweep; a fault run keeps its own. Signoff empties the folder at every run. The model bench runs the middle tuning steps first, so that where both benches run at once, tune's ends are done by the time model asks for them. On tt, `signoff sim signoff/dubhe_tank.toml tune model --corner tt` gave the figures of the CI run of 361936d to the last digit (cover 27.544 MHz, model 0.0478 %).
- pnoise aims its first AC search by the large-signal shift seen at the corners (0.963), and runs the two Kvco transients beside the aimed one: at ff_hot_wcs alone it took 104 s in place of about 290 s, landing at 2.7504 GHz (2.7553 GHz before) with -108.857 dBc/Hz (-108.955 before; the landing point moved Kvco from -442 to -448 MHz/V).
- Commit 3d3c859 then set KLU in the macro's transient decks (below), which changes the decks but no row.

## The cold_bcs configuration and the order of the runs

The CI of commit abebf15, whose benches are those of commit 3d3c859 (6043 s on the machine of that session), passed in 7147 s on the machine that judges the project, 53 s inside the 7200 s. The configuration `signoff/cold_bcs.toml` then added 14 transients with the trapezoidal rule at 3 ps or 1.5 ps, each about twice the CPU time of a gear run at 8 ps.

Changes to the order of the runs (commit e3fdf17), which change no row:

- The other configurations start when the macro's planted faults begin (their folder appears in the macro's run folder), or when the macro's run ends. signoff runs each of the five faults with one core, and in the CI run of commit 3d3c859 they left most of the 8 cores idle for 868 s. cold_bcs, the longest of the others, starts beside the rest.
- The rows cover_mismatch and startup_mismatch lead the project rows of `signoff/dubhe_tank.toml`, so that their tune runs, the longest jobs of those rows, no longer start after every other job (the last 630 s of the spec check of commit 3d3c859).
- `patience = 2` in `signoff/dubhe_tank.toml` doubles every bench's time-out, because the tune bench's 30 minutes ended all five tune jobs in a CI run on this session's machine (below).

## Failure: no whole CI run in the session of issue 21

This session's machine runs ngspice about 2.4 times slower than the machine of the earlier sessions: the tune transient of code 1 at vtune 1.1 V, tt (gear, 8 ps, KLU, the deck of the stopped CI run of commit e3fdf17) took 336 CPU-s alone on the idle machine, against 137 to 145 CPU-s recorded for the same kind of deck before (the table below). Two CI runs were started and stopped:

- Commit d5e4a3f ran the macro's configuration with `-j 15` (three cores for each planted fault) and every other configuration beside it from the start, about 40 ngspice processes at once. Tune transients took 1200 to 1860 s from deck to log, which at about 40 processes on 8 cores is about 240 to 370 CPU-s each, the machine's speed alone. It was stopped after 40 minutes, before any time-out showed, because the run as a whole could not end inside the session.
- Commit e3fdf17 ran at signoff's default cores. 30 minutes after the tune jobs began, none of their processes was left, each with a deck written and no log, as the bench's 30-minute time-out ends them; 4 to 9 of their 11 transients were done (600 to 1080 s each at about 25 processes). It was stopped then.

At that speed a whole `.ci/run` takes about 2.4 times 6043 s, four hours, more than the session had left. The figures of the five corners in the README and datasheet are therefore from `signoff sim` runs of single benches on the working tree (each line names its run), and the whole CI of the final commit was not run here.

## Where the time goes

These figures are from the run folders of the CI run of commit 3d3c859. A run's time is the time between the writing of its deck and of its log, so it includes the wait for a core: signoff runs eight bench-corner jobs at once, and tune, model and pnoise each run up to four ngspice processes inside a job, so the cores are oversubscribed: the sums below add up to 65906 s, against 39704 core-seconds in the 4963 s of the spec check.

| Bench | Runs simulated | Sum of run times | From, to (s after the spec check began) |
|---|---|---|---|
| tune (five corners, three mismatch samples at ff_hot_wcs) | 96 | 26103 s | 0 to 4959 |
| model (its own 9 transients a corner and the vtune pole) | 50 | 13553 s | 1492 to 3155 |
| vtune_ramp | 5 | 5908 s | 2634 to 3921 |
| system | 5 | 5626 s | 1291 to 2633 |
| pnoise | 47 | 3726 s | 379 to 954 |
| current (8 and 30 mismatch samples) | 30 | 3043 s | 980 to 4241 |
| vtune_step | 5 | 2720 s | 2685 to 4090 |
| every other bench | 96 | 5227 s | |

CPU seconds against the budget: the specification's 30 minutes on 8 cores is 14,400 CPU-seconds. The run does not record CPU time per process (ngspice's logs carry none, and signoff keeps no rusage), so the table gives wall-clock spans, not CPU-seconds, and a true bench-by-bench CPU figure was not measured. The run's bounds are: 6043 s of wall time on 8 cores, at most 48,344 CPU-seconds, of which the spec check of `signoff/dubhe_tank.toml` is at most 39,704 (4963 s) and its faults at most 6,944 (868 s). From CPU times measured alone (a tune-deck transient about 110 to 140 CPU-s with KLU), the 133 tune-deck transients alone come to about 15,000 to 19,000 CPU-seconds, above the whole 14,400 budget.

The spec check took 4963 s. Its last 630 s are the tune runs of the three mismatch samples, which signoff starts after every other job. The faults check took 868 s, and its longest fault is rt_oversized (844 s): signoff runs a fault's corners one after another, and pnoise takes about 170 s a corner, of which about 40 s is the zin sweep and 70 to 90 s the three transients side by side. hold_to_vss ends after 527 s, tail_narrow and c1_oversized after about 228 s.

Since the fix the model bench simulates 50 runs in place of 105 (55 taken from tune), pnoise 47 in place of 60, and each transient solves with KLU. The spec check went from 6188 s (local run of commit 361936d) to 5283 s (CI run of commit 5e8c0f6, whose last 25 minutes shared the cores with other runs) and 4963 s (commit 3d3c859), and the faults check from 1480 s to 868 s.

KLU: on the tune transient of code 1 at vtune 0.6 V, tt (the deck of the CI run of commit 5e8c0f6, run side by side in two scratch folders while that CI ran) ngspice took 137 CPU-s with `.option klu` against 159 with its default sparse solver, and gave f 2775.0022 against 2775.0014 MHz, start-up 37.090 against 37.100 ns and buffer swing 824.806 against 824.803 mV. The kit's noise analysis does not run under KLU ("Noise simulation is not (yet) supported"), so only the macro's transient decks set it. Between the CI runs of commits 5e8c0f6 and 3d3c859 the figures moved in their last digits, and the step recovery time at ss_cold, which counts the last sample outside a 1 % band, from 7.9 to 8.3 ns.

The mismatch samples' tune runs now start before the short jobs of the project rows (above).

## Attempts to shorten a transient

These attempts were made on the design of commit 7d54879. Each changed one line of the same copied deck. The deck as in CI ran alone, and the three attempts side by side, each on one thread of the otherwise idle 8 cores; f and start-up come from `tools/tune.py`'s `run_figures` on the written waveform.

| Attempt | CPU time | f | start-up | Verdict |
|---|---|---|---|---|
| as in CI: gear, reltol 1e-4, largest step 8 ps | 145 s | 2766.46 MHz | 41.52 ns | kept |
| reltol 1e-3 | 72 s | 2761.15 MHz (-5.3) | 41.88 ns | rejected: the shift is larger than the 2 MHz least cover margin of the mismatch samples |
| trapezoidal integration | 121 s | 2767.27 MHz (+0.8) | 41.55 ns | not adopted: 16 % saved, and the change of method would need its own comparison with gear at every corner and code |
| largest step 12 ps | 132 s | 2766.46 MHz (0.0) | 41.11 ns | not adopted: 9 % saved |

What would reach the 30-minute aim is fewer transients: choosing the code from the AC prediction and running only its neighbours, or running the tuning points of the mismatch samples on the real-number model. Both change what the rows judge, so neither is done.
