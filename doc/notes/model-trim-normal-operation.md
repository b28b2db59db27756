# Trim aimed at normal operation

## What was changed

The bandwidth rows missed at ss_0v665_125c and ff_0v735_m40c in the last runs of the earlier method, which took the trim's target from the loop under test and fitted the gain, the zero and tau_th / T_vco together to readings that stepped with the gain (13.23 and 14.45 MHz against 12.5, see the notes Self-test readings against the loop model and Trim codes that follow the scatter of single readings). Attempt 1 changed four things at once:

- the target aims at 10 MHz at N0 and its lock vctrl (see the note Trim target aimed at the test's loop),
- the modulator sweeps the first accumulator in a tone and the driver predicts with the same sweep (see the note Self-test readings that step with the loop gain),
- the fit holds the design's zero, takes tau_th / T_vco from the two highest tones and fits the loop gain alone,
- the fit's and the trim's windows are 512 cycles with a count threshold of 64.

## Attempt 1

Every figure is a model figure with parameters from the schematic, from one whole run of `signoff sim signoff/montile.toml model --corner NAME -j 2` in the run folder named.

| Corner | `bw_min_mhz` to `bw_max_mhz` | `selftest_error_pct` (N = 6, 12) | `peaking_db` | `astar_max` | `relock_max_us` | Run folder |
|---|---|---|---|---|---|---|
| tt_0v70_25c | 9.82 to 10.65 | 1.9 (-1.9, -1.8) | 0.63 | 0.178 | 2.18 | build/sim/trim/a1-tt |
| ss_0v665_125c | 8.94 to 11.26 | 3.9 (-3.0, +3.9) | 0.57 | 0.216 | 2.28 | build/sim/trim/a1-ss |
| ff_0v735_m40c | 8.61 to 9.96 | 17.1 (+17.1, -4.1), missed | 0.90 | 0.140 | 2.58 | build/sim/trim/a1-ff |

| N | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|
| Trim code, tt (MHz) | 5 (10.33) | 5 (10.17) | 5 (10.29) | 5 (10.65) | 6 (10.49) | 5 (9.82) | 6 (9.89) |
| Trim code, ss | 3 (9.41) | 4 (11.26) | 4 (9.31) | 4 (9.83) | 3 (8.94) | 5 (10.79) | 5 (9.47) |
| Trim code, ff | 3 (9.42) | 4 (8.99) | 5 (8.61) | 7 (9.21) | 7 (9.52) | 7 (9.96) | 8 (9.75) |

At tt every N took the code whose loop lies nearest 10 MHz on a log scale. At ss two N took a neighbour (N = 7 and 10), and at ff three (N = 7, 8 and 9), each one code from the nearest. No trim raised cal_fail. The logic's readings lay within 3.8 % of the driver's prediction for the model's loop at every tone, N and corner, where single readings of the earlier runs scattered by 8 % rms.

Both bandwidth rows are met at every corner. The self-test row is missed at ff_0v735_m40c, where the fit at N = 6 reads one code high (see the note Self-test fit at N = 6 at the fast corner). That note traces the miss to the zero that the fit holds at the typical R C1, 38 % below the fast corner's own, and records a self-test at code 3 and a narrower gate, tried on the logic's self-test and the driver's prediction only. Attempt 1 stands as the last whole run at every corner. Its trims take their targets from the fit at N = 6 for N = 6 to 9, and still land within 8.6 to 9.5 MHz, since the target depends on the fitted tau_th / T_vco and not on the fitted gain.

A campaign before attempt 1, with the sweep but windows of 256 cycles, run directly on the parameters of build/sim/trim/base-tt (`python3 tb/logic/campaign.py`, folder build/sim/trim/camp1), trimmed 8.05 to 11.79 MHz at tt, with single readings from -7.6 to +7.5 % of the prediction. That led to the longer windows.

The self-test's miss at the fast corner was mended afterwards by reading the self-test at trim code 3. The note Self-test fit at N = 6 at the fast corner gives the campaign reruns at the three corners, in which every row of the model bench is met.
