# Oscillator bench run time

## What failed

The `vco` and `reg` benches run at three temperatures a corner, nine runs each, and the planted ring fault runs the `vco` bench nine times more. Each of these runs, and each run of the `supply`, `pump`, `divider`, `model`, `untrimmed` and `loop` benches, measures the vctrl window itself (`montile.oscillator.usable_window`). Together they made up a large share of a CI run that lasted well over the 75 minutes it is allowed.

## Where the time goes

CPU in these benches follows the number of transient time points, at 5 to 9 ms a point for the regulator, the ring and its clock loads. The times below are from single runs at tt_0v70_25c and 25 C on this machine (decks of the runs `vco-before` and `reg-before`, timed again one at a time).

| Part | Runs | CPU |
|---|---|---|
| Window: pump sweep | 1 | 4 s |
| Window: held supply steps at the range's top, two readings | 4 | 38 s |
| Window: two ramps of vctrl | 2 | 63 s |
| `vco`: every band at the window's edges and middle | 24 | 160 s |
| `reg`: tones with the ring running, both loads | 2 | 157 s |
| `reg`: lock points, search at mid-window | 8 | 60 s |
| `reg`: lock points, band curves at the window's edges | 6 | 51 s |
| `reg`: lock points, held supply steps | 6 | 111 s |
| `reg`: ring points, noise, AC, vctrl step | 6 | 46 s |

## Changes

- **Top of the range.** The held-step search starts at a guess of the top that follows the temperature and the supply, and jumps along the slope of its readings (note Regulator input range with the ring running, section Search from a guess). It needs two readings where the guess is right, against two to seven before. The top is found by the same rule on the same grid.
- **Lock points.** Each lock point runs its band at one edge of the window only, the one on the target's side of mid-window, since the interpolation between neighbouring points never uses the other edge. The held supply steps at the lock points settle for 4 ns instead of 8 ns and take their length from the frequency that the band's curve gives there, with the step unchanged. At tt_0v70_25c and 25 C the rejection read over 3 ns windows of the earlier runs, which settled for 8 ns, stayed within 0.03 dB of its final value from 1 ns on, at N = 6 and at band 7's 3.2 GHz. Timed one after the other, the new held runs at N = 6, N = 12 and band 7's 3.2 GHz took 10.5, 12.1 and 12.6 s of CPU against 18.5, 19.1 and 19.3 s (build/sim/osccut/locktime).
- **Tones.** The tone runs take 40 steps a ring cycle instead of 60, still within 1.5 to 10 ps, so only fast rings change. Band 7's tone run at the window's top at tt_0v70_25c and 25 C took 73 s of CPU against 104 s, and its tones moved by 0.2 % in magnitude and 0.08 degrees in phase at most. A step twice the old one moved them by 0.5 % and 0.8 degrees and saved little more, so it was left out.

## Runs before and after

Each run is one bench at one corner and temperature, `signoff sim signoff/montile.toml BENCH --corner CORNER -j 2` with `--at temp=T` for the benches that run at three temperatures, held to two cores with `taskset` while other work shared the machine at a load average of 6 to 16. The runs before are of commit d8c087f, from a copy of the tree, and the runs after of the tree with these changes, which differs from it in no other file that these benches use. All run folders are under build/sim/osccut. CPU is the user time of signoff, the bench and its simulators. It varies by up to about 40 % with the load on this machine: the same deck took 4.7 to 8.9 s of CPU in repeated runs, and the `vco` bench's unchanged runs at tt took 249 s and 286 s. The transient time points that the runs wrote are a steadier measure of the work.

