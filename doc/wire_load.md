# Wire load on the regulator and the ring

Every local net of montile carries an estimated wire capacitance to vss. In the regulator and the ring that estimate is 0.30 fF a net, twice the 0.15 fF that a local net carries in every other block. The ring's frequency and the regulator's loop rest on small node capacitances, so these two blocks carry the heavier estimate for margin. Until a layout exists, the doubled load shows you how far each row's margin moves with heavier wire.

## What was doubled

Each wire load is a `capa.sym` from the net to vss with the value `\{0.30f*cap_spread\}`, so it spreads with the corner like every other capacitor. A port net gets its wire load in the block that drives it.

| Block | Nets with 0.30 fF | Port nets loaded elsewhere |
|---|---|---|
| `regulator` | 11: `vreg` and the internal nets `bias_stack`, `tail`, `tail_stack`, `mirror`, `pair_fb`, `amp`, `pair_ref`, `drive`, `pgate` and `standing_stack` | `vctrl` (pump and filter), `ibias` (bias) |
| `ring` | 83: `ck` and every internal net (stage stacks and phases, load plates and switch gates, band decoder, switch drivers, level restorer) | `vreg` (regulator), `band2` to `band0` (logic) |

No bench and no Python deck adds wire of its own to an internal net of either block. The benches' own capacitors sit on the nets they drive (for example `vctrl` through the filter), and those stay at their values.

## Margin table

`scripts/wire_load_table.py` compares two runs row by row. For each `[[spec]]` row of `signoff/montile.toml` and its limits file, and for each corner and temperature, it gives the figure before and after, the limit, and the signed margin before and after in the row's unit and in percent of the limit. A positive margin means the row is met. The Mark column says `now unmet` where a met figure fails after the change, and `moved over 10 %` where the margin moved by more than a tenth of its value before. A row or corner that a run did not simulate says `not run`, never a zero.

Make the table from the figures kept in the repository and the report of a whole run:

```
python3 scripts/wire_load_table.py --before doc/wire_load_before.json \
    --after build/signoff/montile/report.json --out wire_load_table.md
```

Each side takes a signoff `report.json` (which must have its `spec/values.csv` beside it), a figures file written by `--figures`, or the `spec/values.csv` that `signoff sim` leaves in its output folder. Give `--after` more than once to merge the runs of several benches, and add `--both` to keep only the corners that both sides ran. The script fails on a report that it cannot read or whose figures disagree with its values table.

## Runs

| Column | Run | Wire on the regulator and the ring |
|---|---|---|
| Before | The whole CI run of commit c162506 (`signoff run signoff/montile.toml`, every bench at tt_0v70_25c, ss_0v665_125c and ff_0v735_m40c), kept in `doc/wire_load_before.json` | 0.15 fF |
| After | The next whole CI run, not yet run | 0.30 fF |

`doc/wire_load_before.json` is generated. To make it again from that run's report, use:

```
python3 scripts/wire_load_table.py --figures doc/wire_load_before.json \
    --source "the CI run of commit c162506 (signoff run signoff/montile.toml, every bench at tt_0v70_25c, ss_0v665_125c and ff_0v735_m40c)" \
    REPORT
```

Here REPORT is `build/signoff/montile/report.json` of that run, with its `spec/values.csv` beside it.

## Bench runs with the doubled load

The benches that the two blocks set were run once each with `signoff sim` at the corner where their rows have the least margin. They used the benches and Python of commit fc1b727, which are those of c162506, and the netlists of the two schematics with 0.30 fF. Each figure is the row's worst at that corner over -40, 25 and 125 C, unless the row runs at one temperature. Every figure comes from the schematic. The before figures come from the CI run of commit c162506.

| Bench | Corner | Row | Before | After | Run folder (after) |
|---|---|---|---|---|---|
| `vco` | ss_0v665_125c | `top_band`, `range_high` (125 C) | 3.674 GHz | 3.551 GHz | `build/sim/wireload/vco-ss_0v665_125c` |
| `vco` | ss_0v665_125c | `band_overlap` (125 C) | 62.8 % | 64.5 % | `build/sim/wireload/vco-ss_0v665_125c` |
| `vco` | ss_0v665_125c | `oscillator_gain` (125 C) | 3.745 f0/V | 3.753 f0/V | `build/sim/wireload/vco-ss_0v665_125c` |
| `vco` | ss_0v665_125c | `vctrl_window` | 170 mV | 170 mV | `build/sim/wireload/vco-ss_0v665_125c` |
| `vco` | ss_0v665_125c | `band_tuning` (125 C) | 1.943 | 1.946 | `build/sim/wireload/vco-ss_0v665_125c` |
| `reg` | ff_0v735_m40c | `regulator_bandwidth` (125 C) | 227.0 MHz | 227.2 MHz | `build/sim/wireload/reg-ff_0v735_m40c` |
| `reg` | ff_0v735_m40c | `regulator_phase_margin` (-40 C) | 63.64 deg | 63.63 deg | `build/sim/wireload/reg-ff_0v735_m40c` |
| `reg` | ff_0v735_m40c | `regulator_rejection` (25 C) | 33.02 dB | 33.01 dB | `build/sim/wireload/reg-ff_0v735_m40c` |
| `reg` | ff_0v735_m40c | `regulator_noise` (125 C) | 4.526 nV/rtHz | 4.526 nV/rtHz | `build/sim/wireload/reg-ff_0v735_m40c` |
| `reg` | ss_0v665_125c | `regulator_bandwidth` (125 C) | 184.0 MHz | 184.4 MHz | `build/sim/wireload/reg-ss_0v665_125c` |
| `reg` | ss_0v665_125c | `regulator_phase_margin` (-40 C) | 67.64 deg | 67.32 deg | `build/sim/wireload/reg-ss_0v665_125c` |
| `reg` | ss_0v665_125c | `regulator_headroom` (-40 C) | 90.67 mV | 90.67 mV | `build/sim/wireload/reg-ss_0v665_125c` |
| `supply` | ss_0v665_125c | `pushing_top_band` | 0.0369 %/% | 0.0371 %/% | `build/sim/wireload/supply-ss_0v665_125c` |
| `divider` | ff_0v735_m40c | `divider_top_cycles` at 1.1 times band 7 with vctrl at the rail | 0 wrong of 32 at 9.618 GHz | 0 wrong of 32 at 9.395 GHz | `build/sim/wireload/divider-ff_0v735_m40c` |
| `divider` | ff_0v735_m40c | `divider_cycles`, both frequencies | 0 wrong of 42 | 0 wrong of 42 | `build/sim/wireload/divider-ff_0v735_m40c` |
| `divider` | ff_0v735_m40c | `divider_fb_width` | 2.003 ck cycles | 2.003 ck cycles | `build/sim/wireload/divider-ff_0v735_m40c` |

The regulator's noise figures are `.noise` with the model's default noise parameters, since the kit's cards set none.

The top band loses about 3.4 % of its frequency at every temperature of the slow corner, because in band 7 each ring node carries, besides its own wire, the wire of its seven open load plates in series with their capacitors. Its margin at ss_0v665_125c and 125 C falls from 0.474 to 0.351 GHz (14.8 to 11.0 % of the 3.2 GHz limit), which still clears the self-test's 3.125 GHz mean at N0 = 12. The lowest band, whose switched loads are most of each node, moves by less than 0.2 %, and the band overlap grows a little. Band 7 with vctrl at the supply rail slows from 8.744 to 8.541 GHz at ff_0v735_m40c and -40 C, so the divider's top test frequency falls with it. The regulator's row figures move by under 1 %, since its 65 pF decoupling sets its dominant pole.
