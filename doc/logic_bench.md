# Logic bench

The logic bench runs the logic's RTL (`montile_logic`) in Icarus under cocotb and closes its loops around the model's time-domain plant (`montile.plant.Plant`). The plant gives every `fb` edge from its ring phase and every `late` decision from its phase error against tau_th. At each event the bench reads the logic's `band`, `trim` and `preset` into the plant, and after each `fb` edge it hands the plant the `n_prog` word that the logic holds just after that edge, as the divider's load point takes it. The bench runs with `montile.parameters.default_parameters()` and has no corner.

A second script, the calibration campaign, runs the same loop with a corner's parameters and writes the band, trim, self-test readings and relock times that the model bench judges.

## Running it

| Command | What it does |
|---|---|
| `make logic-bench` or `python3 benches/logic.py` | Every case, then `make logic-reset`; prints the figures below |
| `signoff sim signoff/montile.toml logic --out DIR` | The same as the sign-off's `logic` bench |
| `make logic-campaign` | The campaign with the recorded typical parameters, into `build/logic-campaign` |
| `python3 tb/logic/campaign.py --parameters P.json --out R.json --folder DIR [--settings S.json]` | The campaign with any parameter file, and with other self-test settings |

The plant can limit the divider. With `divider_limit_hz` set, it drops every `fb` pulse that ends an interval while the ring runs above that frequency, and counts on, so the pulses return once the ring slows. `leak_a` adds a constant current into vctrl, as a fault in the pump or the filter would. The runaway cases hook the `fb` edges, so that each word reaches the plant right after its edge and a dropped pulse finds no word owed. Where eight reference cycles pass without an edge, as when the divider drops its pulses, the bench wakes after each reference edge to copy `band`, `trim` and `preset` into the plant. The lock loss cases slow every band to 0.9 of its frequency while `locked` is up, as a load that the clock's users draw once lock is reported would. The loop can't follow that step without slipping cycles, so the next window finds it out of lock.

The bench works in `$SIGNOFF_DIR` when the sign-off runs it, and in `build/sim/logicbench/bench` otherwise. It builds the logic once and runs the cases in four simulations side by side: each self-test case in one of its own and every other case in the fourth. Each simulation keeps its log and its `results.jsonl`, which holds every check with its detail, in its own folder `cases/groupK`. The spacing summary then runs alone over the records of all four, in `cases/summary`, and the reset test builds in `reset`. The script prints one line a case as the simulations go, then the missed checks and the figures.

| Figure | Meaning | Row |
|---|---|---|
| `failures` | Checks that missed, plus one for each case that did not finish | `logic_bench`, at most 0 |
| `checks` | Checks made | |
| `reset_unknowns` | Unknown output bits in the logic's Icarus reset test (`make logic-reset`) | `logic_reset`, at most 0 |
| `fb_ref_fall_spacing_ps` | Least distance from an `fb` edge to a falling `ref_clk` edge in the self-test cases | |

The bench exits non-zero when the simulation stops early, when the reset test gives no figure, or when no spacing was measured. A case that fails stays in and counts in `failures`.

## The bench top

`tb/logic/logic_bench_top.sv` wraps `montile_logic` with femtosecond precision. It runs `ref_clk` itself at 250 MHz on a fixed grid (rising at every 4 ns), gated by `ref_enable`, so the reference costs the Python side nothing. The plant's reference events fall on the same grid. `fb_clk` rises each time the bench steps the top's `fb_edges` count, and falls `fb_high_fs` later, which the bench sets to `fb_high_cycles` ring periods for each edge. The bench drives these pins from the simulator's own timed callbacks, not from cocotb triggers, which would cost several times as much for each edge. It reads the `n_prog` word of each `fb` edge at the next `fb` edge, before it drives that edge, since `n_prog` changes only on `fb_clk` and reset, and the plant holds the interval open until the word comes. Where a case hooks the `fb` edges, the bench reads `n_prog` one femtosecond after each edge instead.

Registers are written and read by the names and fields of the Registers section of the logic's user page (see Logic), which `tb/logic/registers.py` reads from its tables. Writes change the register port on a falling `ref_clk` edge and hold it for one cycle. Some cases also read inner nets of the logic: the modulator's gate bit and amplitude, the synchronised feedback count and the threshold counter's running total. Their paths stand in `PROBES` in `tb/logic/harness.py`, and a missing net fails the case.

