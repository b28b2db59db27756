# False unknowns in the modulator testbench

After `output_valid` and `gate` were added to the testbench's check for X and Z, every case failed in Icarus with "unknown output" while each printed bit was 0 or 1. Icarus 13 returned 1 from `$isunknown` for some concatenations of known variables, for example a 1-bit and a 4-bit variable, while the same bits in one vector returned 0. The testbench now tests the reduction XOR of the concatenation against `1'bx`, which is unknown exactly when a bit is X or Z.
