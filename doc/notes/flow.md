# Counter flow

The test-mode counter (`rtl/freq_counter.sv`) is placed and routed on IHP SG13G2 by the stock OpenROAD-flow-scripts in `$FLOW_HOME`. Its configuration, constraints and hooks are in `flow/`, and `tools/flow.py` runs the flow and prints the three figures that the rows flow_route, flow_setup and flow_hold judge.

## Running the flow

You can run the flow alone or as the signoff bench:

    python3 tools/flow.py
    signoff sim signoff/dubhe_tank.toml flow

The script empties `build/flow`, then runs the flow's `synth`, `floorplan`, `place`, `cts` and `route` targets with two threads. Synthesis reads the RTL with Yosys's built-in `read_slang`. The routed block is then timed in an OpenROAD session of its own (`flow/report.tcl`), which extracts the wires with the platform's OpenRCX rules, reads the project's SDC and times the slow and fast Liberty corners. Progress and the per-corner figures go to stderr, and these three lines go to stdout:

| Figure | Meaning |
|---|---|
| route_violations | Violations left by the detailed router (`detailedroute__route__drc_errors` in `5_2_route.json`) plus nets that fail `check_antennas` after fill |
| setup_slack_ns | Worst setup or recovery slack of the slow and fast corners |
| hold_slack_ns | Worst hold or removal slack of the slow and fast corners |

The script exits with status 1 and prints the reason when a tool or file is missing, a stage fails, the flow takes more than 20 minutes, or the report lacks a figure. Each stage's log is `build/flow/make_STAGE.log`, and the flow's own logs and reports are under `build/flow/logs` and `build/flow/reports`. The worst paths are kept in `flow_setup.rpt` and `flow_hold.rpt` there.

## Constraints

`flow/freq_counter.sdc` holds the constraints for the flow and the report alike.

| Clock | Period | Note |
|---|---|---|
| div8 | 2.2 ns | 3.64 GHz before the divider, above the highest code 0 frequency at any corner |
| ref_clk | 10 ns | Tester clock |

The two clocks are asynchronous groups, because the domains meet only through two-flop synchronisers and the done handshake. The tester's inputs (rst_n, test_start, limit_lo, limit_hi) and the outputs (count, test_done, test_pass) have 2 ns delays on ref_clk, the inputs are driven by sg13g2_buf_4 and the outputs carry 10 fF. Cell and net delays are derated by 0.95 early and 1.05 late.

Note that the flow carries the SDC from stage to stage through `write_sdc`, which drops `set_timing_derate`. `flow/derate.tcl` applies the SDC's derate lines again before floorplan, global placement, resizing, clock tree synthesis and global routing, so timing repair sees the same derate as the figures.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | Repair at both Liberty corners |
| HOLD_SLACK_MARGIN | 0.05 ns | Hold margin at repair |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.65 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock nets too |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | The platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | No decap cells |

## Results

Every figure below comes from the flow bench of the CI run of commit 394933b, whose log gave the same figures as the first runs of `signoff sim signoff/dubhe_tank.toml flow` and `python3 tools/flow.py` on the same files.

| Figure | Value |
|---|---|
| Cells, fillers aside | 318 |
| Core area | 12,155 um2 |
| Standard-cell area | 4,730 um2 (39 % of the core) |
| Detailed-route violations | 0 |
| Antenna nets | 0 |
| Flow run time | 62 s in the CI run, 65 s alone |

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow (1.08 V, 125 C) | 0.231 ns | 0.270 ns |
| fast (1.32 V, -40 C) | 1.416 ns | 0.114 ns |

The setup limit is the saturating increment of edge_count in the div8 domain at the slow corner. The hold limit is a div8 synchroniser stage (window_sync) at the fast corner.

## What is not run

The flow stops after routing and fill (`5_route.odb`). The flow's `finish` stage (final report and GDS) is not run, nor is its `make lvs`, which fails as installed. Fill cells are placed after detailed routing, as in the stock flow, and are not checked by the router again.
