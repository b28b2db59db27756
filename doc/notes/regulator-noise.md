# Regulator noise

The `reg` bench reads the regulator's output noise density at vreg with the transistor ring as its load, at the lightest load (band 0 at the window's bottom) and the heaviest (band 7 at its top). The row regulator_noise takes the worse of the two loads at 10 MHz and allows at most 5 nV/rtHz at every corner and temperature. This note describes how the bench reads the density, what it reads at two corners, and how the amplifier was sized for it.

## How the bench reads it

A running ring draws a current from vreg that swings over its cycle, so the operating point of the regulator and of the ring's own devices moves with it. The noise at vreg is then cyclostationary. Its time-averaged density is the mean of the densities at the bias points of one cycle, as long as the frequency of interest lies far below the ring's frequency. At 10 MHz against a ring at 0.56 to 5.3 GHz that holds with room to spare.

`regulator_noise.cycle_noise` (in `montile/regulator_noise.py`) makes two ngspice runs for each load.

1. The cycle run is the oscillator deck of the bench's other ring runs, with the five stage outputs saved as well. It runs for the settling time and three and a half cycles. The bench takes 16 bias points at even times over the last whole cycle between two rising edges of ck.
2. The noise deck holds phase0 to phase4 at each bias point with voltage sources that carry no AC value and add no noise. The regulator, vreg and the nodes inside the ring's stacks and load plates stay free. Each point's operating point therefore hands the regulator the current that the ring draws through its devices at that instant, read by a zero-volt meter. At each point the deck prints vreg and that current and runs `.noise` at vreg with the input at vctrl, at 1 and 10 MHz.

The bench averages the power, not the amplitude: the density it prints is the root of the mean of the squared densities over the 16 points. It also prints the average of every other point and the density at the ring's DC trip point (`oscillator.regulator_noise`, the run that gave the row before), so that you can compare them.

| Figure | Meaning |
|---|---|
| `noise_1mhz_nv`, `noise_10mhz_nv` | Cycle average over 16 points, worse of the two loads (the row regulator_noise takes the 10 MHz one) |
| `noise_1mhz_half_nv`, `noise_10mhz_half_nv` | Cycle average over every other point (8 points), worse of the two loads |
| `noise_1mhz_trip_nv`, `noise_10mhz_trip_nv` | Density at the ring's DC trip point, worse of the two loads |
| `noise_10mhz_light_nv`, `noise_10mhz_heavy_nv` | Cycle average at 10 MHz for each load |

A cycle run whose table is missing, has the wrong columns, holds a value that is not finite, or has fewer than two rising edges of ck after the settling time fails the bench. So does a noise deck that leaves out a point's table or its operating point.

The `model` bench runs the same two decks in its own run folder for its jitter estimate, at the band and lock vctrl that the logic left at N = 12, with the ring running at the carrier. There the noise deck sweeps from 10 kHz to 1 GHz at 10 points a decade instead of reading 1 and 10 MHz alone, and the estimate takes the average over the 16 points at every frequency of the sweep. The note The jitter estimate's regulator density gives its figures.

## Operating point check

The noise deck starts each operating point with gmin stepping (`noopiter`, see the section Run time). Without ngspice's first Newton stage, an operating point of the oscillator deck once landed on another valid DC solution, at ff_0v735_m40c, -40 C, band 0 at the window's bottom, with the ring's band decoder node any10_p1 and the bias splitter's copy3 0.63 V from their usual levels. So at every bias point the deck also prints the nodes that tell the intended solution from another, and the bench fails the run when one of them is out of place.

| Node | Intended level | Window |
|---|---|---|
| band2_n to band0_n, pair10, any10, off0 to off6 | vdd or 0, as the band code sets the decoder | the rail within 50 mV |
| load0 to load6, the plate switches' drivers | vreg or 0 | the rail within 50 mV |
| any10_p1, while band1 is low | vdd | vdd within 50 mV |
| copy3 of the bias splitter, where the regulator has one | the bottom of the copy stack | 5 to 80 mV |

