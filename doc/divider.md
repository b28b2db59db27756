# Feedback divider

The divider (`divider`) divides the ring's clock `ck` by a programmed N from 4 to 15 and gives the feedback clock `fb` to the PFD, the sampler and the fb-clocked logic. It is a chain of three TSPC divide-by-2/3 cells in Vaucher's extended-range arrangement. Cell 1 runs at `ck`, and each later cell is clocked by the output of the cell before it. The end-of-cycle pulse `mod_out` of cell 1 marks each output cycle. It clocks a 4-bit load register inside the divider and, stretched by one `ck` cycle, becomes `fb`.

Each cell holds two TSPC flip-flops, `a` for its output and `m` for its end-of-cycle pulse. A cell divides by 3 once in each output cycle when its `mod_in` and its program bit are both high, and by 2 otherwise. Every flip-flop has a weak keeper on its output, so the cells keep their state through the long clock phases of cells 2 and 3 at the ring's slowest frequency and 125 C.

## Ports

| Port | Direction | Function |
|---|---|---|
| `ck` | input | Ring clock, full vdd swing, from the ring's slowest to 1.1 times its fastest frequency (see Verification); one 2-fin inverter of load |
| `n_prog3` to `n_prog0` | input | Division ratio N, binary, 4 to 15, launched by logic clocked on `fb`; one flip-flop input each |
| `fb` | output | Feedback clock, one rising edge every N `ck` cycles, high for two `ck` cycles |
| `vdd`, `vss` | supply | 0.7 V supply and ground |

The subcircuit line reads `divider ck n_prog3 n_prog2 n_prog1 n_prog0 fb vdd vss`.

## Programming

Write N in binary on `n_prog3` to `n_prog0`. Words 8 to 15 use all three cells. Words 4 to 7 have `n_prog3` low, which takes cell 3 out of the chain and holds it in the state that it has at the start of a cycle when it runs. Words 0 to 3 are not valid and give the same ratio as 4 to 7 with `n_prog2` ignored.

Every output cycle has exactly the length of its word, for any sequence of words, including steps between 7 and 8. You can therefore drive the divider straight from the delta-sigma modulator.

## Load point

The load register takes `n_prog` on the `ck` edge that starts each output cycle, the same edge that raises `fb`. Because its clock is taken from cell 1 inside the divider, the register samples before `fb` rises at the port.

| Rule | Value |
|---|---|
| Word launched on `fb` rising edge k | sets the interval from `fb` rising edge k+1 to edge k+2 |
| Latency | one `fb` cycle |

Launch each word from a flip-flop clocked on the rising edge of `fb`. A word launched on edge k is captured at edge k+1 and governs the cycle that edge k+1 starts. The word therefore has the whole of cycle k to k+1, at least four `ck` cycles, to arrive.

## Setup and hold

`n_prog` must be stable from the setup time before each `fb` rising edge until the hold time after it. Both are measured at the divider's pins, from the mid-swing crossing of `n_prog` to that of `fb`.

| Corner | Setup | Hold |
|---|---|---|
| tt_0v70_25c, 4.3 GHz | 27.7 ps (0.12 `ck` cycles) | -11.2 ps (-0.05 `ck` cycles) |
| ss_0v665_125c, 3.6 GHz | 29.2 ps (0.11 `ck` cycles) | -12.8 ps (-0.05 `ck` cycles) |
| ff_0v735_m40c, 5.0 GHz | 20.8 ps (0.10 `ck` cycles) | -7.7 ps (-0.04 `ck` cycles) |

The tt_0v70_25c and ff_0v735_m40c rows come from runs with junction areas on every device (the script run outside signoff, with a header of the corner's models, temperature, supply and spreads and with the schematics' netlists), which moved the setup by 6.2 ps and 5.2 ps and the hold by -1.7 ps and -2.0 ps. The ss_0v665_125c row comes from a run before the junction areas, and was not repeated. The sweep changes every bit at once, from 5 to 10, and bisects for the last step that is taken at the edge and the first that is not, to 2 ps. Steps between the two give a mixed word, so keep `n_prog` outside the window.

The hold time is negative at every corner, so a flip-flop clocked on `fb` meets it with any clock-to-output delay. The setup time is less than one `ck` cycle, so a word that arrives within N - 1 `ck` cycles of its launching edge always meets it.

## fb pulse

`fb` rises a fixed delay after the `ck` edge that starts the cycle and stays high for two `ck` cycles. At N = 4 it is therefore high for half of each cycle, and at N = 15 for two fifteenths.

| Corner | `ck` to `fb` delay | `fb` high, least |
|---|---|---|
| tt_0v70_25c | 85.8 ps | 2.00 `ck` cycles |
| ss_0v665_125c | 121.4 ps | 2.01 `ck` cycles |
| ff_0v735_m40c | 62.2 ps | 2.00 `ck` cycles |

