# Transistor loop: preset vctrl off by 0.4 %

## Slow tail at the typical corner

The first `loop` bench run at the typical corner (filter 2.7 kOhm, 90 pF, 0.9 pF, trim code 3, 120 ns) missed lock: the phase error fell only from 113 ps to 43 ps, and the largest error over the last 20 reference cycles was 66.9 ps against 30 ps. vctrl rose by 1.2 mV over the run. The preset vctrl came from the oscillator's own bench, where ck drives a different load, and it left the ring 0.4 % slow. The loop then had to move C1 by 1.2 mV through the integral path, whose time constant is set by the filter zero at about 650 kHz, so the error decayed over hundreds of nanoseconds.

The bench now trims the preset on the loop's own loads first. It runs the whole core with the reference held low and N = 15, measures ck before the first feedback edge, corrects vctrl by the frequency error over the measured gain, and repeats until the error is under 0.02 %. At the typical corner one correction of +0.7 mV took the error from -0.29 % to +0.001 %.

## Operating point fails at the fast corner

At ff_0v735_m40c the first transient step of every loop run failed ("Transient op failed, timestep too small"), with singular-matrix warnings on the sampler's and divider's dynamic nodes, and halving the largest step did not help. The PFD's flip-flops have no unique DC state, so the operating point wandered. The loop deck now sets the PFD outputs to idle with `.nodeset` (up and dn low, upb and dnb high), as the pump bench already does.

The `.nodeset` alone did not converge at the fast corner, with a singular matrix on a divider node. The deck now also ties every node to ground through 10 GOhm (`rshunt`), which gives the dynamic nodes a DC path. It leaks about 70 pA a node, which moves the static phase error by about 0.01 ps. With it the fast corner's first trim run converged.

## Later change

The loop bench no longer trims its preset this way. It now starts from a settled state with a preset read over whole divider cycles, as the note Transistor loop: a settled start describes. The lock rows no longer read that run at all but a settling run from the IP's own preset (note Loop lock in two runs).
