# Pump, PFD and divider benches: run time

## What the benches run

This note lists the simulations that the `pump`, `pfd`, `divider` and `divider_mash` benches make, what each costs, and which of them were shortened. Every figure comes from the schematic netlists. The single-bench runs were made with `signoff sim signoff/montile.toml BENCH --corner C -j 2 --out build/sim/pumpcut/NAME` on a machine that other work shared at a load of 7 to 18 on 8 cores, so a CPU time can move by 10 to 20 % from run to run. The deck timings in the tables come from ngspice's own `rusage` report, with decks that differ only in the setting under test run side by side.

| Bench | Runs at one corner | Cost at tt_0v70_25c before |
|---|---|---|
| `pump` | window sweep, 16 code currents, preset operating point, usable window (6 runs), 3 nominal and 60 mismatch balance runs, 3 ripple runs, oscillator operating point (12 runs) | 1092 s of CPU, 662 s of wall (`pump-before`) |
| `pfd` | one transient of nine PFD and pump copies, 10 ns | 213 s of CPU (deck run alone) |
| `divider` | ring extremes (usable window and two ring runs), top and slow divider runs | 580 s of CPU, 821 s of wall, in the earlier run `build/sim/benches/divider-tt` |
| `divider_mash` | two divider runs with the co-simulated modulator, N0 = 6 and 12 | 803 s of CPU, 1061 s of wall, in the earlier run `build/sim/benches/divider_mash-tt` |

## Pump bench

Each balance run costs about 10 s of CPU at tt_0v70_25c. Of that, about 1.5 s is the operating point, which ngspice finds only by gmin stepping, and the rest is 940 accepted points of which half fall on the clock edges. The device evaluations take 90 % of the time.

### Ripple runs at 40 ps

The three ripple runs now take the balance runs' largest step of 40 ps in place of 5 ps. Each run's CPU falls from about 55 s to about 19 s. The edges set the step there, so runs at 2.5 ps, 5 ps and 10 ps differ among themselves as much as 40 ps differs from 5 ps.

| Code | Ripple at the reference, 2.5 ps | 5 ps | 10 ps | 20 ps | 40 ps |
|---|---|---|---|---|---|
| 0 | | 2.540 uV | | 2.530 uV | 2.530 uV |
| 6 | | 2.926 uV | 2.925 uV | 2.925 uV | 2.925 uV |
| 15 | 3.574 uV | 3.596 uV | 3.559 uV | 3.560 uV | 3.559 uV |

A blank cell was not run. The runs are in `build/sim/pumpcut/trials/ripple`.

The ripple runs now also wait in the same queue as the mismatch seeds, right behind the nominal runs, so that the two threads stay busy to the end.

### Figures before and after

Every figure that the bench prints stayed the same in `pump-after`, except these.

| Figure | `pump-before` | `pump-after` |
|---|---|---|
| ripple_code0_uv | 2.54026 | 2.53017 |
| ripple_code6_uv | 2.92646 | 2.92528 |
| ripple_code15_uv | 3.5959 | 3.55941 |
| spur_dbc (reference_spur, at most -35 dBc) | -80.0881 | -80.1767 |

The spur moves by 0.09 dB against a margin of 45 dB. The static phase error stays at 17.3875 ps at code 0, 9.90369 ps at code 6 and 8.02338 ps at code 15.

### Time

| Run | CPU | Wall |
|---|---|---|
| `pump-before`, tt_0v70_25c | 1092 s | 662 s |
| `pump-after`, tt_0v70_25c | 944 s | 514 s |
| `build/sim/blocks/pump-ff2`, ff_0v735_m40c, before | 1450 s | 826 s |
| `pump-ff-after`, ff_0v735_m40c | 1108 s | 687 s |

The ripple step saves about 110 s of CPU at tt_0v70_25c. The rest of the difference comes from the oscillator's shorter runs, which changed in the shared oscillator code between the runs, and from the load. At ff_0v735_m40c the static phase error stays at 20.9054 ps (code 0), over its stretch bar of 20 ps as before, and the spur moves from -76.7492 dBc to -76.7526 dBc.

### Tried and left out

