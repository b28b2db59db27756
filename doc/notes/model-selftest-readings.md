# Self-test readings against the loop model

## What failed

The model bench compares the driver's fit of the self-test's readings, taken by the RTL around the time-domain plant, with the linear model's H of the loop under test (mean divide N0 + 1/2, the band the RTL found, the trim code in effect during the readings). The row allows 15 %. In the final runs, with the logic's gate narrowed to 1/32 VCO cycle for the readings, the fit read 8.85 MHz at N = 6 against the model's 10.50 MHz (-15.8 %) and 8.57 MHz at N = 12 against 9.46 MHz (-9.4 %) at tt_0v70_25c, and -5.0 % and -10.8 % at ss_0v665_125c. At ff_0v735_m40c the readings at N = 6 hardly changed with the tone (0.018 to 0.027 from 2 to 20 MHz), the driver refused them (rms misfit 10.2 % in log A*), and the row has no figure there; at N = 12 the fit read 9.2 % low. Runs: the model bench at each corner, run folders build/sim/model/model-tt, model-ss and model-ff.

The trim takes its target from these fits, so the bandwidth after trim follows the misreading: 8.83 to 14.84 MHz at tt and 8.38 to 12.63 MHz at ss, against 7.5 to 12.5 MHz. At ff every N took its target from the N = 12 fit, and the loops span 7.99 to 35.2 MHz, with N = 6 at code 15 and cal_fail.

## What is known

The readings do not follow A* = (tau_th / T_vco) 2 sin(pi f_m / f_ref) / |1 - H(f_m)| exactly. The threshold counter counts only cycles whose known quantisation error is below the gate, and the phase error at the sampler in those cycles also holds the residual within the gate and the loop's response to earlier quantisation errors. Both add to the tone's error, so the count passes its threshold at a smaller amplitude, and by an amount that depends on the tone, the code and N. The note Self-test readings that stop rising with the trim code gives the logic bench's figures for this.

Before the gate was narrowed, the same bench read -34.6 % at N = 6 at tt, and a simplified reading computed from the linear model with the MASH 1-1's own quantisation error (gate 1/16, the first late cycle crossing) gave 0.56 to 0.85 of the formula at N = 6 and a fit 19 % low, so the gate's residual accounts for a large part of the error there. Those runs' folders were overwritten by the final runs.

The trim's readings use another window (96 against 256 reference cycles), count threshold (5 against 12) and tone (5 MHz, not one of the fit's tones) than the fit's readings. The driver's target assumes the formula, so any difference in how those settings bias a reading moves the trimmed code even when the fit is right.

## State

Not fixed. The driver's misfit limit was raised from 5 % to 10 % rms in log A* after an earlier ff run at N = 12 gave a misfit of 5.1 % with a fit 4.5 % from the model, and a floor check now refuses readings at the smallest amplitudes, which that run gave at N = 6. Ways forward lie in the gating (predicting and gating on the error that the loop leaves, as the logic bench's note proposes), in reading the trim with the fit's own settings at one of the fit's tones, and in a driver that scales the target by the reading it measured at that tone. Each needs the model bench run again at every corner.
