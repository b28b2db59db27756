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

### DC decks from source stepping

The preset deck and the code-current deck now skip gmin stepping (`.option gminsteps=0`). Where ngspice's first plain Newton iterations fail, each operating point goes on to source stepping, where before it went to dynamic gmin stepping. Should a deck still fail or print no value, the bench runs it again with ngspice's own sequence and says so in its log.

The decks of the CI run of commit 0744544 were run again with each setting (`build/sim/benchcut/trials/pump`, CPU from `/usr/bin/time` at a load of 8 to 22). The change column gives the largest change of any current or voltage, and of the bench's code figures.

| Deck | Setting | Iterations | CPU | Change |
|---|---|---|---|---|
| presets, ff_0v735_m40c | as before | 2775 | 44.7 s | |
| | `noopiter` | 2164 | 33.8 s | under 1e-10 V |
| | `gminsteps=10` | 1001 | 16.0 s | under 1e-10 V |
| | `gminsteps=0`, now used | 764 | 11.1 s | under 1e-10 V |
| | `noopiter gminsteps=0` | 1074 | 17.4 s | under 1e-10 V |
| codes, ff_0v735_m40c | as before | 17229 | 68.1 s | |
| | `gminsteps=10` | 10332 | 39.9 s | 1.3e-6 of a current |
| | `gminsteps=0`, now used | 7369 | 30.3 s | 6.6e-6 of a current, code_mismatch_pct 0.001 % |
| | `noopiter gminsteps=0` | 5758 | 23.7 s | 6.6e-6 of a current |
| presets, tt_0v70_25c | as before | 901 | 14.1 s | |
| | `gminsteps=0` | 309 | 6.1 s | 1.1e-6 |
| codes, tt_0v70_25c | as before | 13359 | 49.9 s | |
| | `noopiter` | 8913 | 32.8 s | 3.6e-6 of a current |
| | `gminsteps=10` | 8064 | 23.5 s | 1.0e-5 of a current |
| | `gminsteps=0` | 4832 | 18.6 s | 1.0e-5 of a current, code_gain_error_pct 0.084 % |
| | `noopiter gminsteps=0` | 38807 | 118.7 s | source stepping failed at code 10 |
| presets, ss_0v665_125c | as before | 630 | 8.5 s | |
| | `gminsteps=0` | 180 | 3.8 s | 2.0e-8 |
| codes, ss_0v665_125c | as before | 6852 | 24.6 s | |
| | `gminsteps=0` | 2808 | 9.9 s | 4.9e-5 of a current, code_gain_error_pct 0.27 %, code_mismatch_pct 0.005 % |

The code figures that the bench prints are differences of currents, so they move more than the currents do, and still by under 0.3 %. Both starts end in the same operating point within ngspice's relative tolerance of 1e-3, so the change is of the size of the solution's own error. Over the three corners the two decks save about 130 s of CPU, 71 s of it at ff_0v735_m40c.

The balance runs keep ngspice's own sequence. Their operating point takes 500 to 1150 of about 4000 iterations at ff_0v735_m40c, but `noopiter` raised it to 730 to 1520, and both `gminsteps=0` and `gminsteps=10` left the operating point of some seeds unsolved (`build/sim/benchcut/trials/pump/bal_*`).

The bench at ff_0v735_m40c before and after the change (`/usr/bin/time` around `signoff sim`, folders under `build/sim/benchcut`) took these times. The runs shared the machine with other work at the loads given, which moves a CPU time by 10 to 20 %.

| Run at ff_0v735_m40c | DC start | Load | CPU | Wall |
|---|---|---|---|---|
| `pump-ff-before` | as before | 13 to 26 | 1280 s | 2297 s |
| `pump-ff-after` | `noopiter gminsteps=0` | 7 to 14 | 1142 s | 955 s |
| `pump-ff-final` | `gminsteps=0`, now used | 7 to 13 | 1168 s | 703 s |

The presets and code currents took 77 s and 487 s of wall in `pump-ff-before` and 10 s and 31 s in `pump-ff-final`. The rest of the difference in CPU and wall comes from the load, which was highest in the run before.

Every figure of the bench stayed the same at ff_0v735_m40c, except these from the code currents.

