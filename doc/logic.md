# Logic

The logic tunes the loop, keeps it locked and runs the self-test. It picks the ring's band, sets the pump's trim code, presets the loop filter during a band search, and drives the feedback divider through the modulator (see Modulator). Everything runs on `ref_clk` except the modulator and the feedback cycle counter, which run on `fb_clk`. The two clocks are asynchronous, and every signal that crosses between them passes a synchroniser.

The top module is `montile_logic` in `rtl/montile_logic.sv`.

| Module | Instance in `montile_logic` | File | Function |
|---|---|---|---|
| `montile_logic` | | `rtl/montile_logic.sv` | Top level, reset synchronisers, output registers |
| `register_block` | `registers` | `rtl/register_block.sv` | Register port, register fields and the table of band and trim codes |
| `sequencer` | `control` | `rtl/sequencer.sv` | Start-up, retune, lock wait, self-test and trim sequences |
| `modulator_port` | `port` | `rtl/modulator_port.sv` | Request and acknowledge to the modulator, with a time-out |
| `feedback_counter` | `fb_counter` | `rtl/feedback_counter.sv` | Gray-coded count of `fb_clk` cycles and its synchroniser into `ref_clk` |
| `band_search` | `search` | `rtl/band_search.sv` | Binary search of the band code on feedback counts |
| `lock_detector` | `lock` | `rtl/lock_detector.sv` | Lock, loss of lock and runaway |
| `threshold_counter` | `counter` | `rtl/threshold_counter.sv` | Capture of `late` and the gate bit, gated late counts, search for A* |
| `bandwidth_trim` | `trimmer` | `rtl/bandwidth_trim.sv` | Binary search of the trim code on A* readings |
| `modulator` | `divider_modulator` | `rtl/modulator.sv` | MASH 1-1 and sine generator (see Modulator) |

## Normal operation

After reset the logic starts a retune to N = 12 by itself. Write `TARGET` to move to another N. A retune first looks up the table entry of the new N. If its valid bit is set, the logic takes the stored band and trim code, holds vctrl mid-window (`preset` = 1) for `BAND_SETTLE` cycles while the modulator is set to N, then releases the filter (`preset` = 0) and waits for lock. If the entry is not valid, it searches the bands first and stores the result. `busy` is high from the retune until lock, and `locked` then rises.

The table keeps each N's band, trim code and valid bit across retunes, so a return to an N that has locked before skips the search. A lock wait that lasts `LOCK_TIMEOUT` cycles, or a loss of lock, clears the valid bit of the N in use and searches again. Because temperature can move the ring out of a stored band, this is how the loop finds its way back. A lock-wait time-out right after a search of the same retune raises `cal_fail` instead, and the logic stops. So does a third loss of lock before a lock has held for 65536 reference cycles (see Runaways and losses of lock that repeat).

### Band search

During the search the modulator holds a constant 1/4, so `n_prog` steps between N and N + 1 with a mean of N + 1/4. For each trial band the logic sets `preset` = 1, waits `BAND_SETTLE` cycles and counts `fb_clk` cycles over 64 reference cycles. The target count is 64. A count at or below 64 means the ring is at or below the target in that band, so the trial's bit is kept. The binary steps try band 4, then 2 or 6, then an odd band.

The binary steps leave a bracket of two neighbouring bands, band b counting at or below 64 and band b + 1 above it. The logic counts the band of the bracket that was counted longest ago once more and keeps the band whose count is nearer 64. A tie keeps the lower band. This takes four counts in all.

At the ends of the range the search checks the window's edge before it gives up.

| Case | Extra count | Outcome |
|---|---|---|
| Band 7 counts below 64 | Band 7 again with `preset` = 3 (high edge) | Below 64 again raises `cal_fail` |
| Band 0 counts above 64 | Band 0 again with `preset` = 2 (low edge) | Above 64 again raises `cal_fail` |

After a failed search the logic keeps the end band, holds `preset` at that window edge, sets the modulator to N and stops in state `failed`. The table entry stays invalid.

### Lock detection

The lock detector compares the `fb_clk` count with 32 over windows of 32 reference cycles and counts the captured `late` flags in each window.