A lock counts when `locked` rises and stays up for 64 reference cycles, and a separate check asks that the first lock the logic declares is the one that holds. The bench then checks the plant: the ring within 1 % of N x 250 MHz (a lock at a wrong N misses by at least 8 %), the phase error within 0.5 ns, and vctrl inside the window. The expected band is the one whose count over 64 cycles at the middle preset lies nearest 64, or any band within one count of it.

## Cases

| Case | What it does | Expectation |
|---|---|---|
| `cold_start_n6`, `_n9`, `_n12` | Reset with the plant running, then TARGET | Lock at N in the expected band, table entry valid |
| `relock_searched` | The 42 ordered pairs of N in one walk, the table cleared before each retune | Lock at the new N in the expected band, preset held on for at least four counts |
| `relock_stored` | Every N stored once, then the 42 pairs | Lock at the new N, preset on for less than one count (no search) |
| `drift_loses_lock` | Locked at 9, then every band's frequency x 0.55 | Loss of lock, a new search, lock at 9 in another band, `lost` set |
| `drift_stored_band_fails` | The same drift while at 6, then a retune to the stored 9 | The lock wait ends by a time-out or a runaway, a new band is searched and stored, lock at 9 |
| `lock_wait_timeout` | `LOCK_TIMEOUT` of 24 cycles, shorter than a lock window, and a retune to a stored N | `lost`, the valid bit cleared and a search; a second time-out after the search gives `cal_fail` in state failed; a search command with 512 cycles locks again |
| `cal_fail_above_band7`, `cal_fail_below_band0` | N = 12 with the ring x 0.5, N = 6 with the ring x 2.0 | `cal_fail`, band 7 (or 0) kept with preset 3 (or 2), state failed and not busy, entry invalid |
| `window_edge_band7`, `window_edge_band0` | N = 12 with the ring x 0.7, N = 6 with the ring x 1.4, where the end band misses at mid-window and reaches at its edge | The edge recount is made, lock at N in the end band, band stored |
| `selftest_trim_n6`, `_n12` | Readings at 1.95, 5.86, 10.74 and 19.53 MHz (2, 6, 11 and 20 times fref / 256), the driver's fit and target, then the trim at 1.95 MHz | A* inside the modulator's range, lock held through the test, the fit within 15 % of the model's bandwidth in the test, trimmed bandwidth within 10 MHz +-25 % and within one code of the model's |
| `reading_against_code_n6` | Trim codes 2, 6 and 10 written to the table at N = 6, a retune and one reading at 1.95 MHz at each, with the trim's settings but the gate widened to 1/16 | A* rises with the code, which the trim's search assumes; the gated edges' phase error at the search's first amplitude is recorded |
| `target_out_of_range` | TARGET of 5 and of 13 while locked at 12 | `error` set, TARGET, N, lock, `n_prog` and the table entry unchanged |
| `mode_change_mid_test` | A trim command during a reading, then a retune to 8 during a reading | The trim command refused with `error` and the reading finished; the retune locks at 8 and `n_prog` holds 8 |
| `reset_mid_run` | Reset between edges while locked at 9, both clocks running | Every output at its reset value at once and through the reset; a retune to 12 by itself; table cleared |
| `reset_fb_stopped` | Both clocks stopped, reset, then `ref_clk` only | Reset values with no clock; the first request times out with `cal_fail` and `timeout` in state failed, no output unknown; with `fb` back a retune locks |
| `fb_clock_range` | `fb_clk` free at 0.1, 0.2, 0.5, 1.0 and 1.25 GHz | The synchronised count rises by the `fb` cycles of each reference cycle within one; every handshake answered; the search ends at band 7 (slow) or 0 (fast) with `cal_fail` |
| `pairing_late_gate_n6`, `_n12` | A reading with a phase offset of tau_th injected at the sampler, so that `late` follows the sign of the plant's phase error | Every count of the threshold counter pairs the gate bit and `late` of one `fb` edge, two reference cycles back; the patterns hold gated edges with late neighbours only, and the counts of the two wrong pairings differ; `LAST_COUNT` equals the last reading's total |
| `runaway_recovers` | Locked at 12 with the divider's limit at 3.5 GHz, then every band x 1.25 until preset goes low, as a supply step would | Pulses dropped, preset low, `runaway` set, the bands searched again and stored, lock at 12 in the expected band, no `cal_fail` |
| `runaway_persistent` | Locked at 12 with the same limit, then a retune to the stored band with a leak of 50 uA into vctrl, twice the pump's current | The stored band runs away and the bands are searched again, the searched band runs away too, and the retune ends in `cal_fail` within 1624 reference cycles, preset low, state failed, not busy, entry invalid |
| `lock_loss_recovers` | Locked at 12, then every band x 0.9 until `locked` falls, as a supply step would, and back to x 1.0; the same once more after the relock | Each loss searches the bands again and locks at 12 in the expected band, `lost` set, no `cal_fail` or `runaway`, entry valid |
| `lock_loss_persistent` | Locked at 12, then a retune to the stored band with every band x 0.9 while `locked` is up and x 1.0 while it is down | Three locks, and the third loss ends the retune in `cal_fail` within 3691 busy reference cycles, `lost` set and `runaway` clear, preset low, state failed, not busy, a searched band kept, entry invalid |
| `abandoned_acknowledge` | `fb_clk` free at 500 MHz, entries of 8 and 9 stored, `BAND_SETTLE` of 1; a retune to 9 alone, then 39 trials of a retune to 8 followed 1 to 39 cycles later by one to 9 | No trial releases the filter sooner than the lone retune to 9, so no answer to the abandoned request is taken for the new one |
| `failed_turns_tone_off` | Locked at 9, `fb_clk` stopped halfway through the ramp into a short self-test, then free again | `cal_fail` and `timeout` in state failed, and `n_prog` holds 9 once `fb_clk` returns |
| `lock_after_test` | Locked at 9, every band x 0.55 during the ramp out of a short self-test | `busy` falls only with the ring within 1 % of 9 x fref and a lock that holds, `lost` set and another band stored |
| `spacing_summary` | The `fb` edges of the self-test and pairing cases | `fb_ref_fall_spacing_ps` printed, at least 900 ps |

