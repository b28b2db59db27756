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
| `window_v` | the pump's window at code 6 within the regulator's input range, measured with band 7's ring running (`oscillator.usable_window`), once a corner for every bench there |
| `band_vctrl_v`, `band_frequency_hz` | regulator and ring with their loads, every band at the window's low edge, middle and high edge, as the `vco` bench runs them; the model interpolates each band with a monotone cubic |
| `pump_up_a`, `pump_down_a` | DC currents of a pump driven up and a pump driven down, vctrl held at mid-window, every trim code |
| `preset_v`, `preset_ohm` | DC voltage of idle pumps at each preset code, and the change under a 20 uA probe |
| `regulator_pole_hz` | -3 dB frequency of vreg over vctrl, by AC about the DC operating point with the transistor ring as the load (every stage at its switching threshold, with its clock loads), band 0 at the window's bottom and band 7 at its top, as the regulator bench runs it where its tones can't read the loop. Against tones with the ring running, this reads band 0's loop low, so the lowest pole errs on the side of less margin |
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

The driver (`montile/driver.py`) turns the self-test's readings into a bandwidth and a trim target. It predicts each reading from the modulator's arithmetic and the sampled loop, bit for bit where the logic is exact, rather than from the textbook threshold

A* = (tau_th / T_vco) x 2 sin(pi f_m / f_ref) / |1 - H(f_m)|

That formula ignores the quantisation error left inside the gate and the loop's response to the quantisation errors of earlier cycles. Both reach the sampler together with the tone, so the real readings differ from it by an amount that depends on the tone, the code and N (see the note Self-test readings against the loop model).

### Forward model of a reading

For a candidate loop the driver builds the phase error at every `fb` edge in three steps.

1. It runs the sine table and the MASH 1-1 of the modulator in integer arithmetic (see Modulator) for the tone step and amplitude code, with the input 1/2 + d[k] + 1/512 that the logic's sweep gives, from 32 accumulator offsets spread evenly over half a cycle. This gives the divider phase that the tone adds, the ramp of the sweep and the quantisation error e2[k] - e2[k-1] of every edge, and with it the gate bit.
2. It passes the divider phase through the error transfer of the sampled loop, 1 / (1 + G(z)). The charge of cycle j, the pump current times the phase error, moves the ring's phase at edge k by T g((k - j) T - t_d), where g is the impulse response of K (1 + s/wz) / (s^2 (1 + s/wp) (1 + s/wr)) and t_d the PFD's and the divider's delay. G(z) is then exact in discrete time and needs no half-period delay for the sampling. The loop follows the sweep's ramp with no error once it has settled.
3. It counts the edges that are gated and later than tau_th / T_vco over 2048 cycles after 768 cycles of settling, scales the count to eight windows of `WINDOW` cycles, and runs the threshold counter's search on these expected counts: the same first trial, doublings and halvings, with a trial crossing when its count exceeds `COUNT_THRESHOLD` by half a count. The reading is placed where the expected count passes that level between the last two trials, half a resolution step above it.

The sweep turns the first accumulator's offset through half a cycle in every 256 cycles, so each of the logic's windows sees every offset and its gated cycles fall at every phase of the tone. Without it the eight seeds 1/16 apart pick the same few tone phases in every window, and the expected count steps with the amplitude and the loop gain. The 32 offsets of the prediction are not the logic's seeds. They sample the same average more finely than eight would, which takes the lumps out of the predicted reading. With the typical parameters (`default_parameters()`), the predicted readings at 1.95, 3.91 and 5.86 MHz rise at every step of the trim code from 0 to 12 at N = 6 and 12 (tests/test_driver.py), where with the fixed seeds and no sweep the reading at 3.91 MHz and N = 6 stood still from code 10 to 14.

On the time-domain plant with the recorded typical parameters at N = 6, code 6 and a 5 MHz tone, the predicted phase error follows the plant's within 2 ps rms over all edges (276 ps rms) and within 0.5 ps at the gated edges, in a run before the sweep. tests/test_driver.py holds a shorter run of the same comparison with the sweep.

