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

## Left out

- **Larger steps in the ring's points.** A step 1.5 and 2 times the present one moved band 7's frequency at the window's top by -0.18 % and -0.47 %, and band 0's by -0.19 % and -0.27 %, at tt_0v70_25c. Every one of the `vco` bench's 24 points feeds a row (the gain needs each band's middle), so none was dropped.
- **Shorter point runs.** The ring's frequency still falls by about 0.2 % after the 2 ns of settling (band 7 at the window's top, 5.311 GHz over the cycle at 2 ns and 5.300 GHz at 3.3 ns), so a run that counts fewer cycles reads it higher.
- **One deck for several bands.** A point's start-up costs about 1.5 s, nearly all of it the operating point, which a second transient in the same ngspice process solves again.
- **Ramp step.** A 20 ps step in the ramps gave the same range and curves within 0.011 mV, but saved 13 % of the fast ramp and 3 % of the slow one.
- **Supply bench.** Read from later starts or over fewer cycles of its own runs at tt_0v70_25c, its pushing moved by up to about 1.5 %, so its runs were left as they are.
- **Shorter settling of the window's held steps.** Near the top vreg still drifts after 5 ns, and a shorter settling reads the rejection up to 0.1 dB higher, so a reading just under 33 dB could pass.

## Open

At ff_0v735_m40c and -40 C the slow ramp stops on a time step that is too small near 20 ns and again near 24 ns, at node ibias, and only the third setting (half the step) runs to the end. The two failed tries cost about 50 s of CPU in every window measured there. Another setting would change the ramps at the other corners, so it was not tried.