| Bench, corner, temperature | Before: CPU, wall, time points | After: CPU, wall, time points | Runs |
|---|---|---|---|
| `vco`, tt_0v70_25c, 25 C | 249 s, 151 s, 37627 | 286 s, 160 s, 37627 | vco-before, vco-after |
| `vco`, ff_0v735_m40c, 125 C | 439 s, 251 s, 62134 | 318 s, 191 s, 40508 | vco-ff125-before, vco-ff125-after |
| `reg`, tt_0v70_25c, 25 C | 529 s, 388 s, 72692 | 413 s, 312 s, 56938 | reg-before2, reg-after2 |
| `reg`, ss_0v665_125c, 125 C | 403 s, 333 s, 68460 | 359 s, 259 s, 53025 | reg-ss125-before, reg-ss125-after |
| `supply`, tt_0v70_25c, 25 C | 382 s, 385 s, 60243 | not run again | supply-before |
| `supply`, ff_0v735_m40c, -40 C | 427 s, 239 s, 68769 | 445 s, 266 s, 64351 | supply-ff-before, supply-ff-after |
| `buffer`, tt_0v70_25c, 25 C | 232 s, 424 s, 32829 | not run again | buffer-before |

At tt_0v70_25c and 25 C the window's search read two points before and after, so the `vco` bench ran the same decks. At ff_0v735_m40c and 125 C it read 0.605 and 0.610 V where it read seven points from 0.635 V down before, and the held steps wrote 8330 time points against 29956. The `reg` bench at tt_0v70_25c and 25 C ran three band edges instead of six, and its held steps at the lock points and band 7's tone run wrote fewer points. At ss_0v665_125c and 125 C its search read 0.555 and 0.560 V where it read three points from 0.565 V down, and both lock points in band 7 shared one edge run.

The `supply` bench changes only in the window's search, which reads two points at tt_0v70_25c as before, so it was not run again there. At ff_0v735_m40c, at that corner's -40 C, it read 0.625 and 0.630 V where it read three points from 0.635 V down, and its pushing figures came out the same. That saving of two runs is smaller than the spread of CPU from the load. The `buffer` bench does not measure the window and was not changed.

The other corners and temperatures, the planted ring fault and the whole CI were not run with these changes.

## Figures

Every figure of the `vco` and `supply` benches came out the same to the printed digits at both corners. The `reg` bench's figures that moved are below, all from the schematic. The rows' figures at tt_0v70_25c take the light load's bandwidth and phase margin from the AC run, which did not change.

| Figure | tt_0v70_25c, 25 C before | after |
|---|---|---|
| `psrr_db` (least of the lock points) | 48.412 dB | 48.415 dB |
| `psrr_n12_db` | 48.822 dB | 48.827 dB |
| `psrr_band7_db` | 49.167 dB | 49.171 dB |
| `frequency_n6_ghz` | 1.4979 | 1.4980 |
| `frequency_n12_ghz` | 2.9958 | 2.9966 |
| `frequency_band7_ghz` | 3.2004 | 3.2012 |
| `bw_heavy_mhz` | 712.26 | 712.24 |
| `crossover_heavy_mhz` | 477.50 | 477.37 |
| `pm_heavy_deg` | 70.715 | 70.705 |

At ss_0v665_125c and 125 C the rows' figures moved as below. The light load's bandwidth of 155.93 MHz, read by tones, did not change, because its ring is slow enough that its step stays at 10 ps.

| Figure | ss_0v665_125c, 125 C before | after |
|---|---|---|
| `psrr_db` (band 7 at 3.2 GHz) | 40.194 dB | 40.222 dB |
| `psrr_n6_db` | 43.971 dB | 43.974 dB |
| `psrr_n12_db` | 42.120 dB | 42.139 dB |
| `pm_deg` (heavy load) | 77.215 | 77.210 |
| `bw_heavy_mhz` | 288.42 | 288.35 |
| `crossover_heavy_mhz` | 229.74 | 229.66 |
| `headroom_mv` | 110.04 | 110.03 |

The largest move is 0.03 dB of rejection, against 10 dB between the least rejection and its 30 dB limit. The window, its bottom and top, and the noise came out the same in every run after.

## Second round: run sizing, band search and slow tones

A second round cut the point runs that follow the window, and left the window itself as it was. The window's held steps read within 0.1 dB of the 33 dB that sets the top at some corners (33.0 dB at 0.625 V at ff_0v735_m40c and -40 C), and its ramps put grid points within 1e-4 of the tail's 90 % and the slope test's limit, so any change to those runs could move an edge by a grid step.

