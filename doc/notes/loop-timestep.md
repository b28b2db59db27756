# Transistor loop: time step and run length

## Trapezoidal integration stops at the first edges

The first transistor loop at the typical corner stopped with "Timestep too small" about 60 ps into the run, blamed on the reference driver's inner node. The same deck ran with `trtol=1`, which forces small steps, but then 3 ns of loop took about 40 s of CPU, so a 150 ns lock run would take over an hour. The cause is the trapezoidal rule's ringing on the many 0.15 fF nodes that the ASAP7 devices drive hard. The loop deck now integrates with Gear's second-order method (`method=gear maxord=2`) and the KLU solver, which ran the same 3 ns without a failure at the default truncation tolerance.

## Run length

The loop runs 160 ns after a 6 ns probe that finds the first feedback edge. In the first lock at the typical corner (first-cut blocks, 150 ns, trim code 2), the phase error fell from 143 ps to 20 ps by 68 ns and to 11.5 ps by 150 ns, and the largest error over the last 20 reference cycles was 19.5 ps. That run took 1660 s of CPU on a loaded machine, about 11 s for each nanosecond of loop, so the run length is kept as short as the last-20-cycles window allows.

## Later change

The run length above belongs to the first loop bench. The transistor run now starts from a settled state and runs 32 reference cycles, and the lock rows read a settling run from the IP's own preset, as the note Loop lock in two runs describes. That note supersedes the hold window after the settling point.
