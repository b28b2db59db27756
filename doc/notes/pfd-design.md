# Phase-frequency detector

The phase-frequency detector (`pfd`) compares the reference clock `ref` with the feedback clock `fb` and drives the charge pump's steering switches. It is a tristate detector built from two resettable flip-flops with their D inputs tied high. The rising edge of `ref` sets the up flip-flop and the rising edge of `fb` sets the down flip-flop. When both are set, a NAND gate starts a reset, which clears both after a delay. Because of that delay both outputs are high together for a short overlap in every cycle, so that the pump switches turn fully on even when the two edges arrive together. This removes the dead zone.

Each flip-flop is a static master-slave cell of two AOI21 gates, an inverter and a NOR2 (18 transistors). The master holds a one while the clock is low. On the rising clock edge the slave passes it to the output, and the reset clears both stages at any time. All logic devices have two fins.

## Ports

| Port | Direction | Function |
|---|---|---|
| `ref` | input | Reference clock, 250 MHz, full vdd swing |
| `fb` | input | Feedback clock from the divider |
| `up`, `upb` | output | Up request and its complement, full vdd swing |
| `dn`, `dnb` | output | Down request and its complement, full vdd swing |
| `vdd`, `vss` | supply | 0.7 V supply and ground |

The subcircuit line reads `pfd ref fb up upb dn dnb vdd vss`. Connect the four outputs to the charge pump's ports of the same names.

## Normal operation

When `ref` leads `fb`, `up` goes high at the `ref` edge and falls one reset delay after the `fb` edge. `dn` then carries only the overlap pulse. When `fb` leads, the roles swap. In lock both outputs carry the overlap pulse in every cycle, and the pump's net charge is set by the difference of the up and down currents during it.

Each true output comes from two inverters and each complement from an always-on pass gate and one inverter, so that the two edges of a pair come within 3 to 6 ps of each other. The first inverter has a four-fin NMOS, which balances the up and down pulses as the pump sees them, and the output inverters have four fins for the pump's switch gates.

## Reset delay

The reset path is the NAND2, one inverter, a starved inverter and a four-fin driver. The NAND2 and the first inverter have four-fin NMOS devices. The starved inverter slows only the falling edge of its output, so the delay applies to the assertion of the reset and the release stays fast. Its pull-down runs through a transistor whose gate sits at a third of vdd, set by a resistive divider that draws about 3.5 uA, with 500 fF on the tap. That transistor works in weak inversion, where it conducts more when hot, so it speeds up the slow hot corner and slows the fast cold one. Plain gate delays differ by a factor of 1.7 between ss_0v665_125c and ff_0v735_m40c, which a 40 to 60 ps window can't take.

| Figure | Target |
|---|---|
| Overlap of `up` and `dn` with aligned inputs (`reset_ps`) | 40 to 60 ps |
| Difference of the `ref` to `up` and `fb` to `dn` delays (`skew_ps`) | at most 3 ps |

## Bench

`benches/pfd.sp` (bench `pfd`) runs three copies of the detector in one transient, with aligned inputs, with `ref` 200 ps first and with `fb` 200 ps first. Each input comes from a pulse source through two inverters, and each copy drives a charge pump whose own mid-window preset holds vctrl. The three copies run once with the pump at trim code 0, once at code 6 and once at code 15, because the code sets the current through the pump's steering switches and with it their gate load. The bench prints the overlap for each order of arrival and the worst path skew over the three cases, each code's own figures (`reset_code0_ps` and so on), and as the row figures the overlap furthest from 50 ps and the largest skew over the codes. Every edge is taken in the second reference cycle, and the run stops at 6 ns, since the third cycle gave the same figures within 0.021 ps (note Pump, PFD and divider benches: run time). The runs in the table below took the third cycle.

The code hardly moves the detector. In runs `pfd-tt`, `pfd-ss` and `pfd-ff` (build/sim/blocks, schematic) the overlaps of the three codes differ by at most 0.15 ps, and the skew by at most 0.14 ps. The tightest figure is the aligned overlap at ss_0v665_125c, 55.3 ps at code 15 against the upper limit of 60 ps.

| Run | `reset_ps` codes 0, 6, 15 | `reset_fb_first_ps` codes 0, 6, 15 | `skew_ps` codes 0, 6, 15 | CPU |
|---|---|---|---|---|
| `pfd-tt`, tt_0v70_25c | 50.14, 50.15, 50.18 | 46.43, 46.39, 46.34 | 1.44, 1.48, 1.55 | 193 s |
| `pfd-ff`, ff_0v735_m40c | 48.47, 48.48, 48.49 | 46.23, 46.18, 46.08 | 1.15, 1.20, 1.29 | 273 s |
| `pfd-ss`, ss_0v665_125c | 55.23, 55.26, 55.32 | 48.52, 48.57, 48.63 | 1.97, 1.96, 1.99 | 162 s |

| Corner | `reset_ps` | `reset_ref_first_ps` | `reset_fb_first_ps` | `skew_ps` |
|---|---|---|---|---|
| tt_0v70_25c | 48.7 | 46.3 | 45.3 | 1.5 |
| ss_0v665_125c | 53.3 | 48.4 | 47.2 | 2.0 |
| ff_0v735_m40c | 47.2 | 45.7 | 45.1 | 1.2 |

These figures are schematic-level, without mismatch. The pump bench adds mismatch to the detector and the pump together, and its static phase error includes the detector's share.

Outside the three signoff corners the overlap is 148 ps at ss with -40 C and 32 to 36 ps at ff with 125 C and 0.665 V, both outside the window. The crossings note gives the details.

## Simulation settings

Decks that contain the detector need `.option method=trap trtol=1 chgtol=1e-16`. With the default charge tolerance, trap stops with "timestep too small" at ff_0v735_m40c when the reset fires. A deck with the detector and the pump also needs `.nodeset` on the detector's outputs at their idle levels (up and dn low, upb and dnb high), or its operating point fails at ss and -40 C.

## Later change

The figures above predate the junction areas. With them the reset pulse at ss grew to 64.2 ps, and the reset driver and the flip-flops' reset pull-downs were widened to bring it back inside 40 to 60 ps. The note PFD reset overlap with junction capacitance has the sizes and the figures now in force.
