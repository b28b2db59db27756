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

## Wire load

Every local net carries 0.15 fF of estimated wire, drawn as a `capa.sym` to vss with `value="\{0.15f*cap_spread\}"`. A port net gets its wire load in the block that drives it.

## Ports

Ports are `ipin`, `opin` and `iopin` labels. A bus is netlisted as scalar ports with the bit number appended (`trim3` to `trim0`, `band2` to `band0`, `n_prog3` to `n_prog0`, `preset1` and `preset0`), because xschem writes a bus on a top-level subcircuit line with commas that ngspice can't read. Supplies are `vdd` and `vss`.

## Netlisting

`make netlists` runs xschem in batch on each leaf and writes `build/netlist/CELL.spice`. The leaf is netlisted as a top level, and signoff reads its commented `**.subckt` line as the cell's subcircuit. `spice/montile_core.sp` instantiates the leaves in plain SPICE.
