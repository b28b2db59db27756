# PFD and pump at the crossings, with junction capacitance

The pfd bench was run again at the two crossings that the earlier crossings note describes, after every device got its junction areas and the reset path got its faster driver and NOR2 pull-downs. All figures are schematic-level.

## Fast process, 125 C, 0.665 V

`signoff sim signoff/montile.toml pfd --corner ff_0v735_m40c --at temp=125 --at vdd=0.665` (run `pfd-r2-ff_125c_0v665`) gave these overlaps.

| `reset_ps` | `reset_ref_first_ps` | `reset_fb_first_ps` | `skew_ps` |
|---|---|---|---|
| 37.0 | 33.4 | 32.0 | 1.7 |

The overlap stays 3 to 8 ps short of 40 ps, as before the junctions.

The pump bench at the same crossing (`signoff sim signoff/montile.toml pump --corner ff_0v735_m40c --at temp=125 --at vdd=0.665`, run `pump-r2-ff_125c_0v665`) shows that the pump still turns fully on. Without mismatch, the net charge a cycle grows by 29.3 uA and 30.5 uA times the fb offset on the early and late sides of zero (0 to 8 ps), against 26.4 uA and 27.7 uA at tt_0v70_25c and a code-6 current of about 25 uA, so no dead zone shows at this resolution. The same run gave a static phase error of 1.4 ps without mismatch and 5.2 ps worst over 20 seeds, a pump window of 492 mV and a worst mismatch of 3.4 %. Its low preset sat at 0.406 V, 4 mV above the top of its zone (0.355 to 0.402 V) in the usable window at this crossing, so `preset_zones` read 1 there. A lower share of vdd for the low preset would mend the crossing but take margin from the slow corner, where the preset sits 18 mV above the window's bottom, and that bottom follows the regulator's input range. The preset was left as it is.

## Slow process, -40 C, 0.665 V

`signoff sim signoff/montile.toml pfd --corner ss_0v665_125c --at temp=-40` (run `pfd-r2-ss_m40c`) stopped in its operating point, which fails even from idle outputs now that the junctions are in. A supply that ramps up from 0 V lets the operating point converge, but the starved stage's gate then starts at 0 V behind the 500 fF on its tap and needs about 20 ns to reach its bias, so the reset never fires within the run. Extra `.nodeset` and `.ic` lines on the reset path, `rshunt`, a larger `gmin` and more stepping did not converge it either. The pump bench's preset deck fails in the same way at this crossing (run `pump-r2-ss_m40c`), which points at the preset's operating point, but the cause was not isolated. The note Operating point at the slow cold crossing gives the cause and the mend of both.

The pump bench's own transient deck for the static phase error (PFD, pump at code 6 and loop filter, started with `.ic` at 0.472 V) does converge at this crossing. Run outside signoff, with a header of the same models, temperature, supply and spreads and with the schematics' netlists, it gave an overlap of `up` and `dn` of 158 ps with aligned inputs, 10 ps more than before the junctions. Its static phase error is in the table below.

| Case | Static phase error |
|---|---|
| Without mismatch | 3.5 ps |
| Worst of 19 seeds | 38.3 ps (seed 7) |
| Spread (sigma) of 19 seeds | 18.8 ps |

The seeds are the pump bench's 1 to 20, at the mid preset's share of vdd (0.472 V). Seed 14 stopped with a transient that did not converge and gave no figure. The worst figure is nearly twice the 20 ps of the stretch row, which the signoff corners meet with 8.1 to 12.2 ps. The spread grows far more than the overlap does, since at -40 C on slow devices the same threshold offsets give larger current errors.

## State

Both crossings still leave the 40 to 60 ps window, and the slow cold one carries a static phase error well above what the three signoff corners give. As the earlier crossings note explains, a reset delay that holds its window at these crossings needs a steadier reference than the supply and the device thresholds, which the PFD's ports do not offer.
