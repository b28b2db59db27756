# Loop bench run time

## Where the time goes

The `loop` bench runs two branches side by side after the usable window. One measures the blocks (`characterise.measure`, one block at a time and the ring's tuning runs four at a time), adds two points to the chosen band's curve and runs the settling run. The other finds the operating point (`oscillator.operating_point`, twelve ring runs), runs the preset runs of the whole core and then the 32-cycle transistor run. The second branch is the longer one at every corner, so the bench's wall time is the window, the operating point, the preset runs and the transistor run in a row.

The table gives each part's wall time in the three single-bench runs of the note Loop lock in two runs, read from the times at which each deck and its log were written. Those runs were held to two cores on a shared machine. The bench's own CPU figure (cpu_s) counts its finished ngspice runs. ngspice's analysis time, which the bench prints as loop_analysis_s and settle_analysis_s, is wall time, so it grows when the run shares a core. At ff_0v735_m40c the settling run stopped at 12 ps and ran again at 6 ps.

| Part | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|
| Run folder | build/sim/lock/tt1 | build/sim/lock/ss1 | build/sim/lock/ff1 |
| Usable window | 80 s | 80 s | 196 s |
| Operating point, 12 runs | 118 s | 99 s | 150 s |
| Preset runs, 3 at every corner | 554 s | 385 s | 661 s |
| Transistor run, 128 ns | 2014 s | 1921 s | 2040 s |
| Block measurement, from the window's end | 274 s | 182 s | 586 s |
| Settling run, 400 cycles | 1522 s | 1378 s | 1547 s |
| Settling branch's slack against the transistor branch | 870 s | 834 s | 683 s |
| Bench: CPU, wall | 4528 s, 2766 s | 3740 s, 2485 s | 5016 s, 3029 s |

The transistor run alone takes about 2000 s of CPU on one core, so you cannot bring the bench under 20 minutes of wall by adding cores. The settling run is the second largest part, and it runs beside the preset and transistor runs with about 700 to 870 s to spare.

## Trials

Each trial ran a deck that the bench had written in build/sim/lock/tt1, cut short, by hand with `ngspice -b` on this machine while other work shared it. You can rerun any of them from its folder with the same command. The decks are in build/sim/loopcut/exp, one folder a trial. Every figure is from the schematic, the settling decks' with the behavioural oscillator and divider. CPU is user time.

### Transistor run

The first 10 ns of the transistor run's deck:

| Trial | Folder | CPU | Time points | Mean ck period, periods 5 to 28 |
|---|---|---|---|---|
| As the bench runs it, chgtol 1e-16 | a0 | 125 s | 3689 | 331.74 ps |
| chgtol 1e-15 | a4 | 85 s | 1944 | 333.02 ps |
| chgtol at its default, 1e-14 | a1 | 61 s | 1590 | 333.33 ps |
| num_threads=2 in the options | a2 | over 127 s, stopped by hand | | |
| num_threads=2 set before tran | a3 | over 200 s, stopped by hand | | |
| Gear of order 3 | a5 | not finished after 7 minutes of wall, stopped by hand | | |

Only 2.7 % of the steps reach the largest step of 6.7 ps, so the truncation error and not the largest step sets the step. A looser charge tolerance cuts the cost by a third or a half, but it lengthens the ck period by 0.4 % and scatters the periods of each divider cycle by about 1 ps, which the deck as the bench runs it does not do. The transistor run's figures would move with it, so a looser tolerance was not kept. In the first 4 ns (a6) ngspice rejected 625 of 2103 time points and took five Newton iterations for each accepted one, and loading the devices took 92 % of the analysis time. The run of a2 kept one thread. The run of a3 ran two threads and had used more CPU than the whole of a0 before it was stopped, so a second thread only adds CPU.

### Settling run

The first 100 ns of the settling run's deck, which has no ck. Its fb comes from the integrated phase through a tanh and the bench's driver inverters, so the PFD's edges, and not a 3 GHz clock, set its step.

| Trial | Folder | CPU | Result |
|---|---|---|---|
| As the bench runs it, largest step 12 ps | s0 | 99 s | 10425 time points, 72 % of the steps at 12 ps |
| Largest step 48 ps | s2 | | stopped on a too-small step at 4.148 ns, the first fb rise |
| Largest step 24 ps | s7 | | stopped at 4.157 ns |
| 48 ps and 24 ps, with 0.15 fF on the driver inverters' inner nodes | s9, s10 | | stopped at 4.134 ns and 4.156 ns |
| 48 ps with itl4 = 100, and 48 ps without KLU | s11, s12 | | both stopped at 4.148 ns |
| 48 ps with Backward Euler (maxord = 1) | s1 | over 142 s, stopped by hand | no stop, but slower than s0 |
| 48 ps with breakpoints ahead of each fb edge | s6, s8 | 112 s, 100 s | no stop, phase errors within 1.5 ps of s0 over the trial's 24 reference edges |
| 100 ps and 200 ps with the breakpoints of s8 | s14, s13 | 99 s | 100 ps ran without a stop, 200 ps stopped at 28 ns |
| 24 ps with the breakpoints of s6 | s23 | 92 s | no stop |
| 48 ps with abstol 1e-10, vntol 1e-5, gmin 1e-10 or xmu 0.5 | s15, s16, s17, s20 | | all stopped at 4.148 or 4.149 ns |
| 48 ps with trap and trtol 1 | s18 | 115 s | no stop, phase errors within 1.5 ps of s0 |
| 48 ps with reltol 1e-4 | s19 | 123 s | no stop, phase errors within 1.6 ps of s0 |

In s6 and s8 a copy of the divider's output that leads it by 0.4 or 0.6 ck cycles drives an XSPICE analog-to-digital bridge, and a digital-to-analog bridge with a 100 or 400 ps ramp then sets breakpoints ahead of every fb edge. Each breakpoint cuts the step tenfold and the order to one. At 12 ps the quiet parts of each cycle hold 60 % of the time points. Every run at 48 ps that did not stop (s6, s8, s18, s19) took about a quarter as many there, but almost twice as many at the edges, with or without breakpoints, and each cost as much as s0 or more. An XSPICE controlled oscillator (d_osc) that gave fb directly was also tried on its own at a 200 ps step (folder osc). Its edges lay 6 to 20 ps from those of the exactly integrated phase and drifted by up to 0.8 ps a cycle while its control voltage moved, so it was not used.

## What was kept

One cut was kept, in the preset runs. Every other change tried either moved the figures (the charge tolerance) or did not pay for itself (threads, Gear of order 3, larger steps in the settling run).

### Preset runs aimed at the settled frequency

The first preset run starts from the operating point, and the ring's load plates are still moving when it ends, so the frequency it reads lies 70 to 450 ppm above the one the next run reads at the same vctrl. The bench used to spend a second run only to read that settled frequency at the operating point's vctrl, and a third to correct it.

The bench now reads the frequency over whole divider cycles at the first run's end and at one and two spacings of 1.5 ns before it, and extrapolates it by Aitken's sum, as it already does for each slow node (`lock.settled_frequency`). The second run then starts at the vctrl that this estimate asks for. Where it lands within 100 ppm and its halves agree within 100 ppm, two runs suffice. Where it does not, the bench corrects vctrl by the measured frequency as before. The tolerances, the settled state and the transistor run are unchanged.

The table compares the preset runs of the recorded runs with the new ones. Each new set started from the recorded first preset run of its corner and ran the bench's own `preset` function by hand (folders build/sim/loopcut/presets/tt1, ss1 and ff1). Every figure is from the schematic.

| Figure | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|
| Estimate against the next run's reading at the same vctrl | +89 ppm | +248 ppm | +4 ppm |
| Runs before, simulated time | 3, 33.3 ns | 3, 33.8 ns | 3, 33.1 ns |
| Runs after, simulated time | 2, 23.7 ns | 3, 35.7 ns | 2, 23.4 ns |
| Final vctrl before, after | 476.032, 476.012 mV | 500.559, 500.563 mV | 503.003, 503.003 mV |
| Frequency error before, after | +22.4, -55.6 ppm | +47.4, +62.8 ppm | -11.0, -15.3 ppm |
| Halves of the last read before, after | +53.4, -43.2 ppm | +20.5, +18.0 ppm | +0.7, +2.6 ppm |

At tt and ff the preset stage simulates about 10 ns less of the whole core, which at 15 s to 20 s of CPU a nanosecond takes about 150 s off the transistor branch. At ss the estimate missed by more than the tolerance, and the extra regulator settling of the larger first step makes the three runs 6 % longer than before. The frequency error at the transistor run's start moves within the 100 ppm that the preset allows, and it enters the model comparison as before.

### Bench runs

Each run in build/sim/loopcut below is one `signoff sim signoff/montile.toml loop --corner CORNER -j 3` on this machine while other work shared it, and build/sim/lock/ff1 is the run of the note Loop lock in two runs, held to two cores. The run before the change at tt_0v70_25c repeated every figure of build/sim/lock/tt1 to the last digit. The runs after it were held to fewer cores than the bench asks for, so their wall times are long: ff_0v735_m40c ran on two cores (`taskset`), and tt_0v70_25c on one core until its settling run ended and on three after that. Every figure is from the schematic, the settling run's with the behavioural oscillator and divider, and the model's from `montile.plant`.

| Figure | tt before | tt after | ff before | ff after | Row |
|---|---|---|---|---|---|
| Run folder | build/sim/loopcut/tt-now | build/sim/loopcut/tt-new | build/sim/lock/ff1 | build/sim/loopcut/ff-new | |
| Preset runs, simulated time | 3, 33.3 ns | 2, 23.7 ns | 3, 33.1 ns | 2, 23.4 ns | |
| Preset runs, wall | 663 s | 710 s (one core shared) | 661 s | 576 s | |
| Frequency error at the transistor run's start | +22.4 ppm | -68.4 ppm | -11.0 ppm | -16.1 ppm | |
| Transistor run: start error | 117.6 ps | 117.3 ps | 119.1 ps | 119.0 ps | loop_step_start, at least 100 ps |
| Transistor run: residual over the last 20 of 32 cycles | 6.34 ps | 5.12 ps | 10.23 ps | 10.22 ps | loop_step_error, at most 30 ps |
| Transistor run: wrong counts, correction sign | 0, +1 | 0, +1 | 0, +1 | 0, +1 | loop_counts, loop_correction |
| Transistor run: power | 1.207 mW | 1.207 mW | 1.373 mW | 1.373 mW | power, at most 13 mW at tt |
| Model against the transistors | 7.53 % | 7.48 % | 7.56 % | 7.41 % | model_agreement, at most 20 % |
| Settling run: start error, residual, settled | 163.8 ps, 3.27 ps, 1 | 163.8 ps, 3.27 ps, 1 | 167.5 ps, 1.96 ps, 1 | 167.5 ps, 1.96 ps, 1 | lock_start, lock_typical, lock_corners, loop_settled |
| Bench wall | 2824 s | 3147 s, mostly on one core | 3029 s | 3181 s | |
| Bench CPU (cpu_s) | not printed | 3643 s | 5016 s | not printed | |

The settling run does not depend on the preset runs, and its figures did not move. The transistor run starts from a state 20 uV (tt) and 1 uV (ff) of vctrl away from before. At ff its figures moved by about 0.1 ps. At tt its start lies 68 ppm slow instead of 22 ppm fast, still inside the preset's 100 ppm, and the residual over its last 20 cycles fell from 6.34 ps to 5.12 ps, while the start error moved by 0.3 ps and the model's agreement from 7.53 % to 7.48 %. The tt run's CPU of 3643 s against 4528 s in build/sim/lock/tt1 also holds whatever else changed in the tree and on the machine between those runs. The preset runs account for about 150 s of it.

The runs before at tt and after at ff stopped with an error after their last ngspice run, in the model comparison, because the phase-domain model and its block parameters changed in the working tree while they ran, and the run had read one before the change and the other after it. Their model figures were computed afterwards from the same run folders with the bench's own `model_comparison` and lock analysis (copies in build/sim/loopcut/tt-now-model and ff-new-model), so no bench CPU figure was printed for them. Their wall times run from the bench's start to its last ngspice run. Wall times on this shared machine vary by more than the preset cut: the transistor run took 2040 s in ff1 and 2237 s in ff-new, so the wall times above do not show the cut, and the simulated time of the preset runs does.

### Mid-window runs made once

The operating point ran every band at mid-window, and the block measurement ran the same eight decks again beside it (`search_bandN` and `middle_bandN` differed only in the name of their output file). The bench now runs them once, as `oscillator/search_bandN`, before either branch starts, and hands the points to both. The operating point then takes the steps of `oscillator.operating_point` that follow its mid-window runs (`operating_point` in the bench), and `characterise.measure` takes the points as `middles` and runs only the window's edges. The seven bands below band 7 run at once, since the transistor branch waits for them, and every later ring run keeps the oscillator's four at a time, so that the block measurement's edge runs leave cores to the operating point's.

The operating point's runs at the chosen band's edges are not shared. They are sized from another guess than the block measurement's edge runs, so they read the edge frequencies a few hundred ppm apart, and the transistor run's start would move with them.

The eight decks of the CI run of commit 0744544, each run by hand on one core of this machine (build/sim/loopmodel/middles), took this much CPU. At ff_0v735_m40c the bench also reran two of them in each branch, which the table leaves out.

| Corner | CPU of the eight mid-window runs |
|---|---|
| tt_0v70_25c | 39 s |
| ss_0v665_125c | 36 s |
| ff_0v735_m40c | 48 s |

The table compares the bench at tt_0v70_25c before and after the change. The run before is the CI run of commit 0744544 (build/signoff/montile/spec/loop/tt_0v70_25c of that run), the run after is `signoff sim signoff/montile.toml loop --corner tt_0v70_25c -j 2` in build/sim/loopmodel/loop-tt, on this machine at a load of 8 to 20. Every figure is from the schematic, the settling run's with the behavioural oscillator and divider, and the model's from `montile.plant`.

| Figure | Before | After | Row |
|---|---|---|---|
| Band, trim, preset vctrl, preset runs | 6, 5, 476.012 mV, 2 | 6, 5, 476.012 mV, 2 | |
| Frequency error at the transistor run's start | -68.441 ppm | -68.441 ppm | |
| Transistor run: start error, residual | 117.295 ps, 5.12262 ps | 117.295 ps, 5.12262 ps | loop_step_start, loop_step_error |
| Transistor run: wrong counts, correction sign | 0, +1 | 0, +1 | loop_counts, loop_correction |
| Transistor run: power | 1.2072 mW | 1.2072 mW | power |
| Settling run: start error, residual, settled | 163.76 ps, 3.27415 ps, 1 | 163.76 ps, 3.27415 ps, 1 | lock_start, lock_typical, lock_corners, loop_settled |
| Settling run: settling time, fit error | 920 ns, 0.0180452 % | 920 ns, 0.0180452 % | |
| Model against the transistors | 7.47549 % | 7.47549 % | model_agreement |
| Bench CPU (cpu_s) | 4261 s | 3853 s | |
| Bench wall (wall_s) | 3105 s | 2835 s | |

Every figure is equal to the last printed digit. The CPU fell by 408 s, of which the eight runs account for about 40 s. The rest is the load, since the CI run shared the machine with seven other benches and ngspice's CPU time grows when its runs share cores. The wall time is that of a run on a shared machine, and the transistor branch is still the longest: window 120 s, mid-window runs to 174 s, operating point to 323 s, preset runs to 858 s, transistor run to 2834 s. In this run the block measurement's sixteen edge runs still ran eight at a time beside the operating point's runs, which took the operating point about 90 s longer than in the CI run. The bench now runs them four at a time after the mid-window runs, as before.

## Where time could still be saved

- The settling run spends 60 % of its time points between the PFD's edges at 12 ps. The stop at larger steps lies in the PFD's flip-flops at an fb edge (note Settling run: stops at the PFD's feedback edges), and every setting that removed it so far also made the edges cost more time points than the quiet parts saved.
