# Transistor loop at every corner

## Runs

Each corner was run once with `signoff sim signoff/montile.toml loop --corner CORNER`, from the settled start described in the note Transistor loop: a settled start, and all three runs used the same netlists. Every figure below is from the schematic, and the model's trajectory is from `montile.plant.phase_step` with the blocks that `montile.characterise.measure` measured in the same run folder. The two-run method (behavioural oscillator and dividers for the settling, ten transistor cycles from lock) was not needed and was not run, because every corner settled on transistors within its 128 ns lock run.

| Figure | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c | Row |
|---|---|---|---|---|
| Start error | +117.5 ps | +116.2 ps | +118.9 ps | lock_start, at least 100 ps |
| Frequency error at the start | +32.1 ppm | -12.6 ppm | -42.7 ppm | |
| Settling into 20 ps | 32 ns | 32 ns | 32 ns | |
| Largest error over the hold window | 16.7 ps | 15.9 ps | 13.9 ps | lock_typical and lock_corners, at most 30 ps |
| Hold window | 24 edges | 24 edges | 24 edges | loop_settled, at least 20 |
| fb cycles of the wrong length, unmatched edges | 0 | 0 | 0 | loop_counts, none |
| ck over the hold window | 3.0008 GHz | 3.0006 GHz | 3.0007 GHz | |
| Power over the hold window | 1.20 mW | 1.14 mW | 1.38 mW | power, at most 13 mW at tt |
| Model against transistors | 2.9 % | 2.3 % | 4.6 % | model_agreement, at most 20 % |
| Band, trim code, preset vctrl | 6, 4, 470.97 mV | 7, 6, 490.32 mV | 3, 6, 501.30 mV | |
| CPU: preset runs, lock run, whole bench | 347 s, 1315 s, 1927 s | 264 s, 1000 s, 1500 s | 393 s, 1571 s, 2351 s | |

Start errors are signed, fb less ref, so a late feedback edge is positive. The signed error at every reference edge is in `phase_errors.txt` in the run folder, and both trajectories side by side in `model_errors.txt`. Power counts the 10 uA bias once, as the supply source carries it. The whole bench's CPU includes the operating point, the preset runs, the lock run and the block measurements for the model.

## Reading the trajectories

At every corner the error falls from about 118 ps to under 20 ps at the ninth reference edge (32 ns) and ends a few picoseconds negative, the static error of the pump's mismatch and the PFD's reset overlap (-6.8 ps tt, -3.7 ps ss, -8.9 ps ff at the last edge). The model follows the transistors within a few picoseconds over the whole run. It decays a little more slowly over the first ten edges, by up to 3.4 ps at tt and 5.4 ps at ff, and it ends 1 to 3 ps further negative, which sets its largest difference at ss (2.7 ps).

## Later change

The figures above are superseded. They come from the lock run that started from a trimmed preset and judged lock over the hold window after the settling point, which the note Lock figure that could not fail describes. The lock rows now read the settling run, and the model's agreement is its fitted loop gain (notes Loop lock in two runs and Model against the transistor loop by its gain).