| Rule | Condition in one window |
|---|---|
| Lock | 32 `fb_clk` cycles and no `late` flag |
| Loss of lock | A count other than 32, or at least 4 `late` flags |
| Runaway | Fewer than 24 `fb_clk` cycles |

A runaway means that the ring may have outrun the divider, which then drops cycles. The logic sets the `runaway` bit, clears the valid bit, holds vctrl at the low edge (`preset` = 2) for `BAND_SETTLE` cycles and searches again. A loss of lock while locked or during a self-test or trim sets `lost` and searches again. The lock wait ignores a loss of lock, which a lock that stood before a test can report there, and waits for a new lock or its time-out. In the self-test and in the trim, `late` flags are ignored, because the quantisation error of the modulation makes many cycles late, and only the count rules apply.

The lock wait declares lock only on a window that it has just judged. After a self-test, whose ramps suspend the windows, lock is therefore declared again only after a full window that finds the loop locked. `locked` stays up through the test unless that window finds the loop out of lock.

### Runaways and losses of lock that repeat

A runaway or a loss of lock that would only repeat ends the retune instead of searching again. The sequencer keeps one flag for a runaway and a count of the losses of lock of the retune.

| Event | Outcome |
|---|---|
| The first runaway of a retune, on a stored band or after a lock | Low edge for `BAND_SETTLE` cycles, then a search |
| A runaway in the lock wait right after a search of the same retune | `cal_fail`, vctrl held at the low edge, the searched band kept, entry invalid, state `failed` |
| The second runaway of a retune, before a lock has held for 65536 reference cycles | The same as above |
| The first or second loss of lock of a retune, before a lock has held for 65536 reference cycles | `lost`, entry invalid, a search |
| The third loss of lock of a retune, before a lock has held for 65536 reference cycles | `lost` and `cal_fail`, vctrl held at the low edge, the searched band kept, entry invalid, state `failed` |

When a runaway or loss that ends the retune comes during a self-test or trim, the modulator first returns to mode 0. A retune or a `search` command clears the flag and the count, and so does a lock that holds for 65536 reference cycles (262 us). A retune therefore sees at most two runaways and three losses of lock between locks that hold.

With a count of three, a disturbance and its return, such as a supply step that ends again within 262 us, each cost one search, and the loop locks again. A fault that pulls each lock away ends at its third loss.

No status bit of its own marks these endings. After a third loss of lock `STATUS` shows `cal_fail` and `lost` in state failed, with `preset` held at 2. A lock-wait time-out right after a search sets the same bits but leaves `preset` at 0, and a repeated runaway sets `runaway`.

When the loop runs away within each lock wait, a retune ends in lock or `cal_fail` within 1624 reference cycles (6.5 us) at the reset settings: two lock waits of `LOCK_TIMEOUT` cycles, the low edge's `BAND_SETTLE` cycles, five counts of `BAND_SETTLE` + 64 cycles in the search, three modulator requests of at most 64 cycles each with `fb_clk` above 100 MHz, and 10 cycles of state changes. A lock declared between the runaways adds the time that it holds.

When the loop loses each lock that it declares, a retune stays busy for at most 3691 reference cycles (14.8 us) at the reset settings: a lock wait of `LOCK_TIMEOUT` cycles on the stored band that times out, three searches of five counts of `BAND_SETTLE` + 64 cycles each with a lock wait after each, seven modulator requests of at most 64 cycles each, and 10 cycles of state changes for each of the four lock waits. Each of its three locks adds the time that it holds, at most 65535 cycles, so the retune ends within 200296 reference cycles (801 us) in all.

## Self-test

Write `COMMAND` bit 1 (`measure`) while the loop is locked. The logic first moves the mean divide ratio from N to N + 1/2 in eight steps of 1/16. It restarts the modulator in mode 1 with a fraction of 0 and `TONE_STEP`, raises the fraction by 256 at a time to 2048, then changes to mode 2 at zero amplitude, which gives the same input of 1/2. Every step after the restart is a request with `hold_tone` set, and each is followed by `TEST_SETTLE` / 8 reference cycles. A jump of 1/2 at once is a frequency step. Around the plant of the logic bench with its default parameters at N = 6, it swung the phase error to about 2 ns, up to the falling edge of `ref_clk` that samples `late` and the gate bit, and with the ramp the least spacing between an `fb` edge and that falling edge stayed above 1 ns. After the readings, the logic runs the same steps backwards, from zero amplitude down to a fraction of 0, restarts the modulator in mode 0 and returns to lock wait. While the ratio ramps up or down, the lock detector suspends its windows.

