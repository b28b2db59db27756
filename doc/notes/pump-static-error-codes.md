# Static phase error at the lowest trim code

## What failed

The pump bench now takes the static phase error over its 20 mismatch seeds at trim codes 0 and 15 as well as at code 6, and prints the largest as `static_error_ps`. At ff_0v735_m40c code 0 gives 21.0 ps (seed 19), against the specification's stretch limit of 20 ps, while code 6 gives 11.0 ps and code 15 gives 9.0 ps. At tt_0v70_25c code 0 gives 17.3 ps, code 6 9.9 ps and code 15 8.0 ps.

| Run | Code 0 (ps) | Code 6 (ps) | Code 15 (ps) | Standard deviation at code 0 (ps) |
|---|---|---|---|---|
| `pump-tt`, tt_0v70_25c | 17.3 | 9.9 | 8.0 | 7.5 |
| `pump-ff`, ff_0v735_m40c | 21.0 | 11.0 | 9.0 | 8.9 |
| `pump-ff2`, ff_0v735_m40c, balance runs at 40 ps | 20.9 | 11.0 | 9.0 | 8.8 |

Every run is `signoff sim` on the schematic, with the pump fed through the bias splitter. The first two stepped the balance runs at 20 ps, the third at the bench's 40 ps. The stretch row gates nothing, and the figure that the specification names, before trim, is code 6's.

## Cause

At code 0 only the four base units carry current (10 uA), against ten units at code 6. A threshold offset in the base units or in the replica's bias then makes a larger share of the current, and the static error is roughly that share times the reset overlap. The standard deviation at code 0 is about 1.6 times code 6's at both corners, close to the square root of the ratio of the currents.

## Fix

None yet, so the miss is open. Larger base units (more fins in each of the four) would cut their share of the mismatch at every code, for more capacitance on the output node. The bench prints each code's figure apart (`static_error_code0_ps` and so on).
