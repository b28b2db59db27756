# Regulator noise

## What failed

The first error amplifier (two stacked input devices of 32 fins each on a 40 uA tail, with a 48-fin PMOS mirror load) put 8.9 nV/rtHz on vreg at 10 MHz at tt_0v70_25c, 11.5 nV/rtHz at ss_0v665_125c and 7.2 nV/rtHz at ff_0v735_m40c. These come from `.noise` runs of the regulator loaded by the ring in band 5, with vctrl at 0.5 V, made outside the benches while the amplifier was being sized. Through the ring's gain of about 12 GHz/V that is several picoseconds of jitter, against the 1.2 ps that the jitter budget gives the regulator and a limit of 5 nV/rtHz at 10 MHz.

## Cause

The loop is a unity-gain follower with a bandwidth above 100 MHz, so at 10 MHz vreg carries the amplifier's input-referred noise. At 20 uA a side every device of the amplifier sits in weak inversion, where the mirror load's noise current equals the pair's, and the input noise voltage falls only as the square root of the pair current. Shrinking the load into strong inversion was tried first. With a 320 uA tail, a load of 24 to 32 fins a side (against 48 before at 20 uA) raised the mirror's source-gate voltage by 70 to 100 mV. At 0.665 V that left the pair too little headroom: the amplifier lost its gain, vreg sat 28 to 45 mV above vctrl and the noise rose to 10 to 16 nV/rtHz at ss_0v665_125c. A two-device stack of 2-fin loads drove the loop to its rail.

## Fix

The amplifier keeps its topology and the current densities of the first design, scaled by eight:

| Device | First design | Now |
|---|---|---|
| Bias diode (two-device stack) | 4 fins x 1 | 4 fins x 2 |
| Tail (two-device stack) | 4 fins x 4, 40 uA | 4 fins x 64, 320 uA |
| Input pair, each side (two-device stack) | 4 fins x 8 | 4 fins x 64 |
| Mirror load, each side | 4 fins x 12 | 4 fins x 96 |
| PMOS diode into the pass device | 4 fins x 2 | 4 fins x 4 |
| Pass device | 4 fins x 64 | 4 fins x 128 |
| Standing load on vreg (two-device stack) | none | 4 fins x 30, 150 uA |
| Decoupling | 80 pF | 65 pF |

Because the densities are unchanged, the mirror's drop and the amplifier's output level are as before, and the second stage (N11) needs no change. The tail mirror runs at half the old density, which moves the window's low edge down by 15 mV. The larger pass device keeps the window's top edge where it was with the standing current added.

An RC filter on the tail's gate was tried as well, since in the first scaled design the bias diode's noise, 32 times larger in the tail, reached vreg through the pair's imbalance. Once the amplifier was balanced it made no difference (4.48 against 4.50 nV/rtHz at ss_0v665_125c, band 0), and it made the operating point fail at -40 C (see the note on the regulator's operating point), so it was removed.

The regulator now draws about 0.5 mA of its own (tail 320 uA, standing load 150 uA, drive about 30 uA), which is about 0.35 mW, well within the 3.0 mW that the budget gives the ring and regulator together.

The noise figures are `.noise` results with the model's default noise parameters, because the kit's cards set none. The results of the `reg` bench at every corner are in the note on the regulator with the ring as its load.
