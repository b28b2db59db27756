# PFD reset overlap with junction capacitance

## What failed

Once every device carried its junction areas, the pfd bench gave an overlap of `up` and `dn` with aligned inputs of 56.1 ps at tt_0v70_25c, 64.2 ps at ss_0v665_125c and 52.2 ps at ff_0v735_m40c (runs `pfd-tt_0v70_25c`, `pfd-ss_0v665_125c` and `pfd-ff_0v735_m40c` of `signoff sim`, schematic). The slow corner missed the 60 ps limit, and the spread between the slow and fast corners had grown from 6 ps to 12 ps.

## Cause

The junctions load every gate of the reset path, and a plain gate's delay is about 1.7 times longer at ss_0v665_125c than at ff_0v735_m40c. The starved stage, whose weak-inversion current rises with temperature, no longer made up for the larger fixed part. A fit of the three overlaps to a fixed part that scales like a gate and a starved part that scales like its current gave about 27 ps of fixed delay and 25 ps of starved delay at the fast corner.

A wider starving device (six to eight fingers) took 4 ps off the slow corner and 8 ps off the fast one, so it widened the spread.

## Fix

The fixed part was made faster and the starved part kept. The reset driver's PMOS went from four to eight fins, so that the reset rises quickly on the sixteen gates that it drives, and the NMOS of each flip-flop's output NOR2 that the reset turns on went from two to four fins, so that `up_q` and `down_q` fall quickly under their output stages and the NAND. The starving device stays at six fingers.

| Corner | `reset_ps` | `reset_ref_first_ps` | `reset_fb_first_ps` | `skew_ps` |
|---|---|---|---|---|
| tt_0v70_25c | 50.2 | 47.9 | 46.4 | 1.5 |
| ss_0v665_125c | 55.3 | 50.5 | 48.5 | 2.0 |
| ff_0v735_m40c | 48.5 | 47.1 | 46.1 | 1.2 |

These come from the pfd bench on the schematic (runs `pfd-r2-tt_0v70_25c`, `pfd-r2-ss_0v665_125c` and `pfd-r2-ff_0v735_m40c`). Every overlap lies at least 4.7 ps inside the window.