A reading at one amplitude is the sum of eight windows of `WINDOW` reference cycles. Each window uses another seed, so the first accumulator's state moves by 1/16 between windows. The seeds run from 0 to 7 in one reading and from 7 to 0 in the next, and the first window of a reading keeps the last seed of the reading before. Before each window the logic sends the amplitude and seed with `hold_tone` set, so the tone keeps running (see Modulator, section Changes without a restart). It waits for the modulator to report valid output and then waits `SETTLE` cycles. During a tone the modulator adds 1/512 to its input (its `sweep` port tied to 8), so the first accumulator's offset also turns by half a cycle in every 256 cycles. The cycles that pass the gate then fall at every phase of the tone, and the count rises steadily with the loop gain instead of in the steps that eight fixed offsets give (see the note Self-test readings that step with the loop gain). In a window, a cycle counts when the captured `late` is 1 and the captured gate bit is 1, which says that the quantisation error of that `fb` edge is below the gate limit. The limit is 1/32 VCO cycle after reset, and the `gate` field of `AMPLITUDE_BITS` sets it from 1/16 to 1/128.

A gated cycle still carries up to the gate limit of quantisation error, 38 ps at N = 6 with the limit of 1/16, against a tau_th of about 90 ps. A reading therefore crosses early when a cycle near the tone's peak meets an error near the limit, and more so at low tones, whose peaks last longer. A narrower gate leaves less error in the gated cycles but passes fewer of them, so it needs longer windows for the same count. Around the plant of the logic bench at N = 6 with `WINDOW` = 64, a gate of 1/32 made the readings at 5 MHz rise with the trim code from 2 to 14, which the gate of 1/16 did not. The `gate` field therefore resets to 1/32, the gate that the self-test driver predicts its readings for. With 1/16 the readings at N = 6 stop rising with the trim code, which the trim's search needs.

A reading crosses when its count exceeds `COUNT_THRESHOLD`. The search works to a resolution of 2^(12 - `AMPLITUDE_BITS`) amplitude codes. It starts at 16 codes, or at the resolution when that is larger, and doubles the amplitude until a reading crosses or 2048 has not crossed. It then halves the bracket between the last amplitude that did not cross and the first that did, down to the resolution. No trial after the first therefore exceeds twice A*, which keeps the phase excursion of the loop small during the search. `RESULT` is the lowest amplitude code found to cross, the top of the final bracket, and 4096 when no trial crossed. `LAST_COUNT` holds the count of the last reading.

At full resolution a reading of A* = 0.03 (code 246) takes 5 doubling readings and 7 halving readings. Each reading takes about 8 (`WINDOW` + `SETTLE` + 20) reference cycles, with a longer wait for a new amplitude at low tones, because the amplitude changes only when the tone's phase wraps.

## Bandwidth trim

Write `TRIM_TARGET`, then `COMMAND` bit 2 (`trim`) while the loop is locked. The logic ramps into the tone as for a reading and searches the 4-bit pump code for the reading that equals `TRIM_TARGET`. A* rises with the code, so a reading at or below the target keeps the trial bit. For each trial code it sets `trim`, waits `TEST_SETTLE` cycles and takes one full reading. As in the band search, one more reading closes the bracket and the code whose reading is nearer the target is kept, a tie keeping the lower code. The result goes to the table entry of N and to `trim`.

The self-test driver (see Loop model, section Self-test driver) writes the target. It reads A* at five tones from 2 to 20 MHz with the settings below, fits the loop gain to them, and predicts the reading that the test's loop gives when the loop in normal operation, at N and its lock vctrl, is a 10 MHz loop. The trim then reads with exactly these settings at 1.95 MHz, the lowest of the fit's tones, so that its readings and the target come from the same procedure. Each tone is a whole number of periods in a 256-cycle window, and so in a 512-cycle one, so that a reading does not depend on where the logic starts its windows.