The delay runs from the mid-swing crossing of `ck` at the divider's pin to that of `fb`, with `fb` loaded by three 2-fin inverters, at the top frequency of the divider bench (see below). The least high time covers both of its runs. These figures come from the schematic with junction areas on every device, in the runs named under Verification.

## Verification

The divider bench (`benches/divider.py`) first measures the ring at the corner, through the same regulator and ring schematics as the `vco` bench. Its fastest frequency is band 7 with vctrl at the supply rail, which a runaway or an overshoot can reach. Its slowest is band 0 at the low edge of the vctrl window, which the bench takes from `montile.oscillator.usable_window`. The bench then runs the divider twice, side by side.

| Run | `ck` frequency | Words, launched on `fb` |
|---|---|---|
| top | 1.1 times the ring's fastest | 7, 8, 5, 8, 6, 8, 15, 4, 6, 12, 7, 13, 5, 12, 6, twice |
| slow | the ring's slowest, at most 1 GHz | 7, 8, 5, 8, 6, 8, 15, 4, once |

The top run's sequence holds the steps across 7 and 8 and the large steps 6 to 12, 7 to 13, 5 to 12 and 12 to 6, from a short word up to a long one and back. The slow run checks the keepers and dynamic nodes through the longest clock phases, so it takes each word range once. A stand-in for the fb-clocked logic launches each word on the `fb` edge with a 50 ps clock-to-output delay and two inverters. The bench checks every cycle's length against the load-point rule, refuses a run that ends before every step of its passes was checked, and prints these figures.

| Figure | Meaning |
|---|---|
| `ring_top_ghz`, `ring_slow_ghz` | The ring's fastest and slowest frequency at the corner |
| `top_ghz`, `slow_ghz` | `ck` frequency of each run |
| `top_bad_cycles`, `slow_bad_cycles` | Cycles of the wrong length in each run |
| `top_cycles_checked`, `slow_cycles_checked` | Cycles checked in each run |
| `bad_cycles`, `cycles_checked`, `latency_errors` | The same over both runs, and wrong cycles that follow a neighbouring word |
| `fb_high_min_cycles`, `fb_delay_ps` | Least `fb` high time, and the `ck` to `fb` delay of the top run |

| Corner | Ring fastest | Top run | Ring slowest | Slow run | Wrong cycles | Cycles checked | Run |
|---|---|---|---|---|---|---|---|
| tt_0v70_25c | 6.28 GHz | 6.91 GHz | 0.689 GHz | 0.689 GHz | 0 | 42 | `divider-r2-tt_0v70_25c` |
| ss_0v665_125c | 4.32 GHz | 4.75 GHz | 0.578 GHz | 0.578 GHz | 0 | 42 | `divider-r2-ss_0v665_125c` |
| ff_0v735_m40c | 8.74 GHz | 9.62 GHz | 0.976 GHz | 0.976 GHz | 0 | 42 | `divider-r2-ff_0v735_m40c` |

These are schematic runs of `signoff sim signoff/montile.toml divider` with junction areas on every device. The ring's frequencies follow its schematic at the time of the run, so they move when the ring or the regulator changes. At each of the three corners the divider kept every cycle at 1.1 times the ring's fastest frequency. A divider that dropped pulses there would let `fb` run slow, and the pump would then drive the ring faster still. The crossings of process and temperature were not run with this bench.

The same script with `--load-point` measures setup and hold at the first design's top frequencies (4.3, 3.6 and 5.0 GHz). It reads the corner from the same `SIGNOFF_*` variables as the bench, and the setup and hold table above comes from such runs on the schematic.

The `divider_mash` bench (`benches/divider_mash.py`) drives the transistor divider from the modulator's RTL through ngspice's d_cosim, clocked by the divider's own `fb`. It runs a self-test tone (5 MHz, A = 0.4) at N0 = 6 near 1.625 GHz, with words 5 to 8 that cross 7 and 8, and at N0 = 12 near 3.125 GHz, with words 11 to 14. Each run checks that the words follow the modulator's sequence, and every cycle against the load point. The bench prints `bad_cycles`, `cycles_checked` and `modulated_cycles` (the fewer of the two runs), and for each run `n6_` or `n12_` followed by `bad_cycles`, `lowest_word` and `highest_word`.

| Corner | Wrong cycles, N0 = 6 and 12 | Words at N0 = 12 | Cycles checked | Modulated, fewest | Run |
|---|---|---|---|---|---|
| tt_0v70_25c | 0 and 0 | 11 to 14 | 71 | 25 | `divider_mash-r3-tt_0v70_25c` |
| ss_0v665_125c | 0 and 0 | 11 to 14 | 71 | 25 | `divider_mash-r2-ss_0v665_125c` |
| ff_0v735_m40c | 0 and 0 | 11 to 14 | 71 | 25 | `divider_mash-r2-ff_0v735_m40c` |

These are schematic runs of `signoff sim signoff/montile.toml divider_mash` with junction areas on every device.
