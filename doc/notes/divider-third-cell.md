# Divider: first cycle after a step from 4..7 to 12..15

## What failed

A cycle-by-cycle model of the three-cell chain, run before the schematic was drawn, held cell 3 with both of its flip-flops low while N was below 8. Random word sequences then gave a first cycle 4 `ck` cycles short whenever N stepped from 4 to 7 up to 12 to 15. Steps to 8 to 11 were right.

## Cause

At the edge that starts an output cycle, a running cell 3 sits in its end-of-cycle state (`m` high, `a` low). It reads `n_prog2` on its next clock, one cell-2 period into the cycle. A cell released from `m` low first spends a clock reaching that state, so it misses the read and drops its swallow of 4 `ck` cycles.

## Fix

While the registered `n_prog3` is low, cell 3 loads `a` low and `m` high on every clock, which is the state that it has at the start of a cycle when it runs. The model then gave every cycle its programmed length for random sequences from random start states, and the divider bench checks the same on the transistors.
