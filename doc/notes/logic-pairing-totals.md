# Pairing check that rested on equal totals

## What failed

The logic bench's case `pairing_late_gate_n6` injects a late flag that follows the sign of the phase error and checks that every count of the threshold counter pairs the gate bit and the late flag of one `fb` edge. A further check asks that the patterns can tell the pairings apart, so that a capture on the wrong edge would show. It compared the totals of the three pairings (same edge, edge before, edge after) and asked that they differ. After the modulator's sweep went in, the run build/sim/trim/logic3 (`signoff sim signoff/montile.toml logic -j 2`) gave 91 for the same edge, 99 for the edge before and 91 for the edge after, and the check failed, although 59 gated edges had late neighbours only.

## Cause

Two pairings can differ at many edges and still give the same total. The sweep changed which cycles pass the gate, and the totals of the same edge and the edge after came out equal by chance. The per-edge check, which the planted fault of the late flag's capture edge trips, was not affected.

## Fix

The check now counts the gated edges whose late flag differs from the flag of the edge before, and of the edge after (`pairing_differences` in tb/logic/measure.py, with tests in tests/test_logic_harness.py), and asks for at least one on each side. A pairing off by one edge would count exactly those edges differently, whatever the totals. The case still prints the three totals.
