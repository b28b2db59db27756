# Modulator co-simulation with the divider

## Word late by a nanosecond

In the first co-simulation run, each `n_prog` bit changed about 1.05 ns after the `fb` edge that launched it, where about 50 ps was expected. The d_cosim model has its own output delay, which defaults to 1 ns. The bench now sets `delay=1p` on the model and puts the launching flip-flop's clock-to-output time (40 ps) in the Verilog wrapper, which gives about 53 ps from `fb` to `n_prog` at the typical corner.

## Second co-simulated model crashes ngspice

A run that held the modulator in Icarus and a stand-in divider in Verilator, both through d_cosim, ended in a segmentation fault after the operating point. Either model alone ran. A second Icarus model in the same run is refused with "This VVP simulation has already run and can not be reused", because Icarus runs one simulation a process. The bench therefore co-simulates only the modulator and uses the transistor divider.

## Transistor run stops at the first edges

The first run stopped with "Timestep too small" in the divider at 0.19 ns, at the typical corner, and a run of the divider alone with fixed words stopped the same way. The cause inside the divider was not isolated. The run converged once both supplies ramp up over 200 ps before the input clock starts, as the divider's own bench does. At ff_0v735_m40c the run still stopped at 2.2 ns with a 4 ps time step and went through with a 2 ps step, so the bench uses 2 ps.

## Supply ramp makes an fb edge

After the supply ramp was added, the cycle check failed because `fb` crossed half of vdd during the ramp, before the first `ck` edge. The bench drops `fb` crossings that come before the first `ck` edge.

## Model path folded to lower case

In a CI clone under a folder whose name held capitals, every `divider_mash` run read all words as 0 and the divider ran at 4. ngspice folds a `.model` line to lower case, so the absolute path of the compiled modulator in `sim_args` no longer named the file, and d_cosim started with no model ("Unable to open input file"). The deck now gives the file's bare name, which ngspice finds in the run folder where it works.