| Register | Fit's readings and trim |
|---|---|
| `WINDOW` | 512 |
| `SETTLE` | 48 |
| `TEST_SETTLE` | 512 |
| `COUNT_THRESHOLD` | 64 |
| `AMPLITUDE_BITS` | 26 (10 bits, gate of 1/32) |
| `TONE_STEP` | 512, 1024, 1536, 2816 and 5120 for the readings (1.95, 3.91, 5.86, 10.74 and 19.53 MHz), 512 (1.95 MHz) for the trim |

A target beyond the code range raises `cal_fail` and keeps the nearest code. That is code 15 when it still reads below the target, and code 0 when it still reads above it. The loop then returns to lock wait as usual.

## Clock crossings

`ref_clk` and `fb_clk` are asynchronous, and every signal between them is synchronised.

| Signal | From | To | Synchroniser |
|---|---|---|---|
| Modulator controls and `update` | `ref_clk` | `fb_clk` | Toggle handshake, controls held until `update_done` answers |
| `update_done`, `output_valid` | `fb_clk` | `ref_clk` | Two flip-flops on the rising edge |
| Feedback cycle count | `fb_clk` | `ref_clk` | 10-bit Gray code, two flip-flops on the falling edge |
| Gate bit, `late` | `fb_clk`, sampler | `ref_clk` | Two flip-flops each on the falling edge |
| `rst_n` release | pin | each clock | Two flip-flops on that clock |

The gate bit and `late` take the same path, so the pair that reaches the counter belongs to the same reference cycle. The modulator registers the gate bit so that its value after `fb` edge j describes edge j itself. In lock and in a self-test the `fb` edges stay near the rising edge of `ref_clk`, at least 0.9 ns from its falling edge, so the falling edge takes the bit of the edge that the sampler has just judged. The feedback count is sampled on the falling edge for the same reason, which keeps it exact in lock.

A request to the modulator that is not answered within 512 reference cycles sets `timeout` and `cal_fail` and stops the sequence in state `failed`. The request stays open and completes when `fb_clk` returns. Later requests wait for it. Unless the open request sets mode 0 already, the logic queues a request to mode 0 at N behind it, so the modulator never stays at a fraction or in a tone in state `failed`. A reading or trim that fails also returns the modulator to mode 0 before it stops.

The sequencer and the threshold counter take the port's answer only when their own request strobe is low. The port registers a new request one cycle after its strobe, so an answer in the strobe's cycle belongs to an earlier request, one that a retune abandoned, and is skipped.

## Reset

`rst_n` sets the outputs at once, without a clock. They then hold the values below until the clocks run and the release has passed each clock's synchroniser.

| Output | Reset value |
|---|---|
| `band` | 4 |
| `trim` | 6 |
| `preset` | 1 |
| `n_prog` | 12 |
| `locked`, `cal_fail`, `busy` | 0 |
| `reg_read_data` | The register at `reg_address`, at its reset value |

With `ref_clk` running and `fb_clk` stopped, the logic leaves reset and starts its retune, whose first request to the modulator times out. It then stops with `cal_fail` and `timeout` set.

Only the registers that must be defined while a clock is stopped take the asynchronous reset. Every other register takes a synchronous reset from its clock's synchronised reset, so the layout needs no tie cells on set and reset pins for them.

| Registers | Reset |
|---|---|
| The reset synchronisers, two flip-flops on each clock, in two copies | Asynchronous from `rst_n` |
| The outputs `band`, `trim`, `preset`, `locked`, `cal_fail` and `busy` | Asynchronous, from the `ref_clk` synchroniser |
| `n_prog`, and the modulator's `phase_error`, `update_done` and `gate` | Asynchronous, from the `fb_clk` synchroniser |
| Both sides of every crossing: the Gray count and its two stages, `update` and its two stages, `update_done` and `output_valid`'s two stages, and the captures of `late` and the gate bit | Asynchronous, from the synchroniser of their clock |
| All others, among them the sequencer, the register block and the table, the searches, the counters and the MASH | Synchronous, from the second copy of the synchroniser of their clock |