The decoder's levels follow from the band code. Band k turns off the plates 0 to k - 1 (off0 to off(k - 1) high, their drivers low). A stack node such as any10_p1 has a defined level only while the device between it and its rail conducts, so it is checked only then. The `reg` bench feeds the regulator through the splitter, so its decks print copy3. The `model` bench's regulator takes its 10 uA directly and its decks print the decoder alone.

The windows come from the `reg` bench's cycle noise decks of the whole CI run of commit d4da10d, rerun by hand at every corner and temperature with the nodes printed (build/sim/jitterdensity/opcheck). Over both loads and all 16 points no decoder node lay more than 2.6 mV from its rail, and copy3 sat at 17 to 27 mV, within 1 mV of the splitter's input stack node in3. The other DC solution did not appear in these runs, nor in a rerun of the oscillator deck of that trial's corner with and without `noopiter` (build/sim/jitterdensity/altsolution), so the test of the check uses a real log of the noise deck with one point's any10_p1 and copy3 moved by 0.63 V, written by tests/cases/operating_point/make_logs.py. A point whose line is missing or can't be read fails the run as well.

The ring's own noise deck (`ring_noise.noise_deck`) makes the same check of the decoder at each of its 20 bias points, with an operating point of its own before the five `.noise` runs there. Each `.noise` solves its operating point again from the same start, and with these operating points added, the decks of the whole CI run of commit d4da10d at tt_0v70_25c (band 5), ss_0v665_125c (band 7) and ff_0v735_m40c (band 2) each wrote their 100 noise tables the same to the last digit, and no decoder node lay more than 0.24 mV from its rail (build/sim/jitterdensity/ringbias). The added operating points cost 4.4 s of the deck's 27 s of CPU there.

## Results

The figures come from the `reg` bench on the schematic, `signoff sim signoff/montile.toml reg --corner NAME --at temp=T -j 2`, in the run folders build/sim/regnoise/reg-tt-25-final (tt_0v70_25c, 25 C) and build/sim/regnoise/reg-ss-125-final (ss_0v665_125c, 125 C). The second is the corner and temperature with the highest density in the last run of every corner. Densities are in nV/rtHz.

| Corner, temperature | Load | Ring | Ring current over the cycle | Trip point, 1 / 10 MHz | Cycle average, 1 / 10 MHz | Spread of the points at 10 MHz |
|---|---|---|---|---|---|---|
| tt_0v70_25c, 25 C | light, band 0 at 0.385 V | 0.69 GHz | 53 to 220 uA | 3.37 / 3.30 | 3.25 / 3.18 | 3.16 to 3.20 |
| tt_0v70_25c, 25 C | heavy, band 7 at 0.595 V | 5.30 GHz | 288 to 802 uA | 3.30 / 3.22 | 3.19 / 3.10 | 3.08 to 3.13 |
| ss_0v665_125c, 125 C | light, band 0 at 0.380 V | 0.56 GHz | 67 to 191 uA | 4.65 / 4.52 | 4.38 / 4.26 | 4.22 to 4.30 |
| ss_0v665_125c, 125 C | heavy, band 7 at 0.555 V | 3.55 GHz | 216 to 501 uA | 4.32 / 4.19 | 4.16 / 4.03 | 4.00 to 4.06 |

The row regulator_noise is met at both points: 3.18 nV/rtHz at tt_0v70_25c and 25 C, and 4.26 nV/rtHz at ss_0v665_125c and 125 C, where the trip point read 4.52. The light load is the worse one at both. The cycle average lies about 4 to 6 % below the trip point's density, and the 16 points spread by less than 2 % about it, although the ring's current swings by a factor of about two to four over the cycle. vreg moves by 1 to 3 mV over the points.