### Changes

- **Sizing of the tuning points.** The `vco` bench now runs band 7 at mid-window first, then the other bands at mid-window and band 7 at the window's edges, then the other bands' edges (`montile.oscillator.tuning_points`). Each run after band 7's is sized from the frequency that the runs before it lead it to expect (`montile.oscillator.sized_point`): its length counts the usual cycles at 0.9 times that frequency, and its first step allows for 1.1 times it. A band's edge is expected at band 7's ratio of edge to middle, which differs by 2 to 4 % between bands at tt_0v70_25c. The earlier runs, sized from guesses of 0.45, 0.8 and 1.0 times the band's middle, ran 20 to 40 % longer than their cycles need and at 70 to 90 steps a cycle.
- **Band 7 from the window's top.** The held supply steps of the range's top run band 7 at the window's top, and `montile.oscillator.usable_window` now hands their points to the bench that asks (`held`). Band 7 at the window's top is expected at their mean frequency, at mid-window at 1.1 times that frequency moved along the power 2.2 of vctrl, and at the low edge at its mid-window frequency moved the same way. In the CI run of commit 0744544 band 7 ran at 1.0 to 1.21 times the first and 0.83 to 1.12 times the last of these at all nine corners and temperatures. At ff_0v735_m40c and 25 C the `reg` bench's band 7 search run, whose guess lay too low for its step, no longer ran twice. The `vco` bench's band 7 at mid-window is sized the same way, but the `vco` bench was not run at that corner. Where the pump's window cuts the range's top, no held step ran there and band 7 is sized from guesses as before.
- **Band search of the lock points.** The `reg` bench runs band 7 at mid-window and then only the bands that bracket each search frequency, (N + 1/4) times 250 MHz for N = 6 and 12 (`montile.lock_points.bracket_middles`). A band's frequency rises with its code, so the band nearest the search frequency is one of these two, and the choice is the same as from all eight. Should the measured frequencies not rise with the code, every band runs. At tt_0v70_25c this is five runs instead of eight, each sized from band 7, and band 7 itself is sized from its held steps at the window's top as in the `vco` bench. The edge runs of the lock points are sized from their band's middle moved along the power of vctrl, where they took 0.5 or 0.9 times the middle for their length and 1.0 or 2.0 times it for their step.
- **First step of the held lock points.** Where the step that the guess sets is too coarse for the frequency that the band's curve gives at the point, the held supply steps start at the step for that frequency (`montile.oscillator.first_highest`). Before, each such run was repeated at that step. In the CI run of commit 0744544 this repeated four held runs at ff_0v735_m40c at 25 and at 125 C, and two at -40 C.
- **Tones of a slow ring.** A ring below 2.5 GHz reached the longest step of 10 ps before its 40 steps a cycle, so the light load's tone run (band 0 at the window's bottom, 0.46 to 1.07 GHz) ran at 10 ps. Tone runs may now take steps of up to 15 ps. Run again from the CI run's decks of the light load, the crossover, phase margin and bandwidth moved as below, with 5777 time points against 8661 at ss_0v665_125c. At 20 ps the bandwidth moved by 0.8 %, so 15 ps was kept. Fast rings are not affected.

| Light load, 125 C | Step | Time points | CPU | Crossover | Phase margin | Bandwidth |
|---|---|---|---|---|---|---|
| ss_0v665_125c | 10 ps | 8661 | 52.9 s | 163.816 MHz | 85.741 deg | 155.931 MHz |
| ss_0v665_125c | 15 ps | 5777 | 39.3 s | 164.000 MHz | 85.772 deg | 155.942 MHz |
| ss_0v665_125c | 20 ps | 4335 | 30.3 s | 164.200 MHz | 85.806 deg | 155.951 MHz |
| tt_0v70_25c | 10 ps | 8601 | 53.3 s | 162.473 MHz | 75.182 deg | 217.577 MHz |
| tt_0v70_25c | 15 ps | 5737 | 42.3 s | 162.456 MHz | 75.182 deg | 218.176 MHz |
| tt_0v70_25c | 20 ps | 4305 | 31.6 s | 162.431 MHz | 75.181 deg | 219.257 MHz |

