# Ring ISF from fewer kicks

## What failed

The ring's noise measurement in the `model` bench took 324 s of CPU at tt_0v70_25c, about a fifth of the bench. It kicked each of the five stage outputs at 20 phases and phase0 once more with twice the charge, 101 kicks in all, so the kick-free and the kicked transients each ran 53.6 ns at 1.65 ps. Once benches stopped sharing results, every `model` run measures the ring itself, the planted pump fault's three runs included.

## Cause

The kicks must follow each other at least a settled ck edge apart, so the transients grow with the number of kicks. Twenty phases a node were more than the ISF's shape needs, but the ISF was carried onto the 20 bias points of the `.noise` run by straight lines between the kicks, which needs dense kicks.

## Fix

Each stage output now takes 9 kicks, and phase0 a single and a doubled kick where it falls through mid-swing, on the 20-point grid of the bias points as before, 47 kicks in one transient of 28.5 ns. Gamma is carried onto the 20 bias points by a Fourier series through the kicks of each node (four harmonics), which keeps the plateaus of the ISF that straight lines cut short. The doubled kick still checks that the shift is linear in the charge.

Scratch runs of `ring_noise.measure` in band 6 at 0.4751 V (3.00 GHz), tt_0v70_25c and 25 C, on the schematic (build/sim/benches/scratch/isf_old and isf_new) compare the two. Every figure rests on BSIM-CMG's default noise parameters, since the kit's cards set none, and the phase noise is an estimate.

| Figure | 101 kicks | 46 kicks, Fourier series | 46 kicks, straight lines |
|---|---|---|---|
| Free-running S_phi at 1 MHz | 2.943e-9 rad^2/Hz | 3.024e-9 rad^2/Hz (+2.8 %) | 2.687e-9 rad^2/Hz (-8.7 %) |
| Free-running S_phi at 10 MHz | 2.787e-11 rad^2/Hz | 2.852e-11 rad^2/Hz (+2.3 %) | 2.547e-11 rad^2/Hz (-8.6 %) |
| Gamma_rms of the five nodes | 0.411 to 0.424 | 0.404 to 0.431 | 0.383 to 0.402 |
| Gamma's mean of the five nodes | 0.018 to 0.023 | 0.002 to 0.035 | 0.002 to 0.034 |
| Doubled kick's shift over the single kick's | 2.033 | 1.980 | 1.980 |
| CPU of the measurement | 324 s | 230 s | 230 s |

The ring's share of the jitter follows the square root of S_phi, so it moves by about 1.3 %. Gamma's mean scatters more between nodes with 9 kicks, which moves the flicker part by 10 %, but flicker is about 6 % of S_phi at 1 MHz. The `.noise` run at the 20 bias points is unchanged and now takes a larger share of the CPU.

The table's 46 kicks struck the doubled pair at the nearest of the nine kick phases. The measurement in use, with its pair at the bias points' phase (build/sim/benches/scratch/isf_tt47), gave S_phi of 3.020e-9 rad^2/Hz at 1 MHz and 2.849e-11 rad^2/Hz at 10 MHz, a doubled kick 2.039 times as far as its twin at 0.90 of a period, and 192 s of CPU.

The `model` bench at tt_0v70_25c with 46 kicks (build/sim/trim/a1-tt) gave 2.38 ps of random jitter at 3.0 GHz, an estimate, the same as the CI run of commit fdc5427, with the ring's share at 1.25 ps.

## Linearity at the fast corner

### What failed

The `model` bench at ff_0v735_m40c (build/sim/trim/a1-ff) printed no jitter, because the doubled kick moved ck only 1.819 times as far as its single twin, against 2 within 5 %. The ring ran in band 2 at 0.5356 V there. With the pair moved to the bias points' phase the same point read 1.800 (single kick 206.7 fs, doubled 372.2 fs, build/sim/benches/scratch/isf_ff), and the 101-kick measurement read 2.200 (build/sim/benches/scratch/isf_ff_old).

### Cause

The ratio did not come from the ring. It came from comparing the kicked run with a kick-free run that lacked the kick sources. Each kick's current source adds breakpoints at the corners of its pulse, and ngspice shortens its steps around every breakpoint. The trapezoidal rule's phase error per period depends on the steps, so each group of shortened steps moves every later ck edge of the kicked run by a few femtoseconds against the kick-free run, whatever the charge.

In band 2 at ff_0v735_m40c and 0.5356 V, on the schematic, the runs in build/sim/isf (folder in brackets) show this as follows.

| Run | Single kick | Doubled kick | Ratio |
|---|---|---|---|
| 47 kick sources at zero charge against the kick-free run (zero) | +12.3 fs | -16.5 fs | none |
| Kicked run against the kick-free run, 1.646 ps step, as measured before the mend | 206.7 fs | 372.2 fs | 1.800 |
| Same kicked run against the zero-charge run (zero) | 194.4 fs | 388.6 fs | 1.999 |
| Kicked against kick-free, both at 0.823 ps (fine) | 189.4 fs | 376.8 fs | 1.989 |

