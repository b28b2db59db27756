# Flow: the modulator's first accumulator misses the fb_clk cycle

## What failed

The logic's flow (`flow/run.sh`) misses setup on `fb_clk` at the slow corner. Every failing endpoint lies in the modulator's first MASH stage (`divider_modulator.core.first_residue` and `first_carry`), and the flow's repair moves the worst slack by less than 70 ps. Three runs were made before the design's own figure.

| Run folder | Cells, synthesis target | Worst setup slack |
|---|---|---|
| `build/flow/run` | RVT, mapped for 4000 ps | -852 ps after the floorplan, -805 ps after the tree, -843 ps after global routing |
| `build/flow/try2` | LVT, mapped for 800 ps | -425 ps after the floorplan, -361 ps after the tree, -394 ps after global routing |
| `build/flow/try3` | SLVT, mapped for 800 ps | -178 ps after the floorplan |

The runs were stopped before detailed routing to free the machine, so these figures come from the flow's own repair logs of a placed layout, not from the routed one.

## Cause

The path starts at the modulator's `mode_reg` and runs through the mux that picks `x` (the sine word or the constant fraction), the 26-bit sum `first_sum`, the seed step's test on its top bits and the second 26-bit sum `stepped_sum`, all in one cycle. With RVT cells this is about 1.5 ns at the slow corner, against the 800 ps cycle of N = 4 at 5.0 GHz. No cell choice of the platform brings it inside the cycle.

## Fix

The fix lies in the RTL and is not made yet. Register `x` in the modulator, so that the mux leaves the accumulator's cycle, and fold the seed step into the first sum as a carry-in at bit 21, decided from the previous cycle's residue, so that only one adder stays in the cycle. Both change the modulator's timing by a cycle, which the modulator testbench and the logic bench must then confirm. The flow keeps LVT cells mapped for 800 ps.

A second way, still to be weighed, is to time the accumulator in the mode where it runs. It holds its state while the modulator is off, and the modulator runs only in a self-test, with the loop locked at N0 + 1/2 and words of N0 - 1 to N0 + 2, so that its shortest fb cycle is 5 cycles of 1.625 GHz, about 3.1 ns. The 800 ps cycle binds only the paths that run in every mode, such as the launch of `n_prog`. Such a constraint holds only if the accumulator's enable is proved to stay low whenever fb_clk can run faster, a runaway included, and the ring's fastest frequency in a runaway (7.55 GHz at ff_0v735_m40c, band 7 at the rail, with a word of 5) gives a shortest cycle of about 660 ps, shorter than the 800 ps of the present SDC.
