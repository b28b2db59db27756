# An abandoned request's answer taken for the next one

## What failed

When a retune came just as the modulator answered the request that the retune abandoned, the sequencer could take that answer for its new request. It then released the filter, or started a band search, before the modulator had taken the new controls. Around a free-running `fb_clk` at twice the reference, with `BAND_SETTLE` at 1, the retune to 9 that followed a retune to 8 by 11 reference cycles released the filter 4 cycles after its write, where a lone retune to 9 waited 16 cycles for its answer (logic bench case `abandoned_acknowledge` on the logic before the fix, run folder build/sim/logic-helper/before-repairs).

## Cause

The modulator port suppresses an answer while a newer request is queued or arriving, but the sequencer's request strobe is a register, so the port sees it one cycle after the sequencer has started to wait. An answer in that cycle belonged to the abandoned request and still reached the waiting sequencer.

## Fix

The sequencer and the threshold counter take an answer only when their own request strobe is low, so the answer in the strobe's cycle is skipped. From the next cycle on, the port holds the new request and suppresses every older answer.
