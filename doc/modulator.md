# Modulator

The modulator sets the feedback divider's word `n_prog` once every `fb_clk` cycle. A sine generator and a MASH 1-1 delta-sigma modulator make the word N0 + y[k], where y[k] lies in -1 to +2. In a self-test the MASH encodes 1/2 + d[k], with d[k] = A cos(2 pi k f_m / f_fb), so the divider's phase carries a sine of A / (2 sin(pi f_m / f_fb)) VCO cycles. During band search it encodes a constant, and in normal operation it is off and `n_prog` holds N0.

The modulator runs on `fb_clk`, because the divider takes `n_prog` on `fb` edges. It also gives the phase quantisation error e2[k] - e2[k-1] of its second stage, on which the threshold counter gates. The top module is `modulator` in `rtl/modulator.sv`. It holds `sine_generator` (`rtl/sine_generator.sv`) and `mash11` (`rtl/mash11.sv`).

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `fb_clk` | input | 1 | Divider output clock, rising edge active |
| `rst_n` | input | 1 | Reset, active low, asserted asynchronously and released on `fb_clk` |
| `update` | input | 1 | Request for new controls, one toggle a request, from the `ref_clk` domain |
| `mode` | input | 2 | 0 off, 1 constant, 2 tone, 3 acts as off |
| `n0` | input | 4 | Base divide ratio N0 |
| `fraction` | input | 12 | Constant input x = `fraction` / 4096 |
| `tone_step` | input | 16 | Tone phase step a cycle, f_m = `tone_step` f_fb / 65536 |
| `amplitude` | input | 12 | Tone amplitude A = `amplitude` / 8192 |
| `seed` | input | 3 | State of the first accumulator, `seed` / 16 |
| `hold_tone` | input | 1 | 1 makes a request change `amplitude`, `seed`, `fraction`, `gate_width` and the mode between 1 and 2, without a restart. Defaults to 0 when left unconnected |
| `gate_width` | input | 2 | Gate limit of 1/16 VCO cycle divided by 2^`gate_width`, taken with each request. Defaults to 0 when left unconnected |
| `sweep` | input | 4 | Input added to a tone, `sweep` / 4096, taken with each request. Defaults to 0 when left unconnected |
| `update_done` | output | 1 | Follows `update` once the request has been taken |
| `n_prog` | output | 4 | Divider word N0 + y[k] |
| `phase_error` | output | 26, signed | e2[k] - e2[k-1] in units of 2^-25 VCO cycle |
| `output_valid` | output | 1 | The output reflects every control of the last request |
| `gate` | output | 1 | Quantisation error of the `fb` edge just passed is below 1/16 VCO cycle |

| Parameter | Default | Function |
|---|---|---|
| `RESET_N0` | 12 | `n_prog` from reset until the first request is taken |

## Word widths

| Quantity | Format |
|---|---|
| MASH input x | unsigned, 25 fractional bits |
| Accumulator residues e1 and e2 | unsigned, 25 fractional bits |
| Tone amplitude A | unsigned, 12 bits, A = `amplitude` / 2^13, so A is always below 1/2 |
| Table value c | signed, 13 bits, at most 4095 in magnitude |
| Tone d = A c / 4096 | signed, 25 fractional bits, kept in full |
| Half products of c with A's bits 5 to 0 and 11 to 6 | signed, 19 bits each |
| Output y | signed, 3 bits, -1 to +2 |
| `phase_error` | signed, 26 bits, 25 fractional |

These widths make the mean exact. The product A c is kept to its last bit, and 1/2 is added by inverting its sign bit, so x = 1/2 + d reaches the MASH without rounding. A constant enters as `fraction` followed by 13 zero bits. The MASH 1-1 gives y[k] = x[k] - (e2[k] - 2 e2[k-1] + e2[k-2]), so the sum of y differs from the sum of x by less than two counts at every cycle. The quarter-wave table is sampled half a step off the axes, which makes its second half-cycle the exact negative of its first. Every whole tone period therefore sums to exactly zero, and a tone's mean input is exactly 1/2.

