# CI run time

The specification aims CI at 30 minutes on 8 cores, and CI is refused after 7200 s. `.ci/run` on a clean clone of commit 85dcedb with an empty HOME took 5666 s on the 8 cores of this session's machine (its last line, doc/ci_run.md): 80 s to build and test, 3990 s for the spec check of `signoff/dubhe_tank.toml` and 1594 s for its planted faults, while the other configurations ran beside the faults. The machine that judges the project ran the spec check of commit 34b2261 in 7089 s, against about 7450 s for the same check here (below), so it runs ngspice at about the speed of this machine, and the run of commit 85dcedb should take about 5400 to 5700 s there. The row `ci_time` in `signoff/pending` keeps the 30-minute aim open.

## Where the time goes

The table gives the CPU seconds of every ngspice process of that CI run, summed by configuration and bench, beside those of the CI run of commit c1d6c81. They were recorded by running `.ci/run` with a wrapper in front of ngspice on PATH, outside the project, that logs each process's CPU time from its resource usage; the project itself records the CPU time of each run of its command benches (tune, model, pnoise) in the run's folder (`cpu_seconds`, written by `tools/spice_run.py`). The two ngspice runs of `make test` are left out. A bench that did not change between the two runs (zin, deadtank) moved by up to a fifth, because a run's CPU time depends on how busy the cores are.

| Configuration, check | Bench | ngspice runs | CPU-s | Largest run | CPU-s, CI run of commit c1d6c81 |
|---|---|---|---|---|---|
| dubhe_tank, spec | tune | 39 | 6788 | 333 | 12172 |
| dubhe_tank, spec | vtune_ramp | 5 | 4893 | 1035 | 11189 |
| dubhe_tank, spec | model | 30 | 4636 | 273 | 7280 |
| dubhe_tank, spec | system | 5 | 3131 | 695 | 6517 |
| dubhe_tank, spec | vtune_step | 5 | 2571 | 565 | 5831 |
| dubhe_tank, spec | deadtank | 45 | 2500 | 73 | 3078 |
| dubhe_tank, spec | current | 30 | 1723 | 75 | 3663 |
| dubhe_tank, spec | push | 5 | 1309 | 394 | 2691 |
| dubhe_tank, spec | pnoise | 47 | 1308 | 81 | 2261 |
| dubhe_tank, spec | stress | 5 | 889 | 230 | 2218 |
| dubhe_tank, spec | zin | 13 | 873 | 81 | 926 |
| dubhe_tank, spec | divider_speed, selfbias, vtune_bw, divider_load, cv | 28 | 273 | 49 | 249 |
| cold_bcs, spec | tune | 14 | 3261 | 438 | 4049 |
| dubhe_tank, faults | hold_to_vss (tune at five corners, dead oscillator) | 48 | 2658 | 259 | 4698 |
| dubhe_tank, faults | rt_oversized (pnoise at five corners) | 57 | 1717 | 93 | 3332 |
| dubhe_tank, faults | c1_oversized and tail_narrow (zin at five corners each) | 10 | 688 | 76 | 810 |
| low_supply_hot, spec | zin | 9 | 650 | 78 | 734 |
| the six block configurations | their one-row benches | 38 | 853 | 69 | 1012 |
| all | | 433 | 40722 | | 72710 |

The spec check ran 3990 s on 30,894 CPU-s of ngspice, so the 8 cores were busy about 97 % of it, and its time is set by the CPU time of its runs. The planted faults ran 1594 s. signoff gives each fault one core and runs its row at every corner, one corner after another, so hold_to_vss (tune with a dead oscillator) and rt_oversized (pnoise) take five times the latency of one corner's bench, with cold_bcs, low_supply_hot and the six block configurations beside them.

