# Modulated divider run at N0 = 12

## What was open

The `divider_mash` bench drove the transistor divider from the modulator only at N0 = 6 (words 5 to 8). No transistor run applied the words 11 to 14 of a self-test at N0 = 12, near 3.125 GHz.

## What the bench does now

The bench runs a second plan beside the first, with the same tone (5 MHz, A = 0.4, seed 0) at N0 = 12 and `ck` at 3.125 GHz. Each plan compiles its own modulator and runs in its own folder, two ngspice processes side by side, since Icarus serves one simulation a process. The rows `divider_mash_high_cycles`, `divider_mash_high_lowest` and `divider_mash_high_highest` hold the N0 = 12 run to no wrong cycle and to words that reach both 11 and 14. The runs stop at 170 ns (N0 = 6) and 150 ns (N0 = 12), which leaves 25 modulated cycles in each.

## Run stopped on a time step that is too small

The N0 = 12 run stopped with "timestep too small" at a largest step of 2 ps, at 15.7 ns at tt_0v70_25c (on the supply's branch, with `ck` low and no word changing) and again at ss_0v665_125c and ff_0v735_m40c. A second try at 1.5 ps ran to the end at both, and a run that started at 1.5 ps ran to the end at tt_0v70_25c. This is the stall that the divider bench's notes describe. The N0 = 12 plan therefore starts at 1.5 ps and falls back to 1 ps, and the N0 = 6 plan starts at 2 ps and falls back to 1.5 ps.

## Result

| Corner | N0 = 6 | N0 = 12 | Cycles checked | Modulated, fewest | Run |
|---|---|---|---|---|---|
| tt_0v70_25c | words 5 to 8, 0 wrong | words 11 to 14, 0 wrong | 71 | 25 | `divider_mash-r3-tt_0v70_25c` |
| ss_0v665_125c | words 5 to 8, 0 wrong | words 11 to 14, 0 wrong | 71 | 25 | `divider_mash-r2-ss_0v665_125c` |
| ff_0v735_m40c | words 5 to 8, 0 wrong | words 11 to 14, 0 wrong | 71 | 25 | `divider_mash-r2-ff_0v735_m40c` |

These are `signoff sim` runs on the schematic with junction areas on every device. The runs at ss_0v665_125c and ff_0v735_m40c started the N0 = 12 plan at 2 ps and repeated it at 1.5 ps, and took 705 s and 709 s of wall time (1143 s and 1154 s of CPU). The run at tt_0v70_25c, which started at 1.5 ps, took 611 s (1030 s of CPU).
