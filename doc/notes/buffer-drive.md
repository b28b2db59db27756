# Buffer: weak spine driver at the slow corner

## What failed

The first buffer ended in a driver of 56 pmos and 52 nmos fins behind a taper of three. In the buffer bench at ss_0v665_125c the far end of the spine swung only 63 % of vdd at 3.0 GHz, and its duty cycle fell to 41.8 %, against 45 to 55 %. At tt_0v70_25c it swung 86 % with a duty cycle of 47.8 to 49.3 %.

## Cause

The driver could not charge the spine's 300 fF within a 167 ps half period at the slow corner. The far end never settled, so any difference between its rise and fall moved the mid-level crossings.

## Fix

The driver now has 168 pmos and 152 nmos fins behind a taper of about four (2, 9, 40 fins). The same bench gives a swing of 93 % and a duty cycle of 48.2 to 49.2 % at the slow corner, for 474 to 490 uW at 3.0 GHz over the three corners.
