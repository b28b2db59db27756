# Flow: ripple adders miss the fast corner's fb_clk

## What failed

The flow's run `build/sim/flowfinal/A`, on the RTL of commit 051ab86, routed the logic clean, with 0 DRC markers and 0 antenna nets, but the bench timed the routed layout at -22.35 ps of setup slack at the fast corner against its 530 ps `fb_clk` period. The slow corner met its 1085 ps with 43.12 ps to spare. The two worst paths were the modulator's accumulators, from `divider_modulator.core.second_residue[0]` to `divider_modulator.core.y[0]` (-22.35 ps) and from `divider_modulator.core.first_residue[0]` to `divider_modulator.core.seed_in_use[1]` (-21.05 ps). The fast corner's own repair had ended at -26.50 ps on the placed layout.

## Cause

The asap7 platform names a full-adder map (`ADDER_MAP_FILE`), so synthesis extracts full and half adders and maps them to the FA and HA cells before ABC runs. Each 25-bit accumulator of the MASH then becomes a carry chain of FA and HA cells, one cell a bit, which ABC does not restructure. Both failing paths run the length of such a chain. The repair steps can only resize the cells of a chain, not shorten it.

Synthesis alone of the RTL of commit 474da4a, timed by OpenSTA without wires at each Liberty corner against its own period (`build/sim/flowadder`), shows the chain.

| Synthesis | Cells | Area | Worst fb_clk slack, fast | Worst fb_clk slack, slow | Worst path at the fast corner |
|---|---|---|---|---|---|
| With the platform's adder map (`base`) | 8858 | 1119 um2 | -12.76 ps | 64.70 ps | `second_residue` to `y[0]` |
| Without it (`noadder`) | 9477 | 1221 um2 | 86.33 ps | 256.17 ps | the sine generator's half product |

## Fix

`flow/config.mk` sets `ADDER_MAP_FILE` empty, so the adders go through ABC's timing-driven mapping with the rest of the logic. The logic gains about 7 % in cells and in area.

The flow's run `build/sim/flowfinal/C`, on the RTL of commit 474da4a with this setting, routed clean with 0 DRC markers and 0 antenna nets. The bench timed the layout at 40.29 ps of setup slack and 16.26 ps of hold slack at the fast corner, and 168.76 ps and 34.54 ps at the slow corner, with 1235.09 um2 of standard cells. The fast corner's own repair found 45.87 ps on the placed layout and had nothing to repair. All of these figures come from the layout.

The run took 25.2 minutes of wall time and 73 CPU-minutes with four threads, with the machine partly loaded, against 22.5 minutes and 62 CPU-minutes for the run of the same settings with the adder map on the RTL of commit 631259f. Detailed routing took 15.6 minutes of that, and left 2217 markers after its first iteration against 1811.