### Fit and trim target

`fit(readings, N, parameters, registers)` fits the loop gain alone to four or more (tone, A*) readings taken with the given registers (`FIT_REGISTERS` by default). The zero at 1/(2 pi R C1) and the C2 pole at (1 + C1/C2) times it come from the design's filter (1.85 kOhm, 131 pF and 1.31 pF, a zero at 657 kHz), because no tone from 2 to 20 MHz resolves them. The loop delay and the lowest regulator pole come from the parameters. For each trial loop gain, tau_th / T_vco is set so that the two highest tones (10.74 and 19.53 MHz) are met on average in log A*, where the readings hardly depend on the gain. The gain is then chosen to fit the lower tones, whose readings rise steadily with it. The driver scans 31 gains over a factor of 4.5 either way of the textbook formula's and refines between the best one's neighbours. Readings that are missing, garbled, at the amplitude floor, or that no loop of this form gives (an rms misfit above 10 % in log A*) raise `FitError`. A fit takes 15 to 30 s of CPU.

`trim_target(fit, f_m, N, parameters, band, registers)` aims at 10 MHz in normal operation. It finds the loop gain of the fitted form that gives 10 MHz, divides it by `operating_ratio(parameters, band, N)`, the gain in normal operation over the gain in the test at the same code, and returns the reading that the forward model predicts for that test loop with the trim's registers (`TRIM_REGISTERS` by default) at f_m, as the register value A* x 8192. tau_th / T_vco scales to N + 1/2 from the fit's N. The ratio is (N + 1/2) / N times the oscillator gain at the lock vctrl over the gain at the test's vctrl, 1.114 at N = 6 and 1.058 at N = 12 with the typical parameters (see the note Trim target aimed at the test's loop).

The trim reads with exactly the fit's registers at 1.95 MHz, the lowest of the fit's tones. Near 10 MHz the predicted reading there moves 11 to 19 % a code. The fit's tones are 2, 4, 6, 11 and 20 times fref / 256, each a whole number of periods in a window.

| Register | Fit's readings and trim |
|---|---|
| `WINDOW` | 512 |
| `SETTLE` | 48 |
| `TEST_SETTLE` | 512 |
| `COUNT_THRESHOLD` | 64 |
| `AMPLITUDE_BITS` | 26 (10 bits, gate of 1/32 VCO cycle) |

A window of 512 counts twice the gated cycles of 256, with the same share of late cycles at the threshold, so a single reading scatters less about its expected value. In the campaign of build/sim/trim/camp1 (window 256, threshold 32, with the sweep) the ten readings at tt_0v70_25c lay from -7.6 to +7.5 % of the prediction for the model's loop, and the fit at N = 6 took a tau_th / T_vco 11 % high from its two highest tones.

On readings that the forward model itself gives for the typical loop at codes 3, 6 and 9, the fit returns the bandwidth within 1.4 % at N = 6 and 12, and tau_th / T_vco within 1.5 %. tests/test_driver.py holds the fit to 10 % and 20 %.

### Error budget of the trimmed bandwidth

The trimmed bandwidth at one N and corner moves away from 10 MHz for three reasons. Near 10 MHz the predicted reading at the trim's tone of 1.95 MHz grows 0.96 times as fast as the bandwidth in logs at N = 6 and 0.88 times at N = 12, so an error of a reading or of the target by some per cent moves the trimmed loop by about as much. The shares below are model figures.

| Source | Share of the bandwidth | Where it comes from |
|---|---|---|
| Self-test: scatter of a single reading | 2 % rms, at most 4 % | the logic's readings against the driver's prediction for the model's loop, every tone, N = 6 and 12, runs build/sim/trim/a1-tt, -ss and -ff |
| Self-test: tau_th / T_vco from the highest tones | -4 to +4 % at tt and ss, -9 % at ff and N = 6 | the fits' tau_th / T_vco against the model's in the same runs, through the target, which moves 0.8 to 1.0 times as far |
| Code step | up to half a step, 5 to 8 %, and a whole step when the search takes a neighbour | the model's bandwidth from code 3 to 9, which rises by 10.5 to 15.2 % a code at N = 6 and 12 |
| Model: the design's zero against the corner's | -1.5 and -4.5 % on the fitted bandwidth | readings predicted for the typical loop at N = 12 with R C1 scaled by 1/1.32 and by 1.32, the spreads' extremes, fitted with the design's zero |
| Model: the loop model against the transistors | not in this budget | the loop bench compares the model with the transistor loop on a phase step |

