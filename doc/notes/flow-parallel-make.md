# Flow: stopped at the floorplan under a parallel make

## What failed

In a whole CI run of commit 9472c84 on a clean clone, the `flow` bench stopped after 6 minutes with `run.sh stopped with exit 2`. The flow's log began with `No rule to make target .../results/2_1_floorplan.sdc, needed by .../results/2_floorplan.sdc` and ended with `Target 'cts' not remade because of errors`, after the floorplan's steps had run. The same script had run the whole flow clean from a shell (`build/sim/flowfinal/C`).

## Cause

CI reaches `signoff run` through `make test`, which runs its targets with `-k -j 5`. That make passes its flags and its job server on through `MAKEFLAGS`, and the bench and `flow/run.sh` kept them, so the flow's own make ran in parallel and kept going after errors. The flow's Makefile has no rule for `2_1_floorplan.sdc`, which the floorplan step writes beside its database. Run in order, the floorplan runs before anything asks for that file. In parallel, make asks for it first.

## Fix

`flow/run.sh` and `flow/reroute.sh` unset `MAKEFLAGS`, `MFLAGS` and `MAKELEVEL` before they call the flow's make. Under `make -k -j 5` around each script, the script before the fix printed the same error at once, and the fixed one went on past the floorplan into placement.