A split by device at 10 MHz, run outside the bench at ss_0v665_125c, 125 C and the light load (build/sim/regnoise/try), shows why the points agree so closely. At the trip point and at four of the cycle's points the ring's own devices put less than 0.3 nV/rtHz on vreg, and the amplifier's mirror load (N9 and N10) is the largest source. The regulator's density at vreg is its amplifier's input noise times a closed-loop gain near one, and neither depends much on the ring's current. The split does not show which small-signal change puts the trip point 6 % higher. One difference that remains is that at the trip point the ring's nodes are free and its five stages sit at a high-gain equilibrium that the running ring never passes through.

## Bias points: 8 against 16

The average over every other point, 8 points a cycle, differs from the 16-point average by less than 0.003 % at both loads in both runs (4.26016 against 4.26017 nV/rtHz at ss_0v665_125c, 125 C, light load, and 3.18430 against 3.18432 at tt_0v70_25c, 25 C). The bench keeps 16, since the noise deck costs little, and prints the 8-point figure so that each run shows the check again.

## Limits of the method

- Each held point gives the regulator's pass device the current that the ring's devices draw at that instant. In the running ring most of that current's swing at the ring's frequency comes from the 65 pF on vreg, so the pass device's own bias swings less than the held points make it. The points span more than the real swing, which matters little here because the densities hardly move over them.
- The points are taken from a transient at the oscillator deck's step (60 steps a cycle, at most 10 ps), and the stage outputs between steps are interpolated on a straight line.
- Noise uses BSIM-CMG's default noise parameters, since the kit's cards set none, so every density here is an estimate.

## Run time

The two runs of both loads took 30 s of ngspice CPU in the run at tt_0v70_25c and 25 C (12.9 s light, 17.5 s heavy), whose whole bench took 333 s of CPU, and 27 s in the run at ss_0v665_125c and 125 C (13.9 and 13.1 s), whose whole bench took 290 s. The noise deck goes straight to gmin stepping (`noopiter`), where ngspice's first Newton iterations end anyway. Run outside the bench at tt_0v70_25c and 25 C (build/sim/regnoise/cpu-tt), that cut the light load's noise deck from 20.7 to 15.4 s of CPU and moved no density by more than 2e-8. The earlier runs build/sim/regnoise/reg-tt-25 and reg-ss-125, made without it, printed the same figures to the last digit. In the `model` bench at tt_0v70_25c, band 5 (build/sim/jitterdensity/tt), the cycle run took 4.1 s and the noise deck over its wider sweep 11.2 s of CPU, run by hand from the run folder.

## Sizing the amplifier for noise

### What failed

The first error amplifier (two stacked input devices of 32 fins each on a 40 uA tail, with a 48-fin PMOS mirror load) put 8.9 nV/rtHz on vreg at 10 MHz at tt_0v70_25c, 11.5 nV/rtHz at ss_0v665_125c and 7.2 nV/rtHz at ff_0v735_m40c. These come from `.noise` runs of the regulator loaded by the ring in band 5, with vctrl at 0.5 V, made outside the benches while the amplifier was being sized. Through the ring's gain of about 12 GHz/V that is several picoseconds of jitter, against the 1.2 ps that the jitter budget gives the regulator and a limit of 5 nV/rtHz at 10 MHz.

### Cause

The loop is a unity-gain follower with a bandwidth above 100 MHz, so at 10 MHz vreg carries the amplifier's input-referred noise. At 20 uA a side every device of the amplifier sits in weak inversion, where the mirror load's noise current equals the pair's, and the input noise voltage falls only as the square root of the pair current. Shrinking the load into strong inversion was tried first. With a 320 uA tail, a load of 24 to 32 fins a side (against 48 before at 20 uA) raised the mirror's source-gate voltage by 70 to 100 mV. At 0.665 V that left the pair too little headroom: the amplifier lost its gain, vreg sat 28 to 45 mV above vctrl and the noise rose to 10 to 16 nV/rtHz at ss_0v665_125c. A two-device stack of 2-fin loads drove the loop to its rail.

### Fix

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
