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
               +---| divider 3 x TSPC 2/3|<--------------| modulator (MASH 1-1 and sine)    |
               |   | N = 4..15           |               | logic to come: sequencer, band   |
               |   +---------------------+               | search, lock, registers, trim    |
               +-->+-------------------+  late           |                                  |
 ref_clk --------->| sampler (tau_th)  |---------------->|                                  |
                   +-------------------+                 +----------------------------------+
```

Each analog block is one xschem schematic in `xschem/`, netlisted by `make netlists`. `spice/montile_core.sp` connects them. The modulator is SystemVerilog in `rtl/`.

## Results

RESULTS_TABLE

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
| `montile/` | Python: ngspice runner, waveform measurements, the linear loop, lock analysis |
| `rtl/`, `tb/` | modulator RTL and its testbench |
| `signoff/` | the sign-off configuration, the specification's locked limits and the open items |
| `doc/` | design review table, user pages, design notes, plots |
| `tests/` | pytest tests of the measurement and analysis code |

The reference documents the design draws on are cited by title in the design notes: B. R. Veillette, *On-Chip Characterization of Charge-Pump Phase-Locked Loops* (McGill University, 1998), for the self-test, and D. Fischette, R. DeSantis and J. H. Lee, *An On-Chip All-Digital Measurement Circuit to Characterize Phase-Locked Loop Response in 45-nm SOI*.
