# Self-test fit that moves with a femtosecond

## What failed

The driver's fit of the same five readings at N = 6 gave 10.76 MHz with the parameters of the model bench's run in build/sim/runs/model-tt3, and 11.25 MHz with those of the run in build/sim/runs/model-tt. The two parameter sets differ only in the low preset, the preset resistance and the PFD delay, by 1e-19 s. With the first set and the PFD delay raised by 0.1 fs, the fit gave 11.23 MHz again. The self-test error at tt_0v70_25c moved from 1.7 to 6.4 %, and the trim at N = 7 from code 6 to code 4.

## Cause

The first fit of the held crossings ends at nearly the same point in both cases (log loop gain 33.657 against 33.660, log tau_th/T_vco -2.099 against -2.101). The Nelder-Mead polish that follows, on a cost with steps from the readings' whole counts, then walks to different points (log tau_th/T_vco -1.985 against -2.028), and the second ends at a larger misfit, 0.037 against 0.031. Nine polish starts in place of three, or 400 evaluations in place of 120, gave the same answers, so the polish finds a different local minimum rather than stopping early.

## Fix

Not fixed. The self-test rows still hold at tt_0v70_25c (6.4 % against 15 %), but the fit's answer, and with it the trim codes, can move by several percent with a change in the parameters far below their accuracy. A fit that searches the cost's steps more widely, for example over a grid of tau_th/T_vco, is the next thing to try, and would bear on the open bandwidth row as well.

## Later fit

The fit now holds the zero at the design's, sets tau_th / T_vco from the two highest tones for each trial loop gain, and scans the gain alone over a fixed grid before a bounded refinement, with no Nelder-Mead polish (see the note Self-test readings that step with the loop gain). The two parameter sets above were not refitted with it.
