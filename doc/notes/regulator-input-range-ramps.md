# Regulator input range with the ring running

## What failed

The usable window's top edge came from a DC sweep of the regulator with the ring replaced by a power law fitted to two transient runs of band 7. That load stood in for an analog block inside the window's measurement, in the vco, supply, reg, pump, divider, model and loop benches.

A first replacement swept vctrl once, upward at 10 mV/ns, with band 7's transistor ring running on vreg, and read the static supply rejection from two such ramps with vdd raised and lowered by 1 %. The range's top then moved with the ramp's rate. At tt_0v70_25c and 25 C, the rejection fell to 33 dB at 0.563 V with a 35 ns ramp, 0.578 V with 70 ns and 0.587 V with 140 ns. A falling ramp was worse still, because vreg can only fall as fast as the ring and the standing sink discharge it.

## Cause

Near the top of the range the pass device runs out of headroom and the regulator's loop slows down. The lag of vreg behind a ramp is the rate times the loop's time constant, and that time constant differs between the two supplies. The difference of the two lags reads as a loss of rejection that a static step would not show.

## Fix

`montile.oscillator.regulator_range` now runs four transients of the regulator with band 7's ring and its clock loads, all at once. vctrl rises from 0.30 V to 20 mV below the supply at 15 and at 7.5 mV/ns, 2.5 times faster below 0.45 V, with the supply raised and lowered by 1 %. Each run is read as means over whole ck cycles, which removes the ring's ripple on vreg. The lag is proportional to the rate, so twice the slow curve less the fast one gives the quasi-static curve to first order. The mean of the two supplies' curves stands for the supply itself. The tail current, slope and rejection tests of the range are unchanged.

In scratch runs at tt_0v70_25c and 25 C, rates of 10 and 5 mV/ns over the whole sweep put the 33 dB point at 0.601 V, against 0.596 V from extrapolating the 70 and 140 ns ramps. The bench run at the same corner (`signoff sim signoff/montile.toml vco --corner tt_0v70_25c`, six runs at 10 and 5 mV/ns) gives a range of 0.385 to 0.600 V, against 0.385 to 0.595 V from the fitted load, and the four runs of the supply's two steps give the same range. Scratch runs of those four at 15 and 7.5 mV/ns, 2.5 times faster below 0.45 V, give 0.385 to 0.600 V again, with vreg within 0.3 mV. The vco bench with these rates gives the same ranges at -40 and 25 C, and at 125 C 0.365 to 0.595 V against 0.370 to 0.590 V at 10 and 5 mV/ns, one 5 mV step wider at each edge, which is the method's resolution. Rates of 20 and 10 mV/ns, or a start four times faster at 15 and 7.5, moved an edge by one 5 mV step. A 10 ps step gives the same cycle means as 5 ps, to 0.1 mV.

At -40 C the first run stopped with a time step too small at the ramp's top. The ramp runs now retry with tighter charge and current control, as the oscillator's point runs do.

## Held check of the top

The ramps still read the rejection near the top of the range a few dB high. At ss_0v665_125c the reg bench, which steps the supply with vctrl held, settles for 8 ns and averages ten cycles, read 31.6, 29.7 and 29.1 dB at -40, 25 and 125 C at the ramps' tops of 0.580, 0.580 and 0.570 V, against 39.9, 33.1 and 36.6 dB from the ramps at the same points, and missed its 30 dB row at 25 and 125 C. Near the collapse the difference of the two supplies' curves passes through zero, so the ramps' rejection shows a false peak there.

`regulator_range` now checks the ramps' top with that same held supply step, with band 7's ring, and moves the top down 5 mV at a time, at most eight times, until the step is rejected by 33 dB. At ss_0v665_125c the tops came down to 0.575, 0.570 and 0.555 V, and the reg bench then read 34.1, 34.2 and 33.9 dB (`signoff sim signoff/montile.toml reg --corner ss_0v665_125c`, run folder build/sim/runs/reg-ss2). Each step costs two short runs.

## Top by held steps alone

The four ramps and the held checks cost 150 to 300 s of CPU, and every `vco`, `reg`, `supply`, `pump`, `divider`, `model` and `loop` run measures its own range, since benches share no results. The range's top now comes from the held supply steps alone, and only the bottom and the slope test from ramps.

- The top is searched on the 5 mV grid. The top is the highest point that passes with the point above it failing. The section Search from a guess below describes how the search picks its points.
- Each held step settles for 5 ns and takes 40 steps a cycle of the guessed frequency. At 0.595 V at tt_0v70_25c and 25 C this read 33.60 dB against 33.54 dB with the reg bench's 8 ns and 60 steps, for 21 s of CPU against 47 s. A 10 ps step read 33.77 dB.
- Two ramps at the nominal supply, 15 and 7.5 mV/ns as before, give the bottom (the tail's 90 % point) and the slope test, and run beside the held steps. The mean of the two supplies' ramps, which stood for the nominal supply, is no longer needed.

At tt_0v70_25c and 25 C the range came out at 0.385 to 0.595 V for 126 s of CPU (scratch run of `regulator_range` in build/sim/benches/scratch/range_new). The four ramps gave 0.385 to 0.600 V there, and the held step at 0.600 V read 31.7 dB, so their held check would have moved the top to 0.595 V as well. The old method was not rerun whole. A first version stopped the ramps 10 mV above the held top, and its slope test then ended at 0.565 V, because vctrl lags the source by the filter's R C2 (2.4 ns, 36 mV at 15 mV/ns). Its tail reference, the largest tail current over the sweep, also fell, which moved the bottom down to 0.370 V. The ramps therefore still run to 20 mV below the supply.

## No shared measurement

For a while the benches at one corner shared one range, measured by the first bench to ask and read by the others from a store in build/. That store is gone, and each bench measures the range in its own run folder.

## Search from a guess

The search first stepped from 100 mV below the supply, 5 mV at a time, and read two to seven held steps at the nine corners and temperatures of the `vco` bench. Each reading costs two runs of about 9 s of CPU each at tt_0v70_25c. The search now saves most of them without moving the top (`montile.oscillator.held_top`).

- It starts at a guess of the top's depth below the supply (`montile.oscillator.top_guess`). The guess follows the temperature in the corner's header through 100, 105 and 120 mV at -40, 25 and 125 C, and the supply by 0.29 V a volt, which puts it 10 mV less deep at ss_0v665_125c and 10 mV deeper at ff_0v735_m40c. These are the depths at which the `vco` bench found the top at all nine points, so there the guess falls on the top.
- Each later reading goes to the grid point just below where the readings so far cross 33 dB, or to the point above it once that one is read. The crossing lies on the line through the nearest passing and failing readings, or through the two readings nearest 33 dB while all lie on one side. A single reading takes a slope of 1.8 dB a grid step, from the 1.2 to 2.4 dB seen near the top at every corner. No reading lies more than six grid steps from the one it starts from, and every reading after the first lies between the highest passing and the lowest failing point so far.
- The search reads at most nine points and fails if it would leave the span of the ramps, as before. A poor guess costs readings, never a different top, because the top is still the highest passing point with a failing point just above it.

The earlier search's logs of the `vco` bench at the nine points hold the reading at each top and at the point above it, so the new search would read two points at each, 18 in all against 33. That was run at tt_0v70_25c and 25 C, where both searches read 0.595 and 0.600 V, and at ff_0v735_m40c and 125 C, where the new search read 0.605 and 0.610 V and the old one seven points from 0.635 V down. Both runs gave the same range as before (note Oscillator bench run time).
