montile design review
=====================

The plan was read by reviewers who had only the specification, its limits and the plan, and who worked each fault below as a concrete case. A second reading of the plan added DR-11 to DR-14 later. This page keeps, for every finding, the failing case, its severity, the fix now in the design, and the test or run that covers it. Where that run belongs to a part that isn't built yet, the entry says so, and the part stands in ``signoff/pending``.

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
     - Not built yet: the threshold counter and its logic-bench case.
   * - DR-05
     - A second-order fit of exact readings misreads the -3 dB bandwidth by 9 to 25 %.
     - misses a row
     - The driver fits the loop's full known form, with the C2 pole, the half-period delay and the regulator pole fixed.
     - Not built yet: the self-test driver and its tests, and selftest_accuracy.
   * - DR-06
     - Below 8 the third divider cell is out of the chain but still clocked, so the first cycle at 8 lasts 4, 8 or 12 VCO cycles.
     - blocks the self-test at low N
     - The third cell is held in a defined state while N is below 8 and released at the load point.
     - ``divider`` bench, stepping 7, 8, 5, 8, 6, 8, 15, 4 at 4.3, 3.6 and 5.0 GHz (tt, ss, ff) and at 1 GHz, every cycle checked (the project's row divider_cycles), and ``divider_mash``, driven by the modulator's own sequence. The ring's top band reaches 5.4 GHz at tt and 7.7 GHz at ff and -40 C, where the divider has not been run yet (listed in ``signoff/pending``).
   * - DR-07
     - A three-step band search can keep a band that needs 56 mV of pull where its neighbour needed 5 mV, and a self-test then takes vctrl past the window.
     - blocks lock at some N and corners
     - One more count on the neighbouring band, each band chosen at (N0 + 1/4) fref, and end bands counted again at the window's edge.
     - Not built yet: the band search and the relock row. The pump's edge presets that it needs are built (DR-13).
   * - DR-08
     - NMOS band switches gated from vdd at the slow corner make each load's charge follow vdd, about 0.75 %/% of pushing in the lowest band.
     - misses a row
     - Each switch sits at its capacitor's bottom plate and is driven by an inverter on vreg.
     - ``supply`` bench in the lowest and a middle band: row supply_pushing.
   * - DR-09
     - At the slow corner, 125 C and R x 1.15 the filter resistor alone gives about 2 ps rms against a 1.5 ps line.
     - weakens a margin
     - The smaller R of DR-02, and every jitter line budgeted at 125 C with R x 1.15.
     - Not built yet: the noise model and the jitter row.
   * - DR-10
     - In a self-test, quantisation alone makes 14 to 29 % of cycles late, which trips a rule of 4 late flags in 32 cycles.
     - blocks the self-test
     - late flags are ignored by the loss-of-lock rule in test and trim modes.
     - Not built yet: the lock detector and its logic-bench case.
   * - DR-11
     - A band stored for one N at -40 C is never searched again. After the tile heats to 125 C the ring can drift by more than the 9 % of window left, and with no exit from lock wait the loop never locks.
     - blocks lock after a temperature change
     - On a lock-wait time-out or a loss of lock, the sequencer clears that N's valid bit and searches again.
     - Not built yet: the sequencer and a logic-bench case in which the ring drifts out of its stored band.
   * - DR-12
     - The fb interval that each n_prog word sets was undefined, so the self-test could pair a gate bit with the wrong cycle and count a quantisation error of a whole VCO cycle.
     - misses a row
     - The divider's load point is defined, with setup and hold to the fb edge, in the divider's user page.
     - ``divider`` bench (latency errors) and ``divider_mash``. The model's latency and the flow's n_prog constraint wait for those parts.
   * - DR-13
     - The pump had one preset, to mid-window, so the band search's repeat at a window edge counted the same as before and raised cal_fail for a frequency the band can reach.
     - misses a row
     - preset is a two-bit control (off, middle, low edge, high edge) in the pump.
     - ``pump`` bench, all three preset voltages against the measured window at every corner (the project's row preset_zones). The logic and model sides wait for those parts.
   * - DR-14
     - The trim compares a reading with a target on the fitted tau_th/T_vco scale, but no register carries the fitted scale back, so a fixed 90 ps target mistrims at the slow corner.
     - misses a row
     - A register holds the trim target, written by the driver from the fitted scale before trimming.
     - Not built yet: the registers, the trim and the driver.
