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

The `model` bench at ff_0v735_m40c (build/sim/benches/model-ff) printed no jitter, because the doubled kick moved ck only 1.819 times as far as its single twin, against 2 within 5 %. The ring ran in band 2 at 0.5356 V there. With the pair moved to the bias points' phase, as in the 101-kick measurement, the same point read 1.800 (single kick 206.7 fs, doubled 372.2 fs, build/sim/benches/scratch/isf_ff). The 101-kick measurement at the same point read 2.200 (build/sim/benches/scratch/isf_ff_old), so the number of kicks is not the cause. The kick of 0.2 fC was sized at 1.5 % of q_max in band 7, and the CI run of commit fdc5427 read 1.97 at ff in the band that it used then. The likely cause is that the doubled kick leaves the linear range in band 2 at the fast corner, which was not checked further. This is not mended, and the row jitter has no figure at ff until it is.
