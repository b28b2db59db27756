# Self-test readings against the loop model

## What failed

The model bench compares the driver's fit of the self-test's readings, taken by the RTL around the time-domain plant, with the linear model's H of the loop under test (mean divide N0 + 1/2, the band the RTL found, the trim code in effect during the readings). The row allows 15 %. With a driver that fitted the textbook threshold

A* = (tau_th / T_vco) 2 sin(pi f_m / f_ref) / |1 - H(f_m)|

the fit read -15.8 % (N = 6) and -9.4 % (N = 12) at tt_0v70_25c, -5.0 % and -10.8 % at ss_0v665_125c, and at ff_0v735_m40c the readings at N = 6 (0.018 to 0.027 from 2 to 20 MHz) were refused with an rms misfit of 10.2 % in log A*. The trim took its target from these fits and read with another window, count threshold and tone, and the trimmed loops spanned 8.83 to 14.84 MHz at tt, 8.38 to 12.63 MHz at ss and 7.99 to 35.2 MHz at ff, against 7.5 to 12.5 MHz. Runs: the model bench at each corner, run folders build/sim/model/model-tt, model-ss and model-ff.

## What was found

The threshold counter counts only edges whose known quantisation error lies inside the gate, but the phase error at the sampler in those edges also holds the residual inside the gate and the loop's response to the quantisation errors of earlier edges. With an input near 1/2, the first accumulator's residue sits near 0 or 1/2 on alternate edges, offset by the running sum of the tone, so the gated edges fall at tone phases that the seed selects. Neither effect has a closed form, so the driver now predicts each reading from the modulator's arithmetic and the sampled loop (see Loop model, section Self-test driver).

The prediction was checked at two levels, both with the parameters of the runs above.

| Check | Result |
|---|---|
| Phase error of the time-domain plant at N = 6, code 6, 5 MHz, A = 200/8192, 5000 edges | 1.9 ps rms from the prediction over all edges (275 ps rms), 0.5 ps rms and -0.03 ps mean at the gated edges |
| Same at N = 12, code 6, 20 MHz, A = 400/8192 | 0.4 ps rms over all edges (138 ps rms), 0.16 ps at the gated edges |
| Readings of the six RTL sets of those runs against the prediction for the model's loop | 8.2 % rms in log A*, mean -2.7 %, the largest +31 % at ff, N = 6, 20 MHz; the textbook formula is off by more at most tones and reads 10 to 20 % low at N = 12 |

The readings themselves therefore scatter by several percent about the prediction. A model of the counts over window starts and accumulator offsets, with a crossing where half the readings cross, gave the same mean and spread (-2.9 %, 8.3 %), and a model of the search with random crossings did not explain the largest differences either. The cause of the remaining scatter is not known. The textbook formula's error does not have one sign: with the old settings the RTL read above it at most tones.

The trim's own readings were worse. With `WINDOW` 96 and `COUNT_THRESHOLD` 5 the predicted readings at N = 6 were about twice as spread, and with a count threshold of 12 at any window the predicted reading at 6 MHz and N = 6 stops rising above code 8 at tt and falls to the floor above code 11 at ff, because the quantisation error that the loop leaves then passes tau_th by itself in enough gated edges.

## Fix

- The driver predicts every reading: the MASH 1-1 and sine table in integer arithmetic from each seed, the error transfer of the sampled loop in discrete time, the gate, the expected count in eight windows and the threshold counter's search. It fits the loop's gain, zero and tau_th / T_vco to the readings with this model, and the trim target is the reading that the same model gives for the fitted loop scaled to 10 MHz.
- The trim reads with exactly the fit's registers at 6 MHz, one of the fit's tones.
- Both use `WINDOW` 192, `SETTLE` 48, `COUNT_THRESHOLD` 24 and 10 bits with the gate of 1/32, so that a reading looks past the tail of the quantisation error and rises with the trim code at every corner in the prediction.
- The `gate` field of `AMPLITUDE_BITS` resets to 1/32 (see the note Self-test readings that stop rising with the trim code).

## Attempts

Every figure is a model figure with parameters from the schematic, from `signoff sim signoff/montile.toml model --corner NAME` in the run folder named.

