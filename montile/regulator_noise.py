"""Regulator noise over the ring's cycle"""

from pathlib import Path

import numpy as np

from montile import oscillator
from montile.ring_noise import (NODES, OperatingPointError, check_operating_point, cpu_seconds, decision_lines,
                                decoder_nodes, decoder_windows, read_decisions, rising_edges)
from montile.spice import SimulationError, progress, read_table, run_ngspice

# Bias points over one steady cycle of the running ring
BIAS_POINTS = 16

# Cycles after the settling time, of which the last whole one gives the bias points
CYCLES = 3

# Noise at 1 and 10 MHz only, one point a decade
NOISE_SWEEP = "dec 1 1e6 1e7"

# Start every operating point with gmin stepping, where ngspice's first Newton iterations end
# anyway. At tt_0v70_25c in band 0 this cut the noise deck's CPU by a quarter and moved no
# density by more than 2e-8.
NOISE_OPTIONS = " noopiter"

# Bias splitter inside the regulator, where a bench feeds the regulator through one, and the
# window of its copy stack's lowest node. copy3 sat at 17 to 27 mV at the cycle noise decks' points
# of every corner and temperature, within 1 mV of the input stack's in3. The other DC solution
# that noopiter once found put it 0.63 V away.
SPLITTER = "xsplitter"
SPLITTER_COPY = "copy3"
SPLITTER_COPY_V = (0.005, 0.080)

# Vectors of the cycle run, after the oscillator deck's own five
PHASE_SAVES = " ".join(f"v(xring.{node})" for node in NODES)
OWN_VECTORS = 5
VECTORS = OWN_VECTORS + len(NODES)


class RegulatorNoiseError(ValueError):
    """A bias or noise table that gives no answer"""


def cycle_average(densities):
    """Time-averaged density in V/rtHz of a cyclostationary source from its densities at bias points.

    densities holds one row a bias point, spread evenly in time over one cycle, and one column a
    frequency, each in V/rtHz. Powers average, so the result is the root of the mean square.
    """
    densities = np.asarray(densities, dtype=float)
    if densities.ndim != 2 or densities.shape[0] < 2 or densities.shape[1] < 1:
        raise RegulatorNoiseError("need a table of densities, one row a bias point")
    if not np.all(np.isfinite(densities)) or np.any(densities <= 0):
        raise RegulatorNoiseError("noise densities must be positive and finite")
    return np.sqrt(np.mean(densities**2, axis=0))


def worst_of_loads(densities):
    """Highest density at each frequency over the loads, from a dict of load to densities."""
    if not densities:
        raise RegulatorNoiseError("no load to compare")
    try:
        table = np.array([np.asarray(values, dtype=float) for values in densities.values()])
    except ValueError as error:
        raise RegulatorNoiseError(f"loads differ in their frequencies: {error}") from error
    if table.ndim != 2 or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise RegulatorNoiseError("every load needs the same positive, finite densities")
    return [float(value) for value in table.max(axis=0)]


def bias_points(table, vdd, points=BIAS_POINTS, after_s=oscillator.SETTLE_S):
    """vreg and the stage outputs at points even times over the last whole cycle of a cycle run.

    table holds ngspice's wrdata columns of the cycle run: time and value of v(ck), v(vreg), three
    meter currents and the five stage outputs. Returns the period and a list of (vreg, [phase0 ..
    phase4]) in volts.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 * VECTORS or table.shape[0] < 8:
        raise RegulatorNoiseError(f"the cycle table needs {2 * VECTORS} columns and rows of a run")
    if not np.all(np.isfinite(table)):
        raise RegulatorNoiseError("the cycle table holds a value that is not finite")
    if points < 2:
        raise RegulatorNoiseError("need at least two bias points")
    t = table[:, 0]
    if np.any(np.diff(t) <= 0):
        raise RegulatorNoiseError("time does not increase in the cycle table")

    # Last whole cycle between rising ck edges after the settling time
    edges = rising_edges(t, table[:, 1], vdd / 2)
    edges = edges[edges >= after_s]
    if edges.size < 2:
        raise RegulatorNoiseError(f"the cycle run holds {edges.size} rising ck edges after "
                                  f"{after_s * 1e9:.2f} ns, needs 2")
    start, stop = edges[-2], edges[-1]

    # Even times over it
    times = start + (stop - start) * np.arange(points) / points
    vreg = np.interp(times, t, table[:, 3])
    phases = [np.interp(times, t, table[:, 2 * (OWN_VECTORS + k) + 1]) for k in range(len(NODES))]
    return stop - start, [(float(vreg[m]), [float(phase[m]) for phase in phases]) for m in range(points)]


def cycle_deck(header_text, netlist_path, band, vctrl, name, frequency_hz, options=""):
    """The oscillator deck over a settling time and CYCLES cycles, the stage outputs saved too."""
    stop = oscillator.SETTLE_S + (CYCLES + 1.5) / frequency_hz
    return oscillator.oscillator_deck(header_text, netlist_path, band, vctrl, name, stop,
                                      oscillator.step_for(frequency_hz), options, extra_saves=PHASE_SAVES)


def has_splitter(netlist_text):
    """Whether the netlist's regulator takes its bias through a splitter instance."""
    inside = False
    for line in netlist_text.splitlines():
        fields = line.lower().split()
        if fields[:2] == [".subckt", "regulator"]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            return False
        elif inside and fields[:1] == [SPLITTER]:
            return True
    return False


