# Waveform measurement notes

`tools/measure.py` reads the files that the benches write with `wrdata` and turns an enable transient into f_mhz, startup_ns, buf_vpp_mv and div_ratio. It also gives the phase-noise estimate from the Leeson and FM terms. You run its tests from the project root with `python3 tests/run_tests.py`.

The stored input `tests/cases/measure_ngspice_tran.txt` is real ngspice output. You regenerate it by running `ngspice -b measure_ngspice_tran.cir` inside `tests/cases`.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| `leeson --kvco -5e8` stopped with "expected one argument" | argparse takes a token such as -5e8 for an option, because its negative-number pattern has no exponent | `main` joins an option and a following negative number into `--kvco=-5e8` before parsing |
| The first stored ngspice case gave no div_ratio | 16 settled cycles at 1 GHz held only two divider edges, and the ratio needs three | The case runs to 40 ns and its test asks for 20 settled cycles |
| The hysteresis test counted two crossings | The test sine ended exactly on a zero, so the last sample made a second rising crossing | The test signal stops at 1.8 ns |
| Removing the oscillator's settling check left every test passing | The buffer's own settling check raised the same error on the same runs | Tests call `measure_oscillation` alone on a ramped and a modulated envelope |
| Removing the filter on cycle length left every test passing | No test had a slow cycle that reached 90% of the final swing | A bias that rings through the level at 150 MHz now makes such cycles, and start-up must still read the true growth |
| A cycle of 3.27 GHz at the end of a 3.0 GHz vtune run | The running mean under the recovery's crossings is cut short at the end of the data | `tools/vtune.py` drops crossings within half a period of either end |
| Both runs of the first vtune_step deck stepped at the top end | ngspice's `if $end eq low` does not compare words | The deck loops over numbers and names each run inside the branch |

The rows on the settling check and the cycle-length filter came from scratch copies of the module, each with one deliberate change. After the fixes every one of the 21 changes that were tried failed at least one test. Of 29 such changes to `tools/vtune.py` and `tools/stress.py`, 28 fail a test. The one left over starts the static window at the hold instead of at en, which changes no figure.

## Limits of the method

The settled window must hold at least three rising edges of the divider. At 2.75 GHz the default of 32 cycles spans four div8 periods.

Cycles are counted between rising crossings with a hysteresis of a quarter of `min_vpp`, so growth below about half of `min_vpp` peak to peak is not seen. Start-up is read at 90% of the final swing, far above that.

## vtune disturbances

`tools/vtune.py` reads the gate and the tuning source of the vtune_ramp and vtune_step benches. It finds every hold of vtune and pairs it with the next hold at the same voltage, so each disturbance is a round trip that ends where its static frequency was measured. The static frequency and swing come from the last 32 cycles before the trip, once the envelope lies within 5 %.

The swing figure is the smallest peak-to-peak over back-to-back windows of 1.5 static periods, from the first edge of vtune to the end of the hold after the return. Below 100 mV the oscillator counts as stopped, and the figure is left out. The recovery is the end of the last cycle outside 1 % of the static frequency after the return, and at least 32 cycles inside the band must follow it before the hold ends. Cycles are counted between rising crossings through the running mean over one period, because the tank's DC node moves by more than the amplitude during a ramp.

A trip's outward edge is judged for swing only, because its far vtune has no static frequency measured before it.

## Device voltages

`tools/stress.py` takes the peak |V_GS|, |V_GD| and |V_DS| over the settled cycles of the four runs of the stress bench (codes 0 and 3 at vtune 0.1 and 1.1 V). The devices and their drain, gate and source nodes are listed once, in `DEVICES`. When a node changes, you edit that table and the `set nodes` list of `benches/stress.sp`, which a test compares with it.

