# Logic bench self-test over half windows

## What failed

The driver's readings moved to windows of 512 cycles with a count threshold of 64. The first logic bench run with those settings (build/sim/trim/logic1) did not finish within its 10 minutes on the shared machine, and stopped in `selftest_trim_n6`. With 256-cycle windows and a threshold of 32 for every self-test reading of the bench, and the driver fitting with the same settings, the fit at N = 6 read 8.31 MHz against the model's 10.58 MHz in the test (build/sim/trim/logic2), and with the tones then moved onto the grid of fref / 256 it read 10.87 MHz against 9.35 MHz at N = 12 (build/sim/trim/logic3). Both miss the case's 15 %.

## Cause

The bench's tones were 2.5, 5, 10 and 20 MHz, which leave a part of a period at the end of a 256-cycle window, so that a reading depends on where the window starts. The fit now takes tau_th / T_vco from the two highest tones and the loop gain from the two below, so a single high reading at 20 MHz (9.5 % above the prediction in logic2) moves the fitted gain. On the grid, half windows still let a single reading at 1.95 MHz and N = 12 lie 13 % above its prediction in logic3, where the model bench's campaign with full windows read within 3 % of it at every tone (build/sim/trim/a1-tt).

## Fix

The bench's tones are 2, 6, 11 and 20 times fref / 256 (1.95 to 19.53 MHz), and its trim tone 1.95 MHz. The readings that the driver fits use the driver's own settings, 512-cycle windows and a threshold of 64. Only the trim and the case against the trim code read over 256-cycle windows with a threshold of 32, and the driver aims with those settings. The bench's time with these settings is in the logic bench's user page.