def decision_nodes(band, splitter):
    """Label and node path of every node that tells the intended DC solution from another."""
    nodes = decoder_nodes(band)
    if splitter:
        nodes[f"splitter_{SPLITTER_COPY}"] = f"xregulator.{SPLITTER}.{SPLITTER_COPY}"
    return nodes


def decision_windows(band, vdd, vreg, splitter):
    """Window of every node that decision_nodes lists, at one point's vreg."""
    windows = decoder_windows(band, vdd, vreg)
    if splitter:
        windows[f"splitter_{SPLITTER_COPY}"] = SPLITTER_COPY_V
    return windows


def noise_deck(header_text, netlist_path, band, vctrl, bias, name, splitter=False, sweep=NOISE_SWEEP):
    """Regulator loaded by the ring, the stage outputs held at each bias point, .noise at vreg.

    The holding sources carry no AC value and add no noise, and vreg, the regulator and the
    nodes inside the ring's stacks stay free, so each point's operating point gives the
    regulator the current that the ring draws at that instant. A zero-volt meter reads it.
    Each point also prints the ring's band decoder and, with splitter, the splitter's copy node,
    which check_points compares with the levels that the band code and the bias must give.
    """
    band_lines = []
    for bit, level in zip((2, 1, 0), oscillator.band_levels(band)):
        band_lines += [f"vband{bit} band{bit}_set 0 {{{level}*vdd}}",
                       f"rband{bit} band{bit}_set band{bit} {{1k*res_spread}}"]
    first = bias[0][1]
    holds = [f"vhold_{node} xring.{node} 0 dc {first[k]:.6f}" for k, node in enumerate(NODES)]
    control = []
    for point, (_, phases) in enumerate(bias):
        control += [f"alter vhold_{node} dc = {phases[k]:.6f}" for k, node in enumerate(NODES)]
        control += ["op",
                    f"let point{point:02d}_vreg = v(vreg)",
                    f"let point{point:02d}_load = i(vmeter_ring)",
                    f"print point{point:02d}_vreg point{point:02d}_load",
                    *decision_lines(point, decision_nodes(band, splitter)),
                    f"noise v(vreg) vset {sweep}",
                    "setplot noise1",
                    f"wrdata {name}_{point:02d}.txt onoise_spectrum",
                    "destroy all"]
    return f"""* montile regulator noise over the ring's cycle, band {band}, vctrl {vctrl:.4f} V, {len(bias)} points
{header_text}
.include {Path(netlist_path).resolve()}
.option{oscillator.START_OPTIONS}{NOISE_OPTIONS}

vdd vdd 0 {{vdd}}
ibias vdd ibias 10u
vset vctrl 0 dc {vctrl:.6f} ac 1

* Band code, static logic through a source resistance
{chr(10).join(band_lines)}

xregulator vctrl vreg ibias vdd 0 regulator
vmeter_ring vreg vreg_ring 0
xring vreg_ring band2 band1 band0 ck vdd 0 ring

{oscillator.CLOCK_LOAD}
xdivider_input ck vdd 0 clock_load
xbuffer_input ck vdd 0 clock_load

* Stage outputs held at a bias point of the cycle
{chr(10).join(holds)}
{oscillator.start_nodeset(vctrl, ("vreg", "vreg_ring"))}

.control
{chr(10).join(control)}
echo montile run complete
.endc
.end
"""


def operating_points(log, count):
    """vreg and the ring's current at each bias point, from the noise deck's log."""
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().startswith("point"):
            try:
                values[parts[0].strip()] = float(parts[1])
            except ValueError as error:
                raise RegulatorNoiseError(f"unreadable operating point line {line.strip()!r}") from error
    try:
        return [(values[f"point{m:02d}_vreg"], values[f"point{m:02d}_load"]) for m in range(count)]
    except KeyError as error:
        raise RegulatorNoiseError(f"the noise log lacks the operating point {error}") from error


