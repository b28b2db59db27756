# Self-test fit at N = 6 at the fast corner

## What failed

In the model bench run at ff_0v735_m40c of build/sim/trim/a1-ff, with the fit of the loop gain alone, the zero held at the design's and tau_th / T_vco from the two highest tones, the self-test read 15.09 MHz at N = 6 against the model's 12.88 MHz for the loop under test (+17.1 %). The row allows 15 %, and the fit of the earlier method read +3.0 % there (build/sim/lead/model-ff3). The fit at N = 12 read -4.1 %, and the trims at every N still landed between 8.61 and 9.96 MHz. Every figure is a model figure with parameters from the schematic.

## Cause

The logic's readings at N = 6 lay within 3.3 % of the driver's prediction for the model's loop at every tone. The fit still went one trim code high, with tau_th / T_vco 8 % low (0.098 against 0.106). At ff, N = 6 runs in band 0 with tau_th / T_vco near 0.1, so the quantisation error left in gated cycles nearly reaches tau_th by itself. The predicted readings at the tested code 6 then lie just below a plateau: from code 7 to 13 they stay at 0.055 to 0.059 at 1.95 MHz and at 0.063 at 10.74 MHz, and at codes 14 and 15 they fall to the floor (doc/plots/readings_by_code.png). A loop one code faster with a smaller tau_th / T_vco meets the three lower tones and 10.74 MHz about as well as the model's own loop, and misses only 19.53 MHz, by 7 %. Refits of the recorded readings with tau_th / T_vco from 19.53 MHz alone (+18.8 %) or with the misfit of all five tones (+15.0 %) did not remove the trade.

## Fix

Not fixed. A test at N = 6 with a trim code below the plateau (code 3 or 4 at ff), or a narrower gate that leaves less quantisation error in the counted cycles, would give readings that rise with the gain at the tested code. Neither was run.