The table holds 64 entries, round(4095 sin(pi/2 (j + 1/2) / 64)), addressed by the top eight bits of the 16-bit phase. The largest |d| is A (1 - 1/4096).

## Programming

The controls cross from `ref_clk` without a synchroniser, so a request works by handshake:

1. Write `mode`, `n0`, `fraction`, `tone_step`, `amplitude` and `seed`.
2. Toggle `update`.
3. Hold the controls still until `update_done` equals `update`. Synchronise `update_done` into `ref_clk` before you compare it.

`update` passes through two `fb_clk` flip-flops, so the modulator takes the request on the third or fourth rising `fb_clk` edge after the toggle. With `hold_tone` low, on that edge (the start edge) it restarts from a fixed state: the tone phase is 0, the first accumulator holds `seed` / 16, the second holds 0, `n_prog` takes the new N0 and `phase_error` returns to 0. Each such request restarts the sequence, even when the controls have not changed.

### Changes without a restart

A restart fills five cycles at N0 and starts the tone at phase 0, which moves the divider's phase centre by several VCO cycles and kicks the loop. To change the controls during a self-test, set `hold_tone` high with the request. The modulator then takes `amplitude`, `seed` and `fraction`, and takes `mode` when both the old and the new mode are 1 or 2. It keeps the tone phase, both accumulators, N0 and `tone_step` running.

- A new fraction, and a change between modes 1 and 2, enter the first accumulator on the cycle after the request is taken. In mode 1 with `fraction` = 2048 and in mode 2 with zero amplitude, the input is exactly 1/2 in both, so a change between them moves nothing. The logic uses this to ramp the mean ratio from N0 to N0 + 1/2 in small steps before a test.

- The new amplitude enters with the first tone sample after the phase accumulator wraps. The running sum of the tone there lies within about half a sample of its centre, so the centre of the divider phase moves by at most about half the change of A, in VCO cycles. A change at another point of the period could move it by up to that change divided by 2 sin(pi f_m / f_fb), about 20 times the change at 2 MHz. With `tone_step` = 0 the new amplitude enters at once. The wait is at most 65536 / `tone_step` cycles.
- The seed is approached one step of 1/16 a cycle. Each step adds 1/16 to or takes 1/16 from the first accumulator in a cycle whose sum stays within 0 to 2, which keeps y[k] within -1 to +2. Each step moves the divider phase by 1/16 VCO cycle for good, so step the seed by one between readings.

`output_valid` falls on the edge that takes any request. It rises seven cycles after the last change has entered the accumulators (the request itself, the new amplitude in tone mode, or the last seed step), once the seed in use equals `seed` and, in tone mode, the amplitude in use equals `amplitude`. After a restart it rises on edge 7, or on edge 8 in tone mode when the amplitude has changed. Synchronise it into `ref_clk`, and only trust it a few `ref_clk` cycles after `update_done` has answered, because the two cross separately.

## Modes

| `mode` | MASH input | `n_prog` |
|---|---|---|
| 0, off | none | N0 |
| 1, constant | `fraction` / 4096 | N0 - 1 to N0 + 2, mean N0 + `fraction` / 4096 |
| 2, tone | 1/2 + d[k] + `sweep` / 4096 | N0 - 1 to N0 + 2, mean N0 + 1/2 + `sweep` / 4096 |
| 3 | none | N0, as in mode 0 |

In normal operation, use mode 0 with the target N0.

For band search, use mode 1 with `fraction` = 1024 (1/4) and `seed` = 0. The output then repeats 0, 0, 1, 0, 0, 1, 0, 0, so `n_prog` takes only N0 and N0 + 1 with a mean of N0 + 1/4. A non-zero seed with the same input reaches N0 - 1 and N0 + 2.

