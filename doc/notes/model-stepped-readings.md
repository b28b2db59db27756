# Self-test readings that step with the loop gain

## What failed

A reading counts late edges only in cycles whose quantisation error lies inside the gate of 1/32 VCO cycle, and averages eight windows whose first accumulator starts 1/16 apart. With an input near 1/2, the cycles that pass the gate fall at tone phases that the amplitude and the seed fix, and with whole tone periods in a window the same phases repeat in every period. The expected count then rises with the loop gain in a few large steps. The driver's prediction with the typical parameters (`default_parameters()`) showed it. At N = 6 the reading at 3.91 MHz stood at 510 to 513 codes from trim code 10 to 14, and at 10.74 MHz at 453.6 to 456.5 from code 1 to 4. Over codes 0 to 12 at the three lowest tones, the predicted readings departed from a smooth curve by 3.8 % rms in log A*, against a code step of 4 to 19 %.

The fit left the zero free as well, although no tone from 2 to 20 MHz resolves it, and it took the loop gain, the zero and tau_th / T_vco together from readings whose steps let it trade one for another (see the note Self-test fit that moves with a femtosecond).

## Cause

Eight fixed offsets give eight fixed sets of gated cycles. A change of loop gain moves the error of every gated cycle a little, and the count changes only when one of a few clusters of equal tone phase crosses tau_th.

## Fix

- The modulator adds `sweep` / 4096 to a tone's input, and the logic ties `sweep` to 8. The first accumulator's offset then turns by 1/512 a cycle, half a cycle in every 256 reference cycles, and the gated cycles fall at every phase of the tone. The loop follows the small frequency offset of fref / 512 with no phase error. The sum saturates just below one, which only amplitudes above 0.498 reach.
- The driver predicts each reading with the same sweep, from 32 accumulator offsets over half a cycle, and the modulator's testbench checks the swept sequence bit for bit against its own model (cases `tone_swept_*`). The divider_mash bench leaves `sweep` at 0, so its sequence is unchanged.
- The fit holds the zero at the design's 1/(2 pi R C1), takes tau_th / T_vco from the two highest tones for each trial loop gain, and fits the loop gain alone to the lower tones.
- The fit's and the trim's windows are 512 cycles with a count threshold of 64, twice the gated cycles of a 256-cycle window.

With the sweep and 32 offsets, the departure from a smooth curve fell to 1.9 % rms, and the predicted readings at 1.95, 3.91 and 5.86 MHz rise at every code step from 0 to 12 at N = 6 and 12. With eight offsets in the prediction, sweeps of 1, 3, 5, 8, 13 and 16 gave 2.3 to 2.9 %, and 8 was kept because it takes a 256-cycle window through exactly half a cycle. These figures come from the driver's prediction alone, with the fit's registers of window 256 and threshold 32. At 10.74 and 19.53 MHz the readings do not rise steadily with the gain, because there |1 - H| lies near 1 and its peaking moves the wrong way as the gain grows. Those tones only set tau_th / T_vco.

The readings against the code at N = 6 and 12 at each corner are in doc/plots/readings_by_code.png, made by `scripts/readings_by_code.py` from the model bench runs named in the plot's section of Loop model.