The self-test cases use the campaign's settings (below) with half its window, 256 cycles and a count threshold of 32, so that the bench stays within its time. The driver fits and aims with the same halved settings there. Their tones lie on the campaign's grid of fref / 256, whole periods in a window, because the driver's prediction assumes them.

## Calibration campaign

`tb/logic/campaign.py` reads the parameter file first and exits with status 2 on a missing or garbled one. It then builds the logic once and runs `tb/logic/campaign_cases.py` in Icarus as parts, each a simulation from a reset with the plant running, several at a time.

| Part | Runs at once | Steps |
|---|---|---|
| `test6`, `test12` | 2 | Search and lock every N from 6 to 12 from reset, then read A* at 1.95, 3.91, 5.86, 10.74 and 19.53 MHz at its own N |
| `trim6` to `trim12` | 7 | Write each N's searched band into the table, marked valid, then lock at its own N and trim towards the driver's target |
| `relock` | 1 | Write the searched bands and the trimmed codes into the table, lock at 6, then relock along the 42 ordered pairs with the table cleared before each, so that each relock includes its band search |

Between the parts, the campaign fits each set of readings with the driver and takes each N's target at 1.95 MHz, the lowest of the fit's tones, from the fit at the nearer of 6 and 12. The two searches from reset must keep the same bands. A step that does not finish (no lock within 5000 reference cycles, a `cal_fail` in a search, a reading or trim that does not end, no fit at either N) stops the campaign with status 1 and a message, and no results file is written.

The parts start from a reset where one long run would have carried the loop's state from step to step, so a reading can differ from a single run's by a count or two. With the parameters of the model bench's run at tt_0v70_25c in build/sim/lead/model-tt3, the readings at N = 6 and every trim at N = 6 to 9 came out the same as in one long run. The lowest tone at N = 12 read 0.0669 against 0.0625, which moved the fit at N = 12 from 9.39 to 9.12 MHz and the trim at N = 12 from code 7 to code 6 (run of `tb/logic/campaign.py` in build/lead2/campaign-tt3). With the trims spread over four simulations, that run took 191 s of wall time, against 378 s for the one long run.

