# PFD run stopped at ff_0v735_m40c

## What failed

The pfd bench stopped at ff_0v735_m40c with "timestep too small" a few tens of picoseconds after the first pair of input edges, while the reset was being asserted. The node that ngspice named changed from run to run (an input driver, the ibias node of a pump load), and small changes to the circuit moved the stop or made it vanish.

## Cause

ngspice's default charge tolerance (chgtol, 1e-14 C) is about a hundred times the charge on a wire-loaded node here (0.15 fF at 0.7 V is 1e-16 C). The trapezoidal rule's step control therefore lets the fast internal nodes of the flip-flops and the starved reset stage ring, and the Newton iteration then fails at every step size.

## Fix

Every deck that contains the detector sets `.option method=trap trtol=1 chgtol=1e-16`. With these settings the bench ran at all three corners, and the pump bench ran its 20 mismatch seeds at tt_0v70_25c, without a stop. A maximum step of 1 ps also worked but costs about twice the time.
