# montile

montile is a per-tile clock generator for an accelerator with voltage and frequency scaling. It is a supply-regulated ring PLL on ASAP7 low-threshold FinFETs that gives each tile 1.5 to 3.0 GHz in 250 MHz steps from a shared 250 MHz reference (N = 6 to 12). The loop is an integer-N charge-pump PLL whose oscillator is a five-stage inverter ring on a regulated supply that follows the loop filter voltage. A MASH 1-1 delta-sigma modulator on the feedback divider and a threshold sampler at the phase detector let the PLL measure its own jitter transfer and trim its pump current, and so its bandwidth, at each divide ratio.

This is a pre-layout design on the ASAP7 predictive models at 0.7 V +-5 % from -40 to 125 C. Every figure below comes from a schematic simulation or from the Python model, as marked, and none from a layout.

## Block diagram

```
            +-----+ up,upb +-----------+ vctrl  +-----------+ vreg  +----------+  ck   +--------+  spine
 ref_clk -->| pfd |------->| chargepump|---+--->| regulator |------>| ring (5) |--+--->| buffer |-- 300 fF RC
 250 MHz    |     | dn,dnb | 4b trim   |   |    +-----------+       | 3b bands |  |    +--------+
            +-----+        +-----------+ +-+--------+               +----------+  |
               ^                ^ ibias  |loopfilter|                              |
               | fb_clk   +------+       | R,C1,C2  |                              |
               |          | bias |       +----------+                              |
               |          +------+                                                 |
               |      +------------------------------------------------------------+
               |      v
               |   +---------------------+  n_prog[3:0]  +----------------------------------+
               +---| divider 3 x TSPC 2/3|<--------------| logic (SystemVerilog)            |
               |   | N = 4..15           |               | sequencer, band search, lock,    |
               |   +---------------------+               | registers, MASH 1-1 and sine,    |
               +-->+-------------------+  late           | threshold counter, trim          |
 ref_clk --------->| sampler (tau_th)  |---------------->| band, trim, preset to the analog |
                   +-------------------+                 +----------------------------------+
```

Each analog block is one xschem schematic in `xschem/`, netlisted by `make netlists`. `spice/montile_core.sp` connects them. The logic is SystemVerilog in `rtl/` under `montile_logic` (see `doc/logic.md`). The phase-domain model, its block characterisation and the self-test driver are Python in `montile/` (see `doc/model.md`).

## Results

Each figure comes from the schematic (pre-layout transistors) unless it says model. The runs are the CI run of `signoff run signoff/montile.toml` on commit 3568dde, one bench at each corner. The loop deck's start-up was changed after that run for the fast corner, whose loop figures come from `signoff sim signoff/montile.toml loop --corner ff_0v735_m40c` on the changed deck. No figure comes from a layout, and no random jitter has been estimated yet.

| Row | Limit | Result | Where | Run |
|---|---|---|---|---|
| Lock at 3.0 GHz, typical | at most 30 ps | 15.8 ps over the last 20 reference cycles, settled into 20 ps after 36 ns | tt | `loop` bench, schematic, 1660 s of CPU |
| Lock at 3.0 GHz, every corner | at most 30 ps | not met: 15.8 ps tt, 51.6 ps ss, 16.5 ps ff | tt, ss, ff | `loop` bench, schematic; ff from `signoff sim` after the start-up fix, 1738 s of CPU |
| Start error of the lock run | at least 100 ps | 112.9 ps tt, 111.3 ps ss, 114.3 ps ff | tt, ss, ff | `loop` bench, schematic; ff as above |
| Power at 3.0 GHz with the spine buffer | at most 13 mW | 0.96 mW | tt | `loop` bench, schematic |
| Range, lowest frequency | at most 1.5 GHz | 0.58 to 1.10 GHz | every corner at -40, 25, 125 C | `vco` bench, schematic |
| Range, highest frequency | at least 3.0 GHz | 3.67 to 7.70 GHz | every corner at -40, 25, 125 C | `vco` bench, schematic |
| Band overlap | at least 8 % | 51 % worst (ss, 125 C) | every corner at -40, 25, 125 C | `vco` bench, schematic |
| Supply pushing, bands 0 and 4 | at most 0.1 %/% | 0.017 %/% worst (ss) | tt, ss, ff | `supply` bench, schematic |
| Reference spur | at most -35 dBc | -76.7 dBc worst (ff) | tt, ss, ff | `pump` bench, schematic |
| Static phase error, 20 mismatch seeds (stretch) | at most 20 ps | 12.8 ps worst (ff) | tt, ss, ff | `pump` bench, schematic |
| Bandwidth after trim, self-test, relock, jitter, peaking | see the specification | not built | | the model and the logic are not built yet |

