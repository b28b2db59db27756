# Flow: bounds on the clock crossings

## What failed

With the asynchronous clock group, every path between `ref_clk` and `fb_clk` was left untimed, the Gray bus of the feedback count and the modulator's held request words included. Two tries at a bound failed before the constraints read.

| Try | Result |
|---|---|
| `set_max_delay -datapath_only` | OpenSTA stopped the flow's first OpenROAD step with STA-0563, an unknown flag |
| `set_max_delay -ignore_clock_latency` between the clocks, group removed | The floorplan's repair chased -1070 ps on recovery paths from `rst_n` into the `fb_clk` reset synchronisers, since the input delay of 1200 ps against `ref_clk` exceeds the bound |

## Cause

OpenSTA spells the data-path-only bound `-ignore_clock_latency`. A bound from one clock to the other also takes in the input ports that are timed against the first clock, and `rst_n` is one of them.

## Fix

The constraints bound each crossing with `set_max_delay -ignore_clock_latency` of one `fb_clk` period, in both directions, cut the hold checks between the clocks, and cut only the paths from `rst_n` into the `fb_clk` domain. Those paths clear the `fb_clk` reset synchronisers at once, and the release reaches the `fb_clk` flip-flops only through them.
