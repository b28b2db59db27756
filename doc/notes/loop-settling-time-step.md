# Settling run: stops at the PFD's feedback edges

## What failed

The first settling decks stopped with "Timestep too small" within the first few reference cycles, at tt_0v70_25c with the figures of `default_parameters()`, 45 ns trial runs in build/sim/lock. The node that ngspice named was a reference driver's, but the stops came at the feedback input's rising or falling edges, or while the first up pulse was on. With a largest step of 20 ps or more every variant that was tried stopped: Gear or trap, with or without KLU, rshunt of 1e8 to 1e10, trtol=1, a tanh slope of 3, 20 or 200 on the divider's sine, the excess phase in volts, millivolts or kilovolts, and the phase integrated by a capacitor or by an XSPICE integrator. A largest step of 18 ps stopped at 18 ns, 15 ps ran 45 ns, and 12 ps ran 200 ns.

## Cause

The PFD's flip-flops. With the PFD taken out of the deck, the same behavioural divider and drivers ran with 20 ps steps, and with the phase held constant the deck ran or stopped depending only on where the feedback edges fell. It is the stop that the note PFD run stopped at ff_0v735_m40c describes, where the Newton iteration fails at every step size once the step control lets the flip-flops' fast nodes ring. The whole-core decks never met it because the ring's 3 GHz keeps their steps under 7 ps.

A first version also integrated the excess phase on 1 nF with a current of 1e-9 A per Hz, about 90 mA at a 3 % frequency error, and stopped at the first feedback edge even with 10 ps steps.

## Fix

The settling run keeps a largest step of 12 ps and runs again at 6 ps if it stops on a too-small step. The excess phase is integrated on 1 pF with 1e-12 A per Hz (1 V a ck cycle), and the tanh on the divider's sine has a slope of 20, which gives a 64 ps edge that the two driver inverters sharpen. At 12 ps the run costs about 0.85 s of CPU a nanosecond in a 200 ns trial at tt, and its 400 reference cycles took about 1470 s at tt and 1380 s at ss in the bench runs of the note Loop lock in two runs.
