# montile

montile is a per-tile clock generator for an accelerator with voltage and frequency scaling. It is a supply-regulated ring PLL on ASAP7 low-threshold FinFETs that gives each tile 1.5 to 3.0 GHz in 250 MHz steps from a shared 250 MHz reference (N = 6 to 12). The loop is an integer-N charge-pump PLL whose oscillator is a five-stage inverter ring on a regulated supply that follows the loop filter voltage. A MASH 1-1 delta-sigma modulator on the feedback divider and a threshold sampler at the phase detector let the PLL measure its own jitter transfer and trim its pump current, and so its bandwidth, at each divide ratio.

This is a pre-layout design of the analog blocks on the ASAP7 predictive models at 0.7 V +-5 % from -40 to 125 C. Every figure of the analog blocks and the loop below comes from a schematic simulation or from the Python model, as marked. The logic is placed and routed by the stock OpenROAD flow, and its slacks and area come from that layout.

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

The figures below come from one whole CI run (`.ci/run`) of commit a3c6022 on a clean clone, with an empty HOME, on this machine with nothing else running. It took 92 minutes. All 69 spec items were met, the flow rows among them, and three of the four planted faults were caught. The fourth, the planted layout fault, could not be judged, because the pre-route database that it reruns from lies in sign-off's own folder, which its copies of the project don't hold, so that run ended in SIGNOFF FAIL. The fault now stands in `signoff/pending`, with which the same results end in SIGNOFF OPEN. Figures marked schematic come from pre-layout transistor simulations, figures marked model from the phase-domain model with block parameters that its bench measured on the schematic at the same corner, and random jitter is an estimate from the ring's impulse sensitivity and `.noise` densities. Only the logic's flow figures come from a layout.

