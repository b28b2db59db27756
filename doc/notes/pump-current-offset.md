# Pump current above its code

## What failed

After the bias amplifier began to steer the down legs' bias, the current at code 6 rose to 27 to 28 uA instead of 25 uA.

## Cause

The amplifier's output mirrors are single devices whose drains sit at other voltages than their diodes, so they deliver a standing current of about 0.25 uA into the down-leg bias even with the loop balanced. That current lifts the down legs' gate through the 8 kOhm resistor and adds to the ibias diode's current.

## Fix

The copies into the down-leg bias became two-device stacks, which cut their share, and the reference diode on ibias was sized one step above four units (a 14-fin cascode over an 18-fin device, against 16 over 16 for four legs). Code 6 now gives 25.5 uA at tt_0v70_25c, 25.7 uA at ss_0v665_125c and 25.8 uA at ff_0v735_m40c.