| Figure | `pump-ff-before` | `pump-ff-final` | Change |
|---|---|---|---|
| current_code2_ua | 15.141 | 15.1409 | -0.0007 % |
| current_code3_ua | 17.6558 | 17.6557 | -0.0006 % |
| current_code7_ua | 27.6959 | 27.6958 | -0.0004 % |
| current_code9_ua | 32.7049 | 32.7048 | -0.0003 % |
| current_code10_ua | 35.2068 | 35.2067 | -0.0003 % |
| current_code12_ua | 40.2054 | 40.2053 | -0.0002 % |
| current_code13_ua | 42.7021 | 42.702 | -0.0002 % |
| current_code15_ua | 47.6907 | 47.6906 | -0.0002 % |
| code_mismatch_pct | 0.390991 | 0.390994 | +0.0008 % |

The presets read 0.526917 V, 0.444444 V and 0.598231 V in both runs, the usable window 0.390 to 0.625 V, the static phase error 20.9054 ps at code 0, and the spur -76.7526 dBc at code 15.

### Oscillator's operating point

The operating point at 3.0 GHz ran its band at the window's high edge twice at every corner, the first time at a step too coarse for it. That run now starts at the step that the band's middle leads it to expect. At ff_0v735_m40c band 7's search run still runs twice, and band 0's stops twice before it runs at half the step. The note Oscillator bench run time, section Third round: reruns at ff_0v735_m40c, gives the runs and the causes.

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

### Operating point

At ff_0v735_m40c the operating point of the nine cases takes 2725 of the run's 6943 iterations, about 39 % of its 187 s of CPU. No setting tried shortened it (`build/sim/benchcut/trials/pfd`).

| Setting | Iterations | CPU |
|---|---|---|
| as used | 6943 | 187 s |
| `noopiter` | 6891 | 184 s |
| a `.nodeset` of every pump's bias at half the supply | 6974 | 190 s |
| the idle outputs as `.ic` in place of `.nodeset` | 6851 | 224 s, at a higher load |
| a `.nodeset` of every pump's vctrl at 0.7 of the supply | 6536 | 183 s |
| source stepping (`gminsteps=0`) or gmin stepping in ten steps (`gminsteps=10`), with or without the hints | the operating point fails at the pump's bias node | |

## divider_mash bench

At ff_0v735_m40c Gear at 5 ps stalls after 50 to 75 ns and the run starts again with trap at 3 ps. The bench now starts there at the fast corner, so the stalled Gear run is no longer made, and the trap run that follows is the same deck as before. At tt_0v70_25c and ss_0v665_125c the bench still starts with Gear at 5 ps, and nothing changes there.

| Run at ff_0v735_m40c | CPU | Wall |
|---|---|---|
| Gear at 5 ps, N0 = 6, stalled at 73.0 ns (`build/sim/pumpcut/trials/mash/ff_gear_n6`) | 179 s | |
| Gear at 5 ps, N0 = 12, stalled at 51.9 ns (`build/sim/pumpcut/trials/mash/ff_gear_n12`) | 156 s | |
| Bench with trap at 3 ps first (`divider_mash-ff-after`) | 856 s | 450 s |

The bench before the change made both stalled runs and then the same two trap runs, about 1190 s of CPU and 630 s of wall. Every row reads as before at ff_0v735_m40c. No interval is wrong, 71 are checked and 25 modulated, and the N0 = 12 run reaches words 11 and 14.

### CPU time against the 284 s quoted earlier

The bench has not grown. Every run of it at tt_0v70_25c makes the same two decks, with 37699 and 35765 points and the same words and lengths, but the CPU that a point costs moves by up to a factor of two with the other work on the machine.

| Run at tt_0v70_25c | Load | CPU, the bench's own figure |
|---|---|---|
| whole CI run of commit 1d21fe0 | 17 to 26 | 883 s |
| earlier run `build/sim/benches/divider_mash-tt` | | 803 s |
| whole CI run of commit 0744544 | 13 to 22 | 784 s |
| `build/sim/benchcut/divider_mash-tt`, the modulator of commit bc38c92 | about 11 | 418 s |

The same spread shows in single decks run with `/usr/bin/time` (`build/sim/benchcut/trials/mash`). The first 40 ns of the N0 = 6 deck took 82 s in one run and 67 s to 69 s in two runs side by side an hour later, with the modulator of commit 0744544 or of commit bc38c92. The N0 = 6 deck took 344 s alone in `build/sim/pumpcut/trials/mash/g5` and the N0 = 12 deck 366 s in `tt_n12_alone`, 9 to 10 ms a point, against 5.7 ms a point in the bench run `divider_mash-tt`. The co-simulated modulator adds about 4 % over fixed words.

The 284 s in the CI-time note of commit d188af6 is either the N0 = 12 deck alone, which the bench's source compares with trap at 1.5 ps (644 s), or both decks at 3.9 ms a point on a quieter machine. The runs kept on disk do not tell which. Compare this bench's CPU only between runs made at the same time, or by its points and iterations.

