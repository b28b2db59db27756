# Ring oscillator

The ring (`ring`) is a five-stage inverter ring that runs on vreg, the regulator's output. Each stage is an inverter whose PMOS and NMOS are two-device stacks (4 fins by 20 fingers and 4 fins by 16 fingers a device), which doubles the channel length for lower flicker noise. The ring's frequency follows vreg, so the regulator and the ring together form the oscillator that the loop tunes through vctrl.

Each stage output carries a fixed base load of 12.6 fF and seven graded loads of 6.4 to 14.4 fF. A load is a capacitor from the stage output to a bottom plate, and an NMOS switch from that plate to vss. A 3-bit band code chooses how many loads are on. The switch gates are driven by inverters on vreg, so a closed switch has vreg at its gate and vdd never sets a band's charge. An open plate is held at vreg through 1 MOhm, so that it cannot swing below vss.

A tap inverter on vreg takes the ring's phase0 node to a level restorer. The restorer is an inverter on vdd, AC-coupled through 4 fF and biased at its own threshold through 500 kOhm, followed by an output inverter that drives `ck` at full vdd swing. Because the restorer is biased at its threshold, `ck`'s duty cycle depends little on vreg (47.6 to 49.6 % over the corners).

## Ports

| Port | Direction | Function |
|---|---|---|
| `vreg` | input | Ring supply from the regulator, 0.37 to 0.63 V over the window |
| `band2`, `band1`, `band0` | input | Band code, vdd-level logic, 7 is the fastest band |
| `ck` | output | Clock, full vdd swing, to the divider and the spine buffer |
| `vdd`, `vss` | supply | Supply for the decoder and the restorer, and ground |

The subcircuit line reads `ring vreg band2 band1 band0 ck vdd vss`.

## Band code

The decoder on vdd turns the code into seven thermometer lines, and each line's vreg inverter drives one load in every stage. Load j is on when the band is j or lower, so band 7 has no loads on and band 0 has all seven. The loads are graded so that adjacent bands differ by about 16 % in frequency at mid-window.

| Band | Loads on | Mid-window frequency at tt_0v70_25c (GHz) |
|---|---|---|
| 0 | 0 to 6 | 1.33 |
| 1 | 1 to 6 | 1.54 |
| 2 | 2 to 6 | 1.79 |
| 3 | 3 to 6 | 2.09 |
| 4 | 4 to 6 | 2.44 |
| 5 | 5 and 6 | 2.85 |
| 6 | 6 | 3.34 |
| 7 | none | 3.94 |

These come from the vco bench at tt_0v70_25c, 25 C, on the schematic, with vctrl at 0.4975 V.

## Normal operation

You tune the ring through vctrl, which the regulator copies to vreg. Over the usable window each band tunes by a factor of 1.8 to 2.8, so adjacent bands overlap by 50 % or more, and the band search leaves the loop within half a band step of mid-window. The oscillator gain is 3.1 to 4.7 f0 per volt of vctrl averaged over the window, over every corner and temperature, well above the 2.5 f0/V that the architecture assumed. The ring's own slope at vreg of 0.40 to 0.60 V on LVT devices is that steep, and the regulator adds no gain. Derive the loop filter from the gain that the benches measure.

At 3.0 GHz at tt_0v70_25c the band search picks band 5, vctrl is 0.510 V and the local gain is 11.8 GHz/V. The ring and regulator then draw 0.44 mA from vdd (0.31 mW), of which 0.37 mA flows through vreg into the ring.

## Band changes

The benches start the ring from one defined state (phase0 low, phase1 high) so that every run settles the same way. After a band change, a load whose switch has just opened settles to vreg with a time constant of 5 to 20 ns, within the band search's 50 ns of settling.

## Highest frequency

Band 7 at the top of the window runs at up to 7.7 GHz at ff_0v735_m40c, -40 C. If vctrl rails, vreg can rise to about 100 mV below vdd and the ring runs a little faster still. The divider must count at that rate.

## Results

Every figure is from the vco bench (`signoff sim` at each corner and temperature) on the schematic, with the window from the pump's compliance and the regulator's input range. `f_low_ghz` is band 0 at the window's low edge and `f_high_ghz` band 7 at its high edge.

| Corner, temperature | Window (V) | `f_low_ghz` | `f_high_ghz` | `overlap_min_pct` | `gain_min_f0_per_v` | `tuning_min_ratio` | `ck_duty_pct` |
|---|---|---|---|---|---|---|---|
| tt_0v70_25c, -40 C | 0.405 to 0.600 | 0.733 | 5.89 | 117 | 4.37 | 2.55 | 48.1 |
| tt_0v70_25c, 25 C | 0.400 to 0.595 | 0.768 | 5.40 | 95 | 3.94 | 2.28 | 48.3 |
| tt_0v70_25c, 125 C | 0.385 to 0.580 | 0.838 | 4.90 | 69 | 3.31 | 1.97 | 48.5 |
| ss_0v665_125c, -40 C | 0.420 to 0.580 | 0.575 | 4.40 | 86 | 4.70 | 2.23 | 47.6 |
| ss_0v665_125c, 25 C | 0.415 to 0.575 | 0.589 | 4.02 | 70 | 4.23 | 2.04 | 47.9 |
| ss_0v665_125c, 125 C | 0.400 to 0.560 | 0.629 | 3.67 | 51 | 3.54 | 1.80 | 48.1 |
| ff_0v735_m40c, -40 C | 0.395 to 0.625 | 0.969 | 7.70 | 144 | 3.94 | 2.79 | 48.6 |
| ff_0v735_m40c, 25 C | 0.390 to 0.620 | 1.028 | 7.07 | 117 | 3.58 | 2.47 | 48.8 |
| ff_0v735_m40c, 125 C | 0.370 to 0.605 | 1.102 | 6.38 | 90 | 3.07 | 2.16 | 48.9 |

Each run takes 95 to 155 s of CPU. The tuning curves at tt_0v70_25c are plotted in `doc/plots/tuning_tt.png` by `scripts/plot_tuning.py`, from the `tuning.csv` that the bench leaves in its run folder.

## Later change

The figures above predate the junction areas. The base load of each stage is now 10.6 fF, down from 12.6 fF, which won back the top band at the slow corner and 125 C. The note Ring margins with junction areas has the figures now in force.
