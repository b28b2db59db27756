# Trim target aimed at the test's loop

## What failed

The driver's trim target was the reading of the fitted loop with its gain scaled to 10 MHz. The fitted loop is the loop under test, which runs at a mean divide of N0 + 1/2 with vctrl where the band gives (N0 + 1/2) fref. The bandwidth row judges the loop in normal operation, at N0 and its lock vctrl. At the same trim code that loop is faster than the test's by (N0 + 1/2) / N0 times the oscillator gain at the lock vctrl over the gain at the test's vctrl, 11.4 % at N = 6 and 5.8 % at N = 12 with the typical parameters. Exact readings then trimmed a loop of about 10 MHz in the test and 10.0 to 11.3 MHz in normal operation, one code high at low N, before any scatter of the readings.

## Cause

`trim_target` took no account of the operating point. The model bench's `test_loop` and the row's loop differ in divide ratio and vctrl, and the driver only knew the first.

## Fix

`trim_target` now takes the parameters and the band of N. `operating_ratio(parameters, band, N)` gives the loop gain in normal operation over the loop gain in the test at the same code, (N + 1/2) / N times the oscillator gain at the lock vctrl over the gain at the test's vctrl. The target is the reading of the test loop whose gain is the 10 MHz gain divided by that ratio. The tests in tests/test_driver.py trim known loops of the typical parameters at N = 6 and 12 by the predicted readings and check that the loop in normal operation lies within half a code step of 10 MHz, and that the ratio equals the model's normal loop gain over its test loop gain.

With the typical parameters of the model bench run build/sim/trim/base-tt, the driver's target for a fit of exact readings trims N = 6 to code 5 (10.33 MHz in normal operation) and N = 12 to code 6 (9.89 MHz), model figures.
