# Logic flow

The logic (`montile_logic`, every file in `rtl/`) is placed and routed by the stock OpenROAD-flow-scripts flow for the asap7 platform. `flow/run.sh` runs the flow where it is installed (`$FLOW_HOME`) with the design's settings in `flow/config.mk` and its constraints in `flow/constraints.sdc`, and copies none of the flow's files. Between the clock tree and global routing it adds one step of its own, `flow/fast_repair.tcl`, which repairs setup at the fast corner against that corner's own `fb_clk` period. The `flow` bench then times the routed layout at the slow and the fast corner, one corner at a time, each against its own period, and counts what the router left.

## Running it

| Command | What it does |
|---|---|
| `make flow` | Runs the flow into `build/flow/run` |
| `flow/run.sh DIR` | Runs the flow into `DIR` |
| `flow/reroute.sh RUN [DIR]` | Routes again, without finishing, from the pre-route database of an earlier run `RUN`, into `DIR` or `build/flow/reroute` |
| `python3 benches/flow.py` | Runs the flow into `build/sim/flow/bench/run`, times the layout and prints the figures below |
| `python3 benches/flow.py --from-routing RUN` | Reroutes from `RUN` into the folder `reroute` beside it and fails on any violation that the router leaves |

`FLOW_HOME` must point at the flow's `flow` folder (`/opt/orfs/flow` on this machine). The run folder holds the flow's `logs`, `objects`, `reports` and `results`. The routed layout is `results/6_final.odb`, with its parasitics in `results/6_final.spef` and its GDS in `results/6_final.gds`. The pre-route database is `results/4_cts.odb` with `results/4_cts.sdc`, after the fast corner's repair. The bench writes `flow.log` and, in `reports`, one timing report for each corner (`final_timing_slow.rpt`, `final_timing_fast.rpt`).

## Steps

| Step | Where | What it does |
|---|---|---|
| Synthesis to clock tree | `make cts` of the stock flow | Synthesises against the slow Liberty, places, builds the tree and repairs both corners at the slow corner's `fb_clk` period |
| Fast corner's repair | `flow/fast_repair.tcl`, log `logs/4_2_fast_repair.log` | Loads the tree's result with the fast Liberty alone and the fast corner's period, repairs setup with a margin of 30 ps, legalises and writes `results/4_cts.odb` back |
| Routing and finishing | `make finish` of the stock flow | Global routing with its repair at both corners, detailed routing, fill, the final report and the GDS |

The flow's own sessions load both corners at once, and OpenSTA holds one period for each clock in a session, so those sessions take the slow corner's period. The fast corner's repair needs a session of its own with the fast period. Its margin of 30 ps leaves room for the longer wires of routing, since no later step of the flow sees the fast period (see the note Flow: one fb_clk period for two corners).

## Settings

