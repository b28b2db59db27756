# Regulator

The regulator (`regulator`) sets the ring's supply, vreg, equal to the loop filter's voltage, vctrl. It is a unity-gain error amplifier with an NMOS input pair, and it drives a PMOS pass device through two current mirrors. An 80 pF capacitor on vreg sets the loop's dominant pole and holds vreg still against the ring's switching current.

The error amplifier is a differential pair of stacked NMOS devices (4 fins by 8 fingers each) on a 40 uA tail, mirrored 1:4 from the 10 uA ibias input, with a wide PMOS mirror load (4 fins by 12 fingers). vreg goes to the pair's diode side and vctrl to its output side. The amplifier's output drives a PMOS common-source stage whose current flows into an NMOS diode. A 1:1 NMOS mirror of that diode sinks current from a PMOS diode, and the PMOS diode mirrors 1:32 into the pass device (4 fins by 64 fingers). The second stage and the amplifier's output are both referred to vdd, so a supply step moves them together and the pass device's drive changes little. Every node except vreg is low impedance or lightly loaded, so the loop behaves as a single pole at vreg up to its crossover.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vctrl` | input | Loop filter voltage, the set point |
| `vreg` | output | Ring supply, equal to vctrl within a few mV |
| `ibias` | input | 10 uA into the block, into a stacked NMOS diode (4 fins a device) |
| `vdd`, `vss` | supply | 0.7 V supply and ground |

The subcircuit line reads `regulator vctrl vreg ibias vdd vss`.

## Normal operation

vreg follows vctrl with a slope of one and an offset of +1 to +5 mV. The closed-loop bandwidth is 150 MHz to 1.1 GHz over the corners, far above the loop's 10 MHz, and after a 10 mV step of vctrl vreg settles within 2 % in 1.3 to 3.1 ns. Besides the ring's current, the regulator draws 63 uA of its own from vdd at tt_0v70_25c with the ring at 3.0 GHz.

## Input range and window

The regulator works where its tail device keeps at least 90 % of its current, vreg follows vctrl with a slope within 10 % of one, and a 1 % static supply step moves vreg by at least 33 dB less. The low edge, 0.39 to 0.41 V, is where the tail leaves saturation. The high edge is where vreg comes within about 100 mV of vdd and the rejection falls, 0.56 V at ss_0v665_125c and 0.60 to 0.63 V at the other corners. The usable vctrl window is this range within the pump's compliance, which `montile.oscillator.usable_window` finds.

The benches measure this range with band 7's transistor ring running on vreg while vctrl rises at two rates, at the supply and 1 % either side (see the note "Regulator input range with the ring running"). An earlier power-law load fitted to two ring runs is gone.

## Results

Every figure is from the reg bench on the schematic. Bandwidth, phase margin and rejection are the worst over the eight band loads at the window's top. The loop is broken at the feedback gates of the input pair, which draw no current, so voltage injection there gives the loop gain exactly.

| Corner | `bw_mhz` | `pm_deg` | `crossover_mhz` | `psrr_db` | `headroom_mv` | `input_low_v` | `input_high_v` | `settle_ns` |
|---|---|---|---|---|---|---|---|---|
| tt_0v70_25c | 502 | 74.1 | 333 | 34.2 | 105 | 0.400 | 0.595 | 1.47 |
| ss_0v665_125c | 149 | 85.4 | 123 | 32.6 | 104 | 0.400 | 0.560 | 3.07 |
| ff_0v735_m40c | 1124 | 64.3 | 654 | 33.5 | 111 | 0.395 | 0.625 | 1.33 |

These runs used the bench script with each corner's signoff header and the cells chargepump, regulator and ring, because the bench needs the pump for the window. They were not run at the other temperatures of each corner.

## Supply pushing

`benches/supply.py` (bench `supply`) holds vctrl at mid-window and steps vdd by 1 % either way in band 0 and band 4, with a fixed 1 ps step over ten cycles. It prints the worst pushing of the two bands and each band's own.

| Corner | `pushing_pct_per_pct` | `pushing_band0_pct_per_pct` | `pushing_band4_pct_per_pct` |
|---|---|---|---|
| tt_0v70_25c | 0.0094 | 0.0094 | 0.0088 |
| ss_0v665_125c | 0.017 | 0.017 | 0.016 |
| ff_0v735_m40c | 0.012 | 0.012 | 0.011 |

These are schematic figures from the same kind of run as the table above.

## Later change

The sizes and figures above are those of the first regulator, measured with a behavioural ring load. The error amplifier has since been scaled eight times for noise, a 150 uA standing sink keeps the crossover above 100 MHz at light load, the decoupling is 65 pF, and the bench loads the regulator with the running transistor ring. The notes Regulator noise and Regulator with the ring as its load have the sizes and figures now in force.
