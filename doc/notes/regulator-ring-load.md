# Regulator with the ring as its load

The `reg` bench (`benches/regulator.py`) loads the regulator with the transistor ring itself, at its lightest load (band 0 at the window's bottom) and its heaviest (band 7 at the window's top), at every corner and at -40, 25 and 125 C. No behavioural load stands in. The window comes from `montile.oscillator.usable_window`, which measures the regulator's input range with band 7's transistor ring running (see the note "Regulator input range with the ring running").

## Method

A running ring has no useful DC operating point, so the loop is measured in a transient with the ring running. Small tones (0.25 mV each) are applied at vctrl and in series with the feedback gates of the input pair, which draw no current. The run is read over a window of whole cycles, and every tone is fitted at once by least squares with a constant, a line, the ring's own frequency and each tone's alias about it. The loop gain is T = -v(vreg)/v(feedback) at the injected tones, and the closed-loop response is vreg over vctrl at the others. The crossover and phase margin are interpolated on a log scale between tones, and the bandwidth is where |vreg/vctrl| falls to 1/sqrt(2), taking a gain of exactly one as the reference.

The tones stay below 0.7 of the ring's frequency. Where the crossover or the -3 dB point lies above every tone, an AC run about the DC operating point, with every stage of the ring at its switching threshold, stands in for that load, and the bench prints `by_tones_light` or `by_tones_heavy` as 0.

DC supply rejection is read at the loop's own lock points, not at these two loads (see the note Regulator rejection at the lock points). The output noise is the average of `.noise` runs at 16 bias points of one cycle of the running ring, with the ring's stage outputs held and the regulator free (see the note Regulator noise). Far below the ring's frequency the regulator's noise at vreg is its amplifier's input noise times the closed-loop gain, so the ring enters mainly through the loop gain.

## Checks of the method

These checks were run outside the benches, on the final regulator, each by the three methods: the tones with the ring running, the AC run about the DC operating point with the ring, and an AC run with the ring replaced by the power law fitted to two of its transient runs (the load that the benches used before, kept here only as a reference).

| Case | Tones with the ring running | AC about the operating point | AC on the fitted load |
|---|---|---|---|
| tt_0v70_25c, 25 C, band 0 at 0.385 V (ring 0.69 GHz) | crossover about 370 MHz, phase about -105 deg there | crossover 266 MHz, margin 70.7 deg, bandwidth 419 MHz | crossover 397 MHz, margin 65.2 deg, bandwidth 696 MHz |
| ss_0v665_125c, 125 C, band 0 at 0.385 V (ring 0.58 GHz) | crossover 158 MHz, margin 79.5 deg, bandwidth 184 MHz | crossover 111 MHz, margin 84.0 deg, bandwidth 131 MHz | crossover 140 MHz, margin 82.3 deg, bandwidth 171 MHz |
| tt_0v70_25c, -40 C, band 0 at 0.395 V (ring 0.67 GHz) | loop gain 1.0 at 470 MHz, above every tone | crossover 345 MHz, margin 67.3 deg, bandwidth 580 MHz (the bench) | crossover 534 MHz, margin 60.7 deg |

Near the crossover the tones agree with the fitted load within about 10 % in magnitude. The lowest tones read |vreg/vctrl| up to 12 % above one, so the bandwidth from the tones can read about 8 % high (184 against 171 MHz above). The AC run about the operating point reads the crossover and bandwidth at about 0.7 of the tones' values, probably because the ring at its threshold draws less current than the running ring (18 uA at tt_0v70_25c, -40 C and 0.395 V), and its phase margin 4 to 7 degrees higher than the fitted load's.

## What failed on the way

