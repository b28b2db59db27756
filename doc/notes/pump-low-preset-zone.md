# Low preset above its zone at the fast corner

## What failed

In the CI run of commit cd27da6 the pump bench at ff_0v735_m40c (-40 C) printed one preset zone miss. The low preset sat at 0.450 V, and its zone, the lowest quarter of the usable window, reached only 0.449 V.

## Cause

The usable window's bottom moved from 0.395 to 0.390 V when the regulator's input range came to be measured with the ring running (note Regulator input range with the ring running). The low zone's top fell with it by about 4 mV, under a preset that had sat a few millivolts inside.

## Fix

The low divider's bottom resistor went from 222 to 214 Ohm. The `pump` bench (`signoff sim signoff/montile.toml pump`) then gives the low preset at 0.444 V at ff_0v735_m40c with no zone miss (run folder build/sim/runs/pump-ff2), and at tt_0v70_25c and ss_0v665_125c at 0.422 and 0.398 V, inside their zones (run folders build/sim/runs/pump-tt2 and pump-ss2). The preset's output resistance stays at 97 to 155 Ohm.

While rerunning the bench, the operating point of the static phase error's mismatch seed 18 failed at ff_0v735_m40c ("trouble with node ibias"). The pump's transient deck now starts the bias near its diode voltage with a nodeset, as the oscillator decks do, and the seeds' static phase error came out the same as before (12.16 ps worst).
