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

## What would fix it

Not done yet. The candidates, largest first:

- Measure the ring's noise once, after the logic's run, in the band it keeps, instead of beside it and again on a mismatch. This saves about 250 s of CPU at two corners, in the spec and the faults groups alike.
- Take the regulator range's candidate top from one pair of ramps and search the top with held supply steps, which now decide it anyway, instead of two pairs of ramps.
- Characterise in the `loop` bench only what its model comparison uses (the band in use, the pump at the trim code, the delays and the regulator pole), not every band and tau_th's bisection.
