# Model characterisation: pump deck too slow

## What failed

The first pump deck of `montile.characterise` held the two pumps that measure the current at every trim code and the six idle pumps that measure the presets, and stepped the trim code with `alter` and `op`. At tt_0v70_25c a single operating point of that deck took 16 s of CPU, and the sixteen codes would have taken over four minutes, the whole budget of the characterisation.

## Cause

The operating point of eight pumps, each with its bias amplifier and dump buffer, converged far more slowly than that of two. The same two pumps alone reach one operating point in 0.9 s, and the six preset pumps alone in 8 s. A DC sweep of the code through behavioural bit sources was no faster (24 s), because every step between codes changes a whole leg at once.

## Fix

The pump is measured by two decks, one with the two pumps stepped through the codes (about 15 s at tt_0v70_25c) and one with the six preset pumps (about 8 s). At ff_0v735_m40c the code deck still takes about 43 s, as each operating point goes through gmin stepping. Skipping gmin stepping (`gminsteps=0`) nearly halved the time at tt but failed to converge on one code at ff, and a DC sweep with smoothly ramped trim bits took as long, so neither is used.
