# Tie cells on the flip-flops' set and reset pins

## What failed

The routed logic held about 1,000 tie cells. Every flip-flop of the logic had an asynchronous reset, and the platform's asynchronous flip-flop has both a set and a reset pin, so each one needed a tie cell on the pin that it did not use. Synthesis of the RTL before the change (yosys 0.69, `synth -flatten` and `stat`) gave 1002 flip-flops, all of them with an asynchronous set or reset.

## Cause

The RTL gave every register the asynchronous reset, although only the outputs and the synchronisers need to be defined while a clock is stopped.

## Fix

Only the outputs (`band`, `trim`, `preset`, `locked`, `cal_fail`, `busy`, `n_prog`), the modulator's own outputs, both sides of every clock crossing and the reset synchronisers keep the asynchronous reset. Every other register takes a synchronous reset from a second copy of its clock's reset synchroniser, which releases on the same edge as the first. `reg_read_data` reads the registers' reset values from constants while the reset is low, and the modulator's `output_valid` reads 0, so both stay defined with the clocks stopped. The same synthesis now gives 1003 flip-flops, of which 89 have an asynchronous reset. `make logic-test` passes, with no unknown output bit in the reset test, and the logic bench passed with 0 failures of 517 checks (run folder build/sim/logic-helper/part1). The layout's count of tie cells comes from the next run of the flow, which was not run here.
