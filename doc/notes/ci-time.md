# CI time over an hour

## What failed

The whole CI run of commit cd27da6 (`.ci/run` on a clean clone with an empty HOME, on this machine's 8 cores) took 4826 s (80 minutes), against under 60 minutes. Its spec group took 3275 s, against 2541 s in the run of commit c162506, and its faults group 1360 s, against 530 s.

## Cause

The spec group is bound by CPU, not by its longest bench. Eight benches run at a time, and several of them start four ngspice runs or more at once, so the load average stayed near 12. The work added since c162506 is this.

- The usable window's regulator range now takes four transients of the regulator with band 7's running ring, and a held supply step or more. Every `vco`, `reg`, `supply`, `pump`, `divider`, `loop` and `model` run makes one, 33 in the spec group and 9 more in the faulted `vco` runs. Each costs roughly 60 to 150 s of CPU, where the fitted load's sweep cost about 15 s.
- The `model` bench measures the ring's ISF and device noise (about 250 s of CPU a corner) and measures it again where the logic keeps another band than the model's search picks, which happened at tt and ff. It took 926 to 1315 s of wall time and 1041 to 1510 s of child CPU, against 406 to 589 s before.
- The self-test reads over 256-cycle windows instead of 192, which lengthens the logic's campaign.
- The planted fault `fault_circuit` reruns the `vco` bench at nine corner and temperature points, and `fault_circuit_model` reruns the `model` bench at three corners, whose length sets the faults group's.

The longest single bench was `loop` at ff_0v735_m40c, 3050 s of wall time and 2631 s of child CPU.

## First round of cuts

The fix cuts the CPU time of the spec group and lets the loop bench's lock runs, the longest chain of runs, take a whole core.

- **One regulator range a corner.** The range's decks hold only the regulator and the ring, so every bench at one corner and temperature measured the same range. `oscillator.regulator_range` now keys the result by the header (less its comments), the regulator's and the ring's subcircuits, the supply and the code that measures it (`montile/shared.py`). The first bench to ask measures the range in its own folder, and the others wait on a lock and read its result, with that folder named in their logs. The spec group measures 9 ranges where it measured 33. A faulted circuit has another key, so a fault run measures its own.
- **Priority.** Every bench but `loop` lowers its priority by 5 at its start (`spice.background`), so that the loop bench's preset and lock runs keep a core while the others share the rest.
- **divider_mash.** Its two runs start with Gear at a 5 ps step and fall back to trap at 3 ps, then 1.5 ps, if the time step stalls. At tt_0v70_25c this took 284 s of CPU against 644 s with the same words and lengths (note in the bench's source).
- **model.** `model.search_band` counts at the middle preset, as the logic's search does, so the ring's noise runs once in the band that the logic keeps where before it ran again at two corners. The characterisation measures its five blocks side by side, and the oscillator's point runs go three at a time. The campaign runs as parts in parallel (Logic bench, section Calibration campaign). The model bench at tt_0v70_25c took 464 s against 791 s, run in build/sim/lead2/model-tt.

The whole CI run of commit d188af6 with these cuts took 3763 s: 212 s of set-up and unit tests, 2683 s for the spec group and 868 s for the faults group. The loop bench at ff_0v735_m40c ended after 2376 s, and the divider bench's slow run at that corner, trap at 1.5 ps, ran alone for the last five minutes of the spec group. The faults group was bound by the nine faulted `vco` runs, two at a time, and by the faulted `model` runs, whose campaign took 285 s. Four scratch runs of the divider's decks, started outside CI during that group's last minutes, slowed its last `model` run.

## Second round of cuts

- **One block measurement a corner.** `characterise.measure` keys its parameters by the header, every cell of the netlist and the window, so the `model` and `loop` benches at one corner share one measurement, as they share the regulator's range.
- **untrimmed.** The rows bandwidth_code0, bandwidth_code15 and loop_stability move from `model` to a new bench `untrimmed`, which only reads the shared parameters. The planted pump fault, which moves bandwidth_code0, now reruns that bench and not the logic's campaign.
- **The ring's noise** is keyed like the range, so a faulted pump leaves the ring's measurement to be read, not run again.
- **divider.** Gear at 5 ps first at tt and ss, trap at 3 ps first at ff (note Divider bench run time above a few minutes a corner, attempt 4).
- **Point runs** of the oscillator go four at a time.
- Not taken: a charge tolerance of 1e-15 in the loop's lock run stops with a time step too small after 0.26 ns at ff_0v735_m40c, so the lock run keeps 1e-16.

## Result

The whole CI run of commit fdc5427 (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 3272 s: 212 s of set-up and unit tests, 2471 s for the spec group and 594 s for the faults group, and ended in SIGNOFF OPEN with all three planted faults caught. The spec group now ends with the loop bench at ff_0v735_m40c, and the faults group with the nine faulted `vco` runs. The margin to the hour is about 5 minutes, so a bench added later must stay short or take work off these two chains.
