# Flow: run time above its budget

## What failed

The flow takes longer than the 8 minutes of wall time it is allowed. The run with LVT cells (`build/flow/try2`) took about 6.5 minutes from synthesis to the end of global routing, and detailed routing then took about 8 minutes more, with two threads. In the `flow` bench's run (`build/sim/flow/bench`), beside a second run of the flow, the flow took 1456 s. The `flow` bench would need a time-out of 40 minutes, and it stays out of the sign-off configuration until the flow is shorter.

## Cause

Two things dominate. The repair steps after the tree and after global routing spend about 1 and 2.5 minutes on the modulator's setup miss, which they can't close (see the note on the modulator's first accumulator). Detailed routing of about 9,000 cells starts from about 2,000 DRC markers and needs several iterations of 1 to 5 minutes each on two threads. About 1,000 of the cells are tie cells that the floorplan step inserts (1,004 in the RVT run `build/flow/run`).

## Fix

Not made yet. Once the modulator's path fits its cycle, the repair steps should take seconds, as they do on the `ref_clk` paths. The router's time needs fewer cells or a placement that starts it with fewer markers. Capping its iterations is no fix, since it leaves the markers in the layout.