| Attempt | What changed | Corner | `bw_min_mhz` to `bw_max_mhz` | `selftest_error_pct` (N = 6, 12) | Run folder |
|---|---|---|---|---|---|
| 0 | textbook fit, trim with `WINDOW` 96, threshold 5, 9 bits | tt, ss, ff | 8.83 to 14.84, 8.38 to 12.63, 7.99 to 35.20 | 15.8, 10.8, none | build/sim/model/model-* |
| 1 | forward model of expected counts, trim settings unchanged | tt | 8.83 to 18.34 | 12.7 (-12.7, -8.2) | build/sim/calibration/model-tt |
| 1 | same | ss | 9.46 to 19.36 | 9.7 (-9.7, -3.7) | build/sim/calibration/model-ss |
| 2 | counts over window starts and offsets; trim with the fit's registers (`WINDOW` 256, threshold 12); regulator pole with the transistor ring | tt | 11.36 to 18.70 | 9.1 (-9.1, -7.2) | build/sim/calibration/model2-tt |
| 2 | same | ss | 9.92 to 13.42 | 6.2 (+1.2, -6.2) | build/sim/calibration/model2-ss |
| 3 | expected counts with a Nelder-Mead fit from three starts; `WINDOW` 192, threshold 24 for fit and trim | tt | 10.09 to 14.17 | 11.4 (-11.4, -8.2) | build/sim/calibration/model3-tt |
| 3 | same | ss | 9.53 to 13.01 | 24.3 (+3.8, -24.3) | build/sim/calibration/model3-ss |
| 3 | same | ff | 10.55 to 14.55 | 16.5 (-10.8, -16.5) | build/sim/calibration/model3-ff |
| 4 | `WINDOW` 256 and threshold 32 for fit and trim, tones 2, 4, 6, 11 and 20 times fref / 256 (whole periods in a window), trim at 1.95 MHz | tt | 9.21 to 11.79 | 2.0 (+2.0, +0.8) | build/sim/runs/model2-tt |
| 4 | same | ss | 8.91 to 14.21 | 5.8 (-5.8, +1.6) | build/sim/runs/model2-ss |
| 4 | same | ff | 9.67 to 14.45 | 3.0 (+3.0, -2.8) | build/sim/runs/model2-ff |
| 4 | same, with the top of the regulator's range checked by a held supply step | tt | 9.23 to 11.82 | 1.7 | build/sim/runs/model-tt3 |
| 4 | same | ss | 8.94 to 14.32 | 12.1 (-8.0, +12.1) | build/sim/runs/model-ss3 |
| 4 | same | ff | 9.67 to 14.45 | 3.0 (+3.0, -2.8) | build/sim/runs/model-ff3 |

Attempt 4 ran on the design with the regulator's input range taken with the ring running and 0.30 fF wire loads on the regulator and the ring, so its block parameters differ a little from attempt 3's.

In attempt 1 the campaign and the bench ran two versions of the driver: the campaign's fits and targets came from the whole-search fit, the bench's self-test row from a fit on held gates. Both are recorded as run.

## State

Not fixed. The fits of attempt 3 read low in five of six sets, by 8 to 24 %, and the trims then aim high. At ff the readings at N = 6 now fit, so every N takes its target from its nearer fit. The self-test row is met at tt (11.4 %) and missed at ss (24.3 %, N = 12) and ff (16.5 %, N = 12). The trimmed loops miss the upper bandwidth row at every corner by 0.5 to 2 MHz in one to four N (see the note Trim codes that follow the scatter of single readings).

The largest systematic difference left is at 2 MHz, where the RTL reads 6 to 18 % below the prediction in every set of attempt 3. Each reading's windows start at fixed delays after a phase wrap of the tone, because a new amplitude enters there and the logic then waits for valid output and `SETTLE` cycles, and at 2 MHz a window of 192 cycles holds only about one and a half tone periods. A trial model with the first window 60 cycles after a wrap and 13 cycles of requests between windows read 281 and 655 codes at 2 MHz for the loops of tt at N = 6 and ss at N = 12, against the RTL's 276 and 664, where windows that start anywhere give 330 and 772. The same trial moved the higher tones by up to 15 %, both ways, so the driver does not use it. Placing the windows as the logic does needs the exact request, synchroniser and settling delays of the threshold counter and the modulator, which were not measured.

## Attempt 4

A reading's windows start at fixed delays after the tone's phase wraps, and with 192-cycle windows no tone of the set filled a window with whole periods (2 MHz gave about one and a half). The count then depended on where the windows fell in the tone, which the driver's prediction cannot know. In attempt 4 the window is 256 cycles and every tone is a multiple of fref / 256 (1.95, 3.91, 5.86, 10.74 and 19.53 MHz), so each window holds whole tone periods wherever it starts. The count threshold is 32, the same share of the counted cycles as 24 in 1536. The RTL's readings at ss_0v665_125c then lie within 10 % of the prediction at every tone (-8.2 to +9.9 %), where the 6 MHz tone read 13 to 20 % high before, and the fits read within 6 % at every corner in the first runs. With the held check of the regulator range's top (see the note Regulator input range with the ring running) the window at ss moved by 15 mV, and the fit at N = 12 there read 12.1 % high. The self-test row is met at tt, ss and ff, with the least margin at ss.

## Attempt 5

The readings now come from windows whose first accumulator sweeps through every offset, the fit holds the design's zero and fits the loop gain alone, and the windows are 512 cycles (see the notes Self-test readings that step with the loop gain and Trim aimed at normal operation). In the model bench runs build/sim/trim/a1-tt, -ss and -ff the logic's readings lay within 3.8 % of the prediction at every tone, and the fits read 1.9 %, 3.9 % and 17.1 % off, the last at N = 6 at ff_0v735_m40c (see the note Self-test fit at N = 6 at the fast corner).
