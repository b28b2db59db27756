# Regulator supply rejection

## What failed

The first regulator drove an NMOS common-source second stage from the error amplifier, and that stage fed the pass device through a PMOS diode. With a model of the ring's load, its DC supply rejection was 20 to 25 dB at tt_0v70_25c, and 13 dB at the top of the window. That is short of the 30 dB row, and with the ring's gain of about 4 f0/V it would have pushed the frequency by 0.2 to 0.3 % for a 1 % supply step.

## Cause

The amplifier's output sits between a PMOS mirror load and the NMOS input pair, so a supply step moves it by about half the step, set by the ratio of the two devices' output conductances. An NMOS second stage is referred to ground and turns that half step into a drive error. The rejection was therefore limited to roughly twice the amplifier's gain, and stacking the mirror or the pair raised it by a few dB only.

## Fix

The second stage is now a PMOS common-source device whose gate is the amplifier's output, so both are referred to vdd and the half step largely cancels. Its current goes into an NMOS diode and a 1:1 NMOS mirror, which loads the PMOS diode that mirrors 1:32 into the pass device. The input pair is a two-device stack, which lowers its output conductance, and the PMOS mirror load is wide (48 fins), so that its small drop leaves the pair headroom when vreg nears vdd.

With these changes the rejection is 40 to 55 dB in the middle of the window. It falls to about 33 dB where vreg comes within about 100 mV of vdd, which is why the window's top is taken where the rejection with band 7's load falls to 33 dB.
