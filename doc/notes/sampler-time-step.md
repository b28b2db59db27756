# Sampler bench: run stopped on a time step that is too small

## What failed

The first sampler bench, with a largest step of 20 ps, stopped at 4 ns at tt_0v70_25c with "timestep too small" at a node of its fb driver.

## Cause

This is the stall described in the note on the divider bench. The kit's compact model gives the step control no truncation error, so a 20 ps step ran through an edge.

## Fix

Every net of the bench carries its 0.15 fF of wire, and the deck sets a charge tolerance of 1e-17 C, so that those capacitors cut the step on every edge. The largest step stays at 50 ps between edges, which keeps the run near 90 s. The bench then ran to its end at all three corners.
