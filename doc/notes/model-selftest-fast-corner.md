# Self-test fit at N = 6 at the fast corner

## What failed

In the model bench run at ff_0v735_m40c of build/sim/trim/a1-ff, with the fit of the loop gain alone, the zero held at the design's and tau_th / T_vco from the two highest tones, the self-test read 15.09 MHz at N = 6 against the model's 12.88 MHz for the loop under test (+17.1 %). The row allows 15 %, and the fit of the earlier method read +3.0 % there (build/sim/runs/model-ff3). The fit at N = 12 read -4.1 %, and the trims at every N still landed between 8.61 and 9.96 MHz. Every figure is a model figure with parameters from the schematic.

## Cause

The fit holds the zero at the typical 1/(2 pi R C1), 0.657 MHz, but R and C1 move with the corner. In the parameters of build/sim/trim/a1-ff, R is 1572.5 Ohm and C1 is 111.35 pF, so the loop's own zero lies at 0.909 MHz, 38 % above the held one (0.497 MHz at ss_0v665_125c, 0.657 MHz at tt_0v70_25c). The fit absorbs the zero's error in the loop gain and in tau_th / T_vco. How much gain it takes depends on how steeply the readings rise with the gain, and at ff the readings at the tested code 6 lie just below a plateau: from code 7 to 13 they stay at 0.055 to 0.059 at 1.95 MHz and at 0.063 at 10.74 MHz (doc/plots/readings_by_code.png).

You can see the split with the driver's own prediction. Predict the readings for the model's loop at a code on the parameters of a run, with the fit's registers and no scatter, and fit them with `driver.fit`. The results are model figures, with parameters from the schematic, in the tables below.

| Readings fitted at N = 6 | Code 3 | Code 6 |
|---|---|---|
| tt_0v70_25c, build/sim/trim/a1-tt | -0.2 % | -0.3 % |
| ss_0v665_125c, build/sim/trim/a1-ss | +2.5 % | +6.5 % |
| ff_0v735_m40c, build/sim/trim/a1-ff | -4.5 % | +12.2 % |
| ff_0v735_m40c, fit holding the corner's R and C1 | -0.2 % | +0.2 % |

| Readings fitted at N = 12 | Code 3 | Code 6 |
|---|---|---|
| tt_0v70_25c | -0.3 % | -0.4 % |
| ff_0v735_m40c | -4.1 % | -6.0 % |

The prediction at N = 12 at ss_0v665_125c was not run.

With the corner's own R and C1, the fit at ff reads the model's loop within 0.2 %, so the plateau alone does not mislead it. The held zero's spread costs up to 12 % at ff, where the review of readings that step and a free zero expected about 3 %. The logic's scatter added another 5 % in build/sim/trim/a1-ff.

## Candidates tried

A self-test read at trim code 3 cuts the bias of the predicted readings to 4.5 % or less at every corner. The self-test parts of the logic campaign (`tb/logic/campaign.py` on each run's parameters) were run on a copy of the logic bench whose self-test writes code 3 into the table entry of the tested N before it reads. These parts were stopped after the fits, so no trim or relock ran. They are model figures, with the logic's readings and the driver's fit.

| Corner | N = 6, read (model) | N = 12, read (model) | Worst | At code 6 in the same corner's run | Run folder |
|---|---|---|---|---|---|
| tt_0v70_25c | 6.79 (6.98) MHz, -2.7 % | 6.50 (6.26) MHz, +3.8 % | 3.8 % | 1.9 % | build/sim/selftest/camp-tt-code3 |
| ss_0v665_125c | 8.99 (8.44) MHz, +6.5 % | 6.58 (6.57) MHz, +0.2 % | 6.5 % | 3.9 % | build/sim/selftest/camp-ss-code3 |
| ff_0v735_m40c | 8.59 (8.52) MHz, +0.8 % | 4.78 (5.31) MHz, -10.0 % | 10.0 % | 17.1 % | build/sim/selftest/camp-ff-code3 |

Code 3 meets the row at every corner in these parts, but it moves the worst case to N = 12 at ff and leaves 5 % of margin. It also costs the tt and ss corners some of theirs. No whole model bench ran with it.

A gate of 1/64 VCO cycle, with windows of 1024 cycles so that the count threshold of 64 still stands for the same number of gated cycles, was tried on the predicted readings only. At ff and code 6 it read +8.6 % at N = 6 and -4.6 % at N = 12. That lowers the bias at N = 6 from 12.2 % but leaves most of it, since the bias comes from the zero.

## Fix

The self-test now reads at trim code 3 at every N and corner (`SELFTEST_CODE` in tb/logic/campaign_cases.py, which writes the searched band with code 3 into the table before the readings). At code 3 the readings at N = 6 still rise with the gain at the fast corner, so the trade between the gain and tau_th / T_vco that the held zero feeds is far smaller there. The design's zero stays held, and its spread still costs a few per cent at the slow and fast corners.

A zero fitted within the spread of R C1 (0.756 to 1.384 times the design's) was tried first on the recorded readings of build/sim/trim/a1-ff. It read +17.1 % at N = 6 as well, because a tilt of a few per cent across the readings outweighed the zero's signature, and the recorded readings chose the design's zero (scripts and figures in build/sim/zero).

The logic campaign was rerun with code 3 on the parameters of the three model bench runs of attempt 1 (`python3 tb/logic/campaign.py`, folders build/sim/runs/code3/tt, ss and ff), and the bench's own row functions read the results. These are model figures with parameters from the schematic, from campaign reruns on recorded parameters, not from whole model bench runs.

| Corner | Self-test error (N = 6, N = 12) | Bandwidth after trim | Peaking | A* at N0 = 12 | Relock |
|---|---|---|---|---|---|
| tt_0v70_25c | 3.9 % (-2.7, +3.8) | 9.82 to 10.65 MHz | 0.63 dB | 0.171 | 2.18 us |
| ss_0v665_125c | 6.5 % (+6.5, +0.2) | 9.31 to 11.26 MHz | 0.56 dB | 0.243 | 2.28 us |
| ff_0v735_m40c | 9.9 % (+0.8, -10.0) | 8.85 to 10.98 MHz | 0.88 dB | 0.136 | 2.46 us |

Every row of the model bench is met there. The worst self-test error moved to N = 12 at the fast corner, with 5 % of margin left, and the errors at tt and ss grew from 1.9 and 3.9 % at code 6. A tone near the zero, or a measurement of R C1 against the reference, would remove the held zero's error itself. Neither is built.
