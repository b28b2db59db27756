# Time steps in oscillator runs

## What failed

Transient runs of the regulator and ring stopped with "timestep too small" at a few corners and vctrl values, for example ff_0v735_m40c at band 7 and 0.55 V. ngspice named vctrl or a stack node of the ring as the trouble, and an aborted run still printed its completion line at first.

## Cause

Two things. The bench's clock load had an inverter output with no capacitance at all, which made the matrix stiff on every edge. Beyond that, the BSIM-CMG model occasionally fails to converge at a step when the step is coarse, and a slight change in the step or the tolerances moves the failure away.

## Fix

Every net in the bench's clock load now carries its estimated capacitance. The oscillator runs set their step from the expected frequency (60 steps a cycle, 1.5 to 10 ps), and a run that fails is repeated with chgtol tightened to 1e-15, then with abstol at 1e-13 and half the step. A run that fails all three settings fails the bench. Runs go through the shared ngspice runner, which refuses a log without the completion line or with an error.