The scatter and the tau_th / T_vco term add up to about 5 % at tt and ss, so with the code step a trim lands within about 10 % of 10 MHz there, and within about 15 % at ff, where N = 6 to 9 take their targets from the fit at N = 6. The runs gave 9.82 to 10.65 MHz at tt, 8.94 to 11.26 MHz at ss and 8.61 to 9.96 MHz at ff (section Results). The slopes and the zero's share were computed with the driver and the typical parameters recorded before these runs (from build/sim/model/model-tt).

## Noise part

The noise part estimates montile's random jitter at 3.0 GHz (N = 12) from 10 kHz to 125 MHz. ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure here is an estimate from simulated sensitivities and `.noise` densities. The kit's model cards set no noise parameters, so BSIM-CMG's defaults stand in every `.noise` run.

`ring_noise.measure` (in `montile/ring_noise.py`) runs the regulator and the transistor ring in the band and at the vctrl where the ring runs at 3.0 GHz. One transient with 47 charge kicks of 0.2 fC (9 on each stage output, phase0 to phase4, spread over the period, and on phase0 a single and a doubled kick to show that the shift is linear in the charge) and a blank run with the same kick sources at zero charge give each node's impulse sensitivity function Gamma, normalised to the charge q_max that a full swing moves. A `.noise` run at 20 bias points of one period holds the five stage outputs and vreg at their transient voltages and reads the current noise into each node, fitted as A + K / f. The ring's free-running phase noise follows Hajimiri's form with cyclostationary noise: the white part through Gamma's rms weighted by the noise at each point, the flicker part through Gamma's mean over the half cycle of each device pair.

`noise.sources` puts each source through its own transfer of the trimmed loop, with G the loop gain, H = G / (1 + G) and K the band's tuning slope.

| Source | Density | Transfer to the output phase |
|---|---|---|
| Ring | its free-running S_phi from the ISF | 1 - H |
| Regulator | `.noise` at vreg with the ring as load, averaged in power over 16 bias points of the running ring's cycle | (K / f)^2, then 1 - H (vreg taken to follow vctrl with unit gain) |
| Pump | `.noise` of the output current with both sources on, times the on-time share t_reset x fref | (2 pi N / I_cp)^2 H |
| Filter resistor | 4 k T R at the corner's temperature and spread | to vctrl through C1 and C2, the regulator pole and (K / f)^2, then 1 - H |
| Reference | an assumed floor of -150 dBc/Hz | N^2 H |

`noise.jitter_rms_s` integrates S_phi over 10 kHz to 125 MHz and divides its square root by 2 pi times the carrier. The model bench measures the ring at the band that the model's search picks, beside the logic's run, and again after it where the logic kept another band. It then runs the pump and the regulator at the band, trim code and lock vctrl that the logic left at N = 12, and prints `jitter_rms_ps` with one figure for each source. The PFD's and the divider's own noise are left out. The pump's on-time weighting holds for white noise and errs high for its flicker.

The regulator's density comes from `regulator_noise.cycle_noise`, the method of the `reg` bench (see the note Regulator noise), run in the model bench's own folder. A transient of the regulator and the ring at the lock vctrl gives the five stage outputs at 16 even times over one cycle, and a deck holds them there and runs `.noise` at vreg from 10 kHz to 1 GHz at each point. The estimate takes the root of the mean square of the 16 densities at each frequency. Before, it took the density at the ring's DC trip point, where the running ring never rests, and which read 1.9 to 2.8 % higher over the jitter's band at tt_0v70_25c. Every operating point of that deck, and of the ring's noise deck, must leave the ring's band decoder on the rails that the band code sets, or the run prints no estimate (see the note Regulator noise, section Operating point check).