Each clock has two copies of its reset synchroniser, one for the asynchronous resets and one for the synchronous ones, which release on the same edge. The synchronous resets act on the two edges that the synchroniser holds low after `rst_n` rises, so a register that holds anything while its clock is stopped is cleared before it is used. While the synchronous reset is low, `reg_read_data` reads the reset value of the register at `reg_address` from constants, and `output_valid` reads 0, so both are defined with the clocks stopped.


## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `ref_clk` | input | 1 | 250 MHz reference, rising edge active. Its falling edge captures `late`, the gate bit and the feedback count |
| `fb_clk` | input | 1 | Feedback divider output, rising edge active |
| `rst_n` | input | 1 | Reset, active low, asserted asynchronously, released separately on each clock |
| `late` | input | 1 | Sampler output, 1 when the `fb` edge came more than tau_th after the `ref` edge |
| `reg_write` | input | 1 | Register write strobe, taken on the rising edge of `ref_clk` |
| `reg_address` | input | 4 | Register address |
| `reg_write_data` | input | 16 | Data for a write |
| `reg_read_data` | output | 16 | Contents of the register at `reg_address`, combinational |
| `band` | output | 3 | Ring band code, 0 slowest |
| `trim` | output | 4 | Pump trim code |
| `preset` | output | 2 | Loop filter preset: 0 off, 1 middle of the window, 2 low edge, 3 high edge |
| `n_prog` | output | 4 | Divider word, launched on the rising edge of `fb_clk` |
| `locked` | output | 1 | Loop locked |
| `cal_fail` | output | 1 | The last band search, trim or modulator request failed |
| `busy` | output | 1 | A retune, search, self-test or trim is running |

Every output except `n_prog` and `reg_read_data` is a `ref_clk` register.

## Registers

Each register is 16 bits wide. Unused bits read 0 and ignore writes. A write takes effect on the rising edge of `ref_clk` that samples `reg_write` high.

| Address | Name | Access | Reset | Function |
|---|---|---|---|---|
| 0 | `TARGET` | read, write | 12 | Divide ratio N, bits 3 to 0. A write of 6 to 12 starts a retune. Any other value is rejected, sets `error` and leaves N unchanged |
| 1 | `COMMAND` | write | | One bit a command, reads 0 (table below) |
| 2 | `STATUS` | read, write 1 to clear | 0 | Status bits (table below) |
| 3 | `TONE_STEP` | read, write | 1311 | Self-test tone, f_m = `TONE_STEP` f_fb / 65536 |
| 4 | `TRIM_TARGET` | read, write | 2048 | A* code, bits 12 to 0, that the trim aims for |
| 5 | `RESULT` | read | 0 | A* code of the last reading, bits 12 to 0 |
| 6 | `WINDOW` | read, write | 256 | Reference cycles counted for each of the eight seeds of a reading |
| 7 | `SETTLE` | read, write | 64 | Reference cycles waited after the modulator reports a changed amplitude or seed as valid |
| 8 | `TEST_SETTLE` | read, write | 1024 | Reference cycles waited after a trim code changes. Each step of the ramp into and out of the tone waits an eighth of it |
| 9 | `COUNT_THRESHOLD` | read, write | 0 | A reading crosses when its count exceeds this value |
| 10 | `AMPLITUDE_BITS` | read, write | 28 | Resolution of the search for A* and width of the gate (table below) |
| 11 | `BAND_SETTLE` | read, write | 13 | Reference cycles from a band or preset change to the start of its count |
| 12 | `LOCK_TIMEOUT` | read, write | 512 | Reference cycles of lock wait before a time-out |
| 13 | `TABLE_SELECT` | read, write | 6 | N of the table entry that `TABLE_DATA` shows, bits 3 to 0 |
| 14 | `TABLE_DATA` | read, write | | Table entry for N = `TABLE_SELECT` (table below) |
| 15 | `LAST_COUNT` | read | 0 | Gated late count of the last reading, summed over its eight windows, saturating at 65535 |

A time in reference cycles is the register's value, and a value of 0 acts as 1.

### COMMAND

| Bit | Name | Function |
|---|---|---|
| 0 | `search` | Clear the valid bit of the current N and retune, which searches the bands again |
| 1 | `measure` | Take one self-test reading at `TONE_STEP` and put A* in `RESULT`. Only while locked and not busy |
| 2 | `trim` | Trim the pump code of the current N towards `TRIM_TARGET` at `TONE_STEP`. Only while locked and not busy |
| 3 | `clear` | Clear every valid bit of the table. Only while not busy |

