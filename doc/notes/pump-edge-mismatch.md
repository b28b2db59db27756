# Pump mismatch at the window's edges

## What failed

With a bias loop that adjusted only the up legs, the pump bench printed a mismatch of 8.2 % at tt_0v70_25c against the 5 % target.

## Cause

The window's edges are where one current has moved by 10 %. At the bottom the down sink runs out of headroom, and the bias amplifier, which had only an NMOS input pair, stopped working below about 0.2 V, so the up current stayed put. At the top the up source runs out of headroom while the down current stays flat. Either way the mismatch at an edge approaches 10 %.

## Fix

The bias amplifier got a PMOS input pair beside the NMOS pair, so that it works over the whole window, and its output now also moves the down legs' bias, one eighth as strongly as the up legs', through an 8 kOhm resistor from the ibias node. Whichever side runs out of headroom, the other follows it. The worst mismatch over the window fell to 1.4 % at tt_0v70_25c, 1.8 % at ss_0v665_125c and 2.3 % at ff_0v735_m40c.