| Source, rms jitter (ps, estimate) | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|
| Ring | 1.25 | 1.68 | 0.87 |
| Regulator | 1.03 | 1.26 | 0.78 |
| Pump | 0.42 | 0.43 | 0.47 |
| Filter resistor | 1.69 | 1.93 | 1.30 |
| Reference | 0.11 | 0.10 | 0.11 |
| Total (`jitter_rms_ps`) | 2.38 | 2.88 | 1.81 |
| Band, trim code, bandwidth | 5, 6, 9.9 MHz | 7, 5, 9.5 MHz | 2, 9, 10.7 MHz |

The table's figures take the regulator's density at the ring's DC trip point. With the cycle average, the model bench run build/sim/jitterdensity/tt at tt_0v70_25c, on the schematic, printed a regulator share of 1.00 ps and a total of 2.37 ps (estimate), at the same band 5 and trim code 6, where the bench's run in the whole CI run of commit d4da10d printed 1.03 and 2.38 ps. Every other source's figure came out the same. The ss_0v665_125c and ff_0v735_m40c columns have not been run with the cycle average. The note The jitter estimate's regulator density has the figures.

The tt_0v70_25c and ss_0v665_125c columns come from the model bench runs build/sim/trim/a1-tt and a1-ss (`signoff sim signoff/montile.toml model --corner NAME -j 2`) on the schematic's blocks with 0.30 fF wire loads on the regulator and the ring. In the run build/sim/trim/a1-ff the ring's noise run failed its linearity check and printed no estimate, so the ff_0v735_m40c column comes from the earlier run build/sim/runs/model2-ff, at the band and trim code that its logic left. The worst corner, ss_0v665_125c, leaves 42 % of the 5 ps row. There the ring lies well within its 2.5 ps budget line, the regulator (1.26 ps) and the reference (0.10 ps) sit at their 1.2 and 0.1 ps lines, and the filter resistor and the pump (1.97 ps together) exceed their shared 1.6 ps line. No block was resized for noise, since the row keeps more than its 20 % margin. The plot doc/plots/phase_noise_sources.png shows the phase noise by source at ss_0v665_125c from the earlier run build/sim/runs/model2-ss, and doc/plots/ring_isf.png the ring's ISF from a run of `ring_noise.measure` at the same corner.

In the runs build/sim/runs/model2-tt, -ss and -ff the ISF's doubled kick moved ck 2.03 times as far as its single twin at tt and ss and 1.97 times at ff, inside the 5 % that `measure` allows. In build/sim/trim/a1-ff it moved ck 1.82 times as far, outside it. Each node's Gamma_rms lies between 0.39 and 0.43 and its mean between 0.012 and 0.025. The ring's measurement takes about 230 to 250 s of ngspice CPU a corner.

## Model bench

`benches/model.py` (bench `model`) measures the parameters, writes them to `parameters.json` in its run folder, and prints the model's figures with the logic. The rows with the logic then run `python3 tb/logic/campaign.py` on that file, which runs the RTL's band search, self-test and trim around the plant at the same corner.

Every bench measures what its rows need in its own run folder, and no bench reads another's results. The `model` and `loop` benches at one corner therefore each measure the blocks, and the `model` bench measures the ring's noise itself, even where a planted fault leaves the ring as it was. `benches/untrimmed.py` (bench `untrimmed`) measures the blocks once more and prints the rows of the loop before any trim, which need the parameters alone. They stand in a bench of their own, at the cost of one more block measurement a corner, so that the planted pump fault reruns the characterisation alone and not the logic's campaign, which the whole CI could not hold within its time.

