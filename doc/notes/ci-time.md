# CI time over an hour

## What failed

A whole CI run of commit 803500f on a clean clone, on a machine that carried one to three extra single-thread jobs during its first half hour, took 88 minutes and 555 CPU-minutes against 75 minutes at most. The `pump` bench at ff_0v735_m40c ran past its 20 minutes and the `logic` bench past its 10. That run still shared the regulator's range, the block parameters and the ring's noise between benches through a store in build/, which benches may not do.

## Cause

The spec group is bound by CPU, not by its longest bench. Eight benches run at a time and several start four ngspice runs or more at once, so a bench's wall time follows its CPU time and the load. Without the store, every `vco`, `reg`, `supply`, `pump`, `divider`, `model` and `loop` run measures its own regulator range, 45 ranges in a CI run with the faulted reruns where the store made 18. The `model` and `loop` benches at a corner each measure the blocks, and every `model` run measures the ring's noise, the three reruns of the planted pump fault included.

## Fix

- **Regulator range.** The top comes from held supply steps alone and the bottom from two ramps at the nominal supply, where four ramps and a held check made both (note Regulator input range with the ring running). At tt_0v70_25c and 25 C it costs 126 s of CPU and gives the same range, 0.385 to 0.595 V.
- **Ring noise.** 47 kicks in one transient instead of 101 (note Ring ISF from fewer kicks): 230 s of CPU against 324 s, with S_phi within 3 %.
- **Rows before trim.** The rows bandwidth_code0, bandwidth_code15 and loop_stability come from the `untrimmed` bench, which measures the blocks itself. The planted pump fault then reruns this characterisation alone, about 7 CPU-minutes a corner, and not the `model` bench with the logic's campaign, about 25.
- **Supply steps.** The `supply` bench steps its runs at 2 ps instead of 1 ps, which read every band's pushing within 1.5 % at tt_0v70_25c for 394 s of CPU against 642 s.
- **Time-outs.** Each bench's `minutes` is at least twice its wall time in a whole CI run (see Time-outs).

## Cuts in each block

A second round cut the CPU that each block's benches spend, without a change to any row, its corners, temperatures, seeds or method. Each block's note gives its runs and its figures before and after.

| Block | Cut | Note |
|---|---|---|
| `loop` | the preset runs aim at the frequency that ck settles to, two runs where three ran at tt and ff | Loop bench run time |
| `model`, `logic` | the logic's pins driven from the simulator's timed callbacks, `n_prog` read at the next fb edge, two campaign parts at once, a faster self-test fit, the logic bench's cases in four simulations side by side, no sampler in the `untrimmed` bench | Model, untrimmed and logic benches: run time |
| `vco`, `reg`, `supply` | the window's top searched from a guess that follows temperature and supply, the lock points on one window edge with 4 ns held steps, tone runs at 40 steps a ring cycle | Oscillator bench run time |
| `pump`, `pfd`, `divider_mash` | ripple runs at 40 ps beside the mismatch seeds, the PFD measured on its second cycle, trap first at the fast corner of `divider_mash` | Pump, PFD and divider benches: run time |
| tests | the unit tests, the modulator and logic testbenches and `signoff run` start side by side in `make test`, and the unit tests take about 2 minutes instead of 8 | this note |

## Whole CI run of commit 0744544

A whole `.ci/run` of commit 0744544 on a clean clone beside a copy of shared/, with CI=true and an empty HOME, on this machine with nothing else running, ended with exit 0 and SIGNOFF OPEN after 5614 s, 94 minutes. The spec group took 5039 s, 84 minutes, and the faults group 563 s. All three planted faults were caught. The tests ran beside the spec group.

The table gives each bench's CPU and wall time at each corner in that run. For the benches with three temperatures a corner, CPU is the sum of the three runs and wall the longest. The wall time is the span in which the bench's processes were seen. CPU was read from /proc every 3 s, as the bench process's own time and that of the children it had waited for, so it can miss up to 3 s at a run's end and is a lower bound. The `loop` bench's CPU is its own `cpu_s` figure, since the sampling missed most of the transistor run at tt.

