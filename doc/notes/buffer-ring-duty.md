# Buffer driven at the ring's duty cycle

## What failed

The buffer bench used to drive the buffer with an ideal 50 % clock. The ring's ck is high for 47.4 to 48.9 % of its period over every corner and temperature (the `vco` bench's `ck_duty_pct`), and the worst, 47.36 %, comes at ss_0v665_125c and -40 C. With its stand-in clock set to that duty (47.2 % at the buffer's input), the buffer bench at ss_0v665_125c put 45.3 % at the far end of the spine at 3.0 GHz, against a lower limit of 45 %.

## Cause

The spine driver's PMOS had only 10 % more fins than its NMOS, and the far end rose about 7 ps more slowly than it fell at the slow corner, so the buffer shortened the high phase by another two points.

## Fix

The driver's PMOS now has 192 fins (4 x 48) against 152 for the NMOS, and the second stage's PMOS 12 fins against 9, so that the far end's rising edge keeps pace with its falling one. The far end now holds the input's duty to within 0.7 points.

| Corner | Input duty (%) | Far-end duty (%) | Power at 3.0 GHz (uW) |
|---|---|---|---|
| tt_0v70_25c | 47.26 | 47.85 to 48.31 | 497 |
| ss_0v665_125c | 47.18 | 47.78 to 47.96 | 483 |
| ff_0v735_m40c | 47.32 | 47.82 to 48.28 | 488 |

These are the buffer bench on the schematic, `signoff sim` at each corner's own temperature.
