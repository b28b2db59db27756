# The modulator's first accumulator and its input in one fb_clk cycle

## What failed

The flow missed setup on `fb_clk` in the modulator's first MASH stage (see the note on the modulator's first accumulator in the flow's notes). One cycle held the mode's select of the MASH input, the sweep's addition and its saturation, the 26-bit first sum and the seed step's second addition on the sum's top bits.

## Cause

The MASH input was a combinational function of the sine generator's product, and the seed step was decided from the finished sum and added after it.

## Fix

The modulator now registers its input `x`, and the sine generator runs one cycle ahead, so that the accumulator sees the same inputs on the same edges and the output sequence and its latency are unchanged. The multiplier takes its amplitude from a register chosen a cycle ahead, so the product's cycle lost its select as well. The first sum is split at bit 21, and both outcomes of the carry into bit 21 are stepped while the low bits add.

The modulator testbench passes all 42 cases in Icarus, in Verilator and on the synthesised gates, the driver's and the divider bench's word checks pass (`tests/test_modulator_sequence.py`, `tests/test_driver.py`), and the logic bench gave 0 failures of 517 checks with every check's record the same as before the change (run folders build/sim/logic-helper/part1 and part2).

A trial synthesis of the modulator alone (yosys 0.69 with ABC and the flow's speed script, mapped for 800 ps to the ASAP7 LVT slow Liberty, then OpenSTA, with no placement and no wires) gave these arrival times. They are not the flow's figures, which come from the next run of the flow.

| Endpoint | Before | After |
|---|---|---|
| First accumulator | 765 ps | 679 ps |
| Product `d` | 768 ps | 736 ps |
| Second accumulator | 708 ps | 711 ps |
