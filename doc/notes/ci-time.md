# CI time over an hour

## What failed

A whole CI run of commit 803500f on a clean clone, on a machine that carried one to three extra single-thread jobs during its first half hour, took 88 minutes and 555 CPU-minutes against 75 minutes at most. The `pump` bench at ff_0v735_m40c ran past its 20 minutes and the `logic` bench past its 10. That run still shared the regulator's range, the block parameters and the ring's noise between benches through a store in build/, which benches may not do.

## Cause

The spec group is bound by CPU, not by its longest bench. Eight benches run at a time and several start four ngspice runs or more at once, so a bench's wall time follows its CPU time and the load. Without the store, every `vco`, `reg`, `supply`, `pump`, `divider`, `model` and `loop` run measures its own regulator range, 45 ranges in a CI run with the faulted reruns where the store made 18. The `model` and `loop` benches at a corner each measure the blocks, and every `model` run measures the ring's noise, the three reruns of the planted pump fault included.

## Fix

- **Regulator range.** The top comes from held supply steps alone and the bottom from two ramps at the nominal supply, where four ramps and a held check made both (note Regulator input range with the ring running). At tt_0v70_25c and 25 C it costs 126 s of CPU and gives the same range, 0.385 to 0.595 V.
- **Ring noise.** 47 kicks in one transient instead of 101 (note Ring ISF from fewer kicks): 230 s of CPU against 324 s, with S_phi within 3 %.
- **Rows before trim.** The rows bandwidth_code0, bandwidth_code15 and loop_stability rest on the block measurement of the `model` bench and are printed by it, so no third bench measures the blocks. The planted pump fault now reruns the whole `model` bench.
- **Supply steps.** The `supply` bench steps its runs at 2 ps instead of 1 ps, which read every band's pushing within 1.5 % at tt_0v70_25c for 394 s of CPU against 642 s.
- **Time-outs.** Each bench's `minutes` is at least twice its wall time in a whole CI run, estimated below.

## Bench times after the change

The table gives each bench's CPU time (the bench and its simulators) and wall time for one run at each corner, for the project as it stands after the change. A figure marked measured comes from a single-bench run (`signoff sim signoff/montile.toml BENCH --corner C -j 2`) on this machine while other work shared it, at a load average of 14 to 17 on 8 cores. The `vco`, `supply` and `model` runs made for this note were held to two cores (`taskset`) with up to eight simulations at once, so their wall times are long for their CPU. Every other figure is an estimate from the measured corner or from the earlier notes, scaled by the CPU that the range and the ring's noise now take. Benches with `at = { temp = ... }` rows run three times a corner, and the figure is for one run.

| Bench | Runs | tt_0v70_25c CPU, wall | ss_0v665_125c CPU, wall | ff_0v735_m40c CPU, wall | Source |
|---|---|---|---|---|---|
| `bias` | 3 | 2 s, 2 s | 2 s, 2 s | 2 s, 2 s | measured at tt (build/sim/benches/bias-tt), others estimated |
| `vco` | 9 | 340 s, 410 s | 322 s, 479 s | 418 s, 563 s | measured at every corner, three temperatures each: 976 s, 965 s and 1254 s of CPU, 724 s, 782 s and 991 s of wall (build/sim/benches/vco-tt, vco-ss, vco-ff); the single runs' figures are at 125 C at tt and the mean of the three elsewhere |
| `supply` | 3 | 394 s, 517 s | 400 s, 520 s | 450 s, 580 s | measured at tt with the 2 ps step (build/sim/benches/supply-tt2; 642 s of CPU with 1 ps in supply-tt); others estimated |
| `reg` | 9 | 580 s, 600 s | 600 s, 650 s | 650 s, 700 s | measured at tt: 1736 s of CPU, 851 s of wall for three temperatures (build/sim/blocks/reg-tt, with an earlier state of the range measurement of about the same CPU); others estimated |
| `pfd` | 3 | 270 s, 275 s | 270 s, 275 s | 273 s, 274 s | measured at ff (build/sim/blocks/pfd-ff); others estimated |
| `pump` | 3 | 900 s, 900 s | 900 s, 900 s | 1200 s, 1300 s | estimated: it ran past 20 minutes at ff in the loaded CI run of commit 803500f |
| `divider` | 3 | 576 s, 817 s | 650 s, 700 s | 770 s, 800 s | measured at tt (build/sim/benches/divider-tt); ff estimated from a run at the fast, hot, low-supply crossing, 765 s of CPU and 447 s of wall (build/sim/blocks/divider-crossing), and ss between them |
| `divider_mash` | 3 | 798 s, 1056 s | 880 s, 1100 s | 1100 s, 1300 s | measured at tt (build/sim/benches/divider_mash-tt), against 284 s of CPU in the CI run of commit d188af6; others estimated |
| `sampler` | 3 | 60 s, 60 s | 60 s, 60 s | 60 s, 60 s | estimated |
| `buffer` | 9 | 150 s, 150 s | 150 s, 150 s | 200 s, 200 s | estimated: the ring and regulator drive the spine at two frequencies |
| `loop` | 3 | 1900 s, 1900 s | 1500 s, 1500 s | 2400 s, 2400 s | estimated from the note The loop at every corner and 2376 s of wall at ff in the CI run of commit d188af6; the lock runs are being reworked |
| `model` | 3 | 2296 s, 1582 s | 2100 s, 939 s | 2400 s, 2065 s | measured at every corner, unpinned (build/sim/trim/a1-tt, -ss, -ff; 2190 s and 1230 s at ff); at tt 336 s characterisation, 126 s range, 235 s ring noise and the rest the logic's campaign; the ff figures are of a run held to two cores (build/sim/benches/model-ff) |
| `logic` | 1 | 1200 s, 900 s | | | estimated: it ran past 10 minutes in a single-bench run on the loaded machine (build/sim/trim/logic1) |

