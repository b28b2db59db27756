# Flow: the sine generator's product misses the fb_clk cycle

## What failed

With the modulator's first sum split at the seed step and its input registered, the first accumulator left the list of failing paths, and the sine generator's product became the worst path at both corners. It runs from the cosine register (`divider_modulator.tone.cosine`) through the product of the 12-bit amplitude and the signed 13-bit cosine into `divider_modulator.tone.d`, all in one `fb_clk` cycle.

| Step of the run `build/sim/flow-helper/official` | Slow corner, 1085 ps | Fast corner, 530 ps |
|---|---|---|
| After the floorplan's repair | -77 ps | |
| After the tree | -103 ps | -107 ps |
| After the fast corner's own repair | | -106 ps |
| After global routing | -154 ps | |
| Routed layout of the planted fault's rerun | -90.10 ps | -93.38 ps |

The first four rows are the flow's own repair figures. The last comes from the bench's timing script on the layout that the planted layout fault leaves, an estimate of the clean layout (see the page Logic flow, section Last run).

## Cause

The product is a full multiplier of the amplitude by the cosine, and it takes about 640 ps at the fast corner against 530 ps. The flow's repair can only resize and buffer it, which moved the fast corner's slack by less than 2 ps. A synthesis with the flow's Booth multiplier and Kogge-Stone adders (`SYNTH_WRAPPED_OPERATORS`) stopped at once, since those operator choices need the flow's hierarchical mode (`OPENROAD_HIERARCHICAL`), which this flow does not use.

## Fix

The fix lies in the RTL and is not made yet. Split the product over two `fb_clk` cycles, for example by registering the partial products of the amplitude's two halves, and start the sine generator one more cycle ahead, so that the modulator's output stays the same cycle for cycle.