These runs are in build/sim/osc2/scratch/tones, two at a time, and all figures are from the schematic.

### Runs before and after

Each run is one bench at one corner and temperature, `signoff sim signoff/montile.toml BENCH --corner CORNER --at temp=T -j 2`, timed with `/usr/bin/time` around signoff. The runs before are of commit 8b089a4, from a copy of that commit with the same netlists, and the runs after of the tree with these changes. The run folders are under build/sim/osc2. Other work shared the machine at a load average of 2 to 22, so CPU varies with the load as in the first round, and the transient time points are the steadier measure.

| Bench, corner, temperature | Before: CPU, wall, time points | After: CPU, wall, time points | Runs |
|---|---|---|---|
| `vco`, tt_0v70_25c, 25 C | 292 s, 219 s, 37754 | 245 s, 143 s, 34337 | vco-before, vco-after2 |
| `reg`, tt_0v70_25c, 25 C | 420 s, 642 s, 57402 | 377 s, 315 s, 50462 | reg-before, reg-after2 |
| `reg`, ff_0v735_m40c, 25 C | 552 s, 468 s, 63597 | 437 s, 328 s, 55752 | reg-ff25-before, reg-ff25-after |

The runs vco-after and reg-after are of the first part of these changes, without band 7's sizing from the window's top and the lock points' edge sizing, and gave 245 s and 386 s of CPU. In vco-after2 the `vco` bench's 24 points wrote 18889 time points against 22306, and its window 15448 both times, 45 % of the bench. In reg-after2 the `reg` bench's band search wrote 3791 time points against 7010, its edge runs 2260 against 3109 and its light load's tone run 5750 against 8622. At ff_0v735_m40c and 25 C the run before repeated band 7's search run and all four held runs of N = 12 and band 7's 3.2 GHz at a finer step, and the run after repeated none, with four search runs instead of eight. The `supply` bench uses none of the changed runs and was not run again.

### Figures

The figures that moved are below, before (vco-before, reg-before) and after (vco-after2, reg-after2), all from the schematic. The others came out the same to the printed digits: the window of 0.385 to 0.595 V, the `reg` bench's loop, noise, headroom and settling figures, and each lock point's band. The light load's tone run still found the response within 3 dB at its highest tone, so the AC run stood in as before. The largest move is 0.09 % of the duty cycle.

| Figure | tt_0v70_25c, 25 C before | after |
|---|---|---|
| `vco.f_low_ghz` | 0.688158 | 0.688335 |
| `vco.f_high_ghz` | 5.30159 | 5.30194 |
| `vco.overlap_min_pct` | 121.141 | 121.193 |
| `vco.gain_min_f0_per_v` | 4.11265 | 4.11079 |
| `vco.tuning_min_ratio` | 2.56803 | 2.56896 |
| `vco.ck_duty_pct` | 47.8081 | 47.7631 |
| `reg.psrr_db` (least of the lock points) | 48.4146 dB | 48.4112 dB |
| `reg.psrr_n12_db` | 48.8273 dB | 48.8262 dB |
| `reg.psrr_band7_db` | 49.1714 dB | 49.1724 dB |
| `reg.vctrl_n6_v` | 0.488858 | 0.488938 |
| `reg.frequency_n6_ghz` | 1.49796 | 1.49834 |
| `reg.vctrl_n12_v` | 0.475208 | 0.475257 |
| `reg.frequency_n12_ghz` | 2.99657 | 2.99723 |
| `reg.vctrl_band7_v` | 0.455813 | 0.455739 |
| `reg.frequency_band7_ghz` | 3.20125 | 3.20006 |