| Setting | Value | Why |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | `slang` | Reads the SystemVerilog with yosys's built-in slang front end, all files at once |
| `SYNTH_HIERARCHICAL` | left at 0 | The layout is timed flat, and a flat netlist lets synthesis optimise across the modulator's and the counters' boundaries |
| `ASAP7_USE_VT` | `LVT` | Low threshold voltage cells, as in the analog blocks |
| `ABC_CLOCK_PERIOD_IN_PS` | 800 | Maps the logic for a cycle shorter than the slow corner's 1085 ps, since the fast corner's 530 ps binds the modulator harder than the slow one. The flow otherwise takes the first period in the SDC, which is `ref_clk`'s 4000 ps |
| `ADDER_MAP_FILE` | empty | Leaves the adders to ABC's timing-driven mapping. The platform's full-adder map builds each of the modulator's 25-bit accumulators as a chain of FA and HA cells, which missed the fast corner's 530 ps (note Flow: ripple adders miss the fast corner's fb_clk) |
| `CORNER` | `WC` | Synthesises against the slow Liberty, since the platform's default is the fast one |
| `CORNERS` | `slow fast` | Lets every repair step of the flow see both corners, with `SLOW_LIB_FILES` = `$(WC_NLDM_LIB_FILES)` and `FAST_LIB_FILES` = `$(BC_NLDM_LIB_FILES)` |
| `SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN` | 10 ps | Leaves room for the difference between the flow's two-corner sessions and the bench's one-corner timing |
| `FAST_SETUP_MARGIN` | 30 ps | The fast corner's own repair margin, read by `flow/fast_repair.tcl` |
| `CORE_UTILIZATION` | 28 % | Leaves room for the repair buffers and lets detailed routing end clean in four iterations |
| `CORE_ASPECT_RATIO`, `CORE_MARGIN` | 1, 2 um | Square core with a small ring for the pins |
| `PLACE_DENSITY` | 0.48 | Spreads the cells with the lower utilisation |
| `NUM_CORES` | 4 | Detailed routing keeps four threads busy (363 % CPU in the last run). Four threads leave half of an eight-thread CI machine to the benches beside the flow |

## Constraints

Times are in ps and loads in fF, the units of the asap7 Liberty. A 5 % derate applies to every cell and net at both corners (late 1.05, early 0.95).

### Clocks and corners

Each Liberty corner of the flow models the devices of one sign-off corner.

| Flow corner | Liberty | Sign-off corner that it stands for |
|---|---|---|
| slow | `WC_NLDM_LIB_FILES`, SS at 0.63 V and 100 C | ss_0v665_125c |
| fast | `BC_NLDM_LIB_FILES`, FF at 0.77 V and 0 C | ff_0v735_m40c |

`fb_clk` is timed at each corner against the shortest `fb` cycle that the logic must serve there. The logic never launches a word below 5. `TARGET` accepts N from 6 to 12 only, the band search steps between N and N + 1, a self-test reaches N - 1 (see Modulator, section Modes), and `n_prog` holds 12 from reset. The shortest cycle is therefore 5 cycles of the ring at its fastest (band 7, vctrl at the rail), as the divider bench measured it in the whole CI run of commit 0744544 on the schematic.

The ring's frequency moves with supply and temperature, and the Liberty corners sit at other supplies and temperatures than the sign-off corners. At ff, the fast, hot, low-supply crossing ran the ring at 6.43 GHz, slower than at ff_0v735_m40c, while at ss the ring runs faster at a cold, high-supply crossing, where the logic runs faster too. The period allows for these crossings with a margin of 10 % on the ring's frequency.

| Clock | Corner | Ring's fastest | Shortest cycle, 5 / f | Period with the 10 % margin, 5 / (1.1 f) | Period in the SDC |
|---|---|---|---|---|---|
| `ref_clk` | both | | | | 4000 ps (250 MHz) |
| `fb_clk` | slow | 4.174 GHz | 1198 ps | 1089 ps | 1085 ps |
| `fb_clk` | fast | 8.541 GHz | 585 ps | 532 ps | 530 ps |

For reference, tt_0v70_25c (6.098 GHz) would give 745 ps. The flow has no typical corner.

OpenSTA holds one period for each clock in a session. The SDC keeps both periods and takes the one of the corner that the session names in `timing_corner`. The bench's timing script sets it before it reads the SDC, and prints the period in use in each corner's report. The flow's own sessions set nothing and take the slow period. Every path that runs in a mode is timed at the full period: the band search runs the modulator at 1/4 at any `fb` rate, so no multicycle or false path covers it.

### Crossings

Every signal between `ref_clk` and `fb_clk` passes a synchroniser in the RTL (see Logic, section Clock crossings). The crossings are timed with a bound on the data path alone (`set_max_delay -ignore_clock_latency`, OpenSTA's form of `-datapath_only`), and the hold checks between the clocks are cut.

| From | To | Bound | Why |
|---|---|---|---|
| `fb_clk` | `ref_clk` | one `fb_clk` period (1085 ps slow, 530 ps fast) | Keeps the skew across the feedback count's Gray bus below one count step, so the synchroniser sees at most one bit in flight. It also bounds `update_done`, `output_valid` and the gate bit |
| `ref_clk` | `fb_clk` | one `fb_clk` period | The handshake's held words (`mode`, `n0`, `fraction`, `tone_step`, `amplitude`, `seed`, `gate_width`, `hold_tone`) must settle before the `fb_clk` flip-flops take them, two `fb_clk` cycles after the `update` toggle at the earliest |
| `rst_n` | `fb_clk` | none, false path | The pin clears the `fb_clk` reset synchronisers at once, and its release reaches the `fb_clk` flip-flops only through them. Its input delay counts against `ref_clk`, so the bound above would judge a path that carries no data |

### Ports

| Ports | Clock | Max delay | Min delay | Source |
|---|---|---|---|---|
| `n_prog[3:0]` (output) | `fb_clk` | 29.2 ps | 7.7 ps | The divider's setup and hold at its pins (Feedback divider, section Setup and hold). The setup of 29.2 ps is the largest, at ss_0v665_125c. The hold is -7.7 ps at ff_0v735_m40c, -11.2 ps at tt_0v70_25c and -12.8 ps at ss_0v665_125c, and the least negative binds |
| `reg_read_data`, `band`, `trim`, `preset`, `locked`, `cal_fail`, `busy` (outputs) | `ref_clk` | 1200 ps | 0 ps | 30 % of the reference cycle for the wiring and the next stage |
| `reg_write`, `reg_address`, `reg_write_data` (inputs) | `ref_clk` | 1200 ps | 0 ps | 30 % of the reference cycle for the source. With the output budget, the combinational read from `reg_address` to `reg_read_data` gets 1600 ps |
| `late`, `rst_n` (inputs) | `ref_clk` | 1200 ps | 0 ps | Both are asynchronous and pass two flip-flops inside. The budget bounds only their wiring to the first flip-flop |

The divider takes the word launched on `fb` edge k at edge k + 1, so `n_prog` is a single-cycle path on `fb_clk`, measured from the `fb_clk` port. Every input is driven by a 2x buffer and every output drives 5 fF.

## Figures

The bench prints four figures that rows judge, and each corner's own figures beside them.

| Figure | Meaning | Row |
|---|---|---|
| `violations` | DRC markers in the detailed router's report (`reports/5_route_drc.rpt`) plus the nets that its last antenna check reports (`logs/5_2_route.log`). The flow stops by itself on an unrouted net | `flow_violations`, at most 0 |
| `setup_slack_ps` | Worst setup slack over both clocks and both corners, recovery checks and crossing bounds included | `flow_setup_slack`, at least 0 |
| `hold_slack_ps` | Worst hold slack over both clocks and both corners, removal checks included | `flow_hold_slack`, at least 0 |
| `area_um2` | Area of the standard cells, fillers, decaps and taps aside | `logic_area`, no limit |
| `setup_slack_slow_ps`, `setup_slack_fast_ps`, `hold_slack_slow_ps`, `hold_slack_fast_ps` | Each corner's worst slacks | none |
| `fb_period_slow_ps`, `fb_period_fast_ps` | The `fb_clk` period that each corner's report used | none |
| `flow_wall_s`, `flow_cpu_s` | Wall and CPU time of `flow/run.sh`, the CPU time summed over every process that it started | none |

The bench times each corner in its own OpenROAD session (`flow/final_timing.tcl`): it reads that corner's Liberty, the routed layout, `flow/constraints.sdc` with that corner's period and propagated clocks, and the flow's extracted parasitics. A missing report, a missing period, a slack that is not a number or a run that stops fails the bench without figures. The bench prints the flow's steps as they start.

## Sign-off

The `flow` bench and its planted fault are entries of `signoff/montile.toml`, so every CI run runs the flow and judges the rows below at the bench's figures.

| Row | Figure | Limit |
|---|---|---|
| flow_violations | `flow.violations` | at most 0 |
| flow_setup_slack | `flow.setup_slack_ps` | at least 0 ps |
| flow_hold_slack | `flow.hold_slack_ps` | at least 0 ps |
| logic_area | `flow.area_um2` | printed, no limit |

The bench's entry has `no_corners`, since the flow times the logic at its own two Liberty corners, and allows 120 minutes. The fault entry `fault_layout` names the clean run's pre-route database under `needs`, meant to carry it into sign-off's copies of the project, and reruns the flow from routing there. It does not work yet (section Planted layout fault).

## Planted layout fault

`tests/faults/flow_router_first_pass.patch` stops the detailed router after its first iterations, a setting that a designer might make to shorten the flow. The `fault_layout` entry of the section Sign-off applies it to a copy of the project and its build, and reroutes there from the clean run's pre-route database (`python3 benches/flow.py --from-routing build/signoff/montile/spec/flow/tt_0v70_25c/run`, the `flow` bench's run folder in a sign-off run). The rerun skips synthesis, placement and the tree, routes with the patched settings, stops after detailed routing, and counts violations as the bench does. It prints `layout violations after rerouting` and fails when the router leaves any. It fails with another message when the pre-route database is missing or the flow stops, so neither counts as a catch.

Sign-off runs the fault's command on a clean copy too, where it must pass, so a CI run routes the logic three times: once in the bench and twice from the pre-route database.

In the whole CI run of commit a3c6022 the entry failed on the clean copy, since the pre-route database that its `needs` names lies in the bench's run folder under build/signoff/montile, which was empty in the fault's copies. The rerun printed that the database is missing, so the fault was not judged, and it stands in `signoff/pending`. The database has to come from the project's build, outside sign-off's folder (note Flow: the planted layout fault finds no pre-route database).

The rerun gives the router every thread of the machine (`NUM_CORES` from `nproc`), since sign-off runs its faults after the benches. Both reruns were tried by hand, one after the other, from the pre-route database of the run `build/sim/flowfinal/C` on this machine with little else running. Every figure comes from the layout.

| Rerun | Folder | DRC markers, antenna nets | Wall |
|---|---|---|---|
| Clean | `build/sim/flowfinal/C/reroute` | 0, 0, `routed without violations` | 10.5 min |
| Patched, in a copy of `flow/` and `benches/` with the patch applied | `build/sim/flowfault/src/reroute` | 2217, 0, `layout violations after rerouting` | 5.0 min |

The patched rerun stops after the router's first iteration (`DETAILED_ROUTE_END_ITERATION` = 0). With the router stopped after its second iteration instead, the same rerun on four threads left 290 markers and took 17 minutes.

## Last run

The last run is `python3 benches/flow.py` with its run folder in `build/sim/flowfinal/C`, on the RTL of commit 474da4a with the settings above, on this machine with other work beside it. Every figure below comes from the routed layout.

| Figure | Slow corner, 1085 ps | Fast corner, 530 ps |
|---|---|---|
| Worst setup slack | 168.76 ps | 40.29 ps |
| Worst hold slack | 34.54 ps | 16.26 ps |
| DRC markers, antenna nets | 0, 0 | |
| Standard cell area | 1235.09 um2 | |

The fast corner's own repair found 45.87 ps of setup slack on the placed layout and had nothing to repair. The worst setup path at the fast corner is the sine generator's half product, from `divider_modulator.tone.amplitude_used[11]` to `divider_modulator.tone.product_high[18]`. The worst hold path at both corners is a synchroniser of the feedback count's Gray bus. The whole CI run that judges these rows is named in README's results table.

## Run time

The flow aims at 15 minutes of wall time, and at 8 minutes for the rerun from routing. It meets neither (see the note Flow: run time above its budget). The times below come from the steps' own logs of the run `build/sim/flowfinal/C`, with four threads, while other work loaded the machine to a load average of 3 to 12.

| Step | Wall | CPU |
|---|---|---|
| Synthesis to the end of the tree, with the fast corner's repair | 5.5 min | |
| Global routing with its repair | 1.9 min | 6.0 min |
| Detailed routing (2217 markers after its first iteration, 0 after its last) | 15.6 min | 57.9 min |
| Whole flow | 25.0 min | 73 min |

The detailed router ends clean in more iterations than with the platform's adder map, since the timing-driven adders add about 7 % of cells.

## What the flow does not check

- The flow's `make lvs` fails as installed and is not run, so the layout has no LVS.
- The layout is timed from Liberty tables and the platform's extraction rules, not against the transistor benches.
- The Liberty corners sit at other supplies and temperatures than the sign-off corners (0.63 V and 100 C for ss_0v665_125c, 0.77 V and 0 C for ff_0v735_m40c). The fast Liberty's supply is 35 mV above the fast corner's, so it times the logic somewhat faster than the logic runs there. The margin of 10 % on the period and the 5 % derate stand for that difference, which no run has measured.
- The periods rest on the ring's fastest frequency on the schematic. The ring has not been laid out.
- The flow's multi-corner sessions warn that some XOR, XNOR and half-adder arcs of the fast Liberty have no match in the slow one. The bench times each corner alone, so its figures do not depend on that match.
- The layout has no IR-drop analysis and no KLayout DRC.
