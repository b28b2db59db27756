# Charge pump and loop filter

The charge pump (`chargepump`) turns the PFD's up and down requests into current pulses on the control voltage `vctrl`. It is a current-steering pump. Its up source (PMOS) and down sink (NMOS) run all the time, and a pair of switches on each steers the current either to `vctrl` or to a dump node. A unity-gain replica buffer holds the dump node at `vctrl`, so each source sees the same voltage whichever way it is steered and no charge is shared when it switches.

The loop filter (`loopfilter`) is a series resistor R and capacitor C1 from `vctrl` to ground with a shunt capacitor C2 on `vctrl`, all ideal elements scaled by `res_spread` and `cap_spread`.

## Ports

| Port | Direction | Function |
|---|---|---|
| `up`, `upb` | input | Up request and complement from the PFD |
| `dn`, `dnb` | input | Down request and complement from the PFD |
| `trim3` to `trim0` | input | Current code, binary, static |
| `preset1`, `preset0` | input | Preset code, static during a band-search trial |
| `vctrl` | inout | Pump output and filter node |
| `ibias` | input | 10 uA bias current flowing into the pin |
| `vdd`, `vss` | supply | 0.7 V supply and ground |

The subcircuit lines read `chargepump up upb dn dnb trim3 trim2 trim1 trim0 preset1 preset0 vctrl ibias vdd vss` and `loopfilter vctrl vss`. Connect the PFD's outputs to the pump's ports of the same names.

## Current and trim

The pump current is (code + 4) x 2.5 uA, from 10 uA at code 0 to 47.5 uA at code 15. Each side has a base leg of four 2.5 uA units that is always on and four binary legs of one, two, four and eight units. A leg is turned off by switching its gate from the bias to the rail, so the trim costs no headroom. The NMOS unit is a self-biased cascode (a 16-fin device over a 4-fin device with one gate), which holds the down current down to about 0.1 V. The PMOS unit is a stack of two 8-fin devices.

| Code | 0 | 4 | 6 | 8 | 12 | 15 |
|---|---|---|---|---|---|---|
| Ideal current (uA) | 10 | 20 | 25 | 30 | 40 | 47.5 |

The bench prints the measured current at every code (`current_code0_ua` to `current_code15_ua`) at each corner.

## Matching

A replica branch of eight units, with its switches scaled to code 6, carries the up and down currents into one node. A bias amplifier holds that node at `vctrl`, which forces the replica's up current to equal its down current at the voltage that the main legs see. The amplifier has an NMOS and a PMOS input pair, so it works from about 0.1 V to the top of the window. Its output current goes into the up legs' bias diode and, one eighth as strong, into the down legs' bias through an 8 kOhm resistor. In the middle of the window the up side does the matching. At the window's top, where the up source runs out of headroom, the down current follows it down, and at the bottom the up current follows the down current. The up and down currents therefore stay within about 2.5 % of each other over the whole window.

The bias loop's dominant pole is the replica node with 200 fF. After a 50 mV step of `vctrl` at tt_0v70_25c, the up and down currents agree again within 1 % after about 9 ns, and the dump node follows `vctrl` within 1 mV after about 4 ns. The dump buffer is a two-stage amplifier with a Miller capacitor, and its output stage can source or sink 50 uA.

## Window

The pump window is the range of `vctrl` in which both currents stay within 10 % of their values at mid-supply, at code 6. The pump sets the top of the usable window. The bottom is the regulator's, because the pump works down to about 0.1 V. `montile.window.pump_window` sweeps `vctrl` from 0.05 V to 20 mV below vdd, because the operating point at 0 V fails at ss and -40 C.

## Preset

The preset ties `vctrl` to a fraction of vdd through a switched resistive divider, one leg for each voltage. The divider draws current only while its leg is selected. A pass gate connects the divider's tap to `vctrl`. While the preset is off, a small switch parks the tap on the dump node, which sits at `vctrl`, so that the large pass gate leaks nothing into the filter.

| preset1 | preset0 | Function | Share of vdd |
|---|---|---|---|
| 0 | 0 | Off | |
| 0 | 1 | Mid-window | 0.71 |
| 1 | 0 | Window low edge | 0.61 |
| 1 | 1 | Window high edge | 0.81 |

