# Loop lock in two runs

## Design

The `loop` bench judges lock at N = 12 in two runs, as the specification's two-run method allows. Acquisition from the IP's own preset takes a microsecond or more, and the whole core on transistors costs about 10 s of CPU a nanosecond, so one transistor run from the preset would take several hours a corner.

| Run | What is on transistors | Start | Length | Rows |
|---|---|---|---|---|
| Settling run | bias, PFD, pump and filter, as montile_core connects them | the band that the model's search picks, the trim code that the model picks, C1 and vctrl at the middle preset, the preset legs on until their release, then a phase error | 400 reference cycles | lock_typical, lock_corners, lock_start, loop_settled |
| Transistor run | the whole core | the settled preset state at 3.0 GHz (note Transistor loop: a settled start), then a phase step | 32 reference cycles | loop_counts, loop_correction, loop_step_error, loop_step_start, model_agreement, power |

The lock figure of each run is its residual error, the largest error over the run's last 20 reference cycles. The settling time and the frequency error at release are printed apart and judge nothing.

## Settling run

The bench measures the blocks at the corner first (`characterise.measure`). The band is `model.search_band` at N = 12 and the trim code `model.nearest_code`, both on those parameters. The oscillator and the divider are behavioural and fitted to measurements of the same run:

- The band's tuning curve comes from the three points of the characterisation (the window's edges and middle) and two more at a quarter and three quarters of the window, which the bench runs on the regulator and ring. A cubic is fitted to the five points, and the bench fails if it misses one by more than 0.2 %. Beyond the measured span the curve goes on straight.
- The regulator's pole is the lower of the two that the characterisation measures, as in the model. vreg follows vctrl through that pole.
- The node `phase` integrates the ring's excess phase, f(vreg) - 3.0 GHz, in ck cycles. The divider's output is the sine of the whole phase over 12, through a tanh and the bench's two driver inverters, and the divider's measured delay is taken off its phase.

The regulator is not in the run, so the bias's regulator output is loaded by the regulator's own input devices (its diode stack on ibias) to keep that node from floating.

The run starts with C1 and vctrl at the middle preset voltage that the characterisation measured, and the pump's preset legs on through the logic's 1 kOhm output stage. The preset is released at 2 ns, the first reference edge comes at 4 ns, and the first feedback rise is placed 200 ps after it for the ring's frequency at the preset. The release moves vctrl by a few millivolts before the first edge, so the start error that the run measures is smaller than 200 ps. The run has settled when every error from some edge to the end lies within 20 ps and at least 20 edges follow. A run that has not settled prints settled = 0 and the residual it reached, and loop_settled fails.

The run writes `settling/settling_errors.txt` (the error and vctrl at every reference edge) and `settling/curve.txt` (the measured and fitted curve) in the run folder. `scripts/plot_settling.py` draws the acquisition from it.

## Transistor run

The transistor run is the whole core from the settled preset state that the bench has used since the note Transistor loop: a settled start, in the band and at the vctrl that `oscillator.operating_point` finds for 3.0 GHz. Its first reference edge leads the predicted feedback edge by 125 ps, and it runs 32 reference cycles. Every fb cycle of the run must hold 12 ck rises, and the reference and feedback edges must pair up (loop_counts). The correction must have the right sign: the voltage on C1 must move with the start error's sign over the first three edges, and the error must lie nearer zero there (loop_correction, 1 right and -1 wrong). The run's residual (loop_step_error) and its start error (loop_step_start) are project rows, and the note Model against the transistor loop by its gain describes model_agreement.

## Figures

| Figure | Run | ff_0v735_m40c | Meaning |
|---|---|---|---|---|
| start_error_ps, settle_start_error_ps | settling | phase error at the first reference edge after the release |
| phase_error_ps, settle_phase_error_ps | settling | residual over the last 20 of 400 reference cycles |
| settled | settling | 1 when settled within 20 ps for at least the last 20 cycles |
| settle_time_ns | settling | from the first reference edge to the edge from which every error stays within 20 ps |
| release_freq_error_pct | settling | the fitted ring's frequency at vreg at the first reference edge, against 3.0 GHz |
| settle_band, settle_trim, settle_preset_mv, settle_fit_error_pct, settle_cpu_s | settling | its start and cost |
| step_start_error_ps, step_error_ps, step_settled, step_settle_ns | transistor | the same figures of the transistor run |
| count_errors, correction_sign, ck_ghz, fb_mhz, power_mw | transistor | counts, sign, frequency and power over its last 20 cycles |
| model_error_pct, model_gain_ratio, model_largest_pct, model_fit_rms_ps | model against the transistor run | note Model against the transistor loop by its gain |
| cpu_s, wall_s | bench | the bench's own CPU (its ngspice runs) and wall time |

