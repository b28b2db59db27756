# Loop model

The loop model predicts what the transistor loop can't show in a run of reasonable length: the bandwidth after trim at every N, the self-test's readings, and relock from any N to any other. It has two parts. The linear part (`montile/model.py`, with the equations in `montile/loop.py`) gives the loop gain, the jitter transfer H, the error transfer 1 - H, the -3 dB bandwidth, the peaking and the phase margin at one operating point. The time-domain part (`montile/plant.py`) steps the loop from one PFD or divider edge to the next, and the logic bench runs the RTL around it. Both take their figures from a `Parameters` table (`montile/parameters.py`) that `montile/characterise.py` measures on the blocks at the same corner.

## Linear part

The loop gain at a band, a trim code, a divide ratio N and a control voltage is

G(s) = I_cp Z(s) K_vco / (N s) x 1 / (1 + s / w_reg) x exp(-s T_d)

with the filter impedance

Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))

so that the filter's zero lies at 1 / (R C1) and its C2 pole at (1 + C1/C2) times the zero. The jitter transfer is H = G / (1 + G) and the error transfer 1 - H = 1 / (1 + G). The bandwidth is the frequency above the peak of |H| at which |H| falls to 1/sqrt(2), the peaking is the largest |H| in dB, and the phase margin is taken where |G| crosses 1.

| Symbol | Meaning | Where it comes from |
|---|---|---|
| K_vco | oscillator gain in Hz/V | slope of the band's tuning curve at vctrl; by default vctrl is where the band runs at N x 250 MHz |
| I_cp | pump current | the smaller of the up and down current at the trim code (see the note Loop model: which pump current sets the loop gain) |
| R, C1, C2 | loop filter | the `loopfilter` cell's netlist, scaled by the corner's `res_spread` and `cap_spread` |
| w_reg | regulator pole | the lower of the two regulator bandwidths that characterisation measures |
| T_d | loop delay | half a reference period plus the PFD's delay and the divider's ck-to-fb delay |

`model.search_band(parameters, N)` gives the band whose mid-window frequency lies nearest (N + 1/4) x 250 MHz, as the band search picks it, and `model.lock_vctrl` the vctrl at which that band runs at N x 250 MHz.

## Parameters

`characterise.measure(inputs, folder)` runs every measurement below through the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, in its own folder, two ngspice runs at a time with one thread each.

| Parameter | Measurement |
|---|---|
| `window_v` | the pump's window at code 6 within the regulator's input range (`oscillator.usable_window`) |
| `band_vctrl_v`, `band_frequency_hz` | regulator and ring with their loads, every band at the window's low edge, middle and high edge, as the `vco` bench runs them; the model interpolates each band with a monotone cubic |
| `pump_up_a`, `pump_down_a` | DC currents of a pump driven up and a pump driven down, vctrl held at mid-window, every trim code |
| `preset_v`, `preset_ohm` | DC voltage of idle pumps at each preset code, and the change under a 20 uA probe |
| `regulator_pole_hz` | -3 dB frequency of vreg over vctrl (AC), with band 0's ring load at the window's bottom and band 7's at its top |
| `pfd_reset_s`, `pfd_delay_s` | transient of the PFD with its pump: the overlap of up and dn with ref and fb aligned, and the mean delay from each input to its output |
| `divider_delay_s`, `fb_high_cycles` | transient of the divider at N = 8 from a 3.0 GHz clock: the ck-to-fb delay and the shortest fb pulse |
| `tau_th_s`, `sampler_delay_s` | bisection of the fb delay at which the sampler's decision turns late, to 0.5 ps; the time from the reference edge plus tau_th to the mid-swing crossing of late |
| `filter_r_ohm`, `filter_c1_f`, `filter_c2_f` | read from the loopfilter cell's netlist with the corner's spreads |

`default_parameters()` returns the table of one such run at tt_0v70_25c, for unit tests and the logic bench. `Parameters.to_json` and `from_json` keep a table in a file.

## Time-domain part

`Plant` holds vctrl, the voltage on C1 and vreg as one linear network (filter and regulator pole) in modal form, so that every stretch between two edges is solved exactly for a constant pump current. The ring's frequency follows the band's tuning curve at vreg, linearised over steps in which vreg moves by at most 2 mV. Its phase counts ck cycles to the divider's load point.