| Figure | Bench | Meaning | Row |
|---|---|---|---|
| `bw_code0_max_mhz` | `untrimmed` | largest bandwidth at trim code 0 over N = 6 to 12, band as the search picks | at most 10 MHz |
| `bw_code15_min_mhz` | `untrimmed` | smallest bandwidth at trim code 15 over N = 6 to 12 | at least 10 MHz |
| `pm_min_deg` | `untrimmed` | least phase margin over every code and N | at least 35 deg |
| `bw_min_mhz`, `bw_max_mhz` | `model` | bandwidth over N = 6 to 12 at the band and trim code that the RTL found | 7.5 to 12.5 MHz |
| `peaking_db` | `model` | largest peaking over the same loops | at most 1 dB (stretch) |
| `selftest_error_pct` | `model` | the driver's fit of the RTL's readings against the model's H of the loop under test, N = 6 and 12 | at most 15 % |
| `astar_max` | `model` | largest A* that the RTL read at N0 = 12 | at most 0.45 |
| `relock_max_us` | `model` | slowest of the 42 changes between two N, band search included, lock as the RTL declares it | at most 3 us |
| `jitter_rms_ps` | `model` | random jitter at 3.0 GHz, 10 kHz to 125 MHz, at the band and trim that the RTL left at N = 12, an estimate; `jitter_ring_ps` and the others give each source | at most 5 ps |

## Results

Every figure below is a model figure whose parameters come from the schematic. Each column is one whole run of `signoff sim signoff/montile.toml model --corner NAME -j 2`, in the run folder build/sim/trim/a1-tt, a1-ss or a1-ff, with the driver, the modulator's sweep and the campaign's settings of this page. The logic's figures come from `tb/logic/campaign.py` within those runs. Earlier runs are listed in the notes Self-test readings against the loop model and Trim aimed at normal operation.

| Parameter | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|
| vctrl window (V) | 0.385 to 0.595 | 0.380 to 0.555 | 0.390 to 0.625 |
| Pump current at code 6, up and down (uA) | 25.07, 25.01 | 25.45, 25.27 | 25.09, 25.01 |
| Regulator pole, band 0 bottom and band 7 top (MHz) | 421, 725 | 127, 289 | 648, 1389 |
| PFD overlap and delay (ps) | 50.1, 40.0 | 55.1, 56.1 | 48.5, 29.6 |
| Divider ck-to-fb delay (ps) | 83.4 | 117.8 | 61.7 |
| tau_th (ps) | 85.7 | 116.9 | 65.5 |
| Characterisation, ngspice CPU (s) | 336 | 272 | 421 |

| Figure | Row | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|---|
| `bw_code0_max_mhz` | at most 10 | 4.41 | 4.90 | 5.31 |
| `bw_code15_min_mhz` | at least 10 | 23.43 | 25.26 | 17.22 |
| `pm_min_deg` | at least 35 | 60.9 | 50.7 | 60.8 |
| `bw_min_mhz` | at least 7.5 | 9.82 | 8.94 | 8.61 |
| `bw_max_mhz` | at most 12.5 | 10.65 | 11.26 | 9.96 |
| `peaking_db` | at most 1 (stretch) | 0.63 | 0.57 | 0.90 |
| `selftest_error_pct` at code 6, as these runs read it | at most 15 | 1.9 | 3.9 | 17.1 (missed) |
| `astar_max` | at most 0.45 | 0.178 | 0.216 | 0.140 |
| `relock_max_us` | at most 3 | 2.18 | 2.28 | 2.58 |
| `jitter_rms_ps` (estimate) | at most 5 | 2.38 | 2.88 | not printed |
| Bench time, wall and child CPU (s) | | 1575, 2220 | 933, 2017 | 1223, 2124 |

| N | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|
| Trim code, tt (MHz by the model) | 5 (10.33) | 5 (10.17) | 5 (10.29) | 5 (10.65) | 6 (10.49) | 5 (9.82) | 6 (9.89) |
| Trim code, ss | 3 (9.41) | 4 (11.26) | 4 (9.31) | 4 (9.83) | 3 (8.94) | 5 (10.79) | 5 (9.47) |
| Trim code, ff | 3 (9.42) | 4 (8.99) | 5 (8.61) | 7 (9.21) | 7 (9.52) | 7 (9.96) | 8 (9.75) |

