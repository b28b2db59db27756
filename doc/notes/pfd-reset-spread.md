# PFD reset overlap spread over the corners

## What failed

With a reset path of a NAND2 and five inverters, the overlap of `up` and `dn` was 44 ps at tt_0v70_25c, 58 ps at ss_0v665_125c and 35 ps at ff_0v735_m40c. No chain length fits the 40 to 60 ps window at all three corners.

## Cause

A gate delay on these models is 1.7 times longer at ss_0v665_125c than at ff_0v735_m40c (3.65 ps, 4.9 ps and 2.85 ps for an inverter with a one-fin load at tt, ss and ff). The window allows only a factor of 1.5.

## Fix

One stage of the reset chain is starved by an NMOS whose gate is held at a third of vdd by a resistive divider with 500 fF on its tap. At that gate voltage the transistor is in weak inversion, where its current rises with temperature faster than the slow process lowers it (0.78 uA a fin at ss_0v665_125c against 0.56 uA at ff_0v735_m40c). The starved stage is therefore faster at the hot slow corner than at the cold fast one, which cancels most of the spread of the other gates. The NAND2 and the first reset inverter have four-fin NMOS devices, so that the other gates add little delay.

Two things did not work. With the starving device above the switching device, its own drain capacitance sets the delay, so its size has no effect and the stage was 100 ps slow. With a 20 fF capacitor on the divider tap, the falling drain kicked the starving gate down through the gate-drain capacitance.

The final overlaps are in the PFD's design note.
