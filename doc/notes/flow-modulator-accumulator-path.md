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

The modulator now registers `x`, so that the mux leaves the accumulator's cycle, and splits the first sum at bit 21, so that both outcomes of the carry into the seed step's five top bits are stepped while the low bits add. Its output is unchanged cycle for cycle. On the routed layout of the planted fault's rerun from the run `build/sim/flow-helper/official` (an estimate of the clean layout, see the page Logic flow, section Last run), the worst path moved to the sine generator's product (see the note Flow: the sine generator's product misses the fb_clk cycle). The first accumulator's seed step still misses at the fast corner, by 42.05 ps from `first_residue[0]` to `seed_in_use[2]`, so this fix is not complete.

The constraints now time `fb_clk` at each corner's own shortest cycle, 1085 ps at the slow corner and 530 ps at the fast one, instead of 800 ps at both (see the note Flow: one fb_clk period for two corners). A multicycle path on the accumulator was weighed and rejected, since the band search runs the modulator at 1/4 at any `fb` rate. The flow keeps LVT cells mapped for 800 ps.
