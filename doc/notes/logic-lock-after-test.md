# Lock declared after a test without a fresh window

## What failed

After a self-test the sequencer returned to the lock wait and declared lock at once, because the lock detector's `locked` still stood from before the test, whose windows it had suspended. With every band slowed to 0.55 during the ramp out of a test at N = 9, `busy` fell with the ring 6.3 % off 9 x fref, and `locked` fell again 31 cycles later (logic bench case `lock_after_test` on the logic before the fix, run folder build/sim/logic-helper/before-repairs).

## Cause

The lock wait took the detector's standing `locked`, not a judgement of a window of its own.

## Fix

The lock detector reports each window that it judges, and the lock wait declares lock only on a window just judged that found lock. After a test this is the first full window after the ramp. `locked` itself stays up through the test, as before, unless that window finds the loop out of lock.