| Element | Behaviour |
|---|---|
| PFD | tristate: a ref edge sets up and an fb edge sets dn after the PFD's delay; both clear the reset overlap after the later of the two |
| Pump | up and down currents of the trim code while up or dn is set; a source stops within 50 mV of its rail |
| Preset | vctrl tied to the preset voltage through the preset's resistance while `preset` is 1, 2 or 3 |
| Regulator and ring | vreg follows vctrl through the regulator pole; vreg stops 60 mV below vdd |
| Divider | a word loaded after fb edge k sets the interval from edge k+1 to edge k+2; fb rises the divider's delay after the ck edge and stays high for `fb_high_cycles` |
| Sampler | `late` is 1 when fb is low at the reference edge plus tau_th, given at that time plus the sampler's delay |

`advance()` returns the next event, `Event(time_s, kind)`, with kind `ref`, `fb` or `late`. Band, trim and preset take effect at once. `drift(factor)` scales every band's frequency. `phase_step(...)` runs a phase and frequency step and returns fb less ref at each reference edge, the sign convention of `montile.lock.analyse`.

## Self-test driver

The driver (`montile/driver.py`) turns the self-test's readings into a bandwidth and a trim target. A tone at f_m moves the divider phase, and the threshold amplitude obeys

A* = (tau_th / T_vco) x 2 sin(pi f_m / f_ref) / |1 - H(f_m)|

`fit(readings, N, parameters)` fits the loop's full form to four or more (tone, A*) readings. The C2 pole at (1 + C1/C2) times the zero, the loop delay and the regulator pole are fixed from the parameters. The loop gain, the zero frequency and tau_th / T_vco are free. Readings that are missing, garbled or that no loop of this form gives (an rms misfit above 5 % in log A*) raise `FitError`. `trim_target(fit, f_m, N)` keeps the fitted zero and tau_th / T_vco, sets the loop gain for 10 MHz, and returns the A* that a reading at f_m must equal, as the register value A* x 8192.

On exact readings of the recorded typical loop at 2, 4, 7, 12 and 20 MHz, the fit returns the bandwidth to 0.1 %, where a second-order fit reads 3.5 % low at code 6, 11 % high at code 12 and 51 % high at code 15 (tests/test_driver.py).

## Model bench

`benches/model.py` (bench `model`) measures the parameters, writes them to `parameters.json` in its run folder, and prints the model's figures. The rows that need the logic run `python3 tb/logic/campaign.py` on that file, which runs the RTL's band search, self-test and trim around the plant at the same corner.

| Figure | Meaning | Row |
|---|---|---|
| `bw_code0_max_mhz` | largest bandwidth at trim code 0 over N = 6 to 12, band as the search picks | at most 10 MHz |
| `bw_code15_min_mhz` | smallest bandwidth at trim code 15 over N = 6 to 12 | at least 10 MHz |
| `pm_min_deg` | least phase margin over every code and N | at least 35 deg |
| `bw_min_mhz`, `bw_max_mhz` | bandwidth over N = 6 to 12 at the band and trim code that the RTL found | 7.5 to 12.5 MHz |
| `peaking_db` | largest peaking over the same loops | at most 1 dB (stretch) |
| `selftest_error_pct` | the driver's fit of the RTL's readings against the model's H of the loop under test, N = 6 and 12 | at most 15 % |
| `astar_max` | largest A* that the RTL read at N0 = 12 | at most 0.45 |
| `relock_max_us` | slowest of the 42 changes between two N, band search included, lock as the RTL declares it | at most 3 us |

## Results

Every figure below is a model figure whose parameters come from the schematic. Each column is one run of `signoff sim signoff/montile.toml model --corner NAME`, in the run folder build/sim/model/model-tt, model-ss or model-ff. The logic's figures come from `tb/logic/campaign.py` as it stood at the time of each run.

