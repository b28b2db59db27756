# Flow: the planted layout fault finds no pre-route database

## What failed

In the whole CI run of commit a3c6022 on a clean clone, the `flow` bench routed the logic clean and met its rows, but the `fault_layout` entry failed on the clean copy of the project, before any patch. Its rerun printed `the pre-route database build/signoff/montile/spec/flow/tt_0v70_25c/run/results/4_cts.odb is missing` and exited with 1, so sign-off could not judge the fault.

## Cause

The entry's `needs` names the pre-route database inside the `flow` bench's run folder, under build/signoff/montile. In the copies that sign-off makes for its faults, that folder was empty. Sign-off empties its own output folder at every run, and the copies held none of its files, so `needs` did not bring a file that a bench wrote there. A database that the project's build writes elsewhere under build/ is what `needs` carries.

## Fix

Not made yet. The pre-route database has to come from the project's build, outside sign-off's folder: the flow up to the clock tree and the fast corner's repair as a make target, the `flow` bench routing and timing from that database, and the fault rerouting from the same one with the patch. The fault's entry stays in the configuration and stands in `signoff/pending` until then.
