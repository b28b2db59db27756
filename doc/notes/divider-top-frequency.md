# Divider at the ring's fastest and slowest frequency

## What was open

The divider bench ran the divider at 4.3, 3.6 and 5.0 GHz (tt, ss, ff) and at 1 GHz, while the ring's band 7 reaches about 7.7 GHz at the fast corner and -40 C on the `vco` bench, and more with vctrl at its rail. A first cell that drops pulses above the bench's frequency would make `fb` run slow, so the pump would drive the ring faster still. Nothing showed that this runaway can't start. The slow end was fixed at 1 GHz, while band 0 at the window's low edge runs below that at 125 C.

## What the bench does now

The bench measures the ring at its corner before it runs the divider. The fastest frequency is band 7 with vctrl at the supply rail, the slowest is band 0 at the low edge of the vctrl window. The divider then runs at 1.1 times the fastest and at the slowest (never above 1 GHz), and every cycle of both runs is checked. Because the frequencies come from the ring's schematic in the same run, a faster ring raises the top run with it. The rows `divider_top_cycles` and `divider_slow_cycles` hold both runs to no wrong cycle.

## Result

| Corner | Ring fastest | Top run | Ring slowest | Slow run | Wrong cycles | Run |
|---|---|---|---|---|---|---|
| tt_0v70_25c | 6.28 GHz | 6.91 GHz | 0.689 GHz | 0.689 GHz | 0 of 42 | `divider-r2-tt_0v70_25c` |
| ss_0v665_125c | 4.32 GHz | 4.75 GHz | 0.578 GHz | 0.578 GHz | 0 of 42 | `divider-r2-ss_0v665_125c` |
| ff_0v735_m40c | 8.74 GHz | 9.62 GHz | 0.976 GHz | 0.976 GHz | 0 of 42 | `divider-r2-ff_0v735_m40c` |

All runs are `signoff sim` on the schematic with junction areas on every device. The divider needed no change, so the regulator needs no clamp for the divider's sake at these corners. The crossings of process and temperature were not run with this bench.

## Cost

The slow run costs the most, since it keeps a largest step of 3 ps (1.5 ps at the fast corner) through cycles of up to 1.7 ns. It therefore takes the eight-word sequence once, and only the top run takes the longer sequence twice. The bench took 241 s, 366 s and 357 s of wall time (332 s, 509 s and 474 s of CPU) at tt, ss and ff.