The CI-time table's 419 s at tt_0v70_25c and 407 s at ss_0v665_125c are about one deck each. That table samples a bench's CPU from /proc every 3 s, and a child's CPU shows only once the bench has waited for it. The bench exits a second or two after its last run ends, so that run's CPU can fall between the samples. The bench's own figure in the same run is 784 s and 755 s.

### Larger steps tried again

Every point of these runs sits at the largest step, 37699 points for the 34000 steps of 5 ps in 170 ns, so the CPU follows from the length and the step alone. These settings were run on the first 40 ns of the N0 = 6 deck at tt_0v70_25c, and on whole decks where noted (`build/sim/benchcut/trials/mash`).

| Setting | Result |
|---|---|
| Gear at 5 ps, as used | 8862 points, 25975 iterations, 82.2 s |
| Gear at 5 ps with KLU, or with trtol back at 7 (`set xtrtol=7`) | the same points, 83.0 s and 83.7 s |
| Gear at 7 ps | 6536 points, 22264 iterations, 72.6 s, every fb edge within 1.3 ps. The whole decks stalled at 70.8 ns (N0 = 6) and 6.3 ns (N0 = 12). |
| Gear at 10 ps, also with `xtrtol=7`, `itl4=40` or a 1 ps print step, trap at 10 ps, backward Euler at 7 and 10 ps | stalled between 0.12 and 2.5 ns |
| Fixed words without the XSPICE parts, Gear at 10 ps, also with `gmin=1e-10` or `reltol=1e-4` | stalled at 0.64 ns |
| Gear at 4 ps at ff_0v735_m40c, whole decks | 46012 and 43253 points, 298864 iterations, 848 s together, against 856 s for the bench with trap at 3 ps in an earlier run, so no gain that the load's spread would not hide |

In each stalled run the step falls to 1e-23 s at one time point just after a `ck` edge, while the divider's dynamic nodes swing beyond the rails (to -0.09 V and 0.73 V). Newton's method fails there at every smaller step as well, so a finer step after the failure does not help. A step of 5 ps keeps clear of it at tt and ss, and no cut was made.

The modulator's synchronous reset (commit 563f958) and its registered MASH input (commit bc38c92) leave the words that the bench expects unchanged. The modulator's testbench sequence matches the bench's model of 80 intervals, and the bench at tt_0v70_25c with the modulator of commit bc38c92 (`build/sim/benchcut/divider_mash-tt`) reads every row as before. No interval is wrong, 71 are checked and 25 modulated, and the runs reach words 5 to 8 and 11 to 14.

## Divider bench

No cut was made. The slow run sets `fb_high_min_cycles` at 2.0035 ck cycles against its bar of 2, where 0.0035 cycles is 5 ps at the slow run's period, so its step can't change without moving that row. Its budget keeps two spare intervals, and the bench fails a run that checks fewer than its passes need, so trimming the margins would trade a few percent of CPU for a run that can end short.

## Sampler bench

No cut was tried. Its run at tt_0v70_25c took 141 s of CPU for 54508 points and 12787 rejected ones (`build/sim/benchcut/trials/sampler/base`). The operating point takes 160 of its 198365 iterations, and the wire capacitors' charge tolerance sets the step on every edge (note Sampler bench: run stopped on a time step that is too small).

## State

| Bench | Before | After |
|---|---|---|
| `pump` | 1280 s at ff_0v735_m40c (`pump-ff-before`) | 1168 s (`pump-ff-final`), of which the DC decks save about 71 s |
| `pfd` | 187 s at ff_0v735_m40c (deck alone) | unchanged |
| `divider_mash` | 784 s at tt_0v70_25c and 1080 s at ff_0v735_m40c in the CI run of commit 0744544 | unchanged |
| `divider` | 606 s at tt_0v70_25c in the CI run of commit 0744544 | unchanged |
| `sampler` | 141 s at tt_0v70_25c (deck alone) | unchanged |

The rest of the pump bench's CPU is the 63 balance runs and 3 ripple runs, whose step and tolerances set the static phase error, and the oscillator's runs: the regulator range of the usable window and the operating point at 3.0 GHz. In `pump-ff-before` the usable window took 387 s of wall and the operating point 80 s. The `divider` bench spends most of its CPU in the same regulator range and in its two divider runs at 5 ps, and `divider_mash` in two runs at 5 ps whose step can't grow.

A CPU time measured on this machine moves by up to a factor of two with the other work on it, as the divider_mash runs above show for the same decks, so each cut here is also given in ngspice's iterations.
