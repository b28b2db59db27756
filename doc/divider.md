# Feedback divider

The divider (`divider`) divides the ring's clock `ck` by a programmed N from 4 to 15 and gives the feedback clock `fb` to the PFD, the sampler and the fb-clocked logic. It is a chain of three TSPC divide-by-2/3 cells in Vaucher's extended-range arrangement. Cell 1 runs at `ck`, and each later cell is clocked by the output of the cell before it. The end-of-cycle pulse `mod_out` of cell 1 marks each output cycle. It clocks a 4-bit load register inside the divider and, stretched by one `ck` cycle, becomes `fb`.

Each cell holds two TSPC flip-flops, `a` for its output and `m` for its end-of-cycle pulse. A cell divides by 3 once in each output cycle when its `mod_in` and its program bit are both high, and by 2 otherwise. Every flip-flop has a weak keeper on its output, so the cells keep their state through the long clock phases of cells 2 and 3 at 1 GHz and 125 C.

## Ports

| Port | Direction | Function |
|---|---|---|
| `ck` | input | Ring clock, full vdd swing, up to 5.0 GHz; one 2-fin inverter of load |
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
| tt_0v70_25c, 4.3 GHz | 21.5 ps (0.09 `ck` cycles) | -9.5 ps (-0.04 `ck` cycles) |
| ss_0v665_125c, 3.6 GHz | 29.2 ps (0.11 `ck` cycles) | -12.8 ps (-0.05 `ck` cycles) |
| ff_0v735_m40c, 5.0 GHz | 15.6 ps (0.08 `ck` cycles) | -5.7 ps (-0.03 `ck` cycles) |

The sweep changes every bit at once, from 5 to 10, and bisects for the last step that is taken at the edge and the first that is not, to 2 ps. Steps between the two give a mixed word, so keep `n_prog` outside the window.

The hold time is negative at every corner, so a flip-flop clocked on `fb` meets it with any clock-to-output delay. The setup time is less than one `ck` cycle, so a word that arrives within N - 1 `ck` cycles of its launching edge always meets it.

## fb pulse

`fb` rises a fixed delay after the `ck` edge that starts the cycle and stays high for two `ck` cycles. At N = 4 it is therefore high for half of each cycle, and at N = 15 for two fifteenths.

| Corner | `ck` to `fb` delay | `fb` high, least |
|---|---|---|
| tt_0v70_25c | 70.8 ps | 2.00 `ck` cycles |
| ss_0v665_125c | 98.9 ps | 2.01 `ck` cycles |
| ff_0v735_m40c | 51.8 ps | 2.00 `ck` cycles |

The delay runs from the mid-swing crossing of `ck` at the divider's pin to that of `fb`, with `fb` loaded by three 2-fin inverters. These figures come from the divider bench on the schematic at the ring's top frequency of each corner.

## Verification

The divider bench (`benches/divider.py`) drives `ck` at the ring's top frequency of the corner (5.0 GHz fast, 4.3 GHz typical, 3.6 GHz slow) and again at 1 GHz. A stand-in for the fb-clocked logic steps `n_prog` through 7, 8, 5, 8, 6, 8, 15, 4, twice, launching each word on the `fb` edge with a 50 ps clock-to-output delay and two inverters. The bench checks every cycle's length against the load-point rule and prints `bad_cycles`, `cycles_checked`, `latency_errors`, `fb_high_min_cycles` and `fb_delay_ps`. The same script with `--load-point` measures setup and hold at the top frequency. It reads the corner from the same `SIGNOFF_*` variables as the bench, and the table above comes from such runs on the schematic.