| Key | Contents |
|---|---|
| `band`, `trim`, `targets` | Band found by the search, trim code after the trim, and the `TRIM_TARGET` written, for each N from 6 to 12 |
| `readings`, `readings_trim` | `[tone_hz, a_star]` at each tone, and the trim code in use during the readings, for N = 6 and 12 |
| `fits` | The driver's fit for N = 6 and 12: `bandwidth_hz`, `peaking_db`, `tau_over_tvco`, `loop_gain`, `zero_hz`, `misfit`, or `error` when the readings did not fit |
| `relock_us` | `[from, to, us]` for each of the 42 pairs, from the reference edge that takes TARGET to the rise of `locked` that held for 64 cycles |
| `cal_fail` | `search` and `trim`, each with a flag for every N |
| `lock_dropped` | Locks that the logic declared and lost within 64 cycles, as `[step, N, count]` |
| `fit_registers`, `trim_registers`, `tones_hz`, `trim_tone_hz`, `corner` | The settings and corner of the run |

The readings for the fit and the trim's readings use the same settings, which the driver holds because it predicts each reading from them: `WINDOW` 512, `SETTLE` 48, `TEST_SETTLE` 512 and `COUNT_THRESHOLD` 64 at 10 bits, with the gate narrowed to 1/32 VCO cycle (the `gate` field of `AMPLITUDE_BITS`, which now resets to 1/32). The trim reads at 1.95 MHz, the lowest of the fit's tones, and every tone is a whole number of periods in a window. When one fit fails, the trim takes its targets from the other, and `fits` says so. The case `reading_against_code_n6` widens the gate to 1/16 VCO cycle, the widest the logic allows, to show that the readings still rise with the trim code there.

A settings file given with `--settings` replaces any of these. It is a JSON table with the keys `fit_registers` and `trim_registers` (register names of the logic's user page and their values, merged over the campaign's own), `tones_hz` (four or more tones) and `trim_tone_hz`. A file with an unknown key, register or value stops the campaign with status 2 before it builds anything.

## Results

The logic bench figures below come from one run of `signoff sim signoff/montile.toml logic` (run folder build/sim/lockloss/final2) around the model's time-domain plant with the recorded typical parameters. The campaign's figures come from the `model` bench at tt_0v70_25c (run folder build/sim/trim/a1-tt) with the parameters that bench measured there. None comes from a layout.

| Figure | Value | Run |
|---|---|---|
| `failures` | 0 of 562 checks | logic bench |
| `reset_unknowns` | 0 | `make logic-reset`, within the logic bench |
| `fb_ref_fall_spacing_ps` | 1000.7 ps | logic bench, self-test and pairing cases |
| Bench time | 157 s of wall time and 319 s of CPU, on a machine shared with other runs; the self-test groups took 123 and 133 s of CPU | logic bench |
| Persistent runaway | `cal_fail` 441 reference cycles after the retune, against the bound of 1624 | logic bench, case `runaway_persistent` |
| Persistent loss of lock | `cal_fail` 1254 reference cycles after the retune, 1158 of them busy against the bound of 3691, after three locks | logic bench, case `lock_loss_persistent` |
| Trim codes, N = 6 to 12 | 5, 5, 5, 5, 6, 5, 6 (9.82 to 10.65 MHz by the model), no `cal_fail` | campaign in the `model` bench |
| Fitted bandwidth against the model's in the test | 10.37 against 10.58 MHz (N = 6, -1.9 %), 9.18 against 9.35 MHz (N = 12, -1.8 %) | campaign in the `model` bench |
| Relock with a search, longest of 42 | 2.18 us | campaign in the `model` bench |

The seven cases of the runaways, the losses of lock, the abandoned answer, the modulator in state failed and the lock after a test run in the group of every other case, which still ends long before the self-test groups. Run on the logic before its repairs, with the same cases and plant (run folder build/sim/logic-helper/before-repairs), `runaway_persistent`, `abandoned_acknowledge`, `failed_turns_tone_off` and `lock_after_test` each missed, and `runaway_recovers` passed. Run alone on the logic before the bound on losses of lock (run folder build/sim/lockloss/before), `lock_loss_persistent` missed three checks, with `locked` rising 28 times in its limit of 16000 reference cycles and the retune still searching, and `lock_loss_recovers` passed.

The campaign with the recorded typical parameters (`tb/logic/campaign.py`, as `make logic-campaign` runs it) gave the same results file, key for key, before the logic's reset, modulator and sequencer changes and after them (run folders build/sim/logic-helper/campaign-before and campaign-after4).

On a copy of the project with tests/faults/logic_late_rising_edge.patch applied, the same bench (`python3 benches/logic.py` in the copy, run folder build/sim/lockloss/fault2) gave 15 failures of 562 checks, so the planted fault is caught.
