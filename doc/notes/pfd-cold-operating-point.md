# Operating point at the slow cold crossing

## What failed

At the crossing of slow process, -40 C and 0.665 V, two decks found no operating point. The runs were made outside CI.

| Run | Command | Result |
|---|---|---|
| `build/sim/crossing/pfd-ss-cold` | `signoff sim signoff/montile.toml pfd --corner ss_0v665_125c --at temp=-40` | Direct Newton, dynamic and true gmin stepping, source stepping and ngspice's transient operating point all failed, the last with "timestep too small" |
| `build/sim/crossing/pump-ss-cold` | `signoff sim signoff/montile.toml pump --corner ss_0v665_125c --at temp=-40` | The window sweep ran (0.069 to 0.609 V at code 6). The preset deck then failed from source stepping and again with ngspice's own sequence, in the same way |

## Cause

The decks were cut down to operating points alone and run outside signoff, with the same header and the schematics' netlists (folder `build/sim/crossing/scratch`).

One PFD with its pump converges by dynamic gmin stepping, and so does one PFD without a pump. Three PFDs without pumps already fail. In the idle state every node of the PFD sits at a rail except three. These are the stacks of two NMOS devices that are both off, in each flip-flop's master (`up_m_stack`, `down_m_stack`) and in the reset NAND (`reset_stack`). Only leakage holds them, at about 21 mV. At this crossing the two devices of the master stack carry 1.4 pA, with conductances of 1.3 pS and 37 pS.

With `set ngdebug`, dynamic gmin stepping on three PFDs stalls at a shunt of 4.7 pS, which is the scale of those conductances. The solution exists below it. A fixed `gshunt` of 1 pS converges, while 3 pS and 0.1 pS don't. The failure is therefore a matter of Newton's method on nodes held by picoamperes, and whether it strikes depends on how many copies the deck holds. At the three signoff corners the leakage is far larger, and dynamic gmin stepping completes.

The pump's preset deck behaves the same way. Each of its seven pumps solves alone by gmin stepping, but the deck's gmin stepping stalls at a shunt of 37 pS. Source stepping fails for the two pumps whose `vctrl` sits lowest, the low preset (0.400 V) and the pump with its preset off (`vctrl` held at 0.333 V).

Neither deck is rescued by ngspice's last resort, a transient operating point, since its default steps of 100 ns stop with "timestep too small".

These trials didn't help and are worth knowing.

| Trial | Outcome |
|---|---|
| `.option itl1=1000` | Three PFDs converge, the whole pfd deck doesn't |
| `.option gmin=1e-11`, where gmin stepping stops above the stall | Three PFDs converge |
| `.option gmin=1e-10` | The whole pfd deck doesn't converge |
| `.option abstol=1e-15`, `pivtol=1e-20`, or the KLU solver | Three PFDs don't converge |
| `.nodeset` on the flip-flops' state nodes | A single PFD's operating point ran for over a minute without an answer |
| `.ic` on the flip-flops' state nodes | ngspice crashed on a PFD without its pump |

The `.nodeset` lines on the PFD's outputs, which the pfd bench already had, make ngspice report singular matrices at this crossing but neither cause nor cure the failure.

## Fix

Both decks now set ngspice's transient operating point to 1 us in steps of at most 100 ps (`optran 1 1 1 100p 1u 0` in the pfd bench, and in the pump bench's preset and code decks the same with gmin stepping off where the deck's options skip it). ngspice takes this path only after every stepping method has failed. At the signoff corners the operating point therefore comes from the same steps as before, and the figures don't move.

| Run | Corner | Check |
|---|---|---|
| `build/sim/crossing/pfd-tt-optran` | tt_0v70_25c | All 83 values that the pfd bench prints equal those of the whole CI run of commit d4da10d |
| `build/sim/crossing/pfd-ss-optran` | ss_0v665_125c | The same |
| `build/sim/crossing/pfd-ff-optran` | ff_0v735_m40c | The same |
| `build/sim/crossing/pump-tt-optran` | tt_0v70_25c | All 51 figures of the pump bench equal those of the same CI run, and its preset and code decks solved by source stepping as before |

At the crossing, the transient runs with every source at its DC level. On the whole pfd deck cut to its operating point, it gave idle outputs in the cases printed and `vctrl` at 0.474510 V, the value that one case gives by gmin stepping. The preset deck's voltages came within 2 nV of what each pump gives alone by gmin stepping (mid 0.474510 V, low 0.400401 V, high 0.539111 V). The stack nodes don't reach their leakage balance within 1 us, so the pfd bench's transient starts them about 23 mV below it.

The pfd bench then ran through at the crossing (`signoff sim signoff/montile.toml pfd --corner ss_0v665_125c --at temp=-40`, run folder `build/sim/crossing/pfd-ss-cold-optran`) in 11 minutes, against its limit of 15. Its figures are schematic-level.

| `reset_ps` | `reset_ref_first_ps` | `reset_fb_first_ps` | `skew_ps` | `complement_ps` |
|---|---|---|---|---|
| 157.65 | 156.28 | 154.67 | 1.35 | 5.47 |

The reset overlap misses its 40 to 60 ps window here, as the crossings notes describe.

The pump bench at the crossing (`build/sim/crossing/pump-ss-cold-optran`) now gets past both DC decks. It gave the presets at 0.4745, 0.4004 and 0.5391 V, a worst preset resistance of 149 Ohm, a usable window of 0.395 to 0.575 V with no preset outside its zone, and code currents of 9.24 to 43.67 uA with a worst mismatch of 1.08 %. The code deck took about 20 minutes, since every one of its 16 operating points falls through to the transient start.

The bench then stopped in its first balance run, at code 0 without mismatch, with "timestep too small" at the bias node 0.19 ns after the first reference edge. That is a transient that fails, not an operating point, and it is not mended. The same deck with a largest step of 10 ps in place of 40 ps ran through once outside signoff (folder `build/sim/crossing/scratch`). The other balance runs at this crossing were not tried.
