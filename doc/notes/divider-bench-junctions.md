# Divider bench: its own inverters without junction areas

## What failed

The divider bench writes its clock, word and load inverters as device lines inside Python strings. Those lines carried `nfin` and `nf` but no `asej`, `adej`, `psej` or `pdej`, so the `ck` driver, the word drivers and the loads on `fb` had no junction capacitance, against the rule that every device line carries them.

## Cause

The junction test reads each line of a bench for a device name at the line's start. In the Python bench each device line begins with a quote, so the test passed over all six of them.

## Fix

Each of the bench's device lines now carries the four parameters for one finger, the same as the other benches (`asej` and `adej` of nfin x 27 nm x 34 nm, `psej` and `pdej` of 68 nm plus nfin x 27 nm). The test itself still passes over a device line that starts with a quote.