The `vco` bench at ff_0v735_m40c and -40 C, the corner where the window's ramps and several point runs stop at node ibias, was run after the changes only (vco-ff40-after: 415 s of CPU, 282 s of wall time). Against the CI run of commit 0744544 at that point, whose `vco` files are the same but for the tone step, `f_low_ghz` read 0.928684 against 0.928598, `f_high_ghz` 7.55337 against 7.55295, `overlap_min_pct` 160.074 against 159.972, `gain_min_f0_per_v` 4.02304 against 4.02297, `tuning_min_ratio` 2.94803 against 2.94737 and `ck_duty_pct` 48.2414 against 48.3542, and the window came out the same. Its final runs wrote 44005 time points against 46504. Band 5's and band 6's low-edge runs stopped twice there and ran to the end only at half the step, where the CI run's middle_band1 stopped once. Which run stops there follows the time step to its last digit: band 5's low edge stopped at 4.27 ns with a step of 7.743 ps and ran to the end with 7.744 ps and with 5 and 6 ps (build/sim/osc2/scratch/ff40b).

At ff_0v735_m40c and 25 C the lock points' figures moved as below (reg-ff25-before, reg-ff25-after), and the others came out the same to the printed digits.

| Figure | ff_0v735_m40c, 25 C before | after |
|---|---|---|
| `reg.psrr_db` (N = 12) | 46.4392 dB | 46.4389 dB |
| `reg.psrr_n6_db` | 47.3321 dB | 47.3316 dB |
| `reg.psrr_band7_db` | 47.5049 dB | 47.5047 dB |
| `reg.vctrl_n6_v` | 0.447579 | 0.447635 |
| `reg.frequency_n6_ghz` | 1.49645 | 1.49666 |
| `reg.vctrl_n12_v` | 0.510623 | 0.510609 |
| `reg.frequency_n12_ghz` | 3.00623 | 3.0055 |
| `reg.vctrl_band7_v` | 0.411907 | 0.41195 |
| `reg.frequency_band7_ghz` | 3.20623 | 3.20663 |

## Left out

- **Larger steps in the ring's points.** A step 1.5 and 2 times the present one moved band 7's frequency at the window's top by -0.18 % and -0.47 %, and band 0's by -0.19 % and -0.27 %, at tt_0v70_25c. Every one of the `vco` bench's 24 points feeds a row (the gain needs each band's middle), so none was dropped.
- **Shorter point runs.** The ring's frequency still falls by about 0.2 % after the 2 ns of settling (band 7 at the window's top, 5.311 GHz over the cycle at 2 ns and 5.300 GHz at 3.3 ns), so a run that counts fewer cycles reads it higher.
- **One deck for several bands.** A point's start-up costs about 1.5 s, nearly all of it the operating point, which a second transient in the same ngspice process solves again.
- **Ramp step.** A 20 ps step in the ramps gave the same range and curves within 0.011 mV, but saved 13 % of the fast ramp and 3 % of the slow one.
- **Supply bench.** Read from later starts or over fewer cycles of its own runs at tt_0v70_25c, its pushing moved by up to about 1.5 %, so its runs were left as they are.
- **Shorter settling of the window's held steps.** Near the top vreg still drifts after 5 ns, and a shorter settling reads the rejection up to 0.1 dB higher, so a reading just under 33 dB could pass.
- **Operating point without the direct iteration.** Every run's operating point fails ngspice's 500 direct Newton iterations and is found by gmin stepping. Skipping the direct iteration (option noopiter) saves about 0.5 s a run, but for band 0 at the window's bottom at ff_0v735_m40c and -40 C it gave another operating point, with a node of the ring's band logic and one of the bias splitter 0.63 V away from the usual one, and moved the frequency by 0.015 %. The operating point was left as it is.
- **Ramps without tight charge control.** Above -40 C the ramps run without failing at ngspice's default charge tolerance, and the slow ramp at tt_0v70_25c cost 22 % less CPU and gave the same range. Its quasi-static vreg moved by up to 0.08 mV, which moves the slope between grid points by up to 0.015, while the CI run's slope tests come within 0.0002 of their limit.
- **A settled start for the points.** Started from band 7's regulator state at the same vctrl, band 0 at mid-window lost the 20 uV kick of vctrl at start-up, but its frequency fell by the same 0.2 % over 4 ns. That drift comes from the ring itself, so a start from the regulator's state cannot shorten the settling.
- **Tones at 30 steps a cycle.** Band 7's tone run at the window's top wrote 7384 time points against 9843 at tt_0v70_25c and 25 C, with the crossover, phase margin and bandwidth within 0.1 %, but the tones themselves moved by up to 0.5 % and 0.8 degrees (first round), so the tones keep 40 steps a cycle.