No trim raised cal_fail. Both bandwidth rows are met at every corner. The self-test's fits read -1.9 % (N = 6) and -1.8 % (N = 12) at tt, -3.0 % and +3.9 % at ss, and +17.1 % and -4.1 % at ff, where the row is missed at N = 6 (see the note Self-test fit at N = 6 at the fast corner). The logic's readings lay within 3.8 % of the driver's prediction for the model's loop at every tone. At ff the ring's noise run failed its linearity check (the doubled kick moved ck 1.82 times as far as the single one), so that run printed no jitter estimate. The bench times were taken on a machine that ran other benches beside them, and the campaign runs up to seven simulations at once.

The self-test now reads at trim code 3, because at code 6 the readings at N = 6 flatten at the fast corner and the fit there read +17.1 %. The logic campaign rerun with code 3 on the parameters of these three runs (folders build/sim/runs/code3/tt, ss and ff, campaign reruns on recorded parameters, not whole bench runs) gave self-test errors of 3.9, 6.5 and 9.9 % at tt, ss and ff, bandwidths after trim of 9.82 to 10.65, 9.31 to 11.26 and 8.85 to 10.98 MHz, A* at most 0.243 and relock within 2.46 us. The note Self-test fit at N = 6 at the fast corner has the table.

The plot doc/plots/readings_by_code.png, made by `python3 scripts/readings_by_code.py` from the three run folders, shows the driver's predicted readings against the trim code at N = 6 and 12 in the bands that the search kept, with the logic's readings at the tested code and each N's trim target. At the three lower tones the readings rise at every code step from 0 to 12 in five of the six panels. At ff and N = 6 they stop rising from about code 8 and fall to the floor at code 14.

The untrimmed model rows show that a code exists for 10 MHz at every N and corner: code 0 stays below 5.4 MHz and code 15 above 20 MHz.

The planted fault `fault_circuit_model` (tests/faults/pump_reference_diode.patch) draws the pump's reference diode with one finger instead of three, and every leg then carries about 2.5 times its current. On a patched copy of the project, `signoff sim ... model --corner tt_0v70_25c` (run folder build/sim/model/fault-tt) gave `bw_code0_max_mhz` = 12.16 and `pm_min_deg` = 32.6, so the rows bandwidth_code0 and loop_stability fail, where the unpatched run gives 4.48 MHz and 61.3 deg. The trim can't undo the fault either: the RTL chose code 0 at N = 7 to 12 (9.87 to 12.03 MHz) and code 15 at N = 6. Those two rows come from the `model` bench, so sign-off's fault run reruns that whole bench, the logic's campaign and the ring's noise included.

On a phase step the plant and the linear model differ in the first cycles, as the note Time-domain plant against the linear model on a phase step shows. 100 000 reference cycles of the plant in lock take about 8 s of CPU on this machine while it is shared.

## What was not run

- The noise part was checked on each source's figures only at the three corners above; no run compared it with a measured phase noise, which ngspice cannot give.
- The model was not compared here with the transistor loop on a phase step; the loop bench does that with `plant.phase_step`.
- The fault was run at tt_0v70_25c only; a `[[fault]]` entry reruns its row at every corner, which was not done here.
- The characterisation takes the pump currents at mid-window only, and each band's curve at three points. The pump's compliance outside its window is modelled as a source that stops 50 mV from its rail, not measured.
- The model takes the lowest regulator pole for every band and vctrl, which is pessimistic for peaking and phase margin in the upper bands.
- The characterisation's CPU at ff_0v735_m40c (421 s in build/sim/trim/a1-ff) is still over the four minutes it aims at. Measuring the regulator pole by AC with the transistor ring in place of the two ring runs that fitted the behavioural load took about 5 s instead, which did not bring it down. The pump's code deck, the sampler's bisection and the ring runs take most of it there.
- The model bench took 933 to 1575 s of wall time and 2017 to 2220 s of child CPU a corner in build/sim/trim/a1-tt, -ss and -ff, on a shared machine, because the readings and the trim now use windows of 512 cycles. Its limit is 30 minutes.
- The narrower gates of 1/64 and 1/128 were not tried with the sweep.
