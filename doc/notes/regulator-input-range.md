# Regulator input range

## What failed

The first measure of the regulator's input range took the vctrl range over which vreg followed vctrl with a slope of at least 0.9. With the ring's load modelled as a resistor, vreg followed vctrl down to 0.2 V at every corner, so the window's low edge came out near 0.2 V. The ring hardly runs there, and the regulator's bandwidth collapses.

## Cause

At low vctrl the load current is small, and the loop follows even when the input pair's tail device has left saturation and carries a small part of its 40 uA. A slope test cannot see that the pair has stopped working. A second attempt with an incremental (Thevenin) load model failed the other way, because below its voltage that model pushes current into vreg.

## Fix

The input range now requires three things at each vctrl: the tail device keeps at least 90 % of its largest current, vreg follows vctrl with a slope within 10 % of one, and a 1 % static supply step moves vreg by at least 33 dB less. The ring's load is a power law fitted to two transient points at the top of the pump's window (I proportional to vreg to the power 2.6 to 2.7), which gives the right incremental conductance there and falls to zero with vreg. The low edge now comes out at 0.395 to 0.405 V, set by the tail.

## Superseded

The power-law load is gone. The range is now measured with band 7's transistor ring running on vreg, as the note "Regulator input range with the ring running" describes.
