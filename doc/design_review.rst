Design review
=============

The plan was reviewed before any circuit was drawn, a second reading of the plan added five cases, and a review of the first cut added findings A to G. The tables keep every finding with the run that shows it today. Runs named ``signoff run`` are the whole sign-off of ``signoff/dubhe_tank.toml`` in ``.ci/run`` (the CI run of commit 85dcedb on 2026-12-27, whose check lines are copied in doc/ci_run.md), with the six leaf blocks drawn and extracted and every MOS on the tank in the kit's RF mode; the inductor and the wiring between blocks are lumped estimates.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 30 10

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - 1
     - The varactor gate sat at vgate through the inductor, so its window was all depletion and inversion, and f was not monotonic in vtune.
     - blocker
     - cap_cmim DC block cb (29 pF) between ind_tune and the varactor gates, gates fed from vtune through rt, drain, source and well on vss.
     - The cv bench sweeps one varactor unit of the cell (4 um by 0.35 um, in the kit's RF mode) at every corner. Its capacitance rises at every 50 mV step from 0.1 to 1.1 V (row varactor_monotonic). In the kit's RF mode the unit's ratio is 2.51 to 2.55, so the project row varactor_ratio (at least 3) is unmet and pending (finding A). tune prints a negative cover margin for a code whose frequency does not fall at every vtune step.
     - fixed
   * - 2
     - Thermal noise of rg and the vgate source reached the varactor through the inductor, and the estimate counted only the tuning resistor.
     - blocker
     - The DC block isolates the varactor. pnoise adds the FM from every baseband source across the varactor (gate minus well) and prints it as its own term.
     - pnoise at every corner prints pn_leeson_dbc and pn_fm_dbc beside pn_1mhz_dbc. The planted fault rt_oversized (rt drawn six times too long, in the schematic and the layout) fails phase_noise in ``signoff run``.
     - fixed
   * - 3
     - en pulled vgate low, so start-up waited for the bias RC and took 100 to 175 ns.
     - blocker
     - en switches only the core and buffer tails. vgate, the replica and the varactor bias stay settled.
     - tune startup_ns at every corner (at most 42.7 ns, at ff_hot_wcs). The system bench measures f in four slices of the counting window, and the project row count_window_drift holds their spread below 25 MHz (0.40 MHz worst, ss_cold).
     - fixed
   * - 4
     - Benches could pass a circuit that never oscillated.
     - major
     - Transients start from the DC operating point with en low. Start-up is taken on the envelope, and f, swing, ratio and current only after it settles. A run that never settles prints nothing.
     - The planted fault hold_to_vss (the varactor's hold pin on vss, which pulls M1's gate near vss) fails startup in ``signoff run``. tune prints no figure when no code settles.
     - fixed
   * - 5
     - The DC-coupled follower clipped at ss_cold and M1 went into triode.
     - major
     - The follower is AC-coupled from ind_gate and its gate is biased at vdd. M1's drain feed is 4 ohm with 21.6 pF.
     - tune buf_vpp_mv at every corner (689 mV worst, ss_hot). The headroom bench, run once at each corner with ``signoff sim``, prints the cycle minimum of V_DS - V_DSAT. M1, the follower and the buffer tail still leave saturation at the swing peaks (doc/notes/bias.md).
     - fixed, with the headroom figures recorded
   * - 6
     - Re Za over tank loss fell to about 1.6 at ss_hot at the top of the band.
     - major
     - M1 at 640 um and 4.2 mA (gm about 60 mS) in an isolated p-well with its body on its source, C_gate set by C1 against the tuning range, drain at RF ground. Finding A re-centred it on real losses.
     - zin at every corner, every code (2.357 worst, ss_hot, extracted and in RF mode). negres_mismatch with 8 samples at tt (2.566 worst). zin at nine pairings of transistor and passive corners at 1.08 V and 85 C (2.324 worst, ``signoff/low_supply_hot.toml``).
     - fixed
   * - 7
     - The corners paired slow transistors with slow passives only, so the true frequency extremes were never run.
     - major
     - Five corners, with ss_hot_bcs and ff_hot_wcs. The divider is sized for 3.3 GHz.
     - tune at ss_hot_bcs (code 3, margin 12.2 MHz) and ff_hot_wcs (code 0, margin 11.9 MHz). ``signoff/cold_bcs.toml`` runs tune with ss transistors and bcs passives at -20 C. The other crossings were run once with ``make crossings`` (doc/crossings.md).
     - fixed
   * - 8
     - The cascode mirror could not reach vgate at 1.08 V, so vgate followed vdd.
     - major
     - vgate comes from a replica fed by a plain PMOS output. Every mirror device should keep 50 mV out of triode at ss_cold.
     - The headroom bench at ss_cold (first cut, schematic): mirror units and the buffer cascode keep 83 to 240 mV. M31, which feeds the replica, is 98 mV inside triode. push at every corner gives 0.2 to 15.3 MHz/V.
     - open for M31 (pending)
   * - 9
     - The counter's done handshake needed div8, so a dead oscillator kept the last result.
     - major
     - test_start clears the result, a timeout of 48 ref_clk cycles sets test_done with test_pass low and count zero, and a test_start during a count is ignored.
     - logic_bench (Icarus, the counter around the real-number model): div8 absent from reset, div8 stopping mid-window and just after the window opens, test_start twice during a count, limits at the count's edges and one beyond each side, reset during a count, and counts at both band edges and the band centre. logic_reset holds rst_n low with the clocks running and finds no unknown output. The planted fault window_short (the window one ref_clk cycle short) fails logic_bench.
     - fixed
   * - 10
     - The CI time had no arithmetic behind it.
     - major
     - Biases stay on while disabled, so runs are short.
     - The README records the time of the whole CI run and of each configuration's sign-off, from the CI log (finding G). With the RF-mode, extracted core every transient costs several times more than on the first cut's schematic.
     - recorded

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 30 10

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - 1
     - The plan's rule for rt put the pole at vtune near 145 kHz, inside a PLL's loop bandwidth, and no row saw it.
     - major
     - rt is 3 kOhm of rppd, and the project row vtune_bandwidth asks 2 MHz or more from the vtune pin to the varactor gates.
     - vtune_bw at every corner, lightest and heaviest code at both tuning ends (2.22 MHz worst, ss_cold; the hold resistor of finding B makes cb load the gates).
     - fixed
   * - 2
     - With no oscillation the divider clock rested at mid-rail, so a TSPC stage could free-run and make div8 from a dead tank.
     - major
     - An offset self-biased stage rests below the next threshold, an en-gated NAND holds the clock low while en is low, and a static reset drives every TSPC stage to a rail once the clock stops (the drawn divider free-ran without it).
     - deadtank at every corner, en low and en high, and over 8 mismatch samples at every corner: div8_edges 0 and clk_rest_offset_mv 0.005 mV worst, on the drawn divider.
     - fixed
   * - 3
     - A done flag left from the previous count passed a VCO that had since stopped.
     - major
     - The ref_clk domain accepts done only after it has seen it low since this test_start, and otherwise times out.
     - logic_bench runs the sequence (a passing count, div8 stopped, a second count without reset), and the second count ends in the timeout result with no stale pass. A scratch copy of the RTL that accepted done without seeing it low failed this case and the case of div8 stopping just after the window opens.
     - fixed
   * - 4
     - Dice between the corners could fall in a gap where no code covers the band.
     - major
     - The project row band_overlap asks, from the zin sweep, that the next code's top over this code's bottom is at least 2.85/2.60.
     - zin at every corner (1.0889 worst, ss_hot_bcs, against 1.0962). The RF-mode varactor narrows each code's range (finding A). The transient cover row holds at every corner.
     - open (pending)
   * - 5
     - Rows that require extracted transistors can all pass on the schematic.
     - major
     - Each of the six leaf blocks is drawn and has its own configuration of kind analog (DRC, LVS, extraction and one row), and ``signoff/dubhe_tank.toml`` simulates every block from its extraction.
     - ``signoff run`` on signoff/osc_core.toml, varactor.toml, band_bank.toml, bias.toml, buffer.toml and divider.toml: SIGNOFF PASS each.
     - fixed

Findings of the first cut's own work
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 30 10

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - W1
     - The transient runs 3 to 5 % below the AC oscillation frequency, so a code chosen from AC missed the band at tt by 80.7 MHz.
     - major
     - tune predicts each code's margin from AC with the large-signal shift measured at the best code's ends, runs every code that comes within 10 MHz in transient, and takes the largest transient margin.
     - tune at every corner (doc/notes/oscillator.md).
     - fixed
   * - W2
     - The gate swings from about 0 V to 1.85 V, above the supply.
     - minor
     - The swing stays. The stress bench compares every terminal pair of the tank and buffer devices with the kit's 1.65 V (finding D).
     - stress at every corner, codes 0 and 3 at both tuning ends (1.348 V worst, ff_hot_wcs).
     - checked
   * - W3
     - The operating point of the macro does not converge with the divider powered, because TSPC and self-biased nodes have no firm DC solution.
     - minor
     - The configuration adds a 10 Gohm shunt on every node (1 Tohm left one mismatch sample of the current bench without an operating point), and zin powers the divider as the macro does. The noise benches and vtune_bw keep it unpowered.
     - zin, pnoise and vtune_bw at every corner.
     - worked round in the benches
   * - W4
     - Negres 1.987 (tt) and 1.995 (ff) with wcs passives at 1.08 V and 85 C, which no corner ran.
     - major
     - M1's body on its source, in an isolated p-well.
     - ``signoff/low_supply_hot.toml``: zin at nine crossings, 2.324 worst.
     - fixed
   * - W5
     - The datasheet gave start-up and pushing without their conditions, and en raised with vdd starts 205 to 261 ns after the ramp.
     - minor
     - The en row and both figures state them.
     - documents only
     - documented
   * - W6
     - No code reached 2.60 GHz at ss, bcs passives, -20 C, 1.32 V (code 3: 2601.5 MHz).
     - major
     - Gate-side band units enlarged (5.1, 7.25 um).
     - ``signoff/cold_bcs.toml``: tune at 1.08 and 1.32 V, trapezoidal at 3 ps.
     - fixed

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 30 10

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - A
     - The device models left out the tank's losses. In the kit's RF mode a 1 um varactor unit reads Q 1.7 at 1.1 V, negres fell to 1.5 at ss_hot and no code covered the band.
     - blocker
     - Every MOS on the tank is in the kit's RF mode, on the schematic (with m for parallel units) and in the extraction, which signoff copies from the schematic. The varactor is 172 units of 4 um by 0.35 um (Q 43 to 6.4), redrawn to halve its wiring; the tail, buffer and bank were re-sized and the bank got units on ind_gate. Five recorded attempts in doc/notes/oscillator.md, with a hand estimate of the losses.
     - zin, tune, pnoise and cv at every corner on the extracted blocks: negres 2.357 worst (ss_hot, M1's body on its source), cover 11.9 MHz worst (ff_hot_wcs), phase noise -108.9 dBc/Hz worst (ff_hot_wcs). The unit's C ratio (2.51, row varactor_ratio) and band_overlap (1.0889) stay unmet, with the inversion-mode figures as a recommendation for the specification.
     - fixed; two project rows pending
   * - B
     - A vtune step dragged the tank's DC node through cb and stopped the oscillator for microseconds.
     - blocker
     - A 5 kOhm hold resistor from ind_tune to vgate, with vgate held by a 2.4 pF capacitor, returns the node in tens of nanoseconds.
     - vtune_ramp (0.1 to 1.1 V and back at 2 V/us) and vtune_step (0.2 V, 1 ns edges, both tuning ends) at every corner: swing at least 0.924 (ramp, ss_hot) and 0.974 (steps, ss_cold) of the settled swing, recovery 0 ns (ramp, every corner) and 8.0 ns (steps, ss_cold) at most.
     - fixed
   * - C
     - The drawn core and the inductor's ports add capacitance at ind_gate and ind_tune that 40 fF estimates did not cover.
     - major
     - Each block's wiring on the tank nodes was budgeted and drawn to it (ind_gate: 16 fF of wiring in the core, 2 fF in the buffer, under 1 fF in the bank). The zin bench computes from its stored sweeps the extra capacitance each port tolerates.
     - zin at every corner on the extracted blocks: negres allows 107 fF at ind_gate (tt transistors, wcs passives, 1.08 V, 85 C) and over 1 pF at ind_tune; the band cover at ff_hot_wcs allows about 14 fF at ind_gate and 17 fF at ind_tune (datasheet).
     - fixed
   * - D
     - Off band switches saw 1.74 V with their drains held at vdd.
     - major
     - Off drains sit at 0.45 vdd.
     - stress at every corner against the kit's 1.65 V: 1.348 V worst (ff_hot_wcs), the on switches' gate at the supply.
     - fixed
   * - E
     - The 6 mA supply row had no statistical margin.
     - major
     - The tail mirror's reference diode is 8 um by 1 um (four times the area), and the buffer runs at 0.35 mA.
     - current with 30 fixed-seed samples at tt: mean plus three sigma 5.401 mA (row supply_current_3sigma).
     - fixed
   * - F
     - The push bench shared one vtune node between its two oscillators, and one supply point lay outside the range.
     - minor
     - Each oscillator has its own tuning source, and the second supply point lies 50 mV inside the range.
     - push at every corner: 0.4 to 16.2 MHz/V (band code 1, vtune 0.6 V).
     - fixed
   * - G
     - The README's run times came from no committed log.
     - minor
     - The README names the CI run and log that printed each time.
     - The CI run of commit 85dcedb: its log's lines ``ci: finished in 5666 s`` and each check's seconds, copied in doc/ci_run.md and quoted in the README.
     - fixed