## Results

Each corner was run once with `signoff sim signoff/montile.toml loop --corner CORNER -j 2`, with the bench held to two cores by `taskset` on a machine that other work shared. Every figure is from the schematic, the settling run's with the behavioural oscillator and divider, and the model's from `montile.plant` with the parameters that the same run measured.

| Figure | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c | Row |
|---|---|---|---|---|
| Run folder | build/sim/lock/tt1 | build/sim/lock/ss1 | build/sim/lock/ff1 | |
| Settling run: band, trim code, middle preset | 5, 6, 499.41 mV | 7, 5, 470.19 mV | 2, 8, 526.92 mV | |
| Settling run: fitted curve against its five points | within 0.018 % | within 0.006 % | within 0.022 % | |
| Settling run: frequency error at release | -3.42 % | -7.30 % | -2.27 % | |
| Settling run: start error | 163.8 ps | 155.8 ps | 167.5 ps | lock_start, at least 100 ps |
| Settling run: settling time into 20 ps | 920 ns (edge 230 of 400) | 1448 ns (edge 362 of 400) | 588 ns (edge 147 of 400) | |
| Settling run: residual over the last 20 cycles | 3.3 ps | 15.7 ps | 2.0 ps | lock_typical and lock_corners, at most 30 ps |
| Settling run: settled | 1 | 1 | 1 | loop_settled |
| Transistor run: band, trim code, preset vctrl | 6, 5, 476.03 mV | 7, 6, 500.56 mV | 3, 6, 503.00 mV | |
| Transistor run: start error | 117.6 ps | 115.5 ps | 119.1 ps | loop_step_start, at least 100 ps |
| Transistor run: residual over the last 20 of 32 cycles | 6.3 ps | 5.5 ps | 10.2 ps | loop_step_error, at most 30 ps |
| Transistor run: wrong counts, correction sign | 0, +1 | 0, +1 | 0, +1 | loop_counts, loop_correction |
| Transistor run: power over the last 20 cycles | 1.21 mW | 1.15 mW | 1.37 mW | power (tt only) |
| Model: gain fitted to the transistors, model's gain against it | 1.081 times the model's, 7.5 % | 1.047 times the model's, 4.5 % | 1.082 times the model's, 7.6 % | model_agreement, at most 20 % |
| Model: largest difference, rms misfit at the fitted gain | 2.5 %, 0.57 ps | 2.2 %, 0.94 ps | 3.5 %, 0.24 ps | |
| Settling run and transistor run: ngspice's analysis time | about 1470 s and 2000 s of CPU (read from the processes while they ran) | 1377 s, 1920 s | 1526 s, 2020 s | |
| Bench: CPU, wall | 4528 s, 2766 s | 3740 s, 2485 s | 5016 s, 3029 s | |

At tt the release of the middle preset moved vctrl from 499.4 mV to about 502 mV before the first reference edge, which took the frequency error from the -4.7 % of the curve at the preset to -3.4 %. The error then rose to about 850 ps while C1 charged and fell into 20 ps after 920 ns. The model's own plant (`montile.plant.Plant` from the same preset, band, trim code and parameters, run outside the bench) settled into 20 ps at edge 227 against the settling run's 230. At ss the preset left band 7, the top band, 9.8 % slow on its curve and 7.3 % slow at the first edge, the loop slipped cycles for about 100 ns, and it settled at edge 362 of 400, the edge that the plant also gives. The error was still falling at the end of that run (16.6 ps 25 edges before the end, 12.2 ps at the last edge), so its residual of 15.7 ps holds the tail of the acquisition and not the static error, and 400 cycles leave a margin of 38 edges at the slowest corner. At ff the run settled at edge 147, one edge after the plant's 146. The ff run shared its two cores with the ss run's transistor run for its first 17 minutes, which lengthened its wall time. 
The two runs lock in different bands at tt and ff. The settling run takes the band that the model's search picks at the middle preset (band 5 at tt, 2 at ff), as the IP does, and the transistor run the band that `oscillator.operating_point` picks at the window's middle (band 6 at tt, 3 at ff).

![Acquisition from the middle preset at the typical corner](../plots/settling_tt.png)