def check_points(log, band, vdd, count, splitter):
    """vreg and the ring's current at each bias point, refused unless each is the intended solution."""
    operating = operating_points(log, count)
    windows = [decision_windows(band, vdd, vreg, splitter) for vreg, _ in operating]
    try:
        readings = read_decisions(log, count, list(windows[0]))
        for point, (reading, window) in enumerate(zip(readings, windows)):
            check_operating_point(reading, window, f"regulator noise bias point {point}")
    except OperatingPointError as error:
        raise RegulatorNoiseError(str(error)) from error
    return operating


def spectra_average(tables):
    """Frequency and cycle-averaged density in V/rtHz from one noise table a bias point."""
    if len(tables) < 2:
        raise RegulatorNoiseError("need the noise tables of two or more bias points")
    frequency = np.asarray(tables[0], dtype=float)[:, 0]
    for table in tables[1:]:
        table = np.asarray(table, dtype=float)
        if table.shape[0] != frequency.size or np.any(np.abs(table[:, 0] / frequency - 1) > 1e-9):
            raise RegulatorNoiseError("the bias points' noise tables differ in their frequencies")
    return frequency, cycle_average([np.asarray(table, dtype=float)[:, 1] for table in tables])


def cycle_noise(header_text, netlist_path, folder, band, vctrl, vdd, frequency_hz, name, points=BIAS_POINTS,
                sweep=NOISE_SWEEP):
    """Cycle-averaged output noise at vreg in V/rtHz at 1 and 10 MHz, with the densities a point.

    One run of the regulator and the ring over a few cycles gives the stage outputs at points
    even times over its last whole cycle, and one deck runs .noise at each of them over sweep,
    which must hold 1 and 10 MHz. Returns a dict with the average, the average of every other
    point, the density at each point, the average over the sweep, and the range of vreg and of
    the ring's current over the points. A point whose operating point is not the intended DC
    solution fails the run.
    """
    folder = Path(folder)
    start = cpu_seconds()

    # Cycle run, retried with tighter step control as the oscillator's points are
    last_error = None
    for options in oscillator.RETRY_OPTIONS:
        try:
            run_ngspice(cycle_deck(header_text, netlist_path, band, vctrl, f"{name}_cycle", frequency_hz, options),
                        folder, f"{name}_cycle")
            table = read_table(folder / f"{name}_cycle.txt", columns=2 * VECTORS)
            break
        except SimulationError as error:
            last_error = error
            progress(f"{name}_cycle: run failed, retrying with tighter step control")
    else:
        raise SimulationError(f"{name}_cycle: every step setting failed, last: {last_error}")
    period, bias = bias_points(table, vdd, points)

    # Noise at every bias point, each on the intended DC solution
    splitter = has_splitter(Path(netlist_path).read_text())
    log = run_ngspice(noise_deck(header_text, netlist_path, band, vctrl, bias, name, splitter, sweep), folder, name)
    operating = check_points(log, band, vdd, points, splitter)
    progress(f"{name}: the band decoder sits on its rails{' and the splitter copies its bias' if splitter else ''} "
             f"at all {points} bias points")
    tables, densities = [], []
    for m in range(points):
        noise = read_table(folder / f"{name}_{m:02d}.txt", columns=2)
        tables.append(noise)
        densities.append(oscillator.noise_at(noise[:, 0], noise[:, 1]))
    densities = np.array(densities)
    frequency, spectrum = spectra_average(tables)
    average = cycle_average(densities)
    every_other = cycle_average(densities[::2])
    vreg = [point[0] for point in operating]
    load = [point[1] for point in operating]
    progress(f"{name}: {points} bias points over {period * 1e12:.1f} ps, vreg {min(vreg):.4f} to {max(vreg):.4f} V, "
             f"ring current {min(load) * 1e3:.3f} to {max(load) * 1e3:.3f} mA, 10 MHz density "
             f"{densities[:, 1].min() * 1e9:.2f} to {densities[:, 1].max() * 1e9:.2f} nV/rtHz, "
             f"{cpu_seconds() - start:.1f} s of ngspice CPU")
    return {
        "average": [float(value) for value in average],
        "every_other": [float(value) for value in every_other],
        "densities": densities,
        "frequency_hz": frequency,
        "spectrum": spectrum,
        "vreg": (min(vreg), max(vreg)),
        "load": (min(load), max(load)),
        "period": period,
    }