The project's own rows hold the budgets that these rest on.

| Budget | Limit | Result | Run |
|---|---|---|---|
| vctrl window | at least 150 mV | 160 mV worst (ss) | `vco` bench, schematic |
| Oscillator gain, averaged over the window | at least 2.3 f0/V | 3.07 f0/V worst (ff, 125 C) | `vco` bench, schematic |
| Top band | at least 3.2 GHz | 3.67 GHz worst (ss, 125 C) | `vco` bench, schematic |
| Regulator bandwidth, phase margin | at least 100 MHz, 50 deg | 149 MHz (ss), 64 deg (ff) worst | `reg` bench, schematic |
| Regulator supply rejection, headroom | at least 30 dB, 60 mV | 32.6 dB, 104 mV worst (ss) | `reg` bench, schematic |
| Pump up/down mismatch before trim | under 5 % | 2.3 % worst (ff) | `pump` bench, schematic |
| Preset output resistance | at most 200 Ohm | 155 Ohm worst (ss) | `pump` bench, schematic |
| Divider sequence 7, 8, 5, 8, 6, 8, 15, 4 at 4.3, 3.6, 5.0 GHz and 1 GHz | no wrong cycle | 0 of 38 at each corner | `divider` bench, schematic |
| Divider driven by the modulator | no wrong cycle | 0 of 43 (33 modulated) at each corner | `divider_mash` bench, schematic, `signoff sim` at each corner after the CI run of commit 3568dde failed on a path that ngspice folded to lower case |
| tau_th | at most 125 ps | 85 ps tt, 115 ps ss | `sampler` bench, schematic |
| Spine duty cycle at the far end | 45 to 55 % | 48.2 to 49.9 % | `buffer` bench, schematic |

The oscillator's gain came out at 3.1 to 4.7 f0/V, well above the 2.5 f0/V of the first plan, so the loop filter was derived again from the gain that the `vco` bench measured at 3.0 GHz at the typical corner (11.8 GHz/V): R = 1.85 kOhm, C1 = 131 pF and C2 = 1.31 pF put 10 MHz at trim code 6. `scripts/derive_filter.py` repeats the derivation.

The transistor loop locks at the typical corner from preset band, trim and vctrl with a 113 ps start error, as the plot below shows (the typical-corner `loop` run of the CI run on commit 3568dde, schematic). It also locks at the fast corner (16.5 ps). At the slow corner it missed 30 ps within its 120 ns run. Everything not yet met or not yet built is listed in `signoff/pending`, and CI prints it.

![Lock at the typical corner](doc/plots/lock_tt.png)

## Getting started

You need the tools of this machine kind on your PATH: ngspice 45 with OSDI, xschem, Icarus Verilog, Verilator, Yosys with read_slang, python3, and the ASAP7 kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command. Only a `signoff run` that ends in SIGNOFF PASS is signed off. Until then the open items stand in `signoff/pending`, each with its reason, and a run ends in SIGNOFF OPEN.

Two commands set up a fresh machine and do the work:

| Command | What it does |
|---|---|
| `make setup loop` | installs the packages, netlists the schematics and locks the transistor loop at 3.0 GHz at the typical corner (`signoff sim ... loop`) |
| `make setup test` | installs the packages, then runs the unit tests, the modulator testbench and `signoff run signoff/montile.toml` whole, and prints `signoff/pending` |

CI runs `.ci/run`, which calls `make setup test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and the project's ASAP7 device symbols |
| `spice/` | `montile_core`, the SPICE level above the leaves |
| `benches/` | ngspice decks and the Python command benches that signoff runs |
| `montile/` | Python: ngspice runner, waveform measurements, block characterisation, the phase-domain model, the self-test driver, lock analysis |
| `rtl/`, `tb/` | logic RTL, the modulator testbench, the Icarus reset test, and the cocotb logic bench around the model (`tb/logic/`) |
| `signoff/` | the sign-off configuration, the specification's locked limits and the open items |
| `doc/` | design review table, user pages, design notes, plots |
| `tests/` | pytest tests of the measurement and analysis code |

The reference documents the design draws on are cited by title in the design notes: B. R. Veillette, *On-Chip Characterization of Charge-Pump Phase-Locked Loops* (McGill University, 1998), for the self-test, and D. Fischette, R. DeSantis and J. H. Lee, *An On-Chip All-Digital Measurement Circuit to Characterize Phase-Locked Loop Response in 45-nm SOI*.