| Bench | Runs | tt_0v70_25c CPU, wall | ss_0v665_125c CPU, wall | ff_0v735_m40c CPU, wall |
|---|---|---|---|---|
| `loop` | 3 | 4261 s, 3105 s | 3895 s, 2811 s | 5728 s, 3737 s |
| `model` | 3 | 1565 s, 1918 s | 1480 s, 1676 s | 1753 s, 1630 s |
| `reg` | 9 | 1430 s, 682 s | 1316 s, 543 s | 1975 s, 890 s |
| `pump` | 3 | 1042 s, 1870 s | 893 s, 1622 s | 1328 s, 2253 s |
| `vco` | 9 | 819 s, 554 s | 750 s, 490 s | 1029 s, 797 s |
| `divider_mash` | 3 | 419 s, 803 s | 407 s, 779 s | 1081 s, 1023 s |
| `untrimmed` | 3 | 383 s, 320 s | 350 s, 245 s | 566 s, 504 s |
| `supply` | 3 | 321 s, 441 s | 358 s, 441 s | 493 s, 810 s |
| `divider` | 3 | 321 s, 525 s | 342 s, 567 s | 420 s, 640 s |
| `sampler` | 3 | 153 s, 154 s | 151 s, 151 s | 154 s, 154 s |
| `pfd` | 3 | 127 s, 127 s | 112 s, 112 s | 183 s, 181 s |
| `buffer` | 3 | 134 s, 166 s | 99 s, 124 s | 128 s, 148 s |
| `logic` | 1 | 335 s, 399 s | | |
| `bias` | 3 | under 3 s each | | |

The spec group took about 605 CPU-minutes, of which the `loop` bench took 231, the `model` bench 80, the `reg` bench 79 and the `pump` bench 54. The faults group took about 60 CPU-minutes: the `vco` bench at nine points under the planted ring fault (2280 s), the `untrimmed` bench at three corners under the planted pump fault (1230 s), and the `logic` bench under the planted logic fault (106 s).

The load stood at 13 to 22 on 8 cores through the spec group, so the group was bound by CPU. Every bench but `loop` runs at a lower priority, and the `loop` bench's three runs still took 47 to 62 minutes of wall for 65 to 95 minutes of CPU each. Its transistor branch (window, operating point, preset runs and the 32-cycle transistor run) is the longest chain of the group.

## Time-outs

Each bench's `minutes` in signoff/montile.toml is more than twice its longest wall time in the run above: `loop` 140 against 62, `pump` 100 against 38, `model` 90 against 32, `reg` 80 against 15, `divider_mash` 80 against 17, `divider` 70 against 11, `logic` 60 against 7, `supply` 50 against 14, `vco` 40 against 13, `untrimmed` 40 against 8, `buffer` 40 against 3, `pfd` 15 against 3, `bias` and `sampler` 10 against 3.

## Whole CI run of commit d4da10d

A third round cut the CPU of the `vco`, `reg`, `pump`, `loop` and `model` benches, again without a change to any row, corner, temperature, seed or method. Each bench's note gives its runs before and after.

| Bench | Cut | Note |
|---|---|---|
| `vco`, `reg` | tuning points and lock-point searches sized from the runs before them, only the bands that bracket each search frequency, held lock steps started at the step their frequency needs | Oscillator bench run time |
| `pump` | the preset and code-current DC decks start from source stepping where plain Newton fails | Pump, PFD and divider benches: run time |
| `loop` | the operating point and the block measurement share the eight mid-window ring runs | Loop bench run time |
| `model` | the ring's noise deck goes straight to gmin stepping | Model, untrimmed and logic benches: run time |

The regulator's noise now averages 16 bias points of the ring's cycle, about 30 s more a `reg` run.