## Third round: reruns at ff_0v735_m40c

In the whole CI run of commit d4da10d the oscillator's runs at ff_0v735_m40c ran several decks more than once. The `pump` bench repeated band 7's search run and the operating point's high edge at a finer step, and band 0's search run stopped twice. Of the eight windows measured at that corner, six ran their slow ramp three times and two ran it twice. The decks and logs of that run were read, and its failing decks were run again one at a time (build/sim/oscrerun/scratch). Only the high edge could be started at the setting that succeeds. The other reruns are listed below with their causes.

### Operating point's high edge

`montile.oscillator.operating_point` ran the chosen band at the window's edges with a guess of half its mid-window frequency and a first step for 0.9 times it. At the high edge the ring runs 1.3 to 1.5 times its middle, so that step was too coarse and the run was repeated at the step for the frequency it found. This happened at every corner, in the `pump` and `loop` benches: band 3 at 0.625 V at ff_0v735_m40c, band 6 at 0.595 V at tt_0v70_25c and band 7 at 0.555 V at ss_0v665_125c.

Each edge run now expects its band's middle moved along the power 2.2 of vctrl. Where the guess's first step is too coarse for that frequency, the run is sized from it as the second run was, with its step for the expected frequency and its length from 0.9 times it (`montile.oscillator.first_sizing`). The low edge, where the guess's step is fine, runs the same deck as before. The expectation lay 7 to 10 % above the frequency found, so the new run takes a slightly finer step than the second run did.

The high-edge decks of the CI run's `pump` bench, on the schematic netlist, were run again one at a time at a load of 15 to 20 (build/sim/oscrerun/oppoint/decks). CPU is the user time of ngspice.

| Corner | Run | Step | Length | Time points | CPU | Frequency |
|---|---|---|---|---|---|---|
| ff_0v735_m40c | first run of commit d4da10d | 6.029 ps | 5.58 ns | 934 | 7.5 s | 4.5139 GHz |
| | second run of commit d4da10d | 3.692 ps | 3.22 ns | 880 | 6.0 s | 4.5315 GHz |
| | new single run | 3.432 ps | 3.26 ns | 958 | 6.4 s | 4.5323 GHz |
| ss_0v665_125c | first run of commit d4da10d | 6.912 ps | 6.11 ns | 892 | 6.1 s | 3.5380 GHz |
| | second run of commit d4da10d | 4.711 ps | 3.55 ns | 763 | 5.1 s | 3.5501 GHz |
| | new single run | 4.265 ps | 3.56 ns | 844 | 6.1 s | 3.5511 GHz |
| tt_0v70_25c | first run of commit d4da10d | 5.777 ps | 5.43 ns | 948 | 7.5 s | 4.5478 GHz |
| | second run of commit d4da10d | 3.665 ps | 3.21 ns | 884 | 6.6 s | 4.5648 GHz |
| | new single run | 3.392 ps | 3.24 ns | 964 | 7.1 s | 4.5652 GHz |

Each operating point saves one run of about 900 time points, six in a CI run. The operating point was then found again from the CI run's own mid-window tables, with the new edge runs and the runs that follow them (build/sim/oscrerun/oppoint), all from the schematic.

