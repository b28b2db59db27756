# The modulator left running in state failed

## What failed

A fall into state `failed` from a self-test left the modulator where the test had put it, at a fraction on the way to N + 1/2 or in the tone. With `fb_clk` stopped halfway through the ramp into a test at N = 9 and started again after the request's time-out, the modulator went on where the test had left it and `n_prog` took words from 8 to 11 in state `failed` (logic bench case `failed_turns_tone_off` on the logic before the fix, run folder build/sim/logic-helper/before-repairs).

## Cause

The failure branches of the test states and the request time-out went straight to `failed` and sent the modulator nothing.

## Fix

A failed reading or trim goes through the request to mode 0 at N that a failed search already used, then to `failed`. A request time-out that leaves the modulator set to anything but mode 0 queues a request to mode 0 at N and stops without waiting for it, so the modulator takes it once `fb_clk` returns.
