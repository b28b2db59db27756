# Divider: load register sampling as late as fb

## What failed

The first setup and hold sweep (load-point mode of the divider bench, tt_0v70_25c, 4.3 GHz) found the load register's window between 6.7 ps before and 6.7 ps after the `fb` edge at the pins. The hold time was about zero, not negative as the load point intends.

## Cause

The register's clock and `fb` both came from cell 1's `mod_out`, each through two stages, so the register sampled when `fb` rose at the port.

## Fix

Four more inverters now stand before the `fb` driver. The register still samples on the edge that starts the cycle, but `fb` now rises at the port about 10 ps after the register has closed. With two extra inverters the sweep gave a hold of -1.5 ps, and with four it gives a setup of 21.5 ps and a hold of -9.5 ps at the typical corner. The `ck` to `fb` delay grows by the delay of the four inverters, which the loop sees only as a fixed phase.