| Bench, corner | vctrl before | after | Gain before | after |
|---|---|---|---|---|
| `pump`, ff_0v735_m40c | 0.5021645 V | 0.5021645 V | 13.60304 GHz/V | 13.60304 GHz/V |
| `pump`, tt_0v70_25c | 0.4750879 V | 0.4750879 V | 13.76448 GHz/V | 13.76448 GHz/V |
| `pump`, ss_0v665_125c | 0.4989256 V | 0.4989243 V | 10.03806 GHz/V | 10.04626 GHz/V |
| `loop`, ff_0v735_m40c | 0.5021706 V | 0.5021706 V | 13.60616 GHz/V | 13.60616 GHz/V |
| `loop`, tt_0v70_25c | 0.4750771 V | 0.4750771 V | 13.75120 GHz/V | 13.75120 GHz/V |
| `loop`, ss_0v665_125c | 0.4988775 V | 0.4988731 V | 10.04110 GHz/V | 10.04821 GHz/V |

At ff_0v735_m40c and tt_0v70_25c the target lies below the band's middle, so vctrl comes from the low edge and the middle, and the high edge changes nothing. At ss_0v665_125c band 7's middle lies below 3.0 GHz, and the high edge sets the estimate. Its frequency moved by 0.03 %, within ngspice's relative tolerance of 1e-3, which moved the estimate and the pair of runs about it by 0.04 mV, and the gain read over that pair's 10 mV by 0.07 to 0.08 %. The `pump` bench at ss_0v665_125c was run with the change (`signoff sim signoff/montile.toml pump --corner ss_0v665_125c -j 2`, build/sim/oscrerun/pump-ss), with 87 ngspice runs against 88 in the CI run and 808 s of user time. Every figure came out as in the CI run but the spurs, which follow the gain: `spur_dbc` moved from -79.9309 to -79.9238 dBc, and the spurs at codes 0 and 6 by the same 0.0071 dB, against a margin of 45 dB. The `loop` bench was not run with this change, and the `pump` bench was not run at the other corners, where its operating point came out the same.

### Slow ramp of the window

At ff_0v735_m40c and -40 C the slow ramp's first setting stopped at 20.10 ns and its second at 23.97 ns, each with the step fallen to about 1e-23 s at node ibias and vctrl at 0.50 to 0.53 V. The first stop fell on a `ck` edge. The third setting, at half the step, ran to the end. The same deck, on the schematic netlist, was run again with other settings (build/sim/oscrerun/scratch/ramp and density).

| Setting | Step | ff_0v735_m40c, -40 C | ff_0v735_m40c, 25 C |
|---|---|---|---|
| `chgtol=1e-15` (first) | 10 ps | stops at 20.10 ns | runs to the end (CI run) |
| `chgtol=1e-15 abstol=1e-13` (second) | 10 ps | stops at 23.97 ns | |
| `chgtol=1e-15` | 9 ps | runs to the end | runs to the end |
| `chgtol=1e-15` | 8 ps | runs to the end | |
| `chgtol=1e-15 abstol=1e-13` | 7 ps | stops at 20.44 ns | |
| `chgtol=1e-15` | 7 ps | | runs to the end |
| `chgtol=1e-15` | 5 ps | runs to the end | |
| `chgtol=1e-15 abstol=1e-13` (third) | 5 ps | runs to the end (CI run) | |
| `chgtol=1e-15`, Sparse in place of KLU | 10 ps | stops at 20.10 ns | |
| `chgtol=1e-15 bypass=0` | 10 ps | stops at 20.10 ns | |
| `chgtol=1e-15 method=gear` | 10 ps | runs to the end, 80 s of CPU against 57 s for `chgtol=1e-15` at 5 ps | |

A blank cell was not run. The stop falls at the same time point with either linear solver and without device bypass, so it is Newton's method on the circuit's equations that fails there, not the linear solver or device bypass. With gate tunneling off in a copy of the kit's models (igcmod=0) in every device, the three stopping settings ran to the end. With it off in the regulator alone, the second setting and 7 ps still stopped, and in the ring alone 7 ps still stopped, at other times, so the stop could not be laid on one block (build/sim/oscrerun/scratch/model). These copies served only to locate the stop. Whether a ramp meets such a point follows the step's exact value. With charge control alone 9 and 8 ps pass where 10 ps stops, and with both tolerances 7 ps stops where 5 ps passes. The fast ramp, which runs beside the slow one, crosses the same vctrl in half as many ring cycles and ran to its end at 10 ps at every corner. Its ring reached 8.07 GHz at the top at -40 C and 7.48 GHz at 25 C, but the table shows no link between a ring's steps a cycle and a stop, since 7 ps, about 18 steps a cycle at the top, stopped, and waiting for the fast ramp would put the two ramps in series. The only run before the ramps, the pump's DC sweep, says nothing of the ring. No setting was changed. Starting every slow ramp at the third setting, or with Gear, would change the ramps at the corners where the first setting runs to the end, and would cost more there.

