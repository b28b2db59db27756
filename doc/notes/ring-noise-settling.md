# Ring settling before the ISF kicks

## What failed

The first ISF runs of `ring_noise.measure` placed their first kick 1.5 to 2 ns after the ring started, and the doubled kick at the end of the run. The doubled kick on phase0 then moved ck 2.08 times as far as its single twin, which had struck in the first few nanoseconds, against 2 within 5 %. These runs were band 7 at vctrl 0.49 V (3.01 GHz), ss_0v665_125c at 125 C, on the schematic.

A separate pair of runs at the same point repeated one kick (phase0, phase index 18 of 20, 0.2 fC) from 1.85 to 21 ns. It moved ck by 384 fs at 1.85 ns, 394 fs at 2.5 ns, 403 fs at 3.2 ns, 410 fs at 5.5 ns and 414 to 417 fs from 8.5 ns on.

## Cause

The ring is still settling for several nanoseconds after it starts from its initial state, well after vreg has settled. In the kick-free run, ck's period was 331.6 ps at 2.5 ns, 332.3 ps at 6.5 ns and 332.46 ps at 46 ns, while vreg stayed within 0.03 mV of its final value from 2 ns on. The ISF moves with the ring's state, so early kicks sampled a different ring from the late ones.

## Fix

The first kick now comes at 5 ns, where the repeated kick's shift was within 1.5 % of its value at 10 to 20 ns, and the doubled kick follows its single twin directly, so that both strike the ring in the same state. The doubled kick then moved ck 2.017 times as far as its twin at the same point. Starting later would cost about 1.9 s of CPU a nanosecond in each of the two transients.
