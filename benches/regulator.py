"""montile regulator bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from montile import measure, oscillator  # noqa: E402
from montile.spice import SimulationError, figure, progress, read_table, run_ngspice, signoff_inputs  # noqa: E402

# vctrl step for the settling run, and the band it runs in
STEP_V = 0.01
STEP_BAND = 4
STEP_AT_S = 3e-9
STEP_STOP_S = 8e-9
STEP_SOURCE_OHM = 200
SETTLE_SHARE = 0.02


def ac_deck(header_text, netlist_path, load, vctrl, vdd):
    """Loop gain by voltage injection at the feedback gates, and the closed-loop response."""
    netlist_text = Path(netlist_path).read_text()
    return f"""* montile regulator loop gain and response
{header_text}
.include {Path(netlist_path).resolve()}
{oscillator.broken_regulator(netlist_text)}

vdd vdd 0 {{vdd}}
ibias_open vdd ibias_open 10u
ibias_closed vdd ibias_closed 10u

* Loop broken at the feedback gates, which draw no current, so voltage injection is exact
vset_open vctrl_open 0 {vctrl:.6f}
xopen vctrl_open vreg ibias_open vdd 0 feedback regulator_broken
vinject feedback vreg dc 0 ac 1
{oscillator.load_lines(load, 'vreg', 'load_open')}
* Closed loop, driven at vctrl
vset_closed vctrl_closed 0 dc {vctrl:.6f} ac 1
xclosed vctrl_closed vreg_closed ibias_closed vdd 0 regulator
{oscillator.load_lines(load, 'vreg_closed', 'load_closed')}
.control
ac dec 50 1e4 2e10
let loop = -v(vreg)/v(feedback)
let response = v(vreg_closed)
wrdata loop.txt real(loop) imag(loop) real(response) imag(response)
echo montile run complete
.endc
.end
"""


def supply_deck(header_text, netlist_path, load, vctrl, vdd):
    """Operating points at the supply raised and lowered by a step."""
    points = []
    for scale in (1 + oscillator.SUPPLY_STEP, 1 - oscillator.SUPPLY_STEP):
        points += [f"alter vdd = {vdd * scale:.6f}", "op", "print v(vreg)"]
    return f"""* montile regulator supply rejection
{header_text}
.include {Path(netlist_path).resolve()}

vdd vdd 0 {{vdd}}
ibias vdd ibias 10u
vset vctrl 0 {vctrl:.6f}
xregulator vctrl vreg ibias vdd 0 regulator
{oscillator.load_lines(load)}
.control
{chr(10).join(points)}
echo montile run complete
.endc
.end
"""


def printed_values(log, name):
    """Every value that ngspice printed as name = value, in order."""
    values = []
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            values.append(float(parts[1]))
    return values


def band_checks(inputs, band, load, vctrl):
    """Crossover, phase margin, bandwidth and supply rejection at one band's load."""
    folder = inputs.folder / f"band{band}"
    run_ngspice(ac_deck(inputs.header, inputs.netlist_path, load, vctrl, inputs.vdd), folder, "loop")
    table = read_table(folder / "loop.txt", columns=8)
    frequency = table[:, 0]
    crossover, margin = oscillator.loop_margin(frequency, table[:, 1] + 1j * table[:, 3])
    bandwidth = oscillator.bandwidth_3db(frequency, table[:, 5] + 1j * table[:, 7])

    log = run_ngspice(supply_deck(inputs.header, inputs.netlist_path, load, vctrl, inputs.vdd), folder, "supply")
    vreg = printed_values(log, "v(vreg)")
    if len(vreg) != 2:
        raise SimulationError(f"band {band}: supply run printed {len(vreg)} values of vreg, need 2")
    rejection = oscillator.rejection_db(inputs.vdd * (1 + oscillator.SUPPLY_STEP),
                                        inputs.vdd * (1 - oscillator.SUPPLY_STEP), vreg[0], vreg[1])
    progress(f"band {band}: crossover {crossover / 1e6:.0f} MHz, margin {margin:.1f} deg, "
             f"bandwidth {bandwidth / 1e6:.0f} MHz, rejection {rejection:.1f} dB")
    return crossover, margin, bandwidth, rejection


def step_deck(header_text, netlist_path, vctrl, name):
    """Regulator and ring with a vctrl step through a preset-like source resistance."""
    deck = oscillator.oscillator_deck(header_text, netlist_path, STEP_BAND, vctrl, name, STEP_STOP_S,
                                      oscillator.step_for(3e9))
    stepped = (f"vset set 0 pwl 0 {vctrl:.6f} {STEP_AT_S:.4e} {vctrl:.6f} "
               f"{STEP_AT_S + 20e-12:.4e} {vctrl + STEP_V:.6f}")
    changes = {
        f"vset set 0 {vctrl:.6f}": stepped,
        "rfilter set vctrl {" + oscillator.FILTER_R + "}": f"rfilter set vctrl {{{STEP_SOURCE_OHM}*res_spread}}",
        "cfilter vctrl 0 {" + oscillator.FILTER_C2 + "}": "cfilter vctrl 0 {0.15f*cap_spread}",
    }

    # Swap the filter's drive for the step source, failing if a line has moved
    for old, new in changes.items():
        if deck.count(old) != 1:
            raise SimulationError(f"step deck: cannot find the line {old!r}")
        deck = deck.replace(old, new)
    return deck


def main():
    inputs = signoff_inputs()
    folder = inputs.folder
    progress(f"regulator bench at {inputs.corner}, {inputs.temp:g} C")

    # Window and the regulator's input range
    window, input_range, _ = oscillator.usable_window(inputs.header, inputs.netlist_path, folder, inputs.vdd)
    top = window[1]
    progress(f"window {window[0]:.3f} to {top:.3f} V")

    # The ring's load in every band at the window's top
    loads = [oscillator.ring_load(inputs.header, inputs.netlist_path, folder, band, top, inputs.vdd,
                                  oscillator.guess_frequency(band, top), "top") for band in oscillator.BANDS]
    headroom = inputs.vdd - loads[-1]["vreg"]

    # Loop and supply checks at each load
    checks = [band_checks(inputs, band, load, top) for band, load in zip(oscillator.BANDS, loads)]
    crossovers, margins, bandwidths, rejections = (np.array(column) for column in zip(*checks))

    # Settling of vreg after a vctrl step, with the ring itself as load
    middle = (window[0] + window[1]) / 2
    name = "step"
    run_ngspice(step_deck(inputs.header, inputs.netlist_path, middle, name), folder, name)
    table = read_table(folder / f"{name}.txt", columns=10)
    settle = oscillator.settling_time(table[:, 0], table[:, 3], STEP_AT_S, STEP_V, SETTLE_SHARE)
    progress(f"vreg settles within {SETTLE_SHARE * 100:g} % in {settle * 1e9:.2f} ns")

    figure("bw_mhz", np.min(bandwidths) / 1e6)
    figure("pm_deg", np.min(margins))
    figure("crossover_mhz", np.min(crossovers) / 1e6)
    figure("psrr_db", np.min(rejections))
    figure("headroom_mv", 1000 * headroom)
    figure("input_low_v", input_range[0])
    figure("input_high_v", input_range[1])
    figure("settle_ns", settle * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, oscillator.TuningError, measure.MeasurementError) as error:
        progress(f"regulator bench failed: {error}")
        sys.exit(1)