For a self-test, use mode 2. Set `tone_step` to f_m / f_fb times 65536 and `amplitude` to A times 8192. With a 5 MHz tone at 250 MHz and A = 0.4 these are 1311 and 3277, and at N0 = 6 the word covers 5 to 8. Tones from 2 to 20 MHz take steps from 524 to 5243. Each seed gives a different quantisation sequence with the same tone.

The logic ties `sweep` to 8, so a tone's input is 1/2 + d[k] + 1/512. The first accumulator's offset then turns by 1/512 a cycle, half a cycle over a 256-cycle window, and the cycles whose quantisation error passes the gate fall at every phase of the tone instead of at the few that eight fixed seeds pick. The divider phase carries a ramp of 1/512 VCO cycle a reference cycle, a frequency offset of fref / 512 that a type-2 loop follows with no phase error once it has settled. The sum 1/2 + d + `sweep` / 4096 saturates just below one, which only amplitudes above 0.498 reach with `sweep` = 8.

## Timing

Both outputs are registers on `fb_clk` and change only just after a rising edge. Counting the start edge as edge 0:

| Edges after the start edge | `n_prog` | `phase_error` |
|---|---|---|
| 0 to 4 | N0 | 0 |
| k + 5, for k = 0, 1, 2 and on | N0 + y[k] | e2[k] - e2[k-1] |

The divider takes the word launched on `fb` edge j for the interval from edge j + 1 to edge j + 2 (see Feedback divider, section Load point). The word N0 + y[k] therefore sets the interval that ends on edge k + 7. That edge trails the ideal fractional-N edge by seed / 16 - e2[k] + e2[k-1] VCO cycles. The loop removes the constant seed / 16, so a positive `phase_error` means the edge comes early. The `phase_error` value that stands after edge j describes `fb` edge j + 2, and a threshold counter must pair it with the sampler's reading of that edge.

### Pipeline

The first accumulator's cycle holds one 26-bit addition and nothing before it. Three registers keep the other steps out of it.

| Register | What it holds | What it takes out of the accumulator's cycle |
|---|---|---|
| `x` | The MASH input, 1/2 + d + `sweep` / 4096 saturated, or the constant | The sweep's addition, the saturation and the mode's select |
| `amplitude_used` in the sine generator | The amplitude of the next product | The amplitude select in front of the multiplier |
| `product_low`, `product_high` in the sine generator | The cosine times the amplitude's low six bits and times its high six bits, signed, 19 bits each | Half of the multiplier's depth, which would otherwise lie in the product's cycle |
| `amplitude_applied`, `amplitude_settled` | The sine generator's amplitude flags, one cycle late | Nothing; they bring the flags back into step with the accumulator |

The input register would add a cycle of latency, so the sine generator runs one cycle ahead instead. A start loads the tone phase after one step and the table value of phase 0 at once, and the input register and the sine generator take the controls that the modulator's own registers take on the same edge. The accumulator sees the same inputs on the same edges as before, and `n_prog`, `phase_error`, `gate`, `update_done` and `output_valid` are unchanged cycle for cycle, so the timing table above still holds.

The product d = A c is never registered whole. In the product's cycle the sine generator forms two 6 by 13 bit products, `product_low` from the amplitude's bits 5 to 0 and `product_high` from its bits 11 to 6. In the next cycle the input register's sum adds `product_low`, 64 `product_high`, the half at bit 24 and the sweep as one four-term addition modulo 2^26. d equals `product_low` + 64 `product_high` exactly, and 1/2 + d + `sweep` / 4096 lies from 0 to below 2^26, so x is the same to the last bit and nothing moves by a cycle.

Inside the cycle, the first sum is split at bit 21. The seed step acts only on the top five bits, so both outcomes of the carry into bit 21 are stepped while the low 21 bits add, and the carry then picks one.

The longest register-to-register paths are now the first and second accumulators' additions, the half products and the input register's sum. Time `fb_clk` at the shortest divider cycle.