The zero-charge sources alone read "shifts" from -19.4 to +19.7 fs over the 47 kicks, 12.9 fs rms. That is 6 to 10 % of a single kick's shift in band 2, where the node's q_max of 35.8 fC makes 0.2 fC a kick of 0.56 %, against 1.2 % of 16.8 fC in band 7 at ss_0v665_125c. A ladder of kicks of 0.1, 0.2 and 0.4 fC on phase0 at the pair's phase, each 8 periods after the last (ladder), moved ck by 93, 190 to 194 and 369 to 391 fs against the kick-free run, in proportion to the charge within that scatter. So the ring is linear there, and the kick of 0.2 fC is not too large for band 2. Halving the step brought the ratio to 1.989, but doubles the steps of both transients.

### Fix

`ring_noise.measure` now compares the kicked run with a blank run that carries the same kick sources at zero charge, so both runs take the same steps and differ only by the charge. Since the blank run must know the kicks' times before it starts, a short kick-free run to 12 periods past the first kick fixes them on its own ck edges and, beyond its end, on a straight line through its last 8 periods. The kicks keep 8 % of a period from those edges, which covers the extrapolation's error and costs the runs no length, and the bias points of the `.noise` run come from the blank run's last period. The measurement fails when the blank run's edges stray from the planned ones by more than 6 % of a period.

The period still lengthens slowly after the first kick, so the extrapolation needs a late fit. A line over 16 periods from 1 ns on missed the blank run's edges by 20 ps at 28 ns in band 2 at ff_0v735_m40c (ff_band2_fit16). With the short run ending 8 periods past the first kick and a gap of 6 %, the lines stayed within 2.1 ps at ff, 5.3 ps at tt and 11.7 ps at ss, against 13 ps allowed (ff_band2_plan8, tt_band5_plan8, ss_band7_plan8). Those three runs read ratios of 1.969, 1.988 and 2.034. With the short run ending 12 periods past the first kick and a gap of 8 %, the final runs below stayed within 0.9 ps at ff, 2.7 ps at tt and 6.6 ps at ss, against 20 ps allowed. A run at ff that planned on the line alone, and so struck its first kick at 6.3 ns, read 1.990 (ff_band2_plan12_late).

The table compares the mended measurement with the runs before it at each corner's N = 12 point, on the schematic. Every noise figure rests on BSIM-CMG's default noise parameters, since the kit's cards set none, and the phase noise is an estimate. The runs before the mend are the 46-kick measurement in the `model` bench's runs build/sim/trim/a1-tt and a1-ss, and at ff the 47-kick measurement of build/sim/benches/scratch/isf_ff read back past its failed check.

| Corner, band, vctrl | Run | Ratio | S_phi at 1 MHz | S_phi at 10 MHz | CPU |
|---|---|---|---|---|---|
| ff_0v735_m40c, band 2, 0.5356 V | before | 1.800 (fails) | 1.253e-9 rad^2/Hz | 1.115e-11 rad^2/Hz | not printed |
| ff_0v735_m40c, band 2, 0.5356 V | mended (ff_band2) | 2.037 | 1.223e-9 rad^2/Hz | 1.087e-11 rad^2/Hz | 255 s |
| tt_0v70_25c, band 5, 0.5116 V | before | 1.9855 | 2.175e-9 rad^2/Hz | 2.005e-11 rad^2/Hz | 235 s |
| tt_0v70_25c, band 5, 0.5116 V | mended (tt_band5) | 2.028 | 2.203e-9 rad^2/Hz | 2.031e-11 rad^2/Hz | 253 s |
| ss_0v665_125c, band 7, 0.4993 V | before | 2.0253 | 3.317e-9 rad^2/Hz | 3.118e-11 rad^2/Hz | 213 s |
| ss_0v665_125c, band 7, 0.4993 V | mended (ss_band7) | 2.030 | 3.304e-9 rad^2/Hz | 3.106e-11 rad^2/Hz | 266 s |

The short run covers 9 ns, near a third of one transient, and both transients run 29.0 ns against 28.5 ns before. The CPU figures come from a machine that ran six to eight other jobs beside these runs, and the same measurement took 179 s at ff and 188 s at tt in the plan8 runs, against 255 s and 253 s in the final runs with a short run longer by 1.3 ns, so they scatter by a third with the load. The 235 s before the mend at tt were taken by the 46-kick measurement, and the 47-kick measurement took 192 s in band 6 (isf_tt47 above).

Against a blank run the ratio at ff read from 1.968 to 2.037 over five placements of the kicks a few picoseconds apart, so a scatter of about 2 % remains, which the steps that ngspice cuts around each kick's own current leave. The check keeps 3 of its 5 % there. The whole `model` bench was not run with the mend, so the row jitter at ff_0v735_m40c has no figure from it yet.