- Tones of 2.5 mV slewed vreg at light load, where only the ring's current and the standing current pull it down. The low tones then read a loop gain near 1.3 with 165 degrees of lag and 3 dB of peaking, the same with the ring or its fitted load, while the AC run gave a loop gain of 11 with 78 degrees of lag. At 0.25 mV the two agree.
- Tones on a 25 MHz grid put the sum and difference of two tones, which the ring's square-law current makes, onto a third tone, and the loop gain zigzagged from tone to tone. Every tone is now an odd multiple of the window's reciprocal, so that those products are even multiples.
- A tone above about half the ring's frequency has an alias about the ring that can land near another tone. The window now holds an odd number of ring cycles, so that the aliases are even multiples too, and they are fitted beside the tones. Tones above the ring's frequency still spoiled the low tones, which is why the tones stop at 0.7 of it.
- At -40 C in band 0 the loop's crossover lies at about 0.8 of the ring's frequency (534 MHz against 0.67 GHz at tt_0v70_25c), because the amplifier's and the drive's transconductances both grow as the temperature falls. No tone can read it there, which is why the AC run stands in.
- At -40 C the DC operating point of the ring with its stages at threshold, and the initial point of the transient runs, failed in ngspice (see the note on the regulator's operating point).

## Results

Every figure is from the `reg` bench on the schematic (`signoff sim signoff/montile.toml reg` at each corner, which runs -40, 25 and 125 C). The light load is band 0 at the window's bottom and the heavy load band 7 at its top. A figure marked * comes from the AC run about the operating point, because the tones could not reach it. Headroom is vdd less vreg under the heavy load, and the noise is the worse of the two loads.

| Corner, temperature | Bandwidth light / heavy (MHz) | Crossover light / heavy (MHz) | Margin light / heavy (deg) | Rejection light / heavy (dB) | Headroom (mV) | Noise at 1 / 10 MHz (nV/rtHz) |
|---|---|---|---|---|---|---|
| tt_0v70_25c, -40 C | 580* / 944 | 345* / 609 | 67.3* / 70.4 | 51.4 / 33.4 | 101 | 2.77 / 2.70 |
| tt_0v70_25c, 25 C | 419* / 710 | 266* / 478 | 70.7* / 71.0 | 50.2 / 33.6 | 106 | 3.36 / 3.29 |
| tt_0v70_25c, 125 C | 216 / 433 | 162 / 326 | 75.3 / 73.1 | 42.6 / 33.9 | 121 | 4.55 / 4.46 |
| ss_0v665_125c, -40 C | 538* / 568 | 323* / 418 | 67.6* / 73.9 | 54.0 / 34.1 | 91 | 2.92 / 2.79 |
| ss_0v665_125c, 25 C | 376* / 436 | 244* / 337 | 71.6* / 74.4 | 52.6 / 34.2 | 96 | 3.49 / 3.37 |
| ss_0v665_125c, 125 C | 184 / 285 | 158 / 229 | 79.5 / 78.1 | 44.9 / 33.9 | 110 | 4.60 / 4.47 |
| ff_0v735_m40c, -40 C | 648* / 1519 | 378* / 908 | 66.2* / 63.6 | 49.1 / 33.1 | 111 | 2.69 / 2.65 |
| ff_0v735_m40c, 25 C | 495* / 1136 | 302* / 701 | 69.2* / 66.0 | 48.0 / 33.0 | 116 | 3.28 / 3.24 |
| ff_0v735_m40c, 125 C | 227 / 689 | 186 / 480 | 75.8 / 70.0 | 40.5 / 33.6 | 131 | 4.58 / 4.53 |

The regulator's closed-loop pole, which the model takes, lies between the two loads' bandwidths at each corner and temperature: 184 MHz at the lowest (ss_0v665_125c, 125 C, band 0) and 1.5 GHz at the highest (ff_0v735_m40c, -40 C, band 7). The bench prints them as `pole_low_mhz` and `pole_high_mhz`.

The noise column was read with `.noise` at the ring's DC trip point, before the bench took the average over the cycle, which reads about 4 to 6 % lower at tt_0v70_25c, 25 C and ss_0v665_125c, 125 C (see the note Regulator noise). The noise figures use the model's default noise parameters, because the kit's cards set none. Each bench run takes 2 to 3.6 minutes of CPU a temperature.
