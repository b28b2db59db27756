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

The `flow` bench and its planted fault are not entries of `signoff/montile.toml` yet, so a CI run neither runs the flow nor judges the rows flow_violations, flow_setup_slack and flow_hold_slack. The flow takes 22.5 minutes of wall time and 62 CPU-minutes on a quiet machine, and the planted fault's rerun from routing about 17 minutes more, while the CI without them already runs past its 75 minutes. The rows and the fault stand in `signoff/pending` with their last figures. To enter them, add this to the configuration.

```
[[bench]]
name = "flow"
command = "python3 benches/flow.py"
no_corners = "the flow times the routed logic at its own slow and fast Liberty corners, each against its own fb_clk period, so no simulation corner bears on it"
minutes = 120

[[fault]]
name = "fault_layout"
patch = "tests/faults/flow_router_first_pass.patch"
needs = ["build/signoff/montile/spec/flow/tt_0v70_25c/run/results/4_cts.odb", "build/signoff/montile/spec/flow/tt_0v70_25c/run/results/4_cts.sdc"]
command = "python3 benches/flow.py --from-routing build/signoff/montile/spec/flow/tt_0v70_25c/run"
says = "layout violations after rerouting"
```

## Planted layout fault

`tests/faults/flow_router_first_pass.patch` stops the detailed router after its first iterations, a setting that a designer might make to shorten the flow. The `fault_layout` entry of the section Sign-off applies it to a copy of the project and its build, and reroutes there from the clean run's pre-route database (`python3 benches/flow.py --from-routing build/signoff/montile/spec/flow/tt_0v70_25c/run`, the `flow` bench's run folder in a sign-off run). The rerun skips synthesis, placement and the tree, routes with the patched settings, stops after detailed routing, and counts violations as the bench does. It prints `layout violations after rerouting` and fails when the router leaves any. It fails with another message when the pre-route database is missing or the flow stops, so neither counts as a catch.

The entry was tried on a copy of the project in `/tmp` with the patch applied and the pre-route database of the run `build/sim/flow-helper/official` in the sign-off's folder. The rerun printed 250 DRC markers after detailed routing, 0 antenna nets and `layout violations after rerouting`, and exited with 1, after 1695 s of wall time (2863 s of CPU). Without the database it printed `the pre-route database ... is missing` and exited with 1.

## Last run

The last run is `signoff sim signoff/montile.toml flow -j 2 --out build/sim/flow-helper/official`, made on a copy of the project at commit bc38c92 with the flow's earlier settings (40 % utilisation, placement density 0.60, two threads). Its run folder is `build/sim/flow-helper/official/spec/flow/tt_0v70_25c/run`. The bench's entry then allowed 40 minutes, and the run hit that time-out in the third iteration of detailed routing, with 250 markers left after the second, so it gave no figures. The entry now allows 120 minutes.

The figures below therefore come from two other sources, and no clean routed layout of this RTL has been timed yet.

| Figure | Slow corner, 1085 ps | Fast corner, 530 ps | Source |
|---|---|---|---|
| Worst setup slack after the tree | -103 ps | -106 ps (after its own repair) | The flow's repair logs of the last run, placed layout |
| Worst setup slack after global routing | -154 ps | | The flow's repair log of the last run, globally routed layout |
| Worst setup slack | -90.10 ps | -93.38 ps | Routed layout of the planted fault's rerun |
| Worst hold slack | 33.27 ps | 15.57 ps | Routed layout of the planted fault's rerun |
| Standard cell area | 1119.42 um2 | | Routed layout of the planted fault's rerun |

The rerun's layout is the one that the planted layout fault leaves (router stopped after its second iteration, 250 DRC markers), routed from the last run's pre-route database in `/tmp/flow-helper/faulttree2/build/flow/reroute` and timed by the bench's own timing script with the flow's extracted parasitics and the 5 % derate. Its slacks stand for the clean layout only as an estimate, since the clean router would still move wires to clear the markers.

On that layout the worst setup path at both corners is the sine generator's product, from `divider_modulator.tone.cosine` to `divider_modulator.tone.d` (see the note Flow: the sine generator's product misses the fb_clk cycle). At the fast corner the first accumulator's seed step follows at -42.05 ps, from `divider_modulator.core.first_residue[0]` to `divider_modulator.core.seed_in_use[2]`. The crossings' bounds are met with 322 ps to spare at the fast corner.

## Run time

The flow aims at 15 minutes of wall time, and at 8 minutes for the rerun from routing. It meets neither yet (see the note Flow: run time above its budget). The last run with the present settings is `flow/run.sh build/sim/flowspeed/A`, on the RTL of commit 631259f, with four threads and with one other run of the flow beside it on the eight-thread machine (load average about 7.5). It ended with 0 DRC markers and 0 antenna violations. The times below come from the steps' own logs.

| Step | Wall | CPU |
|---|---|---|
| Synthesis to the end of the tree | 5.5 min | 6.7 min |
| Fast corner's repair | 0.3 min | |
| Global routing with its repair, of which pin access takes 1.3 min of wall | 2.1 min | 6.0 min |
| Detailed routing, pin access | 1.5 min | 5.5 min |
| Detailed routing, first iteration (1811 markers after it) | 3.8 min | 14.0 min |
| Detailed routing, second iteration (189 markers after it) | 4.9 min | 18.7 min |
| Detailed routing, third iteration (142 markers after it) | 1.9 min | 6.7 min |
| Detailed routing, fourth iteration (0 markers after it) | 0.7 min | 2.1 min |
| Detailed routing step in all | 13.2 min | 47.8 min |
| Fill and final report | 1.3 min | 1.4 min |
| Whole flow | 22.5 min | 62 min |

The rerun from routing repeats global routing, detailed routing and finishing, about 16.6 minutes of wall time at this pace. It was not run with these settings. The flow's own final report of this run, which loads both corners at the slow corner's period, gives a worst setup slack of 18.13 ps on the routed layout. The bench has not timed this layout, so it has no per-corner slacks and no hold figure.

## What the flow does not check

- The flow's `make lvs` fails as installed and is not run, so the layout has no LVS.
- The layout is timed from Liberty tables and the platform's extraction rules, not against the transistor benches.
- The Liberty corners sit at other supplies and temperatures than the sign-off corners (0.63 V and 100 C for ss_0v665_125c, 0.77 V and 0 C for ff_0v735_m40c). The fast Liberty's supply is 35 mV above the fast corner's, so it times the logic somewhat faster than the logic runs there. The margin of 10 % on the period and the 5 % derate stand for that difference, which no run has measured.
- The periods rest on the ring's fastest frequency on the schematic. The ring has not been laid out.
- The flow's multi-corner sessions warn that some XOR, XNOR and half-adder arcs of the fast Liberty have no match in the slow one. The bench times each corner alone, so its figures do not depend on that match.
- The layout has no IR-drop analysis and no KLayout DRC.
