# Ring ISF from fewer kicks

## What failed

The ring's noise measurement in the `model` bench took 324 s of CPU at tt_0v70_25c, about a fifth of the bench. It kicked each of the five stage outputs at 20 phases and phase0 once more with twice the charge, 101 kicks in all, so the kick-free and the kicked transients each ran 53.6 ns at 1.65 ps. Once benches stopped sharing results, every `model` run measures the ring itself, the planted pump fault's three runs included.

## Cause

The kicks must follow each other at least a settled ck edge apart, so the transients grow with the number of kicks. Twenty phases a node were more than the ISF's shape needs, but the ISF was carried onto the 20 bias points of the `.noise` run by straight lines between the kicks, which needs dense kicks.

## Fix

Each stage output now takes 9 kicks and phase0 the doubled one, 46 kicks in one transient of 28.5 ns. Gamma is carried onto the 20 bias points by a Fourier series through the 9 kicks of each node (four harmonics), which keeps the plateaus of the ISF that straight lines cut short. The doubled kick still checks that the shift is linear in the charge.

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
