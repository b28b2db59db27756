# Flow: one fb_clk period for two corners

## What failed

The logic's constraints gave `fb_clk` one period of 800 ps at both corners, from a divide ratio of 4 at 5.0 GHz. The logic never launches a word below 5, and the ring's fastest frequency differs by a factor of two between the slow and the fast corner. Against the periods below, the slow corner was timed 285 ps too tight and the fast corner 270 ps too loose, so the fast corner's real miss on the modulator's first accumulator stayed hidden behind a reported slack of +185 ps.

## Cause

OpenSTA holds one period for each clock in a session. The flow's own session loads both corners at once, so a single figure in the constraints serves both. A second mode for the fast corner (`read_sdc -mode`) was tried in the installed OpenROAD and crashed it with signal 11 inside `create_clock`.

## Fix

`flow/constraints.sdc` keeps a period for each corner, 1085 ps for the slow one and 530 ps for the fast one, and takes the one that the session names (`timing_corner`, set by the bench's timing script before it reads the file). The flow's own session takes the slow corner's period, which keeps its repairs away from paths that only the fast period would fail. After the clock tree, `flow/fast_repair.tcl` loads the fast corner alone with its own period, repairs setup with a margin of its own for routing, legalises and writes the tree's result back, and the flow then routes from there. The bench times each corner alone at its own period.
