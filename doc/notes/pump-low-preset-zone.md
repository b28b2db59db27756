# Low preset above its zone at the fast corner

## What failed

In the CI run of commit cd27da6 the pump bench at ff_0v735_m40c (-40 C) printed one preset zone miss. The low preset sat at 0.450 V, and its zone, the lowest quarter of the usable window, reached only 0.449 V.

## Cause

The usable window's bottom moved from 0.395 to 0.390 V when the regulator's input range came to be measured with the ring running (note Regulator input range with the ring running). The low zone's top fell with it by about 4 mV, under a preset that had sat a few millivolts inside.

## Fix

The low divider's bottom resistor went from 222 to 214 Ohm. The `pump` bench (`signoff sim signoff/montile.toml pump`) then gives the low preset at 0.444 V at ff_0v735_m40c with no zone miss (run folder build/sim/runs/pump-ff2), and at tt_0v70_25c and ss_0v665_125c at 0.422 and 0.398 V, inside their zones (run folders build/sim/runs/pump-tt2 and pump-ss2). The preset's output resistance stays at 97 to 155 Ohm.

While rerunning the bench, the operating point of the static phase error's mismatch seed 18 failed at ff_0v735_m40c ("trouble with node ibias"). The pump's transient deck now starts the bias near its diode voltage with a nodeset, as the oscillator decks do, and the seeds' static phase error came out the same as before (12.16 ps worst).

## Fast process, 125 C, 0.665 V

Before the divider moved to 214 Ohm, a crossing run at this corner put the low preset at 0.406 V, 4 mV above the top of its zone. The crossing was run again outside CI on the 214 Ohm divider with `signoff sim signoff/montile.toml pump --corner ff_0v735_m40c --at temp=125 --at vdd=0.665` (run folder `build/sim/crossing/pump-ff-hot`). All figures are schematic-level.

| Figure | Value |
|---|---|
| Usable window | 0.350 to 0.545 V |
| Low zone | 0.350 to 0.399 V (top at 0.39875 V) |
| Low preset | 0.4004 V |
| `preset_zone_misses` | 1 |
| Mid and high presets | 0.473 and 0.538 V, inside their zones |
| Preset output resistance | 106 Ohm |

The low preset still sits 1.7 mV above its zone. The preset is a fixed share of vdd, about 0.602 at 0.665 V, and the bottom of the usable window at this crossing is the regulator's, 40 mV below its 0.390 V at ff_0v735_m40c. The same run also gave a static phase error of 29.6 ps at trim code 0 against the 20 ps of the stretch row (8.7 ps at code 6).

A bottom resistor of 208 Ohm would mend the crossing. The bench's preset deck, run outside signoff with the bench's header and the biased netlist with only that resistor changed (folder `build/sim/crossing/scratch`), gave these low presets.

| Corner | Low zone | 214 Ohm | 208 Ohm |
|---|---|---|---|
| tt_0v70_25c | 0.385 to 0.4375 V | 0.4216 V | 0.4173 V |
| ss_0v665_125c | 0.380 to 0.4238 V | 0.3976 V | 0.3936 V |
| ff_0v735_m40c | 0.390 to 0.4488 V | 0.4444 V | 0.4399 V |
| ff, 125 C, 0.665 V | 0.350 to 0.3988 V | 0.4004 V | 0.3964 V |
| ss, -40 C, 0.665 V | 0.395 to 0.440 V | 0.4004 V | 0.3963 V |

The zones are those of the CI run of commit d4da10d, of `pump-ff-hot` and of `build/sim/crossing/pump-ss-cold-optran`. At the slow cold crossing the deck reached its operating point through the transient start (note Operating point at the slow cold crossing). The 214 Ohm column equals the figures of those runs. The worst preset resistance falls from 122, 153 and 97 Ohm to 121, 152 and 96 Ohm at the three signoff corners.

Both crossings run at 0.665 V, where the low preset is nearly the same share of vdd. Between them they leave the low preset only 0.395 to 0.39875 V, a span of under 4 mV. With 208 Ohm it would sit 1.3 mV above the bottom of the slow cold crossing's zone and 2.4 mV below the top of the fast hot one's.

The resistor was not changed. The model and loop benches take the presets from their own runs of the pump, and the model's plant moves `vctrl` to the low preset when the logic selects it. Neither those benches nor the pump bench as a whole were run on 208 Ohm.
