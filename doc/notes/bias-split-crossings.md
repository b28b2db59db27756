# Bias splitter at the crossings

## What failed

The bias bench used to load the splitter's two outputs with 4-fin NMOS diodes, while the pump takes its 10 uA into a stacked diode of 56 over 18 fins and the regulator into one of 8 over 8 fins. With the blocks' own input stacks as loads, the first splitter (two-device stacks of 4 fins throughout) met the 5 % row at the three corners, 1.9 % at tt_0v70_25c and 4.2 % at ff_0v735_m40c. At the crossings it missed it: 9.3 % at ff with 125 C and 0.735 V, and 6.0 % at ff with 125 C and 0.665 V. These are the runs `bias-tt_0v70_25c`, `bias-ff_0v735_m40c` and `bias-ff-hot` in build/sim/blocks, on the schematic.

## Cause

The wider input stacks of the pump and the regulator sit 0.04 to 0.10 V lower than the old 4-fin diodes, so the splitter's PMOS outputs see 0.2 to 0.3 V more drain voltage than their own diode. The NMOS mirror that feeds the PMOS diode has the same fault the other way up: its drain sits at the PMOS diode's gate, about 0.12 V above the input diode at ff and 125 C. Both raise the output current, and at 125 C on fast devices each 20 nm stack of two gave too little output resistance to hold it.

## Fix

Every branch of the splitter is now a stack of four devices of 6 fins each: the input diode, the mirror into the PMOS diode, the PMOS diode and both outputs. A stack of three of 4 fins still missed at ss with -40 C (4.8 %), because its diode needs more headroom there. The splitter stays within 4 % of 10 uA from ff at 125 C to ss at -40 C.

| Run | Pump (uA) | Regulator (uA) | Error (%) |
|---|---|---|---|
| `bias2-tt_0v70_25c` | 9.99 | 9.93 | 0.73 |
| `bias2-ss_0v665_125c` | 9.87 | 9.77 | 2.34 |
| `bias2-ff_0v735_m40c` | 10.13 | 10.06 | 1.29 |
| `bias2-ff-hot`, 125 C, 0.735 V | 10.39 | 10.31 | 3.87 |
| `bias2-ss-cold`, -40 C, 0.665 V | 9.72 | 9.66 | 3.37 |

Every figure is from `signoff sim` on the schematic. The row `bias_split_crossings` now holds the splitter to 5 % at -40 and 125 C with 0.665 and 0.735 V at every corner, twelve runs of under a second each, and reads 3.87 % worst (run `bias2-all`).

The pump and regulator benches now take their 10 uA through this splitter (`montile.bias_feed`), so their figures include its error.
