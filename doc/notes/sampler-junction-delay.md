# Sampler threshold delay with junction capacitance

## What failed

With junction areas on every device, the sampler bench gave tau_th of 91.4 ps at tt_0v70_25c, 123.8 ps at ss_0v665_125c and 70.1 ps at ff_0v735_m40c (runs `sampler-tt_0v70_25c`, `sampler-ss_0v665_125c` and `sampler-ff_0v735_m40c` of `signoff sim`, schematic). The slow corner kept only 1.2 ps of the 125 ps limit, against 10 ps before.

## Cause

Each of the eight delay stages drives its own drain junctions on top of its gate load, so every stage grew slower by about the same share.

## Fix

The PMOS half of each stage's gate load went from four fins to three, which takes about a tenth off each stage's load. The sampler bench on the schematic then gave these figures (runs `sampler-r2-tt_0v70_25c`, `sampler-r2-ss_0v665_125c` and `sampler-r2-ff_0v735_m40c` of `signoff sim`).

| Corner | tau_th | Settling of `late` | Wrong decisions |
|---|---|---|---|
| tt_0v70_25c | 85.1 ps | 42.6 ps | 0 |
| ss_0v665_125c | 116.3 ps | 62.2 ps | 0 |
| ff_0v735_m40c | 65.1 ps | 26.5 ps | 0 |

The slow corner now keeps 8.7 ps of the 125 ps limit.
