montile design review
=====================

The plan was read by reviewers who had only the specification, its limits and the plan, and who worked each fault below as a concrete case. A second reading of the plan added DR-11 to DR-14 later, and a review of the first transistor loop, which read its schematics, netlists, benches, code and one whole CI run, added DR-15 to DR-25. A review of the calibrated loop, which read the loop with its logic, model and jitter estimate and ran the linear model and driver on known loops, added DR-26 to DR-33. This page keeps, for every finding, the failing case, its severity, the fix now in the design, and the test or run that covers it. Where that run belongs to a part that isn't built yet, the entry says so, and the part stands in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - At the slow corner the vctrl window is 0.40 to 0.55 V. At 1.6 f0/V a band tunes by only 1.155, less than the 1.23 that eight overlapping bands need once they move between corners, and binary-weighted loads make the top step 16 %.
     - blocks the design
     - The oscillator gain is at least 2.3 f0/V over the window at every corner, and the band code drives seven graded loads a stage sized for equal frequency ratios.
     - ``vco`` bench, every band at the window's edges: rows range_low, range_high, band_overlap, and the project's rows osc_gain and top_band.
   * - DR-02
     - With the first filter (7 kOhm, 20 pF, 0.7 pF) and 400 MHz/V, the middle trim code gives 29 to 31 MHz and 3 to 4 dB of peaking, and 10 MHz falls at code 0 or 1.
     - misses a row
     - R, C1 and C2 follow the oscillator gain measured at 3.0 GHz at the typical corner (11.8 GHz/V, well above the first plan's 7.5 GHz/V): 1.85 kOhm, 131 pF and 1.31 pF put 10 MHz at code 6 of a (code + 4) x 2.5 uA pump.
     - The filter derivation in the linear loop code, from the measured gain. The rows bandwidth_low, bandwidth_high and peaking, and the project's rows on codes 0 and 15, wait for the model.
   * - DR-03
     - At N0 = 12 a 50 MHz tone needs A of 0.52 to 0.55 to reach a 150 ps threshold, but the modulator's input must stay below 1/2.
     - misses a row
     - No normalising tone. Tones lie between 2 and 20 MHz, tau_th is 90 ps nominal and at most 125 ps, and tau_th/T_vco is fitted.
     - ``sampler`` bench (the project's row tau_th). A* and selftest_accuracy wait for the model and the logic.
   * - DR-04
     - late settles about 180 ps after the reference edge, so a flop on the fb edge takes the previous cycle's flag when the error is small.
     - blocks the self-test
     - late and the gate bit of the same cycle are both captured on the falling edge of ref_clk.
     - The logic bench's pairing cases at N = 6 and 12 with known late and gate patterns, late neighbours included (see DR-22).
   * - DR-05
     - A second-order fit of exact readings misreads the -3 dB bandwidth by 9 to 25 %.
     - misses a row
     - The driver fits the loop's full known form, with the C2 pole, the half-period delay and the regulator pole fixed, and predicts each reading bit for bit from the modulator's arithmetic and the threshold counter's procedure.
     - ``tests/test_driver.py`` (known loops, both orders of unequal tones, garbled input), and the row selftest_accuracy in the ``model`` bench, which is met at tt and missed at ss and ff after three recorded attempts (listed in ``signoff/pending``).
   * - DR-06
     - Below 8 the third divider cell is out of the chain but still clocked, so the first cycle at 8 lasts 4, 8 or 12 VCO cycles.
     - blocks the self-test at low N
     - The third cell is held in a defined state while N is below 8 and released at the load point.
     - ``divider`` bench, stepping 7, 8, 5, 8, 6, 8, 15, 4 at 4.3, 3.6 and 5.0 GHz (tt, ss, ff) and at 1 GHz, every cycle checked (the project's row divider_cycles), and ``divider_mash``, driven by the modulator's own sequence. The ring's top band reaches 5.4 GHz at tt and 7.7 GHz at ff and -40 C, where the divider has not been run yet (listed in ``signoff/pending``).
   * - DR-07
     - A three-step band search can keep a band that needs 56 mV of pull where its neighbour needed 5 mV, and a self-test then takes vctrl past the window.
     - blocks lock at some N and corners
     - One more count on the neighbouring band, each band chosen at (N0 + 1/4) fref, and end bands counted again at the window's edge.
     - The logic bench's cold starts, the 42 relock pairs and the cases at the range ends and outside every band, and the row relock in the ``model`` bench.
   * - DR-08
     - NMOS band switches gated from vdd at the slow corner make each load's charge follow vdd, about 0.75 %/% of pushing in the lowest band.
     - misses a row
     - Each switch sits at its capacitor's bottom plate and is driven by an inverter on vreg.
     - ``supply`` bench in the lowest and a middle band: row supply_pushing.
   * - DR-09
     - At the slow corner, 125 C and R x 1.15 the filter resistor alone gives about 2 ps rms against a 1.5 ps line.
     - weakens a margin
     - The smaller R of DR-02, and every jitter line budgeted at 125 C with R x 1.15.
     - ``model`` bench at every corner: the row jitter, an estimate, with each source's share printed (the resistor's as jitter_resistor_ps).
   * - DR-10
     - In a self-test, quantisation alone makes 14 to 29 % of cycles late, which trips a rule of 4 late flags in 32 cycles.
     - blocks the self-test
     - late flags are ignored by the loss-of-lock rule in test and trim modes.
     - The logic bench's self-test cases, which run whole self-tests and trims and check that lock is held.
   * - DR-11
     - A band stored for one N at -40 C is never searched again. After the tile heats to 125 C the ring can drift by more than the 9 % of window left, and with no exit from lock wait the loop never locks.
     - blocks lock after a temperature change
     - On a lock-wait time-out or a loss of lock, the sequencer clears that N's valid bit and searches again.
     - The logic bench's drift cases (loss of lock in a drifting ring, a stored band that no longer reaches, a lock-wait time-out).
   * - DR-12
     - The fb interval that each n_prog word sets was undefined, so the self-test could pair a gate bit with the wrong cycle and count a quantisation error of a whole VCO cycle.
     - misses a row
     - The divider's load point is defined, with setup and hold to the fb edge, in the divider's user page.
     - ``divider`` bench (latency errors) and ``divider_mash``. The time-domain model takes each word at the same load point. The flow's n_prog constraint waits for the flow.
   * - DR-13
     - The pump had one preset, to mid-window, so the band search's repeat at a window edge counted the same as before and raised cal_fail for a frequency the band can reach.
     - misses a row
     - preset is a two-bit control (off, middle, low edge, high edge) in the pump.
     - ``pump`` bench, all three preset voltages against the measured window at every corner (the project's row preset_zones), and the logic bench's window-edge recounts at bands 0 and 7 around the model, which holds the edge presets.
   * - DR-14
     - The trim compares a reading with a target on the fitted tau_th/T_vco scale, but no register carries the fitted scale back, so a fixed 90 ps target mistrims at the slow corner.
     - misses a row
     - A register holds the trim target, written by the driver from the fitted scale before trimming.
     - The TRIM_TARGET register, which the driver writes from its fit, the logic bench's self-test and trim cases, and the rows bandwidth_low and bandwidth_high in the ``model`` bench with the codes the logic finds. bandwidth_high is missed after three recorded attempts (listed in ``signoff/pending``).
   * - DR-15
     - The device symbols passed only nfin and nf, and the cards leave the junction areas at zero, so no diffusion node had junction capacitance. The top band at the slow corner and 125 C was the first margin at risk.
     - breaks a rule, moves every figure
     - The symbols compute asej, adej, psej and pdej from nfin and nf with the kit's fin pitch, gate pitch and shared diffusion (see Writing montile schematics, section Junction areas), and every bench's own devices carry them too. Every bench was rerun. The top band fell from 3.67 to 3.50 GHz at ss and 125 C and was won back to 3.67 GHz with a smaller base load in the ring.
     - ``tests/test_junctions.py`` over the built netlists and the benches, and every bench at every corner.
   * - DR-16
     - The lock run started from a preset trimmed over two ck periods while the regulator was still settling, so C1 started off and its tail was still there at the end of the run (51.6 ps at ss).
     - misses a row
     - The loop bench starts with the PFD idle (checked on up and dn before the first reference edge), with bias, regulator and ring from a settled run, and presets vctrl from a frequency read over at least eight ck periods after the regulator has settled. It prints the start error, the initial frequency error, and the lock figures over a hold window of at least 20 reference cycles after the settling point.
     - ``loop`` bench at every corner: rows lock_typical, lock_corners and lock_start, and the project row loop_settled.
   * - DR-17
     - The phase errors paired each reference edge with the nearest feedback edge, so a lock at 2.75 or 3.25 GHz, or a divider that drops a cycle, would have passed.
     - a wrong lock would pass
     - In the hold window every fb cycle must hold exactly 12 ck rises, reference and feedback edges must be equal in number, and the bench prints ck_ghz.
     - ``loop`` bench: the project row loop_counts.
   * - DR-18
     - The regulator's error amplifier was sized for reach, and its output noise was about 9 to 11.5 nV/rtHz, enough to put the jitter row at risk.
     - puts the jitter row at risk
     - The amplifier is scaled eight times at the same current densities (320 uA tail, 256-fin input stacks, 384-fin load), within the power budget.
     - ``reg`` bench, a .noise run with the ring as load at every corner and temperature: the project row regulator_noise.
   * - DR-19
     - The regulator's rows rested on a behavioural current-law load at the window's top only.
     - breaks a rule, may miss a row
     - The reg bench loads the regulator with the running transistor ring, in band 0 at the window's bottom and band 7 at its top, and a 150 uA standing sink keeps the crossover above 100 MHz at light load. The bench prints the regulator pole's range for the model. The usable window's input range is taken with band 7's running ring too, from ramps of vctrl at two rates.
     - ``reg`` bench at every corner and temperature: the project rows regulator_bandwidth, regulator_phase_margin, regulator_rejection and regulator_headroom.
   * - DR-20
     - Band 7 reaches about 7.7 GHz at the fast corner and -40 C, where the divider had not been run. A divider that drops pulses there would let the loop run away.
     - blocks lock after a fault or overshoot
     - The divider bench runs at 1.1 times the ring's fastest frequency with vctrl at its rail, and at the ring's slowest frequency at 125 C. The lock detector treats a low fb count as a runaway and presets vctrl low before it searches again.
     - ``divider`` bench: the project rows divider_top_cycles and divider_slow_cycles. The logic bench's drift cases.
   * - DR-21
     - Each modulator request restarted the tone at phase 0, which the loop took as a phase step of several VCO cycles.
     - blocks the self-test
     - Amplitude and seed change without restarting the tone, the modulator says when its output is valid, and the sequencer holds the counter for a settling time held in a register.
     - ``tb/modulator_tb.sv`` cases in Icarus, Verilator and on gates, and the logic bench's self-test cases.
   * - DR-22
     - The modulator exported a 26-bit phase error in the fb_clk domain that describes the edge two edges later, so a counter in the ref_clk domain could pair late with the wrong edge.
     - blocks the self-test
     - A registered gate bit in the modulator, aligned with the edge it describes, is captured with late on the falling edge of ref_clk through two flip-flops each.
     - The logic bench's pairing cases at N = 6 and 12, with an injected phase offset and late neighbours, and its figure fb_ref_fall_spacing_ps. The planted logic fault (late taken on the rising edge) is caught there.
   * - DR-23
     - The modulator's reset was released by fb edges, so with the ring stopped every output stayed unknown and a request waited for ever.
     - blocks start-up, fails the reset test
     - Reset gives defined outputs with no clock running, every crossing is synchronised, and a request that the modulator doesn't answer in 512 reference cycles raises cal_fail.
     - The Icarus reset test (figure reset_unknowns, row logic_reset) and the logic bench's cases of reset in the middle of a run and with fb_clk stopped.
   * - DR-24
     - No transistor run stepped the divider across large word changes, nor applied the words 11 to 14 of a self-test at N0 = 12.
     - may break retune and the self-test at N0 = 12
     - The divider bench adds the steps 6 to 12, 7 to 13, 5 to 12 and 12 to 6, and divider_mash adds a run driven by the modulator at N0 = 12 near 3.125 GHz.
     - ``divider`` and ``divider_mash`` benches at every corner: rows divider_cycles and divider_mash_high_cycles.
   * - DR-25
     - The tone-mode check of an exact mean compared the bench's own input total with itself.
     - a check that cannot fail
     - The check compares the total of the modulator's n_prog words over a whole accumulator period with N0 + 1/2 a cycle.
     - ``tb/modulator_tb.sv`` in Icarus, Verilator and on gates.

Lesser findings of the loop review
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Finding
     - Fix
     - Covered by
   * - The spine buffer's bench drove it from an ideal 50 % clock, while the ring's ck has 47.4 to 48.9 % duty.
     - The bench drives the buffer at the ring's worst duty from the ``vco`` bench (47.36 %, ss and -40 C), and the buffer's driver was widened to hold the far end inside 45 to 55 %.
     - ``buffer`` bench: rows spine_duty_low and spine_duty_high.
   * - Supply pushing was measured in bands 0 and 4 at mid-window only.
     - The ``supply`` bench adds band 7 at the window's top.
     - The project row pushing_top_band.
   * - The pump's static phase error at the crossing with a 148 ps reset overlap (ss, -40 C, 0.665 V) was estimated near 40 ps, and the dead zone at 32 ps overlap (ff, 125 C, 0.665 V) was unchecked.
     - Measured once outside CI: 38.3 ps worst over 19 seeds at the first crossing, against the 20 ps stretch row, and no dead zone at the second. Not mended, because a steadier reset delay needs a bias input into the PFD.
     - Listed in ``signoff/pending`` (pfd_reset_crossings, pump_bench_cold_transient). The operating points of the pfd and pump benches at the slow cold crossing now solve (note Operating point at the slow cold crossing).
   * - Power counted the 10 uA bias twice.
     - The loop bench counts it once.
     - ``loop`` bench: row power.
   * - Bench helpers drove vctrl through the first filter's values.
     - They take the filter from the values drawn in the loop filter.
     - ``vco``, ``supply`` and ``reg`` benches.
   * - README figures mixed two versions of the loop deck.
     - Every figure names the run and commit that made it.
     - README's results table.

Review of the calibrated loop
-----------------------------

The loop with its logic, model, jitter estimate and doubled wire loads was read again, with its schematics, netlists, benches, measurement code, model, driver, RTL, logic bench and flow scripts, and one whole CI run on a clean clone. These findings start at DR-26.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-26
     - The benches at one corner shared the regulator's range, the block parameters and the ring's noise through a store in build/, keyed by the header's text and some sources but not by the model cards or the simulator. A record could outlive a change of either, and a planted fault's rerun could read the clean run's record.
     - breaks a rule, a stale record can stand for a changed circuit
     - The store is removed. Every bench measures what its rows need in its own run folder: the regulator's range (its top by held supply steps alone, its bottom by two ramps), the block parameters and the ring's noise. The rows of the loop before trim stay in the ``untrimmed`` bench, which measures the blocks they rest on itself, so that the planted pump fault reruns the characterisation alone and not the logic's campaign. The ring's ISF takes 47 kicks in place of 101.
     - ``tests/test_run_folders.py``, which scans the benches and the model's code for paths into build/ and runs a bench in a project copy, and fails on a planted bench that keeps a store in build/shared. The CI time note (CI time over an hour) gives each bench's CPU and wall time at each corner in the whole CI runs of commits 0744544, d4da10d and a3c6022, which took 94, 83 and 92 minutes against the 75 aimed at, the last with the flow inside (``ci_time`` in ``signoff/pending``).
   * - DR-27
     - The lock run started at the right frequency from a bench trim that held vctrl with an ideal source, and its figure was the largest error after the first edge inside 20 ps, so it stayed under 20 ps whenever the run settled.
     - the lock rows can't fail on their own
     - The ``loop`` bench acquires from what the IP leaves before release at N = 12: the band that the model's search picks on the parameters this bench measures, the pump's preset legs at the middle preset with C1 charged there, and a start error above 100 ps. The settling run has a behavioural oscillator and divider fitted to this bench's own block measurements, with the bias, PFD, pump and filter on transistors, and runs 400 reference cycles. The transistor run starts in lock, takes a phase step of about 117 ps, and shows the right count and a correction of the right sign. Each run's lock figure is its residual over its last 20 reference cycles, and the settling time and the frequency error at release are printed apart.
     - ``loop`` bench: rows lock_typical, lock_corners, lock_start and loop_settled (settling run), and the project rows loop_counts, loop_correction, loop_step_error and loop_step_start (transistor run). ``tests/test_settling.py`` and ``tests/test_lock.py``. Note Loop lock in two runs.
   * - DR-28
     - The reg bench read rejection at band 7 at the top of the range, where the range's own 33 dB criterion had put it, so it read 33.0 to 34.2 dB by construction.
     - a row that can't fail
     - The ``reg`` bench chooses the bands as the search does, at (N0 + 1/4) x 250 MHz with vctrl at the middle of the window, finds the lock points of N = 6 and 12 in them and band 7 at 3.2 GHz, and reads the rejection there with held supply steps. No circuit change was needed: the worst point gave 40.2 dB (ss, 125 C, band 7 at 3.2 GHz) in single-bench runs.
     - ``reg`` bench at every corner and temperature: row regulator_rejection. ``tests/test_lock_points.py``. Note Regulator rejection at the lock points.
   * - DR-29
     - The trim aimed at 10 MHz in the test's loop at N0 + 1/2, whose bandwidth at the same code is 5.8 to 11.4 % below the loop at N0 with its lock vctrl, so the trim landed one code high at low N.
     - misses bandwidth_high by itself
     - The driver aims at a 10 MHz loop at N0 with its lock vctrl: the fitted loop gain is scaled by (N0 + 1/2)/N0 and by the oscillator gain at the lock vctrl over the gain at the test's vctrl.
     - ``tests/test_driver.py`` trims known loops at N = 6 and 12 and checks the bandwidth at N0. Rows bandwidth_low and bandwidth_high in the ``model`` bench. Note Trim aimed at normal operation.
   * - DR-30
     - The gate's eight fixed seed offsets made the expected late count a stepped function of the amplitude, so the readings stepped with the loop gain, and the fit left the zero free although no tone resolves it.
     - misses bandwidth_high, fragile self-test
     - In a tone the modulator sweeps its input by 1/512 of a cycle a reference cycle, so that every window passes the first accumulator through every offset, and the driver predicts with the same sweep. Fit and trim windows are 512 cycles. tau_th/T_vco comes from the two highest tones, and the loop gain is fitted with the zero held near the design's 1/(2 pi R C1). The model's page gives the error budget of the trimmed bandwidth.
     - ``tb/modulator_tb.sv`` (swept cases, bit-exact in Icarus, Verilator and on gates), ``tests/test_driver.py``, the plot of the readings against the code (doc/plots/readings_by_code.png), and the rows selftest_accuracy, bandwidth_low and bandwidth_high in the ``model`` bench. Notes Self-test readings that step with the loop gain and Self-test fit at N = 6 at the fast corner.
   * - DR-31
     - The model's figure was the largest difference of the two trajectories over the start error, so loop gains of 0.7 to 1.5 times read 9.8 to 18.4 %, all inside the 20 % row.
     - a row that can't fail
     - ``model_error_pct`` is the difference between the model's loop gain and the gain fitted to the transistor run's trajectory, as |model gain / fitted gain - 1|. The largest difference of the two trajectories is printed as a second figure.
     - ``tests/test_model_agreement.py``: on known trajectories a model gain of 0.75 and 1.25 times reads 25 % and fails the row, the right gain reads 0 %. Row model_agreement in the ``loop`` bench. Note Model against the transistor loop by its gain.
   * - DR-32
     - A runaway after a search in the same retune presets low and searches again without end, so a divider that drops pulses at the top of the ring's range keeps the IP busy with cal_fail low.
     - the IP hangs busy
     - A runaway right after a search in the same retune, or a second runaway before a lock has held 65536 cycles, ends the retune like the lock-wait time-out: ``cal_fail``, preset low, the searched band kept, the entry invalid and the state ``failed``. The first runaway of a retune still searches once more. A retune whose loop runs away in each lock wait ends in lock or ``cal_fail`` within 1624 reference cycles at the reset settings (page Logic). The logic bench's plant drops every fb pulse above a ring frequency that the case sets.
     - Logic bench cases ``runaway_recovers`` (preset low, search, lock) and ``runaway_persistent`` (``cal_fail`` after 441 reference cycles against the bound of 1624), row logic_bench. Run on the logic before the fix, ``runaway_persistent`` missed. Note A runaway that searched again for ever.
   * - DR-33
     - The SDC timed fb_clk at 800 ps for a word the logic never launches, so the setup miss at the slow corner is spurious and a real miss at the fast corner is hidden.
     - setup miss at ss is spurious, a miss at ff is hidden
     - Each Liberty corner of the flow is timed at the shortest fb cycle of the sign-off corner that it stands for: word 5 at 1.1 times the ring's fastest from the divider bench, 1085 ps at the slow corner and 530 ps at the fast corner, the 10 % covering the crossings. The flow's sessions take the slow period, and a repair step of its own times the fast corner alone at its period. The MASH's input is registered and its first sum split at the seed step, and the sine generator's product is split into two half products, each with the modulator's output unchanged cycle for cycle. The flow leaves the adders to ABC's timing-driven mapping, since the platform's full-adder cells made ripple chains of the modulator's accumulators that missed the fast corner by 22 ps on a routed layout. The ``flow`` bench and the planted layout fault are sign-off entries, and the fault reruns the flow from routing on the clean run's pre-route database. Open: in the whole CI run of commit a3c6022 the fault found no database in sign-off's copies, since it lies in sign-off's own output folder, so the fault was not judged (``montile:faults:fault_layout`` in ``signoff/pending``). The run ``build/sim/flowfinal/C`` routed clean and met setup by 40.29 ps at the fast corner and 168.76 ps at the slow one, with 16.26 ps of hold slack (layout).
     - ``flow`` bench: rows flow_violations, flow_setup_slack, flow_hold_slack and logic_area in every CI run, met in the run of commit a3c6022 (layout). The fault ``fault_layout``, pending. ``flow/constraints.sdc`` and page Logic flow (sections Clocks and corners, Sign-off). ``tb/modulator_tb.sv`` in Icarus, Verilator and on gates, ``tests/test_driver.py``, ``tests/test_flow.py``. Notes Flow: one fb_clk period for two corners, Flow: the sine generator's product misses the fb_clk cycle, Flow: ripple adders miss the fast corner's fb_clk, Flow: stopped at the floorplan under a parallel make, Flow: the planted layout fault finds no pre-route database, Flow: run time above its budget.

Lesser findings of the calibrated loop
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Finding
     - Fix
     - Covered by
   * - The pump and the regulator benches took an ideal 10 uA, and the bias bench loaded the splitter with 4-fin diodes.
     - Both benches take their 10 uA through the bias splitter, whose other output carries the other block's own input stack, and the bias bench loads the splitter as the pump and the regulator do. The splitter missed its 5 % at the fast, hot crossing with the real loads, so every branch is now a four-deep stack.
     - ``bias`` bench: rows bias_split and bias_split_crossings. Note Bias splitter at the crossings.
   * - The buffer bench typed in the ring's duty from one past run.
     - The ``buffer`` bench drives the spine buffer from the ring through the regulator in the same run, at 3.0 and 1.5 GHz and three temperatures.
     - ``buffer`` bench: rows spine_duty_low, spine_duty_high and spine_power. Note Buffer driven at the ring's duty cycle.
   * - Spur, static phase error and the PFD's reset ran at trim code 6 only.
     - The ``pump`` and ``pfd`` benches run codes 0, 6 and 15 and print the worst with each code's figure.
     - Rows reference_spur, static_phase_error (stretch) and the PFD rows. The static phase error at code 0 reads 20.9 ps at ff against the 20 ps stretch row (note Static phase error at the lowest trim code).
   * - The divider had not been run at the fast, hot, low-supply crossing.
     - Run once outside CI at ff, 125 C, 0.665 V: no wrong cycle at 7.07 and 0.965 GHz, least fb high time 2.004 cycles.
     - Note Divider at the fast, hot, low-supply crossing.
   * - The regulator's ``.noise`` ran at the ring's DC trip point.
     - The ``reg`` bench reads the output noise as the average of ``.noise`` runs at 16 bias points of one cycle of the running ring, with the stage outputs held and vreg free, and prints the trip-point figure and the 8-point average beside it. The cycle average reads 4 to 6 % below the trip point. The model bench's jitter estimate takes the same cycle average in its own run, and both noise decks fail a run whose operating point leaves the band decoder or the bias splitter off its level.
     - Row regulator_noise in the ``reg`` bench at every corner and temperature, and row jitter in the ``model`` bench (2.37 ps at tt_0v70_25c in ``build/sim/jitterdensity/tt``, an estimate). ``tests/test_regulator_noise.py``, ``tests/test_noise.py``, ``tests/test_ring_noise.py``. Notes Regulator noise and The jitter estimate's regulator density.
   * - The asynchronous clock group left the Gray bus and the handshake's held words untimed.
     - Both directions between ``ref_clk`` and ``fb_clk`` are bounded at one ``fb_clk`` period with ``set_max_delay -ignore_clock_latency``, since OpenSTA takes no ``-datapath_only``. Hold between the clocks is cut.
     - ``flow/constraints.sdc``, page Logic flow (section Crossings) and note Flow: bounds on the clock crossings. Row flow_setup_slack in the ``flow`` bench, which times the bounds at each corner.
   * - A late acknowledge of an abandoned request could be taken for the new one, a fall into ``failed`` left the tone running, and lock was declared after a test without a fresh window.
     - The sequencer and the threshold counter ignore an answer in the cycle of their own request strobe, since it belongs to the abandoned request. A failed reading or trim sends a mode-0 request first, and a request time-out queues one. Lock after a test is declared only on a window that the lock detector has just judged.
     - Logic bench cases ``abandoned_acknowledge``, ``failed_turns_tone_off`` and ``lock_after_test``, row logic_bench. Each missed on the logic before the fix. Notes An abandoned request's answer taken for the next one, The modulator left running in state failed, and Lock declared after a test without a fresh window.
   * - A loss of lock soon after each lock searched again without end, busy with ``cal_fail`` low, since only runaways were counted.
     - The sequencer counts the losses of lock of a retune before a lock has held 65536 cycles, and the third ends the retune like a repeated runaway: ``cal_fail``, preset low, the searched band kept and the state ``failed``. A retune whose loop loses each lock stays busy for at most 3691 reference cycles at the reset settings, plus the time that each of its three locks holds (page Logic).
     - Logic bench cases ``lock_loss_recovers`` and ``lock_loss_persistent`` (``cal_fail`` 1254 reference cycles after the retune), row logic_bench. The persistent case missed on the logic before the fix. Note Losses of lock that searched again for ever.
   * - About 1,000 tie cells held the set pins of asynchronous-reset flip-flops.
     - Only the outputs, both sides of each clock crossing and the reset synchronisers keep an asynchronous reset. Every other register resets synchronously from a second reset synchroniser of its clock, which releases on the same edge. Synthesis now gives 89 flip-flops with an asynchronous reset, against 1002.
     - ``make logic-test`` (the reset test in Icarus, lint, synthesis) and row logic_reset. Note Tie cells on the flip-flops' set and reset pins.
   * - Three swaps of cell library were counted as three design attempts at the setup miss.
     - The attempts are changes of the design: the registered MASH input with the first sum split at the seed step, the sine generator's product split into two half products, and the adders left to ABC's timing-driven mapping. The third met setup at both corners on a clean layout.
     - Row flow_setup_slack in the ``flow`` bench. Notes Flow: the modulator's first accumulator misses the fb_clk cycle, Flow: the sine generator's product misses the fb_clk cycle and Flow: ripple adders miss the fast corner's fb_clk.
   * - ``parameters.py`` and the model's page quoted figures of earlier runs.
     - Both name the run that each figure comes from.
     - The model's page and ``montile/parameters.py``.
