# Losses of lock that searched again for ever

## What failed

A fault that made the loop lose each lock soon after the logic declared it kept the retune searching for ever, busy and with `cal_fail` low. In the logic bench case `lock_loss_persistent`, every band slows to 0.9 of its frequency while `locked` is up and returns to full speed while it is down, as a load that the clock's users draw once lock is reported would. On the logic before the fix, the retune to the stored band at N = 12 declared lock 28 times in the case's limit of 16000 reference cycles and was still searching at the end (run of the two lock loss cases alone, run folder build/sim/lockloss/before). The case missed three checks there, and `lock_loss_recovers` passed.

The bench's plant has no up source that can be held on by itself. Its leak into vctrl, set to the pump's up current at the trim in use, kept the loop from declaring any lock after a release, so the lock-wait time-out after the search already ended that retune in `cal_fail`, after 1387 reference cycles on the logic before the fix (a trial run whose folder was not kept). The case therefore steps the ring with each lock instead.

## Cause

Only runaways and lock-wait time-outs were bounded. Each loss of lock cleared the valid bit and searched again, and each lock that followed cleared the flag that a search had been made, so nothing counted the losses.

## Fix

The sequencer counts the losses of lock of a retune, in state locked and in a self-test or trim. The third loss before a lock has held for 65536 reference cycles ends the retune like a repeated runaway: `cal_fail`, the entry left invalid, the searched band kept, vctrl held at the low edge and state `failed`. In a self-test or trim the modulator first returns to mode 0. A retune, a `search` command and a lock that holds for 65536 cycles clear the count. The first two losses still search again, so a disturbance and its return, such as a supply step that ends again, each recover with one search.

When the loop loses each lock that it declares, a retune stays busy for at most 3691 reference cycles at the reset settings, and each of its three locks adds the time that it holds. The same case now ends in `cal_fail` 1254 reference cycles after the retune, 1158 of them busy, after three locks (logic bench, run folder build/sim/lockloss/final2). `lock_loss_recovers`, where two single losses each search again and lock at 12, passes there as well.

The handling of a runaway or a loss of lock, which the lock wait, the locked state and the four test states each repeated, now sits in one branch of the sequencer, and the ramps into and out of the tone share one branch of the state machine. The logic synthesises to 1059 flip-flops in 7262 generic cells, against 1057 in 7388 before (yosys 0.69, `synth -flatten` and `stat`). The logic bench gave no miss in 562 checks after the change. The planted fault of the late flag captured on the rising edge was still caught, in a copy of the project with that patch applied (run folder build/sim/lockloss/fault2).