The split was timed on the modulator alone as a synthesis estimate, not in the routed flow. Yosys 0.69 mapped the modulator with ABC onto the ASAP7 LVT NLDM cells of the slow corner (SS), and OpenSTA 3.1.0 timed that one netlist with an ideal clock and no wires against the SS and the fast (FF) Liberty files, at the flow's `fb_clk` periods of 1085 ps and 530 ps. The run's scripts and reports are in `build/sim/sine/timing`. The table gives the longest arrival time at the stage's registers, clock to data input.

| Stage | Slow, one product | Slow, half products | Fast, one product | Fast, half products |
|---|---|---|---|---|
| Product, from `cosine` or `amplitude_used` | 872 ps | 719 ps | 471 ps | 386 ps |
| Input register `x`, from the product registers | 549 ps | 639 ps | 308 ps | 346 ps |

The product's stage is about 18 % shorter at both corners, and its consumer takes 38 ps more at the fast corner, which leaves both stages below the fast corner's 530 ps in this estimate. Without placement, wires and the flow's repair, these figures are lower than the flow's own, so read them as a comparison of the two forms.

`gate` is 1 when the quantisation error of an `fb` edge lies strictly between -1/16 and +1/16 VCO cycle (`phase_error` from -2^21 + 1 to 2^21 - 1). With `gate_width` above 0 the limit is 1/32, 1/64 or 1/128 VCO cycle. It is registered twice behind `phase_error`, so the value that stands after edge j describes edge j itself. A sampler reading of edge j can therefore be paired with `gate` taken at any time between edge j and edge j + 1.

## Reset

Asserting `rst_n` clears the outputs at once, without a clock, so they are defined while `fb_clk` is stopped. `n_prog` is then `RESET_N0`, `phase_error` is 0, and `update_done`, `output_valid` and `gate` are 0. The release passes through two `fb_clk` flip-flops, so the modulator leaves reset on the second or third rising `fb_clk` edge after `rst_n` rises. Clear the `ref_clk` copy of `update` in the same reset, so that no request is pending after it.

Only the reset synchroniser, the synchroniser of `update` and the registers of `n_prog`, `phase_error`, `update_done` and `gate` take the asynchronous reset. Every other register, the mode and controls, the sine generator and the MASH among them, clears synchronously on the two edges that a second copy of the reset synchroniser holds low, and the mode is off from then on. `output_valid` reads 0 while that copy is low.

## Special cases

- In modes 1 and 2, keep N0 from 5 to 13 so that `n_prog` stays within 4 to 15. `n_prog` wraps modulo 16 outside that range.
- The mean is exact over whole periods of a run from seed 0. With a non-zero seed the divider phase carries the fixed offset seed / 16, and the running sum of y stays within two counts of the sum of x.
- `tone_step` = 0 gives a constant input of 1/2 + A c, where c is the table's value at phase 0 (4095).
- `tone_step` = 32768 alternates between 1/2 + A c and 1/2 - A c.

## Verification

Run `make modulator-test`. It runs the testbench `tb/modulator_tb.sv` in Icarus and again in Verilator, then reads the RTL into yosys with `read_slang` and synthesises it. The testbench compares `n_prog`, `phase_error` and `gate` every cycle with its own model, which takes its carries from the floors of running totals and rebuilds the table from the cosine. It also checks the range of `n_prog`, the running identity between the sums of y and x, the exact mean over whole periods, and that no output is X or Z from reset on. In tone mode from seed 0 it adds up the words `n_prog` over a whole accumulator period of 65536 cycles and compares the total with N0 + 1/2 a cycle. After a request with `hold_tone` high, the model follows the new amplitude and seed without a restart, and `output_valid` is checked against the model's last change on every cycle. The testbench prints one line a case and ends with `N passed, N failed`.

