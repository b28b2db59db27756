# Time-domain plant against the linear model on a phase step

## What was seen

For a 100 ps phase step at N = 12 and trim code 6, with the parameters of the model bench run at tt_0v70_25c (`default_parameters()`, run folder build/sim/model/model-tt), the time-domain plant corrects the error one reference cycle sooner than the linear model, whose PFD is a half-period delay: 100, 83.1, 65.1, 49.7 ps at the first four reference edges against 100, 97.5, 81.5, 62.7 ps. The linear model's step response was computed with a sixth-order Pade form of the delay. After the first few cycles both decay at the same rate, and the largest difference over 120 cycles is 15 ps (2.6 ps rms). At code 0 the largest difference is 4.0 ps, at code 15 it is 26 ps.

## Cause

The plant pumps charge during the cycle in which the error arises, so the next feedback edge already moves. The half-period delay spreads that one-cycle action over the whole period, which is the usual continuous-time approximation of a sampled phase detector and holds well only far below the reference.

## What follows

Both models are kept as they are. The linear model gives the bandwidth, peaking and phase margin rows, as the specification's model rows ask. The plant is what the logic runs around, so the self-test's readings carry this difference, and the self-test row compares the driver's fit of those readings with the linear model's H.
