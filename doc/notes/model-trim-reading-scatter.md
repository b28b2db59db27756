# Trim codes that follow the scatter of single readings

## What failed

With the driver's forward model and the trim reading with the fit's own registers, the trimmed loops of the model bench (attempt 3, run folders build/sim/calibration/model3-tt, model3-ss and model3-ff) still lie above 12.5 MHz in some N. At tt_0v70_25c N = 12 took code 9 (14.17 MHz by the model) for a target of 702, where the predicted readings of codes 6 and 7 in that band are 671 and 717 (10.1 and 11.4 MHz). At ss_0v665_125c N = 12 took code 7 (13.01 MHz), and at ff_0v735_m40c N = 6 to 9 took codes 6, 7, 9 and 11 (13.1 to 14.6 MHz). The lowest trimmed loop was 9.53 MHz, so the lower row is met everywhere.

## Cause

Two effects add up.

- The fit reads the bandwidth 8 to 16 % low at every corner of attempt 3 but one set, so the target, the reading of the fitted loop scaled to 10 MHz, lies a few percent high.
- A single reading of the RTL scatters about the prediction by several percent (8 % rms in log A* over 30 readings of the earlier runs, up to 18 % at 2 MHz and N = 6 in model3-tt), while the predicted reading at 6 MHz rises by only 4 to 8 % a code. The trim's binary search decides each bit on one reading, so one low reading of a fast code keeps a high bit.

Part of the scatter is systematic. At 2 MHz the RTL reads 6 to 18 % below the prediction in every set of attempt 3, and windows that start at fixed delays after the tone's phase wraps, as the logic's amplitude requests make them, account for it in the two sets tried (see the note Self-test readings against the loop model). The rest is not explained: a count model over window starts and accumulator offsets, and a model of the search with random crossings, leave it as it is.

## What could fix it

Placing the windows in the driver's forward model as the logic places them, from the exact delays of the amplitude and seed requests, would remove the low tone's bias from the fit, and was tried only offline on two sets of readings. Longer windows or several readings a trial would narrow the scatter, at a cost in campaign time that the model bench cannot take now (589 s of its 10 minutes at ff_0v735_m40c). A trim that steps the code from the fit's estimate instead of a binary search from code 8, or that repeats the final comparison, would need a change in the trim's RTL. None of these was run on the model bench.

## Attempt 4

With whole tone periods in each window (see the note Self-test readings against the loop model, attempt 4) the fits read within 6 %, and the trim reads at 1.95 MHz, where the predicted reading near 10 MHz rises 11 to 19 % a code against 4 to 7 % at 5.86 MHz. Scratch campaigns on the parameters of build/sim/runs/model-ss showed the choice of tone: the trimmed loops spanned 9.39 to 16.43 MHz with the trim at 5.86 MHz and 8.91 to 14.21 MHz at 1.95 MHz. In the model bench runs build/sim/runs/model2-tt, -ss and -ff the trimmed loops span 9.21 to 11.79 MHz at tt (both bandwidth rows met), 8.91 to 14.21 MHz at ss and 9.67 to 14.45 MHz at ff.

With the held check of the regulator range's top the runs build/sim/runs/model-tt3, -ss3 and -ff3 give 9.23 to 11.82, 8.94 to 14.32 and 9.67 to 14.45 MHz. The upper row is still missed at ss (N = 7 and 8 at 13.2 and 14.3 MHz) and at ff (N = 6 at 14.45 MHz). Emulating the trim's search on the predicted readings instead of the RTL's gives the same codes at ss within one, so the scatter is no longer the main cause. The fit at N = 6 trades its zero against tau_th / T_vco (293 kHz and 0.225 against about 500 kHz and 0.19 in the model at ss), and the target that it predicts at 1.95 MHz for another loop inherits that trade. A fit of both N at once, with one zero and one tau_th, would pin both, and was not tried.

## Attempt 5

With the trim aimed at normal operation, the swept readings and windows of 512 cycles, the runs build/sim/trim/a1-tt, -ss and -ff trimmed 9.82 to 10.65, 8.94 to 11.26 and 8.61 to 9.96 MHz, and both bandwidth rows are met at every corner (see the note Trim aimed at normal operation).