A whole `.ci/run` of commit d4da10d on a clean clone beside a copy of shared/, with CI=true and an empty HOME, on this machine with nothing else running, ended with exit 0 and SIGNOFF OPEN after 5008 s, 83 minutes. The spec group took 4451 s, 74 minutes, and about 540 CPU-minutes, and the faults group 511 s, with all three planted faults caught. Every figure but the self-test accuracy at ff_0v735_m40c (9.9 to 7.3 %, from the logic's repairs) and the regulator noise (now the cycle average) came out as in the run of commit 0744544. The flow is not in that run.

| Bench | tt_0v70_25c CPU, wall | ss_0v665_125c CPU, wall | ff_0v735_m40c CPU, wall | Start |
|---|---|---|---|---|
| `loop` | 3577 s, 2610 s | 3253 s, 2419 s | 5106 s, 3219 s | 0 min |
| `model` | 1634 s, 2031 s | 1658 s, 1895 s | 1903 s, 1655 s | 16 to 37 min |
| `reg` (three temperatures) | 1380 s, 812 s | 1140 s, 465 s | 1638 s, 764 s | 50 to 62 min |
| `pump` | 999 s, 1701 s | 840 s, 1478 s | 1232 s, 2034 s | 12 to 15 min |
| `vco` (three temperatures) | 515 s, 383 s | 474 s, 337 s | 720 s, 624 s | 0 to 6 min |
| `divider_mash` | 375 s, 676 s | 369 s, 673 s | 512 s, 930 s | 48 to 49 min |
| `untrimmed` | 415 s, 351 s | 281 s, 215 s | 552 s, 468 s | 41 to 47 min |
| `supply` | 245 s, 358 s | 294 s, 360 s | 427 s, 689 s | 6 to 11 min |
| `divider` | 297 s, 483 s | 310 s, 534 s | 391 s, 585 s | 63 to 65 min |

CPU was read from /proc every 3 s as before, and the `loop` bench's from its own `cpu_s`. The `loop` bench at ff_0v735_m40c ended at 54 minutes. The group's tail is the `reg`, `divider`, `sampler`, `buffer` and `pfd` runs, which start after 50 minutes because sign-off starts runs in the order of their rows, and the last of them ended at 74 minutes. The faults group reran `vco` at nine points (2041 s of CPU), `untrimmed` at three corners (1299 s) and `logic` (126 s).

## Cuts after commit d4da10d

- The operating point's run at the window's high edge starts at the step that its band's middle leads it to expect, so the `pump` and `loop` benches run it once instead of twice at every corner, about 900 time points each. The operating point comes out the same at tt_0v70_25c and ff_0v735_m40c, and its gain moves by 0.07 to 0.08 % at ss_0v665_125c. The slow ramp's stops and band 0's and band 7's reruns at ff_0v735_m40c stay, for the reasons in the note Oscillator bench run time, section Third round: reruns at ff_0v735_m40c.
- The regulator's rows come first of the project's own rows, so the nine `reg` runs start after the `logic` and `flow` runs instead of after `untrimmed` and `divider_mash`.
- The planted layout fault's rerun stops after detailed routing, uses every thread of the machine, and its patched copy stops the router after its first iteration. By hand, the clean and the patched rerun took 10.5 and 5.0 minutes, one after the other (page Logic flow, section Planted layout fault).

## Whole CI run of commit a3c6022

A whole `.ci/run` of commit a3c6022 on a clean clone beside a copy of shared/, with CI=true and an empty HOME, on this machine with nothing else running, ended with exit 2 after 5512 s, 92 minutes. The spec group met 69 of 69 items in 5022 s, 84 minutes, the flow's rows among them. The faults group took 479 s, caught three faults, and could not judge the planted layout fault, whose rerun found no pre-route database in sign-off's copies (note Flow: the planted layout fault finds no pre-route database). That fault now stands in `signoff/pending`. Every figure but the jitter estimate (2.37, 2.86 and 1.92 ps, from the cycle-averaged regulator density) and the model's agreement at ss_0v665_125c (4.13 to 4.41 %, from the operating point's high-edge cut) came out as in the run of commit d4da10d.

CPU was read from /proc every 3 s. The spec group used about 580 CPU-minutes.

| Bench | CPU, three corners | Start of its first run |
|---|---|---|
| `loop` | 165 min | 0 min |
| `flow` (one run, four threads) | 85 min | 39 min |
| `model` | 78 min | 18 min |
| `reg` (three temperatures) | 70 min | 41 min |
| `pump` | 43 min | 15 min |
| `vco` (three temperatures) | 37 min | 0 min |
| `divider_mash`, `untrimmed`, `divider`, `supply` | 70 min in all | 7 to 70 min |
| `sampler`, `pfd`, `buffer`, `logic`, `bias` | 27 min in all | 38 to 81 min |

The flow's run took 31 minutes of wall time in the group, from 39 to 70 minutes, with the same figures as the run by hand in build/sim/flowfinal/C.

## State

The whole CI took 92 minutes with the flow inside, 17 over the 75 aimed at, and stands in `signoff/pending`. Three things bound it from below, each measured in that run.

- The spec group's 580 CPU-minutes take at least 72 minutes on 8 cores, before any wait.
- Sign-off starts runs in the order of the locked rows, so the flow starts only after the `loop`, `vco`, `supply`, `pump`, `model` and `logic` runs, 39 minutes in, and then takes about 31 minutes beside the rest.
- Once the layout fault is judged, sign-off runs its rerun on a clean copy and then on the patched one, one after the other, about 15.5 minutes on a machine with nothing else running.

Under 75 minutes with the flow inside therefore needs the spec group's CPU cut by about a quarter, most of it from the `loop` bench's transistor and settling runs (about 3500 s of CPU at each corner), which no cut so far could make cheaper without moving their figures (note Loop bench run time), or from the self-test campaign of the `model` bench. Cuts found and not yet made:

- The self-test campaign's plant loop in compiled code, about 100 us of Python a reference cycle (note Model, untrimmed and logic benches: run time).
- The band 7 search reruns at ff_0v735_m40c in the `pump`, `loop` and `buffer` benches (`oscillator_band7_rerun` in `signoff/pending`).
- The `divider` bench measures the pump's usable window at every corner as the `pump` bench does. Their rows could share one bench.
- The flow up to the clock tree as a build step, which the layout fault needs anyway, would leave the `flow` bench only routing and timing.