| Row | Limit | Result | Source |
|---|---|---|---|
| Lock at 3.0 GHz, typical | at most 30 ps | 3.3 ps residual over the last 20 of 400 reference cycles, settled after 920 ns | `loop` settling run (behavioural oscillator and divider, bias, PFD, pump and filter on the schematic) |
| Lock at 3.0 GHz, every corner | at most 30 ps | 3.3 ps tt, 15.7 ps ss, 2.0 ps ff, settled after 920, 1448 and 588 ns | `loop` settling run |
| Start error of the lock run | at least 100 ps | 163.8 ps tt, 155.8 ps ss, 167.5 ps ff, with -3.42, -7.30 and -2.27 % of frequency error at release | `loop` settling run |
| Transistor run from lock with a phase step | right count, right sign | 0 count errors and a correcting first move at every corner, residual 5.1, 5.7 and 10.2 ps after steps of 117.3, 115.7 and 119.0 ps | `loop` transistor run, schematic |
| Model against the transistor loop | at most 20 % | 7.5 % tt, 4.4 % ss, 7.4 % ff (model's loop gain against the gain fitted to the transistor run), largest difference 2.2, 2.3 and 3.4 % | `loop` bench, model against schematic |
| Power at 3.0 GHz with the spine buffer | at most 13 mW | 1.21 mW | `loop` transistor run, schematic, tt |
| Range, lowest frequency | at most 1.5 GHz | 0.46 to 1.03 GHz | `vco` bench, schematic, every corner at -40, 25 and 125 C |
| Range, highest frequency | at least 3.0 GHz | 3.55 to 7.55 GHz | `vco` bench, as above |
| Band overlap | at least 8 % | 69.2 % worst (ss, 125 C) | `vco` bench, as above |
| Supply pushing | at most 0.1 %/% | 0.039 %/% worst (band 7 at the window's top, tt) | `supply` bench, schematic |
| Reference spur, trim codes 0, 6 and 15 | at most -35 dBc | -80.2 dBc tt, -79.9 dBc ss, -76.8 dBc ff, worst code | `pump` bench, schematic |
| Static phase error, 20 mismatch seeds (stretch) | at most 20 ps | 17.4 ps tt, 23.7 ps ss and 20.9 ps ff at code 0 (not met at ss and ff); 9.9, 9.7 and 11.0 ps at code 6, the code before trim; 8.0, 8.9 and 9.0 ps at code 15 | `pump` bench, schematic |
| Bandwidth after trim, least | at least 7.5 MHz | 9.82 tt, 9.31 ss, 8.85 ff MHz | `model` bench, model with the logic's trim codes |
| Bandwidth after trim, greatest | at most 12.5 MHz | 10.65 tt, 11.26 ss, 10.98 ff MHz | `model` bench, as above |
| Self-test accuracy at N = 6 and 12 | at most 15 % | 3.9 % tt, 6.5 % ss, 7.3 % ff | `model` bench, model with the logic |
| Relock, 42 pairs of N, band search included | at most 3 us | 2.18 us tt, 2.28 us ss, 2.46 us ff | `model` bench, as above |
| Peaking after trim (stretch) | at most 1 dB | 0.63 dB tt, 0.56 dB ss, 0.88 dB ff | `model` bench, as above |
| Jitter, 10 kHz to 125 MHz at 3.0 GHz | at most 5 ps | 2.37 ps tt, 2.86 ps ss, 1.92 ps ff, estimates | `model` bench, model with `.noise` and ISF figures of the schematic |
| Logic bench around the model | no failed check | 0 failed of 562 checks | `logic` bench, RTL in Icarus around the model |
| Outputs unknown after reset | none | 0 | `logic` bench, Icarus reset test |
| OpenROAD flow of the logic | no violation, no negative slack | 0 DRC markers and antenna nets, setup slack 40.29 ps at the fast corner (530 ps) and 168.76 ps at the slow one (1085 ps), hold slack 16.26 ps, 1235 um2 of standard cells | `flow` bench, layout |

The project's own rows hold the budgets that these rest on, from the same run, on the schematic unless marked model.

| Budget | Limit | Result | Bench |
|---|---|---|---|
| vctrl window | at least 150 mV | 175 mV worst (ss, 25 C) | `vco` |
| Oscillator gain, averaged over the window | at least 2.3 f0/V | 3.18 f0/V worst (ff, 125 C) | `vco` |
| Top band | at least 3.2 GHz | 3.55 GHz worst (ss, 125 C) | `vco` |
| Regulator supply rejection at the lock points of N = 6 and 12 and band 7 at 3.2 GHz | at least 30 dB | 40.2 dB worst (ss, 125 C) | `reg` |
| Regulator bandwidth, phase margin, headroom and noise | at least 100 MHz, 50 deg, 60 mV, at most 5 nV/rtHz | 155.9 MHz, 63.3 deg, 90.7 mV, 4.26 nV/rtHz worst (noise averaged over 16 bias points of the ring's cycle, an estimate) | `reg` |
| Bias splitter error | at most 5 % | 2.34 % at the corners, 3.87 % at the crossings | `bias` |
| PFD reset pulse, trim codes 0, 6 and 15 | 40 to 60 ps | 46.1 to 55.3 ps | `pfd` |
| Spine duty cycle at the far end, driven by the ring | 45 to 55 % | 49.66 to 51.81 % | `buffer` |
| Spine power at 3.0 GHz | at most 1500 uW | 496 uW (tt) | `buffer` |
| Bandwidth at trim code 0 and code 15, every N | at most and at least 10 MHz | 5.31 MHz and 17.2 MHz worst (ff) | `untrimmed`, model |
| Phase margin, every trim code and N | at least 35 deg | 50.7 deg worst (ss) | `untrimmed`, model |
| Self-test threshold amplitude A* at N0 = 12 | at most 0.45 | 0.243 worst (ss) | `model`, model with the logic |

The datasheet gives the ports, registers and modes, the start-up and retune sequences, every row's figure at each corner with its margin and the run that made it, the lock runs, the self-test's curves, the trim codes across N, the wire-load table and the area. `make datasheet` writes it to doc/datasheet.rst, with its plots, from the build folder of a whole CI run (see Getting started).

The transistor loop acquires lock from the IP's own preset in the settling run, and the transistor run then shows the count and the correction. The plots come from the typical-corner `loop` run of the same CI run of commit a3c6022: the settling run's acquisition, the transistor run's lock transient, and the model's trajectory against the transistors'.

![Acquisition from the preset at the typical corner](doc/plots/settling_tt.png)

![Lock at the typical corner](doc/plots/lock_tt.png)

![Model against the transistor loop at the typical corner](doc/plots/model_tt.png)

## Random jitter and wire load

The model's noise part estimates random jitter from the ring's impulse sensitivity function (47 charge kicks in one transient, measured against a blank run with the same kick sources at zero charge), `.noise` densities of the ring at 20 bias points of its cycle, the regulator's and the pump's `.noise`, the filter resistor and an assumed reference floor, each through its own transfer of the trimmed loop (see Loop model, section Noise part). The kit's cards set no noise parameters, so BSIM-CMG's defaults stand, and every jitter figure is an estimate. The plot comes from the `model` bench of the same CI run of commit a3c6022 at ss_0v665_125c, the corner with the largest estimate.

![Phase noise by source at the slow corner, estimate](doc/plots/phase_noise_by_source.png)

Every local net of the regulator and the ring carries 0.30 fF of estimated wire, twice the 0.15 fF of the other blocks. The page Wire load on the regulator and the ring gives each row's margin before and after, from the CI runs of commits c162506 and cd27da6. The top band at ss_0v665_125c and 125 C lost the most, 3.67 to 3.55 GHz against its 3.2 GHz limit.

## Known issues

- The whole CI run takes longer than the 75 minutes aimed at. The run of commit a3c6022 on a clean clone took 92 minutes with the flow inside, the spec group 84 minutes and the faults group 8 minutes. The `loop` bench alone takes about 200 CPU-minutes over its three corners, and the flow starts only after the `loop`, `vco`, `supply`, `pump`, `model` and `logic` runs, 39 minutes into the group (note CI time over an hour).
- The OpenROAD flow took 31 minutes of that CI run, against the 15 minutes aimed at, and its planted fault is not judged yet (note Flow: the planted layout fault finds no pre-route database). Routed by hand from the same database, the fault's clean and patched reruns take 10.5 and 5 minutes, one after the other.
- The self-test reads at trim code 3 and holds the loop's zero at the design's 1/(2 pi R C1), whose spread costs up to 10 % of the reading at the fast corner (note Self-test fit at N = 6 at the fast corner).
- The settling run at the slow corner settles after 362 of its 400 reference cycles, and its residual of 15.7 ps is still the tail of acquisition. Acquisition there from a band 9.8 % slow took 1.45 us, against the 0.7 us that the relock budget allows for it (note Loop lock in two runs).
- The loop's two runs take their bands by two rules, so they used different bands at tt and ff (listed in `signoff/pending`).
- The static phase error at trim code 0 misses the 20 ps stretch row at the slow and fast corners (note Static phase error at the lowest trim code).

## Getting started

You need these tools on your PATH: ngspice 45 with OSDI, xschem, Icarus Verilog, Verilator, Yosys with read_slang and python3, with the ASAP7 kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command, which runs the benches and holds each figure to its limit. Only a `signoff run` that ends in SIGNOFF PASS is signed off. Until then the open items stand in `signoff/pending`, each with its reason, and a run ends in SIGNOFF OPEN.

On a fresh machine, one of two commands sets it up and does the work:

| Command | What it does |
|---|---|
| `make setup loop` | installs the packages, netlists the schematics and locks the transistor loop at 3.0 GHz at the typical corner (`signoff sim signoff/montile.toml loop --corner tt_0v70_25c`), about an hour of wall time |
| `make setup test` | installs the packages, then runs the unit tests, the modulator and logic testbenches and `signoff run signoff/montile.toml` whole side by side, and prints `signoff/pending` |

CI runs `.ci/run`, which calls `make setup test`.

`signoff sim` itself prints nothing until the bench ends, so `make loop` runs it through `scripts/follow_bench.py`, which prints each line of the bench's log as the bench writes it. You see the block measurements, the band and preset of each run and every ngspice deck as it starts. The log is `build/signoff/montile/spec/loop/tt_0v70_25c/command.log`, and `signoff sim` empties `build/signoff/montile` before it starts, so move a whole run's folder elsewhere first if you want to keep it. When the bench ends, signoff prints its rows, and `make loop` ends with the lock figures, each named with its run. The loop log of the CI run of commit 0744544 gives this summary at the typical corner:

```
loop at tt_0v70_25c, from build/signoff/montile/spec/loop/tt_0v70_25c/command.log:
  Settling run (behavioural oscillator and divider, PFD, pump and filter on transistors): residual over the last 20 reference cycles 3.3 ps, settled after 920 ns, frequency error at release -3.42 %, start error +163.8 ps, settled 1 (1 yes, 0 no)
  Transistor run (every block on transistors, started in lock with a phase step): phase step +117.3 ps, residual over the last 20 of 32 reference cycles 5.1 ps, count errors 0, correction 1 (1 right, -1 wrong), power at 3.0 GHz with the spine buffer 1.21 mW
  Model against the transistor run: model's loop gain against the fitted one 7.5 %
```

`make loop` exits with the status of `signoff sim`, and fails when the log lacks one of these figures.

`make datasheet` writes doc/datasheet.rst and its plots in doc/plots from `build/signoff/montile` after a whole `signoff run`. For the folder of another clone, give `DATASHEET_BUILD=CLONE/build/signoff/montile`. The script reads the limit files, `signoff/pending` and the wire-load table at the clone's commit, runs no simulation and takes under a minute. It fails with the name of the file when one that it needs is missing or garbled.

`make flow` runs the logic through the stock OpenROAD flow for asap7 (`$FLOW_HOME` must point at the flow's `flow` folder). The page Logic flow gives its settings, constraints and last figures. Its bench is part of the sign-off run.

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
