# Open load plates

## What failed

In the first ring, a switched-off load left its bottom plate connected to nothing but the open switch. Transients with loads switched off ran several times slower than those with every load on, and some stopped with a time step too small.

## Cause

An open plate follows its ring node down by the node's whole swing, so it goes about 0.25 V below vss on every falling edge. The open switch then conducts backwards and clamps the plate. The load is neither off nor on, its capacitance depends on the switch's threshold, and the clamping edges force the simulator into tiny steps.

## Fix

Each plate is held at vreg through 1 MOhm. An open plate then swings about vreg, the switch stays reverse biased and off, and the open load is its series capacitance with the switch's drain. A closed switch draws 0.5 uA through its resistor, 17 uA with every load on. After a band change a newly opened plate settles with a time constant of 5 to 20 ns, well within the band search's 50 ns of settling.
