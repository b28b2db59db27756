# Ring band coverage at the fast corner

## What failed

With the first set of graded loads (4.9 to 11.1 fF), band 0 at the window's low edge (0.40 V) ran at 1.54 GHz at ff and 125 C. The lowest band must reach 1.5 GHz at every corner and temperature.

## Cause

The loads were sized for equal steps at the typical corner, where band 0 was 2.63 times slower than band 7 at 0.40 V. At ff and 125 C the ring is fastest at low vreg (the threshold falls with temperature), and the ratio between band 7 and band 0 shrank to 2.29, because the intrinsic capacitance of the faster devices is a larger share of each node.

## Fix

Every graded load and its switch were scaled by 1.3 (now 6.4 to 14.4 fF). Band 0 at 0.40 V is then 1.30 GHz at ff and 125 C, and band 7 at the window's top is unchanged, because a band-7 node sees only the open switches' capacitance.