## Whole CI

| Part | CPU |
|---|---|
| Set-up, unit tests, modulator and logic tests | 5 min |
| Spec group (every bench above at every corner and temperature) | 567 min |
| Faults group: `vco` at nine points, `model` at three corners, `logic` once | 187 min |
| Total | 759 min |

Spread over 8 cores the CPU alone takes 95 minutes, against 75 minutes at most. The longest chain is the `loop` bench at ff_0v735_m40c, about 40 minutes, so the CI time is set by CPU and not by that chain. Four items make up more than half of it: the `model` bench with its campaign (113 CPU-minutes in the spec group and 113 more for the planted pump fault), the `loop` bench (97), the `reg` bench with its rejection at the lock points (92) and the nine faulted `vco` runs (53).

The figures that rest on estimates (every `pump`, `loop`, `logic` and `buffer` figure, and the corners not run) can be 30 % off either way. Even if every estimated figure were 20 % too high, the CPU alone would take about 85 minutes on 8 cores. Cuts that would bring it under 75 minutes without sharing a result:

- Aim `fault_circuit_model` at a bench that prints the rows before trim without the logic's campaign. That bench would measure the blocks itself (about 8 CPU-minutes a corner, in the spec group and in the fault's reruns), and the CI would save about 70 CPU-minutes in all. Those rows rest on the `model` bench's block measurement, so they would then be measured twice at each corner.
- Shorten the logic's campaign in the `model` bench, which now takes about 1500 s of CPU at tt and runs at every corner twice.

## Time-outs

Each command bench's `minutes` in signoff/montile.toml is at least twice the wall time that its slowest corner is expected to take in a whole CI run. The wall time there is taken as its CPU time, since the spec group keeps about eight benches on eight cores, and as the loaded single-bench run's wall time where that is longer. A `model` run at tt_0v70_25c held to two cores beside a `vco` run ran past the 30 minutes that the bench had before (build/sim/benches/model-tt), and a `logic` run on the loaded machine past its 10 (build/sim/trim/logic1).

| Bench | Wall in the whole CI run of commit 1d21fe0, or expected | minutes |
|---|---|---|
| `bias`, `sampler` | under 2 min, expected | 10 |
| `pfd` | 5 min, expected | 15 |
| `vco` | 6 to 13 min per corner and temperature | 40 |
| `supply` | 10 min, expected | 50 |
| `reg` | 15 min on two cores, expected longer | 80 |
| `buffer` | 6 min on two cores, expected longer, three runs | 40 |
| `pump` | 48 min at ff | 100 |
| `divider` | 15 min, expected | 70 |
| `divider_mash` | 22 min, expected | 80 |
| `loop` | 46 min at ss, 69 min at ff | 140 |
| `model` | 34 to 37 min at tt and ss | 90 |
| `untrimmed` | 10 min, expected | 40 |
| `logic` | over 18 min | 60 |

## Whole CI run of commit 1d21fe0

A whole `.ci/run` of commit 1d21fe0 on a clean clone, started with nothing else running, took 12 minutes for set-up and the unit tests. After 55 minutes of the spec group only the `vco` and `supply` benches had ended and the `loop`, `pump` and `model` benches were still running, with `reg`, `divider`, `divider_mash`, `buffer`, `pfd`, `sampler`, `bias` and `logic` not yet started. Eight benches at a time, each with several ngspice runs of its own, held the load near 17 to 26, so every bench took two to three times its wall time on two cores. That run was stopped before its end, so the whole CI's time is not known, and it was on course for about two hours.

Two changes followed. The rows of the loop before trim moved into a bench of their own, `untrimmed`, which measures the blocks once more, so that the planted pump fault reruns the characterisation alone (about 8 CPU minutes a corner) and not the `model` bench with the logic's campaign (about 37), whose three reruns made the tail of the faults group. The spine buffer's rows went back to each corner's own temperature (25, 125 and -40 C), which reaches both ends of the range with three runs where nine ran. Every `minutes` was raised to at least twice the wall time seen or expected under that load. The CI's time still stands above the 75 minutes aimed at, and is listed in `signoff/pending`.