| Parameter | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|
| vctrl window (V) | 0.385 to 0.595 | 0.385 to 0.555 | 0.395 to 0.625 |
| Pump current at code 6, up and down (uA) | 25.07, 25.01 | 25.43, 25.26 | 25.06, 24.98 |
| Regulator pole, band 0 bottom and band 7 top (MHz) | 761, 791 | 192, 286 | 1295, 1709 |
| PFD overlap and delay (ps) | 50.1, 40.0 | 55.1, 56.1 | 48.5, 29.6 |
| Divider ck-to-fb delay (ps) | 83.4 | 117.8 | 61.7 |
| tau_th (ps) | 85.7 | 116.9 | 65.5 |
| Characterisation, ngspice CPU (s) | 180 | 160 | 392 |

| Figure | Row | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|---|
| `bw_code0_max_mhz` | at most 10 | 4.48 | 4.94 | 5.32 |
| `bw_code15_min_mhz` | at least 10 | 24.98 | 25.86 | 19.79 |
| `pm_min_deg` | at least 35 | 61.3 | 52.4 | 61.4 |
| `bw_min_mhz` | at least 7.5 | 8.83 | 8.38 | 7.99 |
| `bw_max_mhz` | at most 12.5 | 14.84 (missed) | 12.63 (missed) | 35.20 (missed) |
| `peaking_db` | at most 1 (stretch) | 0.67 | 0.58 | 0.94 |
| `selftest_error_pct` | at most 15 | 15.8 (missed) | 10.8 | no figure (missed) |
| `astar_max` | at most 0.45 | 0.142 | 0.176 | 0.103 |
| `relock_max_us` | at most 3 | 2.18 | 2.42 | 2.46 |
| Bench time, wall and child CPU (s) | | 367, 424 | 324, 382 | 449, 597 |

The trim codes that the RTL found, N = 6 to 12, were 8, 6, 6, 7, 9, 8, 5 at tt, 4, 4, 4, 3, 5, 5, 7 at ss and 15, 7, 9, 8, 8, 5, 7 at ff, where the N = 6 trim raised cal_fail. The slowest relock was from 6 to 12 at tt, from 7 to 10 at ss, and from 6 to 8 and from 10 to 8 at ff.

The self-test's fits read -15.8 % (N = 6) and -9.4 % (N = 12) at tt, -5.0 % and -10.8 % at ss, and -9.2 % at N = 12 at ff. At ff the N = 6 readings hardly change with the tone and the driver refuses them, so every N takes its target from the N = 12 fit. The trim targets come from these fits, and the trim's own readings use another window, count threshold and tone than the fit's, so the trimmed loops miss the upper bandwidth row at every corner. The note Self-test readings against the loop model gives what is known of the cause. The untrimmed model rows show that a code exists for 10 MHz at every N and corner: code 0 stays below 5.4 MHz and code 15 above 19.7 MHz.

The planted fault `fault_circuit_model` (tests/faults/pump_reference_diode.patch) draws the pump's reference diode with one finger instead of three, and every leg then carries about 2.5 times its current. On a patched copy of the project, `signoff sim ... model --corner tt_0v70_25c` (run folder build/sim/model/fault-tt) gave `bw_code0_max_mhz` = 12.16 and `pm_min_deg` = 32.6, so the rows bandwidth_code0 and loop_stability fail, where the unpatched run gives 4.48 MHz and 61.3 deg. The trim can't undo the fault either: the RTL chose code 0 at N = 7 to 12 (9.87 to 12.03 MHz) and code 15 at N = 6.

On a phase step the plant and the linear model differ in the first cycles, as the note Time-domain plant against the linear model on a phase step shows. 100 000 reference cycles of the plant in lock take about 8 s of CPU on this machine while it is shared.

## What was not run

- The jitter row's noise part of the model (the .noise and impulse-sensitivity runs and the noise transfer) is not built, so `jitter_rms_ps` is not printed.
- The model was not compared here with the transistor loop on a phase step; the loop bench does that with `plant.phase_step`.
- The fault was run at tt_0v70_25c only; a `[[fault]]` entry reruns its row at every corner, which was not done here.
- The characterisation takes the pump currents at mid-window only, and each band's curve at three points. The pump's compliance outside its window is modelled as a source that stops 50 mV from its rail, not measured.
- The model takes the lowest regulator pole for every band and vctrl, which is pessimistic for peaking and phase margin in the upper bands.
- The characterisation's CPU at ff_0v735_m40c (392 s) is over the four minutes it aims at. The pump's code deck, the sampler's bisection and the ring runs take most of it there.
