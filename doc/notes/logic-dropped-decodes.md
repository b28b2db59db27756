# Sequencer decodes lost in an edit

After the ramp into the self-test was added, the reset test reported 68 unknown output bits once `rst_n` was released with `ref_clk` running. An edit had removed the continuous assignments of the sequencer's idle, test, retune and loss decodes, and Icarus elaborates an undriven net without a warning, so `busy` and the state went unknown. The assignments are back, and `make logic-test` now runs a Verilator lint, which reports an undriven signal, before the synthesis check.