A command given when it is not allowed sets `error` and does nothing else.

### STATUS

| Bit | Name | Function |
|---|---|---|
| 0 | `locked` | Same as the `locked` output |
| 1 | `cal_fail` | Same as the `cal_fail` output. Cleared when a retune or command starts |
| 2 | `busy` | Same as the `busy` output |
| 3 | `error` | A rejected N, command or table write. Write 1 to clear |
| 4 | `runaway` | A lock window counted too few feedback cycles. Write 1 to clear |
| 5 | `lost` | Lock was lost, or a time-out ended a lock wait. Write 1 to clear |
| 6 | `timeout` | The modulator did not acknowledge a request in time. Write 1 to clear |
| 11 to 8 | `state` | Sequencer state (table below) |
| 15 to 12 | `n` | N in use |

| `state` | Name | Meaning |
|---|---|---|
| 0 | idle | Stopped, after reset or a failure |
| 1 | search | Band search running |
| 2 | release | Loop released, modulator set to N |
| 3 | lock wait | Waiting for lock |
| 4 | locked | Locked at N |
| 5 | runaway | Filter held at the low edge after a runaway |
| 6 | test start | Mean ratio ramping up to N + 1/2 |
| 7 | measure | Searching for A* |
| 8 | trim | Trim search running |
| 9 | test stop | Mean ratio ramping down to N |
| 10 | failed | Stopped with `cal_fail` |

### AMPLITUDE_BITS

| Bits | Name | Reset | Function |
|---|---|---|---|
| 3 to 0 | `bits` | 12 | Amplitude bits that the search for A* decides, from the top. 0 and values above 12 act as 12 |
| 5 to 4 | `gate` | 1 | Gate limit: a cycle counts when its quantisation error is below 1/16 VCO cycle divided by 2^`gate` |

### TABLE_DATA

| Bits | Name | Reset | Function |
|---|---|---|---|
| 2 to 0 | `band` | 4 | Band code of this N |
| 7 to 4 | `trim` | 6 | Trim code of this N |
| 8 | `valid` | 0 | The band code was found by a search and has not been invalidated since |

A write to `TABLE_DATA` is taken only while `busy` is low and `TABLE_SELECT` holds 6 to 12, and sets `error` otherwise. For any other `TABLE_SELECT` it reads 0.

## Verification

Run `make logic-test`. It runs the reset test, a Verilator lint with every warning but unused signals, and the synthesis check below.

`make logic-reset` runs `tb/logic_reset_tb.sv` in Icarus. The test holds three copies of the logic. Two have `rst_n` low from time 0, one with `ref_clk` running and `fb_clk` stopped and one with both clocks stopped. The third runs both clocks, then stops `fb_clk` and takes `rst_n` from 1 to 0. At each sample point the test reads every output at all 16 register addresses and counts the bits that are X or Z. It samples in reset, just after and 400 ns after the release, and after the modulator request has timed out. It also checks the reset values of the outputs, and that the copies with `ref_clk` running end with `cal_fail` set once their request times out. It prints `reset_unknowns = N` and ends with an error unless N is 0, every value is right and all nine samples were taken.

`make logic-synth` reads the RTL into yosys with `read_slang`, synthesises `montile_logic`, runs `check -assert` and fails on any latch.

The logic bench reads three inner nets besides the ports: `gate` and `fb_total` in `montile_logic` and `total` in the threshold counter (`counter.total`). Keep these names when you change the RTL.

| Check | Result | Run |
|---|---|---|
| `reset_unknowns` | 0 of 32 output bits at 16 addresses and 9 samples | `make logic-reset`, Icarus 13 |
| `reset_value_errors` | 0 | `make logic-reset`, Icarus 13 |
| Lint | no warning | `make logic-lint`, Verilator 5.046 |
| Synthesis | `check -assert` passes, no latch | `make logic-synth`, yosys 0.69 |
| Size | 1059 flip-flops, 24 of them on the falling edge and 89 with an asynchronous reset, in 7262 generic cells | yosys 0.69, `synth -flatten` and `stat` |
