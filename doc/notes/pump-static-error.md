# Static phase error of the PFD and pump

## What failed

The first runs of the pump bench at tt_0v70_25c gave a static phase error of 13.4 ps worst over 20 mismatch seeds, with a spread of 6.6 ps, against a budget of 10 ps. Without mismatch the balance sat 3.5 to 3.8 ps late.

## Cause

Three causes were found, in this order.

- The first bench version started each run with the preset on and released it before the measured cycles. The release disturbed the bias loop, which was still settling during the measured cycles. The bench now starts from a settled operating point at the mid preset voltage, with both flip-flops cleared, and the first two cycles are discarded.
- Mismatch in the replica branch counts in full, because the bias loop copies it onto every leg. With four 2.5 uA units of small devices, the spread of up against down current was about 13 %. Doubling the fins of every unit and the replica to eight units brought the spread of the static error to 4.8 ps.
- The remaining offset without mismatch came from the PFD, not the pump. Driven by four identical inverter chains with equal pulses, the pump's net charge was 0.002 fC a cycle (0.08 ps). The PFD's true and complement outputs reach the pump through different paths, which shaped the up and down pulses differently. Wider first-stage inverters in both output paths cut the offset to about 2 ps at all three corners, and a wider NAND and first reset inverter kept the reset overlap within 40 to 60 ps.

## Result

| Corner | Worst of 20 seeds (ps) | Spread (ps) | Without mismatch (ps) |
|---|---|---|---|
| tt_0v70_25c | 8.1 | 3.9 | 1.9 |
| ss_0v665_125c | 6.3 | 3.0 | 2.0 |
| ff_0v735_m40c | 12.9 | 5.5 | 1.4 |

The specification's stretch limit of 20 ps is met at all three corners. The architecture's budget of 10 ps is met at tt_0v70_25c and ss_0v665_125c but not at ff_0v735_m40c. At -40 C the weak-inversion devices turn the same threshold offset into a larger current error, so the spread is largest there.

Two more changes were tried against the budget at ff_0v735_m40c, on the same 20 seeds, and neither went into the design. Doubling the fins of every PMOS source gave 13.6 ps worst with a spread of 5.7 ps. Doubling the fins of every NMOS sink gave 11.7 ps with a spread of 5.0 ps, for twice the capacitance on the down legs. Splitting one bad seed (20, at -12.9 ps) by device group put about 8 ps on the down legs and their replica, 3 ps on the up legs, 1 ps on the PFD and under 1 ps on each of the other groups.

