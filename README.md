# montile

montile is a per-tile clock generator for an accelerator with voltage and frequency scaling. It is a supply-regulated ring PLL on ASAP7 low-threshold FinFETs that gives each tile 1.5 to 3.0 GHz in 250 MHz steps from a shared 250 MHz reference (N = 6 to 12). The loop is an integer-N charge-pump PLL whose oscillator is a five-stage inverter ring on a regulated supply that follows the loop filter voltage. A MASH 1-1 delta-sigma modulator on the feedback divider and a threshold sampler at the phase detector let the PLL measure its own jitter transfer and trim its pump current, and so its bandwidth, at each divide ratio.

This is a pre-layout design on the ASAP7 predictive models at 0.7 V +-5 % from -40 to 125 C. Every figure below comes from a schematic simulation or from the Python model, as marked, and none from a layout.

The datasheet (doc/datasheet.rst) gives the ports, registers and modes, every row's figure at each corner with its margin, the self-test's curves and the trim codes across N.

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

Every figure below comes from one whole run of `.ci/run` on a clean clone of commit fdc5427 (`signoff run signoff/montile.toml`, each bench at tt_0v70_25c, ss_0v665_125c and ff_0v735_m40c). Figures marked schematic come from pre-layout transistor simulations, and figures marked model come from the phase-domain model with block parameters that its bench measured on the schematic at the same corner. Random jitter is an estimate from the ring's impulse sensitivity and `.noise` densities. No figure comes from a layout.

That run ended in SIGNOFF OPEN: every row was met except those that `signoff/pending` lists, and all three planted faults were caught. It took 3272 s on 8 cores (212 s of set-up and unit tests, 2471 s for the spec group and 594 s for the faults group).

