# Transistor loop: a settled start

## What failed

The lock run at the slow corner ended at 51.6 ps against 30 ps. Its error fell from 111 ps to -52 ps within seven reference cycles and then decayed over hundreds of nanoseconds, the tail of a C1 voltage that did not match the ring's frequency. The preset vctrl had been trimmed from ck over two periods, 1.5 to 4 ns into a run that started from the operating point with vreg forced equal to vctrl.

## Cause

Two slow states were still moving when the preset was read.

- The regulator needs up to about 3 ns after the ring starts.
- The ring's open load plates are held at vreg through 1 MOhm. From the operating point they start 0.15 to 0.18 V away from their mean in the running ring, and they settle with a time constant of about 12 ns. In a bench run at the typical corner (band 6, vctrl 0.4815 V) the frequency fell by about 300 ppm in 3.5 ns from this alone, and about 760 ppm of the move was still to come.

A frequency that moves after the preset is read acts as a C1 error. At about 13 GHz/V, 760 ppm is 0.17 mV, and with the filter's tail of about 75 ps/mV that leaves over 10 ps that decays with 0.92 R C1 (about 295 ns at the slow corner).

## Fix

The loop bench now starts the lock run from a settled state.

1. A preset run of the whole core holds vctrl at the preset, with the reference and the PFD's feedback input held low by the bench drivers, for 10 ns.
2. Each node's mean over whole divider cycles (12 ck periods) is taken at the end of the run and 1.5 ns and 3 ns before it. A node whose moves shrink geometrically is moved to its settled value by Aitken's extrapolation, scaled from the window's mean to its end. Divider and ring nodes that only toggle have the same mean in every window and are left alone.
3. Further preset runs start from that state with every node held for the operating point, let the regulator follow a corrected vctrl, and read ck over two whole divider cycles (24 periods). The regulator gets 1.5 ns for a step of 0.05 mV and 1 ns more for each factor of e above that. vctrl is corrected by the measured gain until the frequency is within 100 ppm of 3.0 GHz and the two divider cycles agree within 100 ppm.
4. The last preset run ends 1.5 ns before a predicted fb rise, with fb low and the PFD idle. The lock run starts from its end state, with every node held for the operating point, and its first reference edge leads the predicted fb rise by 125 ps.

At the typical corner the predicted fb rise came 0.8 ps before the simulated one, and up and dn stayed below 10 uV until the first reference edge (a 20 ns trial from the third preset run). The bench fails if up or dn passes a quarter of vdd before the first reference edge.

A frequency error of 100 ppm is 0.03 mV of C1 at 10 GHz/V (0.023 mV at the typical corner's 13 GHz/V), and its tail of about 75 ps/mV leaves under 3 ps, well inside the 20 ps settling band.

## Reading the frequency

The divider loads ck differently in different parts of its cycle, so the ck period varies within each divider cycle by up to 0.5 ps. A read over a part of a cycle is biased by up to a few hundred ppm, and the first version of this bench, which compared two halves of 18 periods, saw 110 to 490 ppm of apparent drift at the slow corner where there was none. Any 12 consecutive periods cover the whole pattern, so the bench reads whole divider cycles only. The edges' own timing noise, a fraction of the time step, still gives about 30 ppm over one cycle, which is why the two cycles may differ by up to 100 ppm. A regulator or load plate that is still settling moves the frequency by several hundred ppm.

## Run length and cost

The lock run lasts 128 ns. Each reference edge whose feedback edge lies inside the run counts. The loop has settled at the first edge from which every error stays within 20 ps, and the hold window runs from there to the end and must hold at least 20 edges. A run that has not settled prints settled = 0 and the largest error over its last 20 edges, and no settling time. The lock run costs 7.8 s (ss) to 11.8 s (ff) of CPU a nanosecond, and the preset runs 4.5 to 6 minutes in all, so the bench takes 25 to 40 minutes of CPU at a corner.

## Later change

This note is superseded in part. The settled start now serves only the transistor run, which runs 32 reference cycles and whose figure is its residual over the last 20 of them. The lock rows read a settling run from the IP's own preset (notes Loop lock in two runs and Lock figure that could not fail).

The second preset run no longer reads ck at the operating point's vctrl. It starts at the vctrl that the frequency extrapolated from the first run asks for, so that two runs suffice where that estimate lands within 100 ppm (note Loop bench run time).