| Idea | Result |
|---|---|
| Balance runs at 80 ps and 160 ps, 20 seeds at three codes | 22 % and 31 % fewer points but only 3 to 10 % less CPU, since the quiet stretches take one Newton iteration a point. The worst error at code 0 moved from 17.390 ps to 17.475 ps and 17.358 ps. Left at 40 ps. |
| Three codes of a seed in one ngspice process, with `alter` of the trim sources | 26.9 s against about 30 s for three processes. Each `tran` still solves its operating point by gmin stepping, and reading the deck takes under 0.1 s, so there is little to share. The offsets moved by up to 0.01 ps. Left out. |
| The nominal operating point as a `.nodeset` for a mismatch seed | More gmin stepping and 50 % more CPU. Left out. |
| Code currents as one DC sweep of a code source | Every point still needs gmin stepping, 51 s against 57 s. Left out. |
| `itl1=500`, `rshunt=1e12` on the code currents | No operating point converged without gmin stepping. Left out. |

The 60 mismatch runs and the oscillator's runs remain the bench's cost. The mismatch seeds apply their offsets in the netlist (`delvtrand` on every device), so a seed can't be changed inside one ngspice process.

## PFD bench

The bench now measures its nine cases on the second reference cycle and stops at 6 ns, where it took the third cycle and ran to 10 ns. The circuit starts from its operating point with the preset holding vctrl, and the second cycle's figures came within 0.021 ps of the third cycle's at every corner.

| Corner | CPU, third cycle | CPU, second cycle | Largest change of any printed figure |
|---|---|---|---|
| tt_0v70_25c | 213 s | 146 s | 0.021 ps |
| ss_0v665_125c | 195 s | 131 s | 0.001 ps |
| ff_0v735_m40c | 237 s | 191 s | 0.003 ps |

These pairs ran side by side as plain decks (`build/sim/pumpcut/trials/pfd`). The bench's own run at tt_0v70_25c afterwards (`pfd-after`) took 106 s of CPU and of wall.

| Row | Third cycle, tt_0v70_25c | Second cycle, `pfd-after` |
|---|---|---|
| pfd_reset | 50.177 ps | 50.159 ps |
| pfd_reset_ref_first | 47.879 ps | 47.862 ps |
| pfd_reset_fb_first | 46.335 ps | 46.318 ps |
| pfd_match | 1.552 ps | 1.543 ps |

## divider_mash bench

At ff_0v735_m40c Gear at 5 ps stalls after 50 to 75 ns and the run starts again with trap at 3 ps. The bench now starts there at the fast corner, so the stalled Gear run is no longer made, and the trap run that follows is the same deck as before. At tt_0v70_25c and ss_0v665_125c the bench still starts with Gear at 5 ps, and nothing changes there.

| Run at ff_0v735_m40c | CPU | Wall |
|---|---|---|
| Gear at 5 ps, N0 = 6, stalled at 73.0 ns (`build/sim/pumpcut/trials/mash/ff_gear_n6`) | 179 s | |
| Gear at 5 ps, N0 = 12, stalled at 51.9 ns (`build/sim/pumpcut/trials/mash/ff_gear_n12`) | 156 s | |
| Bench with trap at 3 ps first (`divider_mash-ff-after`) | 856 s | 450 s |

The bench before the change made both stalled runs and then the same two trap runs, about 1190 s of CPU and 630 s of wall. Every row reads as before at ff_0v735_m40c. No interval is wrong, 71 are checked and 25 modulated, and the N0 = 12 run reaches words 11 and 14.

The growth from the 284 s of CPU quoted for the CI run of commit d188af6 has no cause in the bench. Neither the bench nor the divider's schematic changed since then apart from the time report, and the N0 = 6 deck alone costs 344 s of CPU at tt_0v70_25c (37699 points, 110957 Newton iterations, `build/sim/pumpcut/trials/mash/g5`), so the two decks need about 700 s. The co-simulated modulator adds about 4 % over fixed words. Gear at 10 ps stalls on the first `ck` edge, so the step can't grow.

## Divider bench

No cut was made. The slow run sets `fb_high_min_cycles` at 2.0035 ck cycles against its bar of 2, where 0.0035 cycles is 5 ps at the slow run's period, so its step can't change without moving that row. Its budget keeps two spare intervals, and the bench fails a run that checks fewer than its passes need, so trimming the margins would trade a few percent of CPU for a run that can end short.

## State

| Bench | tt_0v70_25c before | after |
|---|---|---|
| `pump` | 1092 s (1450 s at ff_0v735_m40c) | 944 s (1108 s at ff_0v735_m40c) |
| `pfd` | 213 s | 146 s (106 s in `pfd-after`) |
| `divider_mash` | about 700 s (about 1190 s at ff_0v735_m40c) | unchanged at tt and ss (856 s at ff_0v735_m40c) |
| `divider` | 580 s | unchanged |

None of these benches reaches half its CPU without fewer mismatch seeds, fewer cycles or a coarser step on the edges that the rows read.
