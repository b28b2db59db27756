# Logic flow

The logic (`montile_logic`, every file in `rtl/`) is placed and routed by the stock OpenROAD-flow-scripts flow for the asap7 platform. `flow/run.sh` runs the flow where it is installed (`$FLOW_HOME`) with the design's settings in `flow/config.mk` and its constraints in `flow/constraints.sdc`, and copies none of the flow's files. The `flow` bench then times the routed layout at the slow and the fast corner, one corner at a time, and counts what the router left.

## Running it

| Command | What it does |
|---|---|
| `make flow` | Runs the flow into `build/flow/run` |
| `flow/run.sh DIR` | Runs the flow into `DIR` |
| `python3 benches/flow.py` | Runs the flow into `build/sim/flow/bench/run`, times the layout and prints the figures below |
| `signoff sim signoff/montile.toml flow --out DIR -j 1` | The same as the sign-off's `flow` bench |

`FLOW_HOME` must point at the flow's `flow` folder (`/opt/orfs/flow` on this machine). The run folder holds the flow's `logs`, `objects`, `reports` and `results`. The routed layout is `results/6_final.odb`, with its parasitics in `results/6_final.spef` and its GDS in `results/6_final.gds`. The bench writes `flow.log` and, in `reports`, one timing report for each corner (`final_timing_slow.rpt`, `final_timing_fast.rpt`).

## Settings

| Setting | Value | Why |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | `slang` | Reads the SystemVerilog with yosys's built-in slang front end, all files at once, so no single-file copy of the RTL is needed |
| `SYNTH_HIERARCHICAL` | left at 0 | The layout is timed flat, and a flat netlist lets synthesis optimise across the modulator's and the counters' boundaries |
| `ASAP7_USE_VT` | `LVT` | Low threshold voltage cells, as in the analog blocks. Together with the mapping for 800 ps, they took the worst setup slack after the floorplan's repair from -852 ps (the platform's default RVT cells, mapped for 4000 ps) to -425 ps |
| `ABC_CLOCK_PERIOD_IN_PS` | 800 | Maps the logic for `fb_clk`. The flow otherwise takes the first period in the SDC, which is `ref_clk`'s 4000 ps |
| `CORNER` | `WC` | Synthesises against the slow Liberty, since the platform's default is the fast one |
| `CORNERS` | `slow fast` | Lets every repair step see both corners, with `SLOW_LIB_FILES` = `$(WC_NLDM_LIB_FILES)` and `FAST_LIB_FILES` = `$(BC_NLDM_LIB_FILES)` |
| `SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN` | 10 ps | Leaves room for the difference between the flow's two-corner session and the bench's one-corner timing |
| `CORE_UTILIZATION` | 40 % | Leaves room for the flow's repair buffers and the router on a block of about 8,000 cells |
| `CORE_ASPECT_RATIO`, `CORE_MARGIN` | 1, 2 um | Square core with a small ring for the pins |
| `PLACE_DENSITY` | 0.60 | The platform's value |
| `NUM_CORES` | 2 | Keeps the flow's threads low on a shared machine |

## Constraints

Times are in ps and loads in fF, the units of the asap7 Liberty. A 5 % derate applies to every cell and net at both corners (late 1.05, early 0.95).

| Clock | Port | Period | Source |
|---|---|---|---|
| `ref_clk` | `ref_clk` | 4000 ps | 250 MHz reference |
| `fb_clk` | `fb_clk` | 800 ps | The divider's shortest cycle, N = 4 at 5.0 GHz, the fastest the ring reaches (fast corner, band 7, vctrl at its rail; see Feedback divider) |

The two clocks are asynchronous and every crossing is synchronised in the RTL (see Logic, section Clock crossings), so they are declared as asynchronous groups and no path between them is timed.

| Ports | Clock | Max delay | Min delay | Source |
|---|---|---|---|---|
| `n_prog[3:0]` (output) | `fb_clk` | 29.2 ps | 7.7 ps | The divider's setup and hold at its pins (Feedback divider, section Setup and hold). The setup of 29.2 ps is the largest, at ss_0v665_125c. The hold is -7.7 ps at ff_0v735_m40c, -11.2 ps at tt_0v70_25c and -12.8 ps at ss_0v665_125c, and the least negative binds |
| `reg_read_data`, `band`, `trim`, `preset`, `locked`, `cal_fail`, `busy` (outputs) | `ref_clk` | 1200 ps | 0 ps | 30 % of the reference cycle for the wiring and the next stage |
| `reg_write`, `reg_address`, `reg_write_data` (inputs) | `ref_clk` | 1200 ps | 0 ps | 30 % of the reference cycle for the source. With the output budget, the combinational read from `reg_address` to `reg_read_data` gets 1600 ps |
| `late`, `rst_n` (inputs) | `ref_clk` | 1200 ps | 0 ps | Both are asynchronous and pass two flip-flops inside. The budget bounds only their wiring to the first flip-flop |

