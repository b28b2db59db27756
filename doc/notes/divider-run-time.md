# Divider bench: run time above a few minutes a corner

## What failed

The divider bench takes 288 s at tt_0v70_25c, 306 s at ss_0v665_125c and 512 s at ff_0v735_m40c, about 18 minutes for the three corners, with its two runs side by side. That is more than the few minutes a corner that a block bench should take.

## Cause

Each run covers two passes of the test sequence plus start-up, about 180 `ck` cycles, and the 1 GHz run spans 178 ns. The step must stay small on every edge (see the note on runs that stop on a time step that is too small), and each point of the 270-transistor deck costs about 5 ms.

## Attempts

| Attempt | Step control | Result |
|---|---|---|
| 1 | Largest step 4 ps at every corner | Stopped on a time step that was too small at ss_0v665_125c and ff_0v735_m40c |
| 2 | Charge tolerance of 3e-18 C on the wire capacitors, largest step a tenth of a period | Ran to the end at ff_0v735_m40c, but took 8 minutes with 66000 and 70000 points |
| 3 | Largest step 3 ps (tt, ss) and 1.5 ps (ff), again with a finer step after a stop | Runs to the end at every corner in the times above |
| 4 | Gear at 5 ps first at tt and ss, trap at 3 ps first at ff, then the finer trap steps after a stop | See below |

## Attempt 4

The decks of the whole CI run of commit d188af6 were run again outside CI with other step settings, and every `fb` rising edge compared with the CI run's.

| Corner, run | Setting | CPU time | Largest `fb` edge difference |
|---|---|---|---|
| tt_0v70_25c, top | Gear, 5 ps | 98 s | 2.6 ps, same 38 edges |
| tt_0v70_25c, slow | Gear, 5 ps | 159 s | 1.6 ps, same 16 edges |
| ss_0v665_125c, top | Gear, 5 ps | 110 s | 1.5 ps, same 38 edges |
| ff_0v735_m40c, top | Gear, 5 ps | stalled at once | |
| ff_0v735_m40c, top | trap, 3 ps | 116 s | 1.2 ps, same 38 edges |
| ff_0v735_m40c, slow | trap, 3 ps | 192 s | 1.5 ps, same 16 edges |

The CI run's own slow run at ff_0v735_m40c, trap at 1.5 ps, ran alone for about eight minutes at the end of the spec group. The bench now tries Gear at 5 ps first at tt and ss and trap at 3 ps first at ff, and keeps the finer trap steps behind them.

## State

The fourth attempt is in use. A single pass of the sequence at 1 GHz would roughly halve the slow run, but the bench keeps two passes at both frequencies, and its signoff entry needs `minutes = 15`.