The largest items are the vtune ramp and step benches (every corner, as finding B of the design review requires; one transient of 1350 ns and two of 352 ns a corner), the tune and model transients, and the whole-circuit system bench (the specification's test-mode row at every corner). The 30-minute aim on 8 cores is 14,400 CPU-s, about a third of this run's 40,722, so no change of order reaches it.

## Failure: the CI of commit 34b2261 over 7200 s, and the divider cut from the tank benches

The CI of commit 34b2261 did not finish inside 7200 s on the judging machine. Its spec check of `signoff/dubhe_tank.toml` alone took 7089 s, and the planted faults came after it. The same spec check took about 7450 s here (7948 s with cold_bcs beside it), so that machine runs ngspice at about the speed of this session's machine and not 1.6 times faster, as this note had estimated from the CI run of commit abebf15. At the 72,710 CPU-s of the CI run of commit c1d6c81 (the table above), the whole run needed about 9,600 s there.

Cause, read from the CPU times of the CI run of commit c1d6c81 and from single decks of it rerun alone:

- The drawn divider holds 82 of the 128 transistors of a macro transient. In the first 30 ns of the vtune_ramp deck at tt, ngspice took 18.6 s with it and 7.8 s with the divider replaced by 10 fF, over the same 3800 time points, so the divider's devices took 58 % of the time. Every transient bench ran it, though only tune's divide ratio and buffer swing, the system bench and the divider's own benches judge it.
- The system deck holds XSPICE devices (the bridges and the counter in d_cosim), for which ngspice lowers trtol from 7 to 1 for the whole circuit. Its steps averaged 2.17 ps, against 4.8 ps in the ramp deck at the same tolerance.

Fix, which changes no row and no limit:

- The benches that judge the tank run the macro with its divider cut after the front end. `tools/front_netlist.py` writes `build/netlist/dubhe_tank_front.spice` from the macro netlist and the divider's schematic (the two coupling capacitors, the self-biased input and offset stages and the two inverters after them). That front end carries the whole load on buf_out. The stages after it switch rail to rail on vddd and reach buf_out only back through it. vtune_ramp, vtune_step, push, current, stress, pnoise's transients and the middle tuning steps of tune and model use it.
- The tuning ends of tune and model, which set the cover margin, the start-up, the buffer swing and the divide ratio, run the whole macro.
- At a mismatch sample tune runs the covering code at its tuning ends alone, because only the cover and start-up rows read it there.
- The system deck sets `xtrtol=7`, which keeps the analog default.
- hold_to_vss, which patches the macro netlist, rebuilds the cut (`make netlist`).

Each bench at tt, with the whole divider (CI run of commit c1d6c81) and with the cut (`signoff sim signoff/dubhe_tank.toml BENCH --corner tt --samples 0` on commit a8fed26):

| Bench | Figure | Whole divider | Cut | CPU-s, whole and cut |
|---|---|---|---|---|
| tune | f of the covering code at vtune 0.1 and 1.1 V, MHz | 2889.201, 2566.688 | 2889.286, 2566.604 | 270.5 and 135.1 a transient |
| tune | start-up, worst of five steps, ns | 37.48 | 37.39 | |
| model | freq_error_pct | 0.169 | 0.1702 | |
| vtune_ramp | swing ratio, recovery | 0.9886, 0 ns | 0.9894, 0 ns | 2334 and about 960 |
| vtune_step | swing ratio, recovery | 0.9824, 6.546 ns | 0.9854, 6.353 ns | 1218 and about 530 |
| push | pushing, MHz/V | 10.256 | 10.279 | 548 and about 280 |
| stress | peak, V | 1.3450 | 1.3402 | 429 and about 220 |
| pnoise | phase noise at 1 MHz, dBc/Hz | -110.576 | -110.581 | |
| current | supply current, mA (nominal, reltol 1e-3) | 5.2333 | 5.2394 | 111 and about 56 |
| system | count error, carrier | 0.4323, 2.8142 GHz (trtol 1) | 0.2960, 2.8074 GHz (trtol 7) | 1334 and 626 |

The CPU times of the cut are the wall times of runs that shared the 8 cores with at most eight others, except tune's (its own record). The whole-divider current figure comes from the same deck run by hand with the macro netlist. The whole CI of commit a8fed26 cut the divider at every tuning step of tune and model, and ran the whole macro once more at the covering code's top end. Against the whole macro of the CI run of commit c1d6c81, the cut moved the covering code's frequency at vtune 0.1 V by +0.09 to +0.32 MHz and at 1.1 V by -0.08 to +0.90 MHz over the five corners. The tuning ends, where the cover margin is read, therefore run the whole macro, and the middle steps, which only show that the frequency falls at every step and feed the model, run the cut.

The CI run of commit a8fed26 took 5596 s here (spec check 4126 s, faults 1404 s), and that of commit 85dcedb, with the whole macro at the tuning ends, 5666 s (spec check 3990 s, faults 1594 s).

Tried and not kept: the model bench's other code at three tuning steps (0.1, 0.6 and 1.1 V) in place of five, with the shift taken as linear in vtune between them. Replayed on the model runs of the CI run of commit c1d6c81, freq_error_pct rose from 0.153 to 0.228 % to 0.217 to 0.648 %, because the large-signal shift of every code dips at 0.6 V and rises again at 0.85 V.

## Failure: the CI of commit 8e86b04 over 7200 s, and fewer tune transients

The CI of commit 8e86b04 did not finish inside 7200 s on the judging machine. It added `signoff/cold_bcs.toml` (14 trapezoidal transients) to the benches of the CI of commit abebf15, which had passed with 53 s to spare, and its log showed nothing past the tests because `.ci/run` printed the sign-off logs only at the end.

Fix, which changes what runs but no row and no limit:

- tune predicts each code's cover margin from the zin sweeps times the large-signal shift at each tuning end (0.970 at 0.1 V, 0.963 at 1.1 V), runs the best code at the five steps, and then the ends of every other code that the shift measured on that code puts within 10 MHz of its margin (doc/notes/oscillator.md). Over the stored runs of the five corners, the three mismatch samples and cold_bcs, this picks the code that running every code picked, with five transients in place of eleven (six in place of eight at cold_bcs). In the CI run every corner, sample and cold_bcs corner ran the first code alone.
- The model bench takes those runs and one other code at the five steps, and fits the tank to the AC resonances of all four codes times the shift that code shows (doc/notes/model.md): ten transients a corner in place of twenty. freq_error_pct rose from 0.048 to 0.182 % (CI run of commit 3d3c859) to 0.153 to 0.228 % in the CI run of commit c1d6c81, against 1.5 %.
- `tools/spice_run.py` holds a lock for each shared deck, so a bench that asks for a deck while another bench runs it waits and takes the result.
- The current bench runs at reltol 1e-3: tt sample 1 read 5.1518 mA against 5.1540 mA at 1e-4, in 108 against 246 CPU-s (both on this machine). The row's mean plus three sigma went from 5.405 to 5.3995 mA.
- `.ci/run` prints the macro's log as it grows and the time at which each configuration ends.

In the CI run of commit c1d6c81, cold_bcs ran beside the macro's spec check from the start and ended with SIGNOFF PASS after 1812 s of spec check. Its 4049 CPU-s then lengthen the spec check, whose cores were full, while the macro's faults left most cores idle. The commit after it therefore starts cold_bcs with the other configurations when the faults begin, as commit e3fdf17 did; that order was not run as a whole CI.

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
- `patience = 2` in `signoff/dubhe_tank.toml` doubled every bench's time-out, because the tune bench's 30 minutes ended all five tune jobs in a CI run on a slower machine (below). Commit c1d6c81 raised it to 3, because its tune jobs start about 40 ngspice processes at once on the 8 cores. In its CI run the longest tune job took 32 minutes, against the 90 of its time-out.

## Failure: no whole CI run on a slower machine

The machine of the session that enlarged the gate-side band units ran ngspice about 2.4 times slower than the machine of the earlier sessions: the tune transient of code 1 at vtune 1.1 V, tt (gear, 8 ps, KLU, the deck of the stopped CI run of commit e3fdf17) took 336 CPU-s alone on the idle machine, against 137 to 145 CPU-s recorded for the same kind of deck before (the table below). Two CI runs were started and stopped:

- Commit d5e4a3f ran the macro's configuration with `-j 15` (three cores for each planted fault) and every other configuration beside it from the start, about 40 ngspice processes at once. Tune transients took 1200 to 1860 s from deck to log, which at about 40 processes on 8 cores is about 240 to 370 CPU-s each, the machine's speed alone. It was stopped after 40 minutes, before any time-out showed, because the run as a whole could not end inside the session.
- Commit e3fdf17 ran at signoff's default cores. 30 minutes after the tune jobs began, none of their processes was left, each with a deck written and no log, as the bench's 30-minute time-out ends them; 4 to 9 of their 11 transients were done (600 to 1080 s each at about 25 processes). It was stopped then.

At that speed a whole `.ci/run` takes about 2.4 times 6043 s, four hours, more than the session had left, so the whole CI of commit 8e86b04 was not run before it was submitted. The CI run of commit c1d6c81 (above) found the same machine kind about 1.9 times slower than the earlier one, measured on transients run alone and in the CI run's own CPU times.

## Where the time went in the CI run of commit 3d3c859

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

## Attempts to shorten a transient

These attempts were made on the design of commit 7d54879. Each changed one line of the same copied deck. The deck as in CI ran alone, and the three attempts side by side, each on one thread of the otherwise idle 8 cores; f and start-up come from `tools/tune.py`'s `run_figures` on the written waveform.

| Attempt | CPU time | f | start-up | Verdict |
|---|---|---|---|---|
| as in CI: gear, reltol 1e-4, largest step 8 ps | 145 s | 2766.46 MHz | 41.52 ns | kept |
| reltol 1e-3 | 72 s | 2761.15 MHz (-5.3) | 41.88 ns | rejected: the shift is larger than the 2 MHz least cover margin of the mismatch samples |
| trapezoidal integration | 121 s | 2767.27 MHz (+0.8) | 41.55 ns | not adopted: 16 % saved, and the change of method would need its own comparison with gear at every corner and code |
| largest step 12 ps | 132 s | 2766.46 MHz (0.0) | 41.11 ns | not adopted: 9 % saved |

What would reach the 30-minute aim is fewer transients. Commit c1d6c81 chooses the code from the AC prediction with the large-signal shift (above), and the rows judge the same runs as before.
