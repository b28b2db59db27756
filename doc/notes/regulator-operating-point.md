# Regulator operating point at -40 C

## What failed

After the junction areas were added, the `vco` bench stopped at ss_0v665_125c and -40 C: the transient's initial operating point of band 0 at mid-window failed after gmin and source stepping, with "trouble with node ibias". The same happened with the first regulator and with the noise-sized one, at tt_0v70_25c and -40 C in band 0 at the window's top, and in band 1 at ss and -40 C. An RC filter on the regulator's tail gate (200 kOhm) made it fail more often.

## Cause

The failing node is a symptom. The regulator's bias diode also drives the gates of several hundred fins of mirrors, and the ring's stages start from an initial condition that holds two of its nodes. ngspice's default start, with every node at zero, leads Newton's method far from the solution in the weak inversion of the cold corner. A filter resistor on the mirror's gate leaves that node almost floating at DC and makes the stepping fail sooner.

## Fix

The filter was removed, since it no longer lowered the noise. Every deck of the oscillator benches (`montile.oscillator`) now gives a `.nodeset` with ibias at half of vdd and vreg at vctrl, which is where the operating point lies. Any other deck that instantiates the regulator at -40 C should do the same: the nodeset fixed every failing case above, and without it the first regulator fails too.
