# Modulator testbench

## Reset test fails in Verilator

In Verilator the reset test found `n_prog` at 0 instead of 12 right after `rst_n` fell. Verilator starts every variable at 0, so the reset synchroniser's output was already low and never fell, and the flip-flops behind it, modelled with `negedge` resets, never saw their reset. The testbench now runs `fb_clk` for three cycles before it asserts `rst_n`, so the synchroniser has left its reset state once. Icarus passed before and after the change, because there X to 0 counts as a falling edge.

## Constant mean off by one count

The exact-mean check failed for constant inputs of 1/4096 and 4095/4096 started from seeds 3 and 6, by one count in 8192 cycles. The first accumulator's start value seed / 16 acts as extra input at the start. Over a whole period it adds one count, a fixed shift of the divider phase that leaves the long-run mean unchanged. The testbench now checks the exact mean over whole periods only from seed 0, and checks the running identity between the sums of y and x, which holds for every seed, on every cycle.