| Row | Limit | Result | Source |
|---|---|---|---|
| Lock at 3.0 GHz, typical | at most 30 ps | 19.4 ps over a hold window of 25 reference cycles, settled after 28 ns | `loop` bench, schematic |
| Lock at 3.0 GHz, every corner | at most 30 ps | 19.4 ps tt, 16.1 ps ss, 14.9 ps ff | `loop` bench, schematic |
| Start error of the lock run | at least 100 ps | 117.4 ps tt, 115.9 ps ss, 119.2 ps ff | `loop` bench, schematic |
| Model against the transistor loop | at most 20 % | 3.0 % tt, 2.7 % ss, 4.5 % ff | `loop` bench, model against schematic |
| Power at 3.0 GHz with the spine buffer | at most 13 mW | 1.21 mW | `loop` bench, schematic, tt |
| Range, lowest frequency | at most 1.5 GHz | 0.46 to 1.03 GHz | `vco` bench, schematic, every corner at -40, 25 and 125 C |
| Range, highest frequency | at least 3.0 GHz | 3.55 to 7.55 GHz | `vco` bench, schematic, as above |
| Band overlap | at least 8 % | 69.2 % worst (ss, 125 C) | `vco` bench, schematic, as above |
| Supply pushing | at most 0.1 %/% | 0.039 %/% worst (band 7 at the window's top, tt) | `supply` bench, schematic |
| Reference spur | at most -35 dBc | -78.0 dBc worst (ff) | `pump` bench, schematic |
| Static phase error, 20 mismatch seeds (stretch) | at most 20 ps | 12.2 ps worst (ff) | `pump` bench, schematic |
| Bandwidth after trim, least | at least 7.5 MHz | 8.83 MHz worst (tt) | `model` bench, model with the logic's trim codes |
| Bandwidth after trim, greatest | at most 12.5 MHz | not met: 11.82 MHz tt, 13.23 MHz ss, 14.45 MHz ff | `model` bench, model with the logic's trim codes |
| Self-test accuracy at N = 6 and 12 | at most 15 % | 6.4 % tt, 12.1 % ss, 3.3 % ff | `model` bench, model with the logic |
| Relock, 42 pairs of N, band search included | at most 3 us | 2.18 us tt, 2.16 us ss, 2.46 us ff | `model` bench, model with the logic |
| Peaking after trim (stretch) | at most 1 dB | 0.79 dB worst (ff) | `model` bench, model |
| Jitter, 10 kHz to 125 MHz at 3.0 GHz | at most 5 ps | 2.38 ps tt, 2.76 ps ss, 1.81 ps ff, estimates | `model` bench, model with `.noise` and ISF figures of the schematic |
| Logic bench around the model | no failed check | 0 failed of 517 checks | `logic` bench, RTL in Icarus around the model |
| Outputs unknown after reset | none | 0 | `logic` bench, Icarus reset test |
| OpenROAD flow of the logic | no violation, no negative slack | not in sign-off yet; a `signoff sim` run of the bench gave 0 violations, hold slack 16.6 ps and setup slack -352.9 ps at the slow corner | `flow` bench outside sign-off (build/sim/flow/bench), layout |

The project's own rows hold the budgets that these rest on. Their figures come from the same run, on the schematic unless marked model.

| Budget | Limit | Result | Bench |
|---|---|---|---|
| vctrl window | at least 150 mV | 175 mV worst (ss) | `vco` |
| Oscillator gain, averaged over the window | at least 2.3 f0/V | 3.18 f0/V worst (ff, 125 C) | `vco` |
| Top band | at least 3.2 GHz | 3.55 GHz worst (ss, 125 C) | `vco` |
| Regulator bandwidth with the ring as load | at least 100 MHz | 156 MHz worst (ss, 125 C, band 0) | `reg` |
| Regulator phase margin with the ring as load | at least 50 deg | 63.6 deg worst (ff, -40 C) | `reg` |
| Regulator supply rejection, headroom | at least 30 dB, 60 mV | 33.0 dB (ff, 25 C), 90.7 mV (ss, -40 C) worst | `reg` |
| Regulator output noise at 10 MHz (the model's default noise parameters, since the kit's cards set none) | at most 5 nV/rtHz | 4.57 nV/rtHz worst (ff, 125 C) | `reg` |
| Pump up/down mismatch before trim | at most 5 % | 2.3 % worst (ff) | `pump` |
| Preset output resistance | at most 200 Ohm | 153 Ohm worst (ss) | `pump` |
| PFD reset pulse | 40 to 60 ps | 46.1 to 55.3 ps | `pfd` |
| Divider at 1.1 times the ring's fastest frequency, at its slowest, and across steps of up to 7 | no wrong cycle | 0 of 42 at each corner (top 6.71, 4.59 and 9.40 GHz at tt, ss and ff) | `divider` |
| Divider driven by the modulator at N0 = 6 and 12 | no wrong cycle | 0 of 71 at each corner, words 11 to 14 at N0 = 12 | `divider_mash` |
| tau_th | at most 125 ps | 65.1 to 116.3 ps | `sampler` |
| Spine duty cycle at the far end, driven at the ring's worst duty | 45 to 55 % | 47.8 to 48.3 % | `buffer` |
| Bandwidth at trim code 0 and code 15, every N | at most and at least 10 MHz | 5.31 MHz and 17.2 MHz worst (ff) | `untrimmed`, model |
| Phase margin, every trim code and N | at least 35 deg | 50.7 deg worst (ss) | `untrimmed`, model |
| Self-test threshold amplitude A* at N0 = 12 | at most 0.45 | 0.22 worst (ss) | `model`, model with the logic |

The greatest bandwidth after trim stays unmet after four recorded attempts. The self-test now reads over windows that hold whole periods of every tone, and its fits lie within 15 % at every corner, but the trim's target inherits the trade between a fit's zero and its tau_th/T_vco and lands one or two codes off at ss and ff. The design notes Self-test readings against the loop model and Trim codes that follow the scatter of single readings give the attempts and the cause. Everything not yet met or not yet built is listed in `signoff/pending`, and CI prints it.

The transistor loop locks at every corner from a settled start with about 117 ps of start error. The plots below come from the typical-corner `loop` run of the CI run of commit cd27da6 (start error 117.4 ps, 19.2 ps held, model within 2.8 %): the lock transient, and the model's trajectory against the transistors'.

![Lock at the typical corner](doc/plots/lock_tt.png)

![Model against the transistor loop at the typical corner](doc/plots/model_tt.png)

## Random jitter and wire load

The model's noise part estimates random jitter from the ring's impulse sensitivity function (101 charge kicks in one transient), `.noise` densities of the ring at 20 bias points of its cycle, the regulator's and the pump's `.noise`, the filter resistor and an assumed reference floor, each through its own transfer of the trimmed loop (see Loop model, section Noise part). The kit's cards set no noise parameters, so BSIM-CMG's defaults stand, and every jitter figure is an estimate. At the slow corner the filter resistor (1.84 ps) and the ring (1.61 ps) lead, and the total of 2.76 ps leaves 45 % of the row. The plots come from `signoff sim ... model --corner ss_0v665_125c` (run folder build/sim/lead/model2-ss) and from a run of `ring_noise.measure` at the same corner.

![Phase noise by source at the slow corner](doc/plots/phase_noise_sources.png)

![Impulse sensitivity of the ring's stages](doc/plots/ring_isf.png)

Every local net of the regulator and the ring carries 0.30 fF of estimated wire, twice the 0.15 fF of the other blocks. The page Wire load on the regulator and the ring (doc/wire_load.md) gives each row's margin before and after, from the CI runs of commits c162506 and cd27da6. The top band at ss_0v665_125c and 125 C lost the most, 3.67 to 3.55 GHz against its 3.2 GHz limit.

## Known issues

- The driver's fit of the self-test readings can land in another local minimum after a change in the parameters far below their accuracy: at tt_0v70_25c the same readings at N = 6 fit 10.76 MHz with one parameter set and 11.25 MHz with one whose PFD delay differs by 0.1 fs (note Self-test fit that moves with a femtosecond). The self-test error at tt moved from 1.7 to 6.4 % with it, and the trim at N = 7 from code 6 to code 4. It is not mended.
- The benches at one corner share the regulator's range, the block parameters and the ring's noise, each measured once by the first bench to ask (note CI time over an hour). A bench run alone measures them itself.

## Getting started

You need the tools of this machine kind on your PATH: ngspice 45 with OSDI, xschem, Icarus Verilog, Verilator, Yosys with read_slang, python3, and the ASAP7 kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command. Only a `signoff run` that ends in SIGNOFF PASS is signed off. Until then the open items stand in `signoff/pending`, each with its reason, and a run ends in SIGNOFF OPEN.

Two commands set up a fresh machine and do the work:

| Command | What it does |
|---|---|
| `make setup loop` | installs the packages, netlists the schematics and locks the transistor loop at 3.0 GHz at the typical corner (`signoff sim ... loop`) |
| `make setup test` | installs the packages, then runs the unit tests, the modulator testbench and `signoff run signoff/montile.toml` whole, and prints `signoff/pending` |

CI runs `.ci/run`, which calls `make setup test`.

`make flow` runs the logic through the stock OpenROAD flow for asap7 (`$FLOW_HOME` must point at the flow's `flow` folder); the page Logic flow (doc/flow.md) gives its settings, constraints and last figures. Its bench is not yet part of the sign-off run.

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
