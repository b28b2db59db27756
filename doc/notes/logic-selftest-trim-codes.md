# Self-test readings that stop rising with the trim code

## What was seen

The bandwidth trim assumes that A* at its tone rises with the pump code, since a wider loop leaves less error at the tone. The logic bench's case `reading_against_code_n6` holds each code in the table, retunes, and takes one reading at 5 MHz with the trim's settings (`WINDOW` 96, `SETTLE` 32, `COUNT_THRESHOLD` 5, 9 amplitude bits). The figures below come from one run of `python3 benches/logic.py` around the time-domain plant with the recorded typical parameters, in which the case also read code 14 and ran at N = 12, and from the plant's phase error at the gated `fb` edges during the search's first trial, whose amplitude (16 codes, A = 0.002) adds almost no tone.

| N | Code | A* read | A* of the linear model | Gated edges: rms error | Largest | Share above tau_th |
|---|---|---|---|---|---|---|
| 6 | 2 | 0.0186 | 0.0200 | 30.1 ps | 69.5 ps | 0 |
| 6 | 6 | 0.0195 | 0.0271 | 34.2 ps | 88.6 ps | 0.007 |
| 6 | 10 | 0.0039 | 0.0359 | 41.7 ps | 107.6 ps | 0.036 |
| 6 | 14 | 0.0186 | 0.0453 | 51.6 ps | 126.8 ps | 0.036 |
| 12 | 2 | 0.0400 | 0.0372 | 16.4 ps | 37.9 ps | 0 |
| 12 | 6 | 0.0469 | 0.0490 | 18.0 ps | 42.9 ps | 0 |
| 12 | 10 | 0.0566 | 0.0639 | 22.9 ps | 52.4 ps | 0 |
| 12 | 14 | 0.0586 | 0.0802 | 27.9 ps | 61.3 ps | 0 |

At N = 12 the reading rises with the code but by much less than the linear model's A*. At N = 6 it barely moves from code 2 to 6, and at code 10 it falls to almost nothing: about 4 % of the gated edges are later than tau_th (85 ps) with no tone, which is enough to pass a count threshold of a few counts. The reading at code 14 came out near the code 2 value only because its count lay just at the threshold. To keep the bench within its CPU time, the case now reads codes 2, 6 and 10 at N = 6 only, and it stays in as a listed miss.

## Cause

The gate bit passes only cycles whose own quantisation error is below 1/16 VCO cycle, which is 38 ps at N = 6 and 20 ps at N = 12. The phase error at the sampler also holds the loop's response to the quantisation errors of earlier cycles, which the gate does not see. That part grows with the bandwidth and with the VCO period, as the rms errors above show, and at N = 6 with a code of 10 or more it reaches tau_th by itself. The plant's phase-step response is well damped at every code (62 to 74 degrees of phase margin over the codes by the linear model with the parameters of an earlier run), so this is not a stability problem.

## Fix

The logic now has a `gate` field in `AMPLITUDE_BITS` that narrows the gate to 1/32, 1/64 or 1/128 VCO cycle, with 1/16 kept at reset. The logic bench's self-test cases and the calibration campaign set it to 1/32. In the logic bench run recorded in the logic bench's user page (section Results), the readings at N = 6 with that gate came to 0.0249, 0.0278, 0.0425 and 0.0645 at 2.5, 5, 10 and 20 MHz, the fit read 8.94 MHz against the model's 10.50 MHz, and the trim kept code 6. Gating on the error that the loop leaves, which the logic could predict from the known quantisation sequence, would remove the loop's part as well and is not built.

## Gate width of the product

The gate of 1/32 is now the product's: the `gate` field of `AMPLITUDE_BITS` resets to 1 (rtl/register_block.sv), and the self-test driver predicts its readings for that gate. The modulator's own `gate_width` input still defaults to 0, since every request carries the register's value.

The case `reading_against_code_n6` writes the `gate` field to 0 itself, so it still reads with 1/16. Its comment, which calls 1/16 the reset gate, no longer holds.

## Count threshold

The driver's forward model (see Loop model, section Self-test driver) shows that the gate is not the whole story. With a count threshold of 12 the predicted reading at 6 MHz and N = 6 still stops rising above code 8 with the gate of 1/32 at tt_0v70_25c (325 codes from code 10 to 15, with the parameters of the model bench run in build/sim/calibration/model2-tt), and at ff_0v735_m40c it falls to the floor above code 11 (parameters of build/sim/model/model-ff): the quantisation error that a fast loop leaves passes tau_th in enough gated edges by itself. A threshold of 24 in windows of 192 cycles makes the predicted reading rise through codes 2 to 11 at every corner, and the fit and the trim now use it. In the model bench runs of attempt 3 (note Self-test readings against the loop model) no N took code 12 or above.

With these settings the case `reading_against_code_n6`, still at the gate of 1/16, read 0.0249, 0.0337 and 0.0400 at codes 2, 6 and 10, so it rises with the code and passes. In the same run of `python3 benches/logic.py` (folder build/sim/calibration/logic, around the plant with the recorded typical parameters) every case passed: 0 failures in 517 checks, 147 s of CPU. The self-test cases fitted 11.27 MHz against the model's 10.50 MHz at N = 6 and 10.77 against 9.46 MHz at N = 12, and the trim kept code 4 (8.92 MHz) and code 6 (10.00 MHz).
