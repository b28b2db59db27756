# Loop model: which pump current sets the loop gain

## What was found

The first linear model took the mean of the up and down currents at a trim code as the pump's gain. The time-domain plant, run with the up current 1.5 times the down current and the other way round, settled with the feedback edge early or late by half the PFD's reset overlap, as the charge balance predicts (tests/test_plant.py, test_large_mismatch_offset_in_either_order).

## Cause

With the reset overlap, both sources run for at least the overlap in every cycle. The loop settles where the stronger source's overlap charge is balanced by a longer pulse of the weaker one. A small phase change then moves only the weaker source's pulse, so the weaker current is the loop's gain.

## Fix

`Parameters.pump_gain_a` gives the smaller of the two currents, and `montile.model` uses it. With the pump's measured mismatch (under 1 % at the mid preset at tt_0v70_25c) the bandwidth moves by under 0.5 %. A fault that unbalances the pump by a large factor therefore moves the static phase error, not the bandwidth.
