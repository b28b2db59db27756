# Regulator rejection at the lock points

## What was wrong

The top of the regulator's input range is where a held 1 % supply step with band 7's ring on vreg is rejected by 33 dB. The `reg` bench then read `regulator_rejection` at band 7 at that top, so it read 33 dB or a little more by construction, at every corner and temperature. A weaker regulator would have narrowed the window instead of failing the row.

## What the bench does now

The `reg` bench reads the rejection at operating points that the frequency plan fixes, in its own run.

1. It runs bands at the window's middle, where the preset holds vctrl while the band search counts, and picks the band for N = 6 and for N = 12 as the search does: the band whose frequency lies nearest (N + 1/4) times 250 MHz (`montile.oscillator.choose_band`). Band 7 runs first. Since a band's frequency rises with its code, the nearest band is one of the two that bracket the search frequency, so only those run, sized from band 7 by the nominal band step (`montile.lock_points.bracket_middles`). Should the measured frequencies not rise with the code, every band runs.
2. For each point it runs its band at one edge of the window, the low edge where the target lies below the band's mid-window frequency and the high edge otherwise. Between that edge and the middle it interpolates the vctrl at which the band runs at N times 250 MHz (1.5 and 3.0 GHz), or at which band 7 runs at 3.2 GHz, the top band's least frequency. The other edge would not change that vctrl, since the interpolation is linear between neighbouring points.
3. At each of the three points it holds vctrl and steps vdd by 1 % either way (`montile.oscillator.supply_steps`). Each run settles for 4 ns and then counts at least ten cycles of 0.9 times the frequency that the curve gives there. The mean frequency of the two runs shows how near the target the point lies. Where it misses by more than 1 %, vctrl moves by the error over the band's slope and the steps run again, at most twice. A target outside the band's span within the window stays at the window's edge, and the bench prints `inside_n6` (and so on) as 0.

The bench prints the least of the three as `psrr_db`, and each point's rejection, band, vctrl and frequency apart (`psrr_n6_db`, `band_n6`, `vctrl_n6_v`, `frequency_n6_ghz`). The code is in `montile/lock_points.py`. The search costs four or five short point runs instead of eight, the edges up to three, and the steps two runs a point. A correction holds vctrl within the half of the window that the edge's run covers.

The lock points lie near the window's middle by design, because the search picks the band whose middle is nearest, so the rejection there is some 10 to 15 dB above its value at the window's top.

## Result

| Corner | Temperature | N = 6 | N = 12 | Band 7 at 3.2 GHz | Run |
|---|---|---|---|---|---|
| tt_0v70_25c | -40 C | band 2, 49.9 dB | band 6, 49.7 dB | 50.0 dB | `reg-tt` |
| tt_0v70_25c | 25 C | band 2, 48.6 dB | band 6, 48.4 dB | 48.7 dB | `reg-tt` |
| tt_0v70_25c | 125 C | band 1, 42.6 dB | band 6, 42.7 dB | 42.8 dB | `reg-tt` |
| ss_0v665_125c | -40 C | band 3, 51.3 dB | band 7, 51.4 dB | 50.6 dB | `reg-ss` |
| ss_0v665_125c | 25 C | band 4, 50.7 dB | band 7, 49.1 dB | 47.7 dB | `reg-ss` |
| ss_0v665_125c | 125 C | band 4, 44.0 dB | band 7, 42.1 dB | 40.2 dB | `reg-ss` |
| ff_0v735_m40c | -40 C | band 0, 48.3 dB | band 3, 47.7 dB | 48.5 dB | `lock-ff--40` |
| ff_0v735_m40c | 25 C | band 0, 47.3 dB | band 3, 46.4 dB | 47.5 dB | `lock-ff-25` |
| ff_0v735_m40c | 125 C | band 0, 41.7 dB | band 4, 42.1 dB | 40.9 dB | `lock-ff-125` |

Every figure is from the schematic, with the regulator fed through the bias splitter. The `reg-tt` and `reg-ss` runs are the whole `reg` bench under `signoff sim`. The `lock-ff` runs are the bench's window and lock-point steps alone (`montile.oscillator.usable_window` and `montile.lock_points.rejection_points`), run by a script outside signoff with the fast corner's header, so the bench's loop, noise and step checks were not run at ff_0v735_m40c. Each point ran within 0.3 % of its target frequency without a correction, and every target lay inside its band's span within the window.

The least rejection is 40.2 dB, at band 7's 3.2 GHz at ss_0v665_125c and 125 C. The row's limit of 30 dB is met at every corner and temperature with at least 10 dB to spare, so the circuit needed no change for it. At the window's top the held step reads 33 dB by construction, and 29.7 to 31.5 dB one grid step above it.

## Cost

The lock points add about eight short runs for the search, up to six for the band edges and six held supply steps to each run of the bench. The whole bench took 851 s of wall time and 1736 s of CPU at tt_0v70_25c for its three temperatures, and 828 s and 1512 s at ss_0v665_125c, two temperatures at a time. The lock-point steps alone took 231 to 252 s of wall time and 443 to 494 s of CPU at each temperature of ff_0v735_m40c, on a machine at a load average near 16.

Each held point's runs now settle for 4 ns and are sized from the frequency that the band's curve gives at the point, and each point runs one edge of the window instead of both. At tt_0v70_25c and 25 C the rejections moved by 0.005 dB at most (48.412 to 48.415 dB at N = 6), and the lock points' runs wrote 18947 transient time points against 29784 (note Oscillator bench run time).