The divider takes the word launched on `fb` edge k at edge k + 1, so `n_prog` is a single-cycle path on `fb_clk`, measured from the `fb_clk` port. Every input is driven by a 2x buffer and every output drives 5 fF.

## Figures

The bench prints four figures.

| Figure | Meaning | Row |
|---|---|---|
| `violations` | DRC markers in the detailed router's report (`reports/5_route_drc.rpt`) plus the nets that its last antenna check reports (`logs/5_2_route.log`). The flow stops by itself on an unrouted net | `flow_violations`, at most 0 |
| `setup_slack_ps` | Worst setup slack over both clocks and both corners, recovery checks included | `flow_setup_slack`, at least 0 |
| `hold_slack_ps` | Worst hold slack over both clocks and both corners, removal checks included | `flow_hold_slack`, at least 0 |
| `area_um2` | Area of the standard cells, fillers, decaps and taps aside | `logic_area`, no limit |

The bench times each corner in its own OpenROAD session (`flow/final_timing.tcl`): it reads that corner's Liberty, the routed layout, `flow/constraints.sdc` with propagated clocks and the flow's extracted parasitics. A missing report, a slack that is not a number or a run that stops fails the bench without figures.

## Last run

The figures below come from the routed layout of the run `signoff sim signoff/montile.toml flow --out build/sim/flow/bench -j 1`, whose run folder is `build/sim/flow/bench/spec/flow/tt_0v70_25c/run`. They are layout figures, timed by OpenSTA on the flow's extracted parasitics with the 5 % derate.

| Figure | Slow corner | Fast corner | Row |
|---|---|---|---|
| DRC markers after detailed routing | 0 | | `flow_violations` met |
| Antenna nets | 0 | | |
| Worst setup slack | -352.89 ps | 185.19 ps | `flow_setup_slack` missed |
| Worst hold slack | 33.35 ps | 16.55 ps | `flow_hold_slack` met |
| `n_prog` setup and hold slack | 522.3 ps, 208.1 ps | 634.6 ps, 120.5 ps | |
| `reg_address` to `reg_read_data` setup slack | 1036.8 ps | 1301.2 ps | |
| Standard cell area | 1144.36 um2 | | `logic_area` |

The setup miss lies in the modulator's first accumulator at the slow corner, a path of the RTL that doesn't fit the 800 ps cycle (see the note on the modulator's first accumulator in `doc/notes`). The flow took 1456 s of wall time beside another run of the same flow, well above its budget of 8 minutes (see the note on the flow's run time). The `n_prog` and register-port slacks come from a separate OpenSTA session on the same layout with the same files.

## Sign-off

The `flow` bench is not yet an entry of `signoff/montile.toml`, so a sign-off run still reports the flow's rows as having no bench, and `signoff/pending` lists them. The flow takes about 15 minutes of wall time on two threads, and 24.5 minutes beside a second run, where CI has about 5 minutes to spare in its hour, and the planted layout fault would run it a second time. The entry goes in once the modulator's path fits its cycle and the repair steps no longer spend minutes on it.

The planted layout fault is written (`tests/faults/flow_router_first_pass.patch`, which stops the detailed router after its first iteration). On a copy of the project with the patch and `signoff sim signoff/montile.toml flow -j 1`, the bench printed 149 violations, so the row flow_violations fails there. It is not yet a `[[fault]]` entry, for the same reason.

## What the flow does not check

- The flow's `make lvs` fails as installed and is not run, so the layout has no LVS.
- The layout is timed from Liberty tables and the platform's extraction rules, not against the transistor benches.
- Crossings between `ref_clk` and `fb_clk` are not timed. Their safety rests on the synchronisers of the RTL.
- The flow's multi-corner session warns that some XOR, XNOR and half-adder arcs of the fast Liberty have no match in the slow one. The bench times each corner alone, so its figures do not depend on that match.
- The layout has no IR-drop analysis and no KLayout DRC.
