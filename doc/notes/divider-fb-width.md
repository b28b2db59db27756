# Divider: fb pulse a little under two ck cycles

## What failed

The first schematic held `fb` high for 1.97 `ck` cycles at 4.3 GHz in the typical corner (divider bench), against at least two.

## Cause

`fb` is the OR of cell 1's `mod_out` and the same signal delayed by a flip-flop on `ck`. The flip-flop's output reached the OR gate one inverter sooner after its clock edge than `mod_out` did, so `fb` fell earlier after its closing edge than it rose after its opening edge.

## Fix

Two small inverters now delay the flip-flop's output before the OR gate. The same bench then gave 2.02 cycles at 4.3 GHz and 2.00 at 1 GHz.
