# Divider bench: runs that stop on a time step that is too small

## What failed

Divider runs stopped with "timestep too small" at random edges, more often with a coarser step, at 1 GHz, and at the fast corner. A chain of two inverters driven by a pulse fails the same way at the fast corner with a 2.5 ps step, so the divider is not the cause.

## Cause

The last accepted point before each stop had nodes several volts beyond the rails. With the kit's compact model the time-step control gets no truncation error from the transistors, so the step is not cut on a fast edge, and a step that spans one can converge to a point that is not physical. Every later step then fails.

## Fix

The bench sets its largest step itself, 3 ps at the typical and slow corners and 1.5 ps at the fast corner, and runs again with a finer step when a run stops this way. A run that completes at any step is a valid run, and its figures are kept.
