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

The product is now split over two `fb_clk` cycles without moving the sine pipeline. In the product's cycle the sine generator registers two 6 by 13 bit products of the cosine, `product_low` with the amplitude's bits 5 to 0 and `product_high` with its bits 11 to 6. The modulator's input register, which already took d in the next cycle, now adds `product_low`, 64 `product_high`, the half at bit 24 and the sweep in one sum modulo 2^26. That sum equals the old 1/2 + d + `sweep` / 4096 to the last bit, so `n_prog`, `phase_error`, `gate`, `update_done` and `output_valid` are unchanged cycle for cycle, at amplitude changes included. On the split, the modulator's testbench passes its 42 cases in Icarus, in Verilator and on the synthesised gates, the logic tests and the driver's 32 sequence tests pass, and the logic bench's run `build/sim/sine/logic` ends with 0 failures in 543 checks at tt_0v70_25c.

The split was timed as a synthesis estimate of the modulator alone, not in the routed flow. Yosys 0.69 mapped it with ABC onto the ASAP7 LVT NLDM cells of the slow corner, and OpenSTA 3.1.0 timed that netlist with an ideal clock and no wires against the slow and fast Liberty files at 1085 ps and 530 ps. The scripts and reports are in `build/sim/sine/timing`. The figures are the longest arrival at each stage's registers.

| Stage | Slow, one product | Slow, half products | Fast, one product | Fast, half products |
|---|---|---|---|---|
| Product | 872 ps | 719 ps | 471 ps | 386 ps |
| Input register `x` | 549 ps | 639 ps | 308 ps | 346 ps |

The product's stage is about 18 % shorter, less than the 30 % aimed at, and the input register's stage grows by 38 ps at the fast corner. The estimate lacks wires and repair and lies below the flow's 640 ps for the product at the fast corner, so scale it rather than read it as the routed figure. A product stage 18 % below 640 ps would be about 525 ps, close to the fast corner's 530 ps. Rerun the flow to see the routed slack.

A second form was timed in the same run and not kept. It registered the table's magnitude and sign apart and multiplied unsigned halves, which cut the product's stage by about 23 %, but the input register's stage then needed the sign's inversion and reached 416 ps at the fast corner and 783 ps at the slow one. If the routed product still fails, the next step is to keep each half product in carry-save form, two vectors a half, and leave every carry chain to the input register's sum.