The output resistance is at most 200 Ohm. The ratios are chosen so that each voltage falls in its zone of the usable window (the pump window within the regulator's input range) at all three corners. The zones are the lowest quarter of the window for the low edge, the middle 30 % for mid-window and the top quarter for the high edge. Keep the PFD idle or in phase while the preset is on.

## Results

Schematic-level figures of the pump bench, code 6 unless stated. The tt_0v70_25c column comes from `signoff sim`, the others from the same script run outside signoff with the same header and cells.

| Figure | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|
| Pump window (V) | 0.089 to 0.640 | 0.110 to 0.586 | 0.075 to 0.688 |
| Worst mismatch over the window (%) | 1.4 | 2.1 | 2.3 |
| Usable window (V) | 0.400 to 0.595 | 0.400 to 0.560 | 0.395 to 0.625 |
| Preset mid, low, high (V) | 0.499, 0.427, 0.567 | 0.470, 0.403, 0.535 | 0.527, 0.450, 0.598 |
| Preset output resistance (Ohm) | 123 | 155 | 98 |
| Static phase error, worst of 20 seeds (ps) | 8.1 | 6.3 | 12.9 |
| Static phase error without mismatch (ps) | 1.9 | 2.0 | 1.4 |
| Reference spur (dBc) | -77.2 | -75.5 | -73.5 |

These runs used the first filter values (2.7 kOhm, 90 pF, 0.9 pF). With the filter derived from the measured gain (1.85 kOhm, 131 pF, 1.31 pF), the run at tt_0v70_25c gave a spur of -80.5 dBc and a static phase error of 8.1 ps, with an oscillator gain of 11.8 GHz/V at 3.0 GHz. The ss and ff columns were not rerun with it.

The low preset sits 3 mV above the usable window's bottom at ss_0v665_125c and 2 mV below the top of its zone at ff_0v735_m40c. A fixed share of vdd can't do better, because the bottom of the window is set by the regulator's input pair and hardly moves with vdd.

## Benches

`benches/pump.py` (bench `pump`) measures, at each corner:

| Figure | Meaning |
|---|---|
| `window_low_v`, `window_high_v`, `window_mv` | Pump window at code 6 |
| `mismatch_pct` | Worst up/down mismatch over the window, code 6 |
| `preset_mid_v`, `preset_low_v`, `preset_high_v` | Preset voltages |
| `preset_ohm` | Worst output resistance during preset |
| `usable_low_v`, `usable_high_v` | Pump window within the regulator's input range |
| `preset_zone_misses` | Presets outside their zones, 0 when all three fit |
| `current_code0_ua` to `current_code15_ua` | Mean of up and down current at each code |
| `static_error_code0_ps`, `static_error_code6_ps`, `static_error_code15_ps` | Largest static phase error over 20 mismatch seeds at trim codes 0, 6 and 15 |
| `static_error_ps`, `static_error_worst_code` | Largest of the three, and its code |
| `spur_code0_dbc`, `spur_code6_dbc`, `spur_code15_dbc` | Reference spur at each of the three codes through the oscillator's gain at 3.0 GHz |
| `spur_dbc`, `spur_worst_code` | Highest of the three, and its code |

The bench takes its 10 uA through the bias splitter (`montile.bias_feed`), whose own input is the ideal 10 uA that stands for the tile's reference generator, and whose other output carries the regulator's input stack. The static phase error and the spur are taken at trim codes 0 and 15, the ends of the search's sweep, as well as at code 6.

The static phase error is the ref-to-fb offset at which the net charge per reference cycle into the filter is zero. Each seed runs the PFD, pump and filter on transistors from a settled start at the mid preset voltage, with cycles at fb offsets of 0, +8 and -8 ps. The charge rises with the up current on one side of zero and with the down current on the other, so the side that holds the root is used. The spur run puts fb at the nominal balance offset for eight cycles and takes the ripple on `vctrl` at 250 MHz and its harmonics. The oscillator's gain comes from `montile.oscillator.operating_point`.

## Special cases

While the PFD requests up (or down) for many cycles during acquisition, the dump buffer supplies the other side's full current, up to 47.5 uA. It can source and sink that much, so the dump node stays at `vctrl`.

Decks that contain the PFD and pump need `.option method=trap trtol=1 chgtol=1e-16`.

## Later change

The figures above predate the junction areas. The pump's circuit did not change, and its bench figures with the junction areas stand in the README's results table, from the pump bench at each corner.

With the bias splitter in the bench and the spur and static error at trim codes 0, 6 and 15, the pump bench gave the figures below (schematic, `signoff sim`).

| Run | Spur at codes 0, 6, 15 (dBc) | Static phase error at codes 0, 6, 15 (ps) | Wall and CPU time |
|---|---|---|---|
| `pump-tt`, tt_0v70_25c, balance runs at 20 ps | -83.1, -81.9, -80.2 | 17.3, 9.9, 8.0 | 758 s, 1311 s |
| `pump-ff2`, ff_0v735_m40c, balance runs at 40 ps | -78.8, -77.9, -76.7 | 20.9, 11.0, 9.0 | 826 s, 1450 s |

The spur is highest at code 15 and the static error at code 0 (see the note Static phase error at the lowest trim code). The run at ff_0v735_m40c shared the machine with other work at a load average near 16.