### Band search runs

Band 7's search run at mid-window (`montile.oscillator.points_at`) takes its first step for 1.8 times `guess_frequency`, and runs again where the ring is more than 1.2 times faster than that step allows, 2.16 times the guess. In the CI run's `vco` bench band 7 at mid-window ran 2.18 to 2.27 times the guess at ff_0v735_m40c at all three temperatures, 1.74 to 1.80 times at tt_0v70_25c and 1.35 to 1.39 times at ss_0v665_125c, so it runs twice at ff_0v735_m40c. The run before it that knows band 7's frequency is the window's held supply step at the window's top, which `montile.oscillator.usable_window` hands on through `held`, and from which the `vco` bench sizes its band 7 already. The `pump` and `loop` benches and the block characterisation of the `model` and `untrimmed` benches do not hand those points to their band search, so their band 7 still runs twice at that corner.

Band 0's search run in the `pump` bench at ff_0v735_m40c stopped twice at node ibias and ran to the end at half the step. Run again, its first deck, at a step of 7.139 ps, stopped at 4.97 ns, and the same deck at 7.138 ps ran to the end (build/sim/oscrerun/scratch/band0). The `vco` bench's band 0 at the same vctrl ran to the end at 8.11 ps. As with the slow ramp, no run before it shows which step stops, so this rerun stays, and so do the failed tries of other point runs at -40 C in the `vco`, `reg`, `loop`, `model` and `untrimmed` benches.

### Runs before and after

The `vco` bench runs none of the changed code. It was run after the change at both corners below with `signoff sim signoff/montile.toml vco --corner CORNER --at temp=T -j 2`, timed with `/usr/bin/time -v` at a load of 11 to 20, and compared with the CI run of commit d4da10d. Every deck was the same as in the CI run but for its folder and the temperature written as -40.0 or 25.0. The figures, all from the schematic, the ngspice runs and the time points came out the same as well. CPU is the child CPU that the bench reports, which moved with the load only. The run folders are under build/sim/oscrerun.

| Corner, temperature | ngspice runs | Simulated time of the final decks | Time points | Child CPU, CI run against now | Runs |
|---|---|---|---|---|---|
| ff_0v735_m40c, -40 C | 37 | 210.7 ns | 43871 | 321 s against 386 s | vco-ff-cold |
| tt_0v70_25c, 25 C | 31 | 228.4 ns | 34210 | 173 s against 233 s | vco-tt |

At ff_0v735_m40c and -40 C the six runs beyond the 31 decks are the slow ramp's two stops and two stops each of band 5's and band 6's low edges, as in the CI run.

## Open

At ff_0v735_m40c and -40 C the slow ramp stops on a time step that is too small near 20 ns and again near 24 ns, at node ibias, and only the third setting (half the step) runs to the end. The two failed tries cost about 50 s of CPU in every window measured there. Another setting would change the ramps at the other corners. The settings tried since, and why none of them could be chosen from a run before the ramp, are in the section Third round: reruns at ff_0v735_m40c. The step collapses to 1.25e-23 s, so ngspice fails to converge there at any step, and 100 iterations a time point (option itl4) did not help. A gmin of 1e-15 let the first setting run to the end, at more CPU than the third. The light load's tone run and band 0's point runs stop in the same way at that corner.

The window costs the same as before in every bench that measures it, about 118 s of CPU at tt_0v70_25c and 25 C. The `vco` and `reg` benches at that corner spend 44 % and 30 % of their time points on it, and the `supply` bench a quarter, so cuts to the point runs alone cannot take these benches down by a third.
