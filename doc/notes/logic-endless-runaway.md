# A runaway that searched again for ever

## What failed

A first lock window that counted fewer than 24 `fb` cycles sent the lock wait to the runaway state, which held vctrl at the low edge and searched the bands again. The search succeeded under the preset, the released loop ran away again, and the logic went round this loop for ever, busy and with `cal_fail` low. Around the plant with the divider dropping its pulses above 3.5 GHz and a leak of 50 uA into vctrl, the logic before the fix was still searching 6000 reference cycles after a retune to 12 (logic bench case `runaway_persistent` on the logic before the fix, run folder build/sim/logic-helper/before-repairs).

## Cause

Only the lock wait's time-out looked at whether the retune had searched already. The runaway branch searched again whatever had gone before.

## Fix

A runaway in the lock wait right after a search of the same retune, or a second runaway before a lock has held for 65536 reference cycles, now ends the retune like a time-out: `cal_fail`, the entry left invalid, the searched band kept, vctrl held at the low edge and state `failed`. The first runaway of a retune still searches again once. When the loop runs away within each lock wait, a retune ends within 1624 reference cycles at the reset settings. The same case now ends in `cal_fail` 441 reference cycles after the retune (run folder build/sim/logic-helper/clean). The logic bench's plant got a divider limit and a leak into vctrl, and the cases `runaway_recovers` and `runaway_persistent` check both outcomes.

A loop that declares lock between its runaways adds the time that each lock holds. A fault that made the loop lose lock, rather than run away, after each brief lock still searched again for ever, since no count bounded the losses of lock. In a trial around the plant with the pump's up source held on all the time (a plant setting that was not kept), the retune to the stored band declared lock 27 times in 16000 reference cycles and did not end. The note Losses of lock that searched again for ever describes the count that now ends such a retune.
