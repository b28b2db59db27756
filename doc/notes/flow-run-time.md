# Flow: run time above its budget

## What failed

The flow takes far longer than the 15 minutes of wall time that CI can give it, and the rerun from routing far longer than 8 minutes. Before the changes below, the run with LVT cells (`build/flow/try2`) took about 6.5 minutes from synthesis to the end of global routing, and detailed routing about 8 minutes more. In the `flow` bench's run (`build/sim/flow/bench`), beside a second run of the flow, the flow took 1456 s.

## Cause

Three parts dominate, measured in the steps' own logs of the runs below on a machine shared with other jobs.

| Part | Run `build/sim/flow-helper/base` (old RTL) | Run `build/sim/flow-helper/official` |
|---|---|---|
| Synthesis to the end of the tree | about 7 min | 7.9 min wall, 6.2 min CPU |
| Pin access in global routing | 4:26 wall, 6:06 CPU | 4:56 wall, 6:48 CPU |
| Global routing step in all | 5:47 wall | 6:50 wall |
| Pin access in detailed routing | 5:08 wall, 5:33 CPU | 5:08 wall, 7:22 CPU |
| First iteration of detailed routing | about 15 min wall, 2008 markers after it | 8:10 wall, 14:39 CPU, 1906 markers after it |
| Second iteration of detailed routing | stopped in it | 7:39 wall, 14:35 CPU, 250 markers after it |
| End of the run | stopped by hand | stopped by the bench's time-out of 40 minutes in the third iteration |

The detailed router computes pin access again although global routing has just done it. Its first iteration, which routes every net from the guides, costs more than everything before it. The steps' logs show 50 to 90 % CPU for each process, so part of the wall time is waiting for the shared machine.

## Fix

Partly made.

- The RTL now keeps asynchronous reset only on its outputs and synchronisers. The floorplan inserts 91 tie cells instead of 1005, and synthesis gives 8644 cells instead of 8116, since the synchronous resets and the modulator's new pipeline registers add cells.
- The modulator's first accumulator fits its cycle, so the repairs after the tree and after global routing no longer spend minutes on it. The sine generator's product now misses by about 100 ps, and the repairs spend their time there instead.
- Detailed routing without its own pin access (`detailed_route -no_pin_access`, reading the access points that global routing stored) was tried on the global routing of a run with the reset change (`build/sim/flow-helper/nopa`). It started routing within a minute instead of five, but its first iteration still took 12:56 of wall time and 17:03 of CPU, with 1955 markers after it. The run was stopped in its second iteration, so whether it ends clean is not known, and the flow does not use it.
- Capping the router's iterations is no fix, since it leaves the markers in the layout (it is the planted layout fault).

- A lower utilisation and placement density with four threads was tried in two runs of the whole flow side by side on the RTL of commit 631259f, with a load average of about 7.5 on eight threads. Each ran `flow/run.sh` from a copy of `flow/` and `rtl/` with the settings below. Both ended with 0 DRC markers and 0 antenna violations, after four and five iterations of detailed routing. The lower density did not cut the markers after the first iteration (1811 and 2011, against 1906 before), but the later iterations cleared them fast.

| Run | Utilisation, density | Markers after each iteration | Detailed routing | Whole flow | Final report's worst setup slack |
|---|---|---|---|---|---|
| `build/sim/flowspeed/A` | 28 %, 0.48 | 1811, 189, 142, 0 | 13.2 min wall, 47.8 min CPU | 22.5 min wall, 62 min CPU | 18.13 ps |
| `build/sim/flowspeed/B` | 25 %, 0.45 | 2011, 298, 109, 4, 0 | 13.9 min wall, 50.7 min CPU | 23.1 min wall, 65 min CPU | -8.27 ps |

The slack is the flow's own final report, which loads both corners at the slow corner's period. The flow now uses the settings of run A. The platform's global routing settings (its fixed layer adjustment of 0.25) were left as they are and not tried.

What remains is detailed routing's first two iterations, about 9 minutes of wall time on four threads here, and the two pin-access passes, about 3 minutes. Fewer cells, a placement that starts the router with fewer markers, or a machine without other jobs are the ways left to try.
