# Writing montile schematics

Each leaf block of montile is one xschem schematic in `xschem/`, drawn on the ASAP7 LVT devices. This page tells you how a leaf is written so that it netlists, simulates at every corner and reads the same as its neighbours.

## Devices

ASAP7 ships no xschem symbols, so montile has its own in `xschem/asap7/`.

| Symbol | Model | Parameters |
|---|---|---|
| `asap7/nfet_lvt.sym` | `nmos_lvt` | `nfin`, `nf` (gate length fixed at 20 nm) |
| `asap7/pfet_lvt.sym` | `pmos_lvt` | `nfin`, `nf` |

Instance names start with N, because ngspice binds the kit's compact model only to N devices. The kit draws one gate length, so a longer channel is a series stack of two devices with a shared gate. Give every device a short comment beside it (an xschem text) that says why it has its size.

Resistors and capacitors are ideal elements from xschem's stock `res.sym` and `capa.sym`. Write each value as a multiple of the corner parameter, for example `value="\{2.7k*res_spread\}"` or `value="\{90p*cap_spread\}"`.

## Junction areas

The kit's cards use `bulkmod = 1` and leave the source and drain junction areas and perimeters at zero, so a device has no junction capacitance unless its line gives `asej`, `adej`, `psej` and `pdej`. The device symbols compute them from `nfin` and `nf` with the geometry below, from the kit's design-rule manual. Junction capacitance then comes from the model's default CJS (0.5 fF/um2) and CJSWS (0.5 fF/um), because the cards set neither.

| Quantity | Value | Source |
|---|---|---|
| Diffusion width | nfin x 27 nm | exact fin pitch (FIN.S.1) |
| Diffusion length of each source or drain | 34 nm | exact gate pitch (GATE.S.1, 54 nm) less the 20 nm gate, up to the next gate or the dummy gate at a diffusion break |
| Source regions | floor(nf/2) + 1 | fingers share their diffusion, with the source outermost when nf is even |
| Drain regions | floor((nf + 1)/2) | |
| Perimeter | 68 nm a region, plus the width of each outer edge | the edges along the gates are not counted |

A bench that writes a device line of its own gives it the same four parameters, and `tests/test_junctions.py` fails on any device line in the netlists or benches without them.

## Wire load

Every local net carries 0.15 fF of estimated wire, drawn as a `capa.sym` to vss with `value="\{0.15f*cap_spread\}"`. The regulator and the ring carry twice that, 0.30 fF on each local net, as the design's wire estimate, for margin on the two blocks that set the loop's noise and its top frequency. The page Wire load on the regulator and the ring gives each row's margin before and after. A port net gets its wire load in the block that drives it.

## Ports

Ports are `ipin`, `opin` and `iopin` labels. A bus is netlisted as scalar ports with the bit number appended (`trim3` to `trim0`, `band2` to `band0`, `n_prog3` to `n_prog0`, `preset1` and `preset0`), because xschem writes a bus on a top-level subcircuit line with commas that ngspice can't read. Supplies are `vdd` and `vss`.

## Netlisting

`make netlists` runs xschem in batch on each leaf and writes `build/netlist/CELL.spice`. The leaf is netlisted as a top level, and signoff reads its commented `**.subckt` line as the cell's subcircuit. `spice/montile_core.sp` instantiates the leaves in plain SPICE.
