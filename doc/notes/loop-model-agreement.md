# Model against the transistor loop by its gain

## What failed

The model's agreement with the transistor loop was the largest difference of the two phase-step trajectories over the start error. That figure cannot see an error in the loop gain. The model's own trajectory at tt_0v70_25c (band 6, trim 4, 118 ps start, 32 edges) differs from the trajectory with its loop gain scaled by 0.75 or by 1.25 by at most 12.4 % and 10.0 % of the start error, inside the 20 % of the row, because both trajectories start at the same error and end near the same static error, and they part by at most a few tens of picoseconds in between. `tests/test_model_agreement.py` keeps that case.

## Fix

The bench now fits the model's loop gain to the transistor run. The model's phase step (`plant.phase_step`) is run from the measured start error and frequency error with every pump current scaled by a factor s, and s is found where the rms difference from the transistor trajectory is least, with a free constant offset so that a static error of another size does not pull the gain. The search runs over a log grid from 0.25 to 4 and is then refined between the grid's neighbours. A best point at the end of the grid fails the bench.

The figure model_error_pct is |1/s - 1| in percent: the model's gain over the gain fitted to the transistors, less one. A model whose gain is 0.75 or 1.25 times right reads 25 %, above the 20 % of the row, and a factor of 2 reads 50 % or 100 %. The largest difference stays as a second figure (model_largest_pct), and the bench also prints the gain ratio (model_gain_ratio) and the rms misfit at the fitted gain (model_fit_rms_ps). `model_errors.txt` in the run folder holds the transistor trajectory, the model's and the model's at the fitted gain.

A static error that differs between the model and the transistors moves the fitted gain by under 1 % (a 4 ps shift from the first correction on, in the test).
