# The jitter estimate's regulator density

## What was wrong

The `model` bench's jitter estimate (`noise.estimate`) took the regulator's output noise at vreg from one `.noise` run at the ring's DC trip point, with every stage at its switching threshold. The running ring never rests there. The `reg` bench already reads the density as the average over 16 bias points of one cycle of the running ring (see the note Regulator noise), which lay 4 to 6 % below the trip point at its loads. The estimate's regulator share therefore erred high.

## Fix

`noise.regulator_spectrum` now calls `regulator_noise.cycle_noise`, the `reg` bench's code, in the model bench's own run folder (noise/regulator). The model bench reads nothing that the `reg` bench writes. The two decks run at the band and lock vctrl that the logic left at N = 12, with the ring running at the carrier.

1. The cycle run takes the regulator and the ring over the settling time and three and a half cycles, and gives the five stage outputs at 16 even times over the last whole cycle.
2. The noise deck holds the stage outputs at each point and runs `.noise` at vreg from 10 kHz to 1 GHz at 10 points a decade, the sweep that the trip-point run had.
3. The estimate takes the root of the mean square of the 16 densities at each frequency as the regulator's density.

The bench keeps all 16 points. The average over every other point differed from it by 0.004 % at 10 MHz in the run below, and the 16 points cost little.

Each operating point of the noise deck must also leave the ring's band decoder on the rails that the band code sets, or the run prints no estimate (see the note Regulator noise, section Operating point check).

## Runs

Both runs are the `model` bench at tt_0v70_25c on the schematic, `signoff sim signoff/montile.toml model --corner tt_0v70_25c -j 2`. The run before is the bench's run within the whole CI run of commit d4da10d. The run after is build/sim/jitterdensity/tt. Every noise figure uses BSIM-CMG's default noise parameters, since the kit's cards set none, and every jitter figure is an estimate from the linear loop model.

| Figure | Before, trip point | After, cycle average |
|---|---|---|
| Regulator density at 1 MHz (nV/rtHz) | 3.27 | 3.18 |
| Regulator density at 10 MHz (nV/rtHz) | 3.20 | 3.11 |
| `jitter_regulator_ps` | 1.029 | 1.000 |
| `jitter_rms_ps` | 2.383 | 2.371 |
| `jitter_ring_ps`, `jitter_pump_ps`, `jitter_resistor_ps`, `jitter_reference_ps` | 1.254, 0.422, 1.691, 0.105 | the same to the last printed digit |

Every other figure that the bench printed (`bw_min_mhz`, `bw_max_mhz`, `peaking_db`, `astar_max`, `relock_max_us`, `selftest_error_pct`) and the ring's noise figures came out the same to the last digit. The logic kept band 5 and trim code 6 at N = 12 in both runs, at vctrl 0.512 V.

Over 10 kHz to 125 MHz the cycle average lies 1.9 to 2.8 % below the trip point, less than the 4 to 6 % of the `reg` bench's loads. vreg moved from 0.5113 to 0.5128 V over the points, and the ring's current from 0.17 to 0.54 mA. Above about 250 MHz the cycle average rises above the trip point's density (1.7 times at 1 GHz), where the loop's transfer (K / f)^2 leaves the regulator no share of the jitter.

## Cost

Run by hand from the run folder, the cycle run took 4.1 s and the noise deck 11.2 s of ngspice CPU (build/sim/jitterdensity/cpu/cycle), against 1.0 s for the trip point's deck of the CI run (build/sim/jitterdensity/cpu/trip). The estimate thus costs about 14 s more CPU a corner, about 1 % of the bench's 1417 s of child CPU in the run after. The regulator runs beside the pump's noise run, so it adds little wall time.

## Not run

The bench was run at tt_0v70_25c only. The jitter figures at ss_0v665_125c and ff_0v735_m40c still come from runs that took the trip point's density.