| Case | What it checks |
|---|---|
| `reset_unknowns` | Reset values with every control unknown, before and after release |
| `off_n9`, `reserved_mode_n7` | `n_prog` holds N0 in modes 0 and 3 |
| `constant_quarter_n6`, `constant_quarter_n12` | Band search input: N0 to N0 + 1, mean exactly 1/4 |
| `tone_n6_a0p4_5mhz` | Self-test tone over a whole period: 5 to 8, mean exactly 1/2 |
| `tone_n12_full_20mhz` | Largest amplitude at N0 = 12: 11 to 14 |
| `constant_smallest_n12`, `constant_largest_n6` | Inputs of 1/4096 and 4095/4096 |
| `constant_quarter_seed3_n9`, `tone_seed0_n9` to `tone_seed7_n9` | Every seed |
| `tone_dc_step0`, `tone_nyquist` | Tone steps of 0 and 32768 |
| `tone_before_restart`, `constant_after_restart` | A request while a tone runs |
| `tone_amplitude_down_n9`, `tone_amplitude_up_seed1_n6` | Amplitude changes, and a seed step, without a restart |
| `tone_seed_up_n12`, `tone_seed_down_n9` | Seed walks of five steps up and down during a tone |
| `tone_step0_amplitude_n8`, `constant_seed_held_n9` | A held request with `tone_step` = 0, and in constant mode |
| `constant_fraction_held_n9` | A new fraction without a restart |
| `constant_to_tone_held_n9`, `tone_to_constant_held_n12` | Mode changes between 1 and 2 without a restart |
| `off_mode_held_n7` | A held request in mode 0 leaves the mode off |
| `tone_gate32_n6`, `tone_gate128_n12` | Gate limits of 1/32 and 1/128 VCO cycle |
| `tone_swept_n6` | The logic's sweep of 8 over a whole period: mean exactly N0 + 1/2 + 1/512 |
| `tone_swept_full_n12` | The largest amplitude with the sweep, where the input saturates |
| `tone_swept_seed_up_n9` | Amplitude and seed changes without a restart, with the sweep |
| `tone_swept_gate32_n12` | The largest sweep, 15, with the gate of 1/32 |
| `reset_midrun`, `reset_clock_stopped` | Reset between edges and with `fb_clk` stopped |

In Icarus and in Verilator all 42 cases pass (42 passed, 0 failed, `make modulator-test`), and they pass again on the gates that yosys synthesises (`make modulator-gate-test`). Verilator is two-state, so there its X and Z checks cannot fail.

## Divider run

`benches/divider_mash.py` (bench `divider_mash`) drives the transistor divider with the modulator's own sequence. The modulator runs in Icarus inside ngspice (d_cosim). It is clocked by the divider's `fb` through an ADC bridge, and its word reaches `n_prog3` to `n_prog0` through DAC bridges and two inverters a bit. The wrapper `benches/divider_mash/modulator_cosim.sv` adds a 40 ps clock-to-output delay and leaves `sweep` at 0, so the run's sequence is the unswept tone. The run uses the self-test tone at N0 = 6 (A = 0.4, 5 MHz at 250 MHz), with the input clock at the test's mean VCO frequency of 1.625 GHz, for 200 ns. The bench checks that every word matches the modulator's sequence, then checks every `fb` interval's length in `ck` cycles against the word that the load point assigns.

| Figure | Meaning | Pass |
|---|---|---|
| `bad_cycles` | Intervals whose length differs from their word | 0 |
| `cycles_checked` | Intervals checked | at least 20 |
| `modulated_cycles` | Checked intervals set by N0 + y[k] | at least 20 |

| Corner | `bad_cycles` | `cycles_checked` | `modulated_cycles` |
|---|---|---|---|
| tt_0v70_25c | 0 | 43 | 33 |
| ss_0v665_125c | 0 | 43 | 33 |
| ff_0v735_m40c | 0 | 43 | 33 |

These are schematic figures from the divider as drawn when the bench was run. The modulated part of each run steps between 7 and 8 nine times. The run uses a 2 ps time step and takes about eight minutes a corner.
