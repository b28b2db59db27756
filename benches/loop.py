"""Closed loop on transistors"""

import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from montile import lock, loop, measure, model, oscillator, settling, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DIVIDE = 12
F_TARGET = DIVIDE * loop.F_REF
REF_PERIOD_S = 1 / loop.F_REF
STEP_TRIES = 3

# Transistor run: start error, length in reference edges, and the reference driver's own delay
START_LEAD_S = 125e-12
STEP_CYCLES = 32
DRIVER_DELAY_S = 10e-12

# Settling run: the middle preset holds vctrl until its release, and the first reference edge
# follows. Its length covers the slowest corner's acquisition from the preset with margin.
SETTLE_CYCLES = 400
SETTLE_LEAD_S = 200e-12
SETTLE_RELEASE_S = 2e-9
SETTLE_FIRST_REF_S = 4e-9

# The PFD's flip-flops stop the run with a time step too small at some feedback edges once the
# largest step passes about 15 ps, so the settling run keeps 12 ps and halves it after a stop
SETTLE_STEPS_S = (12e-12, 6e-12)
PRESET_MIDDLE = 1

# Points of the chosen band's curve that the settling run adds to the window's edges and middle
EXTRA_POINTS = (0.25, 0.75)

# Mid-window runs side by side. The seven bands below band 7 run at once, since the transistor
# runs wait for them. Later ring runs keep the oscillator's own count, so that the block
# measurement's edge runs leave cores to the operating point's runs.
MIDDLE_WORKERS = 7

# Preset runs. The first settles from the operating point, and its slow nodes are then moved
# to their settled values, because the ring's open load plates settle through 1 MOhm over
# 10 to 20 ns, far longer than the lock run can wait. Each later run starts from the last
# state, lets the regulator follow the new vctrl, and reads ck over two whole divider cycles,
# since the divider's load makes the ck period vary within each cycle. The regulator needs
# 1.5 ns for a step of 0.05 mV, and one time constant more for each factor of e above that.
FIRST_PRESET_S = 10e-9
SETTLE_SPACING_S = 1.5e-9
READ_SKIP_S = 1.5e-9
READ_SKIP_STEP_V = 0.05e-3
REGULATOR_TAU_S = 1e-9
READ_CYCLES = 2 * DIVIDE

# A frequency error of 100 ppm is 0.03 mV of C1 at 10 GHz/V, whose tail of about 75 ps/mV
# leaves under 3 ps against the 20 ps settling band
PRESET_TOLERANCE = 100e-6

# Halves of the read must agree within this. The ck edges' own timing noise, a fraction of the
# time step, already gives about 30 ppm over one divider cycle, while a regulator or load plate
# still settling moves the frequency by several hundred ppm.
STEADY_TOLERANCE = 100e-6
PRESET_TRIES = 5

# A preset run ends with fb low, at least FB_LOW_S after an fb rise and FB_END_S before the next;
# the lock run needs FB_CLEAR_S before the first fb rise for its first reference edge
FB_LOW_S = 1.0e-9
FB_END_S = 1.0e-9
FB_CLEAR_S = 0.8e-9

DRIVERS = """
* Bench drivers on their own supply, so that the core's power is the IP's
vdrive vdrive 0 {vdd}
.subckt drive_inverter a y vp vn
Np y a vp vp pmos_lvt l=20n nfin=4 nf=1 asej={1*34n*4*27n} adej={1*34n*4*27n} psej={1*68n+1*4*27n} pdej={1*68n+1*4*27n}
Nn y a vn vn nmos_lvt l=20n nfin=4 nf=1 asej={1*34n*4*27n} adej={1*34n*4*27n} psej={1*68n+1*4*27n} pdej={1*68n+1*4*27n}
.ends drive_inverter
"""

CORE_PORTS = """ref ibias band2 band1 band0 trim3 trim2 trim1 trim0 preset1 preset0
+ n_prog3 n_prog2 n_prog1 n_prog0 fb late vctrl vreg ck spine_near spine_far vdd 0"""

# Tie every node to ground through 10 GOhm, so that the dynamic nodes of the divider and
# PFD have a DC path; the 70 pA this leaks is far below any device's current
OPTIONS = ".option klu method=gear maxord=2 chgtol=1e-16 rshunt=1e10"

# Nodes that a source drives, or that only the preset deck has
SOURCE_NODES = {"vdd", "vdrive", "ref_source", "fb_source", "fb_bar", "pfd_fb"}


def held(state):
    """The state's nodes that no source drives and that both decks share."""
    return {name: value for name, value in state.items()
            if name not in SOURCE_NODES and not name.endswith("_source")}


def code_lines(band, trim, n_prog, preset):
    """One resistor-fed level for each control bit."""
    bits = {}
    for name, value, width in (("band", band, 3), ("trim", trim, 4), ("n_prog", n_prog, 4), ("preset", preset, 2)):
        for bit in range(width):
            bits[f"{name}{bit}"] = (value >> bit) & 1
    lines = []
    for name, level in bits.items():
        lines.append(f"v{name}_source {name}_source 0 {{{'vdd' if level else '0'}}}")
        lines.append(f"r{name} {name}_source {name} {{1k*res_spread}}")
    return "\n".join(lines)


def preset_core(core_text):
    """montile_core with the PFD's feedback input brought out as a port of its own, pfd_fb."""
    lines = core_text.splitlines()
    found = [k for k, line in enumerate(lines) if line.split()[:3] == ["xpfd", "ref", "fb"]]
    heads = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", "montile_core"]]
    ends = [k for k, line in enumerate(lines) if line.split()[:2] == [".ends", "montile_core"]]
    if len(found) != 1 or len(heads) != 1 or len(ends) != 1:
        raise spice.SimulationError("montile_core has no single PFD fed from fb")
    fields = lines[found[0]].split()
    fields[2] = "pfd_fb"
    lines[found[0]] = " ".join(fields)
    lines[heads[0]] = lines[heads[0]].replace(".subckt montile_core", ".subckt montile_core_preset pfd_fb", 1)
    lines[ends[0]] = ".ends montile_core_preset"
    return "\n".join(lines)


def deck_head(inputs, title):
    core = (ROOT / "spice" / "montile_core.sp").read_text()
    return f"* montile {title} at {inputs.corner}\n.include {inputs.header_path}\n.include {inputs.netlist_path}\n{core}\n", core


def preset_deck(inputs, band, trim, vctrl, stop, max_step, state=None):
    """The whole core with the reference low, the PFD's feedback input low and vctrl held.

    Without a state the run starts from the operating point with the ring kicked; with one it
    starts from that state, with vctrl and C1 moved to the new preset.
    """
    head, core = deck_head(inputs, "preset")
    if state is None:
        start = (f".ic v(xcore.xfilter.zero)={vctrl:.9g} v(xcore.xring.phase0)=0 v(xcore.xring.phase1)={vctrl:.9g}\n"
                 ".nodeset v(xcore.up)=0 v(xcore.dn)=0 v(xcore.upb)={vdd} v(xcore.dnb)={vdd}")
    else:
        state = dict(state, vctrl=vctrl, **{"xcore.xfilter.zero": vctrl})
        start = lock.initial_conditions(held(state))
    return f"""{head}{preset_core(core)}
{DRIVERS}
* Reference and the PFD's feedback input held low through the bench drivers
vref_source ref_source 0 0
xref1 ref_source ref_bar vdrive 0 drive_inverter
xref2 ref_bar ref vdrive 0 drive_inverter
cref_wire ref 0 {{0.15f*cap_spread}}
vfb_source fb_source 0 0
xfb1 fb_source fb_bar vdrive 0 drive_inverter
xfb2 fb_bar pfd_fb vdrive 0 drive_inverter

* Static codes through 1 kOhm, as from the logic's output stages
{code_lines(band, trim, DIVIDE, 0)}

* Supply, bias and the preset vctrl
vdd vdd 0 {{vdd}}
ibias vdd ibias 10u
vpreset vctrl 0 {vctrl:.9g}

xcore pfd_fb {CORE_PORTS} montile_core_preset

{start}
{OPTIONS}
.control
tran 1p {stop:.6g} 0 {max_step:.6g}
wrdata preset.txt v(ck) v(fb) v(vreg) v(xcore.up) v(xcore.dn)
set filetype=binary
write state.raw
echo montile run complete
.endc
.end
"""


def loop_deck(inputs, band, trim, state, ref_delay, stop, max_step):
    """The whole loop from a preset state, with the first reference edge at ref_delay."""
    head, _ = deck_head(inputs, "loop")
    return f"""{head}
{DRIVERS}
* Reference through two inverters
vref_source ref_source 0 pulse(0 {{vdd}} {ref_delay:.6g} 20p 20p 1.98n {REF_PERIOD_S:.6g})
xref1 ref_source ref_bar vdrive 0 drive_inverter
xref2 ref_bar ref vdrive 0 drive_inverter
cref_wire ref 0 {{0.15f*cap_spread}}

* Static codes through 1 kOhm, as from the logic's output stages
{code_lines(band, trim, DIVIDE, 0)}

* Supply and bias
vdd vdd 0 {{vdd}}
ibias vdd ibias 10u

xcore {CORE_PORTS} montile_core

* Start from the preset state, every node held at its value for the operating point
{lock.initial_conditions(held(state))}
{OPTIONS}
.save v(ref) v(fb) v(vctrl) i(vdd) v(ck) v(xcore.up) v(xcore.dn) v(vreg) v(xcore.xfilter.zero)
.control
tran 1p {stop:.6g} 0 {max_step:.6g}
wrdata loop.txt v(ref) v(fb) v(vctrl) i(vdd) v(ck) v(xcore.up) v(xcore.dn) v(vreg) v(xcore.xfilter.zero)
rusage time
echo montile run complete
.endc
.end
"""


def settling_deck(inputs, curve, pole_hz, divider_delay_s, trim, preset_v, stop, max_step):
    """Bias, PFD, pump and filter on transistors around the behavioural oscillator and divider.

    The middle preset holds vctrl, with C1 charged to its voltage, until SETTLE_RELEASE_S, and
    the first fb rise trails the first reference edge by SETTLE_LEAD_S.
    """
    head, core = deck_head(inputs, "settling run")
    cells = "\n".join(settling.transistor_cells(core))
    first_fb = SETTLE_FIRST_REF_S + SETTLE_LEAD_S
    phase = settling.start_phase(curve, preset_v, F_TARGET, first_fb - DRIVER_DELAY_S, divider_delay_s)
    codes = []
    for bit in range(4):
        codes.append(f"vtrim{bit}_source trim{bit}_source 0 {{{'vdd' if trim >> bit & 1 else '0'}}}")
    codes.append("vpreset1_source preset1_source 0 0")
    codes.append(f"vpreset0_source preset0_source 0 pwl(0 {{vdd}} {SETTLE_RELEASE_S:.6g} {{vdd}} "
                 f"{SETTLE_RELEASE_S + 20e-12:.6g} 0)")
    for name in ("trim3", "trim2", "trim1", "trim0", "preset1", "preset0"):
        codes.append(f"r{name} {name}_source {name} {{1k*res_spread}}")
    return f"""{head}
* PFD, pump and filter with their bias, as montile_core connects them
{settling.regulator_input(inputs.netlist)}
.subckt montile_settling ref fb ibias trim3 trim2 trim1 trim0 preset1 preset0 vctrl vdd vss
{cells}
xregulator_input ibias_reg vss regulator_input
.ends montile_settling
{DRIVERS}
* Reference through two inverters
vref_source ref_source 0 pulse(0 {{vdd}} {SETTLE_FIRST_REF_S - DRIVER_DELAY_S:.6g} 20p 20p 1.98n {REF_PERIOD_S:.6g})
xref1 ref_source ref_bar vdrive 0 drive_inverter
xref2 ref_bar ref vdrive 0 drive_inverter
cref_wire ref 0 {{0.15f*cap_spread}}

{settling.oscillator_lines(curve, F_TARGET, DIVIDE, pole_hz, divider_delay_s, first_fb - DRIVER_DELAY_S, phase)}
* Feedback through two inverters
xfb1 fb_source fb_bar vdrive 0 drive_inverter
xfb2 fb_bar fb vdrive 0 drive_inverter
cfb_wire fb 0 {{0.15f*cap_spread}}

* Trim code and the middle preset through 1 kOhm, as from the logic's output stages
{chr(10).join(codes)}

* Supply and bias
vdd vdd 0 {{vdd}}
ibias vdd ibias 10u

xcore ref fb ibias trim3 trim2 trim1 trim0 preset1 preset0 vctrl vdd 0 montile_settling

* C1 and vctrl charged to the middle preset, the PFD idle
.ic v(vctrl)={preset_v:.9g} v(xcore.xfilter.zero)={preset_v:.9g} v(vreg_model)={preset_v:.9g}
.nodeset v(xcore.up)=0 v(xcore.dn)=0 v(xcore.upb)={{vdd}} v(xcore.dnb)={{vdd}}
{OPTIONS}
.save v(ref) v(fb) v(vctrl) v(xcore.xfilter.zero) v(vreg_model) v(phase)
.control
tran 1p {stop:.6g} 0 {max_step:.6g}
wrdata settling.txt v(ref) v(fb) v(vctrl) v(xcore.xfilter.zero) v(vreg_model) v(phase)
rusage time
echo montile run complete
.endc
.end
"""


def run_with_retry(make_deck, folder, name):
    """Run a deck, halving the largest step after a stop on a too-small step."""
    max_step = 1.0 / F_TARGET / 50
    for attempt in range(STEP_TRIES):
        try:
            return spice.run_ngspice(make_deck(max_step), folder, name)
        except spice.SimulationError as error:
            log = (Path(folder) / f"{name}.log").read_text() if (Path(folder) / f"{name}.log").exists() else ""
            if "timestep too small" not in log.lower() or attempt == STEP_TRIES - 1:
                raise
            spice.progress(f"{name} stopped on a too-small step ({error}); largest step now {max_step / 2e-12:.2f} ps")
            max_step /= 2


def preset_code(gain_hz_per_v, res_spread, cap_spread):
    """The trim code whose modelled bandwidth lies nearest 10 MHz, with the corner's spreads."""
    base = loop.Loop(
        loop.pump_current(0),
        gain_hz_per_v,
        DIVIDE,
        loop.FILTER_R_OHM * res_spread,
        loop.FILTER_C1_F * cap_spread,
        loop.FILTER_C2_F * cap_spread,
    )
    errors = [abs(loop.bandwidth(loop.with_code(base, code)) - 10e6) for code in range(16)]
    return int(np.argmin(errors))


def read_preset(folder, vdd, skip_s, least_cycles=READ_CYCLES):
    """Frequency over whole divider cycles after skip_s, its two halves, and the fb edges of a preset run."""
    data = spice.read_table(Path(folder) / "preset.txt")
    t = data[:, 0]
    every_edge = measure.edges(t, data[:, 1], vdd / 2)
    ck_edges = every_edge[every_edge >= skip_s]
    if ck_edges.size < least_cycles + 1:
        raise spice.SimulationError(f"{ck_edges.size - 1} ck periods to read after {skip_s * 1e9:g} ns, "
                                    f"need {least_cycles}")
    cycles = (ck_edges.size - 1) // DIVIDE * DIVIDE
    ck_edges = ck_edges[:cycles + 1]
    half = cycles // 2
    fb_rises = measure.crossings(t, data[:, 3], vdd / 2, "rise")
    return {
        "frequency": measure.frequency(ck_edges),
        "ck_edges": every_edge,
        "halves": (measure.frequency(ck_edges[:half + 1]), measure.frequency(ck_edges[half:])),
        "cycles": cycles,
        "fb_rises": fb_rises,
        "fb_low_at_end": bool(np.all(data[t >= t[-1] - 0.1e-9, 3] < vdd / 2)),
        "end": float(t[-1]),
        "idle": bool(np.max(data[:, 7]) < vdd / 2 and np.max(data[:, 9]) < vdd / 2),
    }


def quiet_stop(rises, least):
    """The earliest stop from least on at which fb is low and far enough from its edges.

    rises are the predicted fb rises on the run's own axis; fb is low from the run's start.
    """
    rises = np.asarray(rises, dtype=float)
    starts = np.concatenate([[0.0], rises[:-1] + FB_LOW_S])
    ends = rises - FB_END_S
    for start, end in zip(starts, ends):
        if end >= max(start, least):
            return float(max(start, least))
    raise spice.SimulationError("no quiet fb phase in the predicted edges")


def next_rises(reading, frequency, count=8):
    """Predicted fb rises after the end of a preset run, on the next run's time axis."""
    if reading["fb_rises"].size == 0:
        raise spice.SimulationError("the preset run made no fb edge")
    period = DIVIDE / frequency
    last = reading["fb_rises"][-1]
    first = last + period * np.ceil((reading["end"] - last) / period + 1e-9)
    return first - reading["end"] + period * np.arange(count)


def preset(inputs, folder, band, trim, vctrl, gain):
    """A settled start: the state at the end of the last preset run and its frequency.

    Returns the state, the preset vctrl, the relative frequency error, the time from the
    state to the next fb rise, and the number of preset runs.
    """
    # Settle from the operating point, then move the slow nodes to their settled values
    first = folder / "preset0"
    run_with_retry(lambda step: preset_deck(inputs, band, trim, vctrl, FIRST_PRESET_S, step), first, "preset")
    reading = read_preset(first, inputs.vdd, FIRST_PRESET_S - 5e-9, DIVIDE)
    names, data = lock.read_raw(first / "state.raw")
    state, moved = lock.settled_state(names, data, 1 / reading["frequency"], SETTLE_SPACING_S, DIVIDE)
    largest = max(moved.items(), key=lambda item: abs(item[1]), default=("none", 0.0))
    spice.progress(f"preset0: {reading['frequency'] / 1e9:.5f} GHz, {len(moved)} slow nodes moved, "
                   f"largest {largest[0]} by {largest[1] * 1e3:+.1f} mV")
    rises = next_rises(reading, reading["frequency"])

    # Aim the first read at the frequency that ck settles to, since the plates still slow it
    estimate, last = lock.settled_frequency(reading["ck_edges"], SETTLE_SPACING_S, DIVIDE)
    step_v = (F_TARGET - estimate) / gain
    spice.progress(f"preset0: ck settles towards {estimate / 1e9:.6f} GHz from {last / 1e9:.6f} GHz at the end; "
                   f"vctrl moves by {step_v * 1e3:+.3f} mV")
    vctrl += step_v
    previous = None

    # Read ck once settled, correct vctrl by the measured gain, and stop at a quiet fb phase
    for attempt in range(1, PRESET_TRIES + 1):
        skip = READ_SKIP_S + REGULATOR_TAU_S * np.log(max(1.0, abs(step_v) / READ_SKIP_STEP_V))
        least = max(skip + (READ_CYCLES + 2) / F_TARGET, 2 * SETTLE_SPACING_S + (DIVIDE + 1) / F_TARGET)
        stop = quiet_stop(rises, least)
        run_folder = folder / f"preset{attempt}"
        run_with_retry(lambda step: preset_deck(inputs, band, trim, vctrl, stop, step, state), run_folder, "preset")
        reading = read_preset(run_folder, inputs.vdd, skip)
        frequency = reading["frequency"]
        error = frequency / F_TARGET - 1
        steadiness = reading["halves"][1] / reading["halves"][0] - 1
        rises = next_rises(reading, frequency)
        names, data = lock.read_raw(run_folder / "state.raw")
        new_state, moved = lock.settled_state(names, data, 1 / frequency, SETTLE_SPACING_S, DIVIDE)
        spice.progress(f"preset{attempt}: vctrl {vctrl:.6f} V gives {frequency / 1e9:.6f} GHz over "
                       f"{reading['cycles']} periods ({error * 1e6:+.1f} ppm, halves differ by "
                       f"{steadiness * 1e6:+.1f} ppm), next fb rise {rises[0] * 1e9:.3f} ns after the end, "
                       f"{len(moved)} slow nodes moved")
        good = (abs(error) < PRESET_TOLERANCE and abs(steadiness) < STEADY_TOLERANCE and reading["fb_low_at_end"]
                and rises[0] >= FB_CLEAR_S and reading["idle"])
        if good:
            return new_state, vctrl, error, rises[0], attempt + 1

        # Take the gain from the last two reads where they are far enough apart
        if previous is not None and abs(vctrl - previous[0]) > 0.02e-3:
            measured = (frequency - previous[1]) / (vctrl - previous[0])
            if 0.5 * gain < measured < 2 * gain:
                gain = measured
        previous = (vctrl, frequency)
        state = new_state
        step_v = (F_TARGET - frequency) / gain
        vctrl += step_v
    raise spice.SimulationError(f"no settled preset within {PRESET_TRIES} runs: last {error * 1e6:+.1f} ppm, "
                                f"halves {steadiness * 1e6:+.1f} ppm")


def analysis_seconds(log):
    """The analysis time, in seconds of wall time, that ngspice's rusage printed in a run's log."""
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if len(found) != 1:
        raise spice.SimulationError(f"the log gives {len(found)} analysis times, not one")
    return float(found[0])


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    inputs = spice.signoff_inputs()
    folder = inputs.folder
    cpu_start = cpu_seconds()
    wall_start = time.monotonic()

    # Usable window, for the operating point and the model's blocks
    usable, _ = oscillator.usable_window(inputs.header, inputs.netlist_path, folder / "window", inputs.vdd)

    # Every band at mid-window, once for the operating point and the model's blocks
    middles = middle_points(inputs, folder / "oscillator", usable)

    # Measure the blocks and run the settling run beside the transistor runs
    blocks = ThreadPoolExecutor(max_workers=1)
    branch = blocks.submit(settling_branch, inputs, folder, usable, middles)

    # Operating point from the oscillator's own runs
    band, vctrl, gain = operating_point(inputs, folder / "oscillator", usable, middles)
    trim = preset_code(gain, inputs.res_spread, inputs.cap_spread)
    spice.progress(f"transistor run: band {band}, vctrl {vctrl:.4f} V, gain {gain / 1e9:.2f} GHz/V, trim {trim}")

    # Settled preset state. The CPU figures count every finished child, so they include the
    # block measurements that finish beside these runs.
    cpu_preset = cpu_seconds()
    state, vctrl, frequency_error, first_fb, preset_runs = preset(inputs, folder, band, trim, vctrl, gain)
    cpu_loop = cpu_seconds()

    # Lead the first feedback edge by the start error, and run a whole count of reference cycles
    ref_delay = first_fb - START_LEAD_S - DRIVER_DELAY_S
    stop = ref_delay + DRIVER_DELAY_S + (STEP_CYCLES - 0.5) * REF_PERIOD_S + 0.3e-9
    log = run_with_retry(lambda step: loop_deck(inputs, band, trim, state, ref_delay, stop, step), folder, "loop")
    result, figures = lock_figures(folder, inputs.vdd)
    figures.update({
        "step_freq_error_ppm": frequency_error * 1e6,
        "preset_vctrl_mv": vctrl * 1e3,
        "preset_runs": preset_runs,
        "band": band,
        "trim_code": trim,
        "preset_cpu_s": cpu_loop - cpu_preset,
        "loop_analysis_s": analysis_seconds(log),
    })
    for name, value in figures.items():
        spice.figure(name, value)

    # Settling run's figures
    parameters, settled = branch.result()
    blocks.shutdown()
    for name, value in settled.items():
        spice.figure(name, value)

    # Model against the transistors from the same start
    for name, value in model_comparison(parameters, folder, band, trim, result, frequency_error).items():
        spice.figure(name, value)
    spice.figure("cpu_s", cpu_seconds() - cpu_start)
    spice.figure("wall_s", time.monotonic() - wall_start)


def middle_points(inputs, folder, window_v):
    """Every band at the window's middle, band 0 first, with MIDDLE_WORKERS runs at a time."""
    middle = oscillator.window_points(window_v)[1]
    spice.progress(f"operating point for {F_TARGET / 1e9:g} GHz: every band at mid-window {middle:.3f} V")
    workers = oscillator.WORKERS
    oscillator.WORKERS = MIDDLE_WORKERS
    try:
        return oscillator.points_at(inputs.header, inputs.netlist_path, folder, middle, inputs.vdd, "search")
    finally:
        oscillator.WORKERS = workers


def operating_point(inputs, folder, window_v, middles):
    """Band, vctrl and local gain in Hz/V for F_TARGET from this run's mid-window points."""
    return oscillator.operating_point(inputs.header, inputs.netlist_path, folder, F_TARGET, inputs.vdd, window_v,
                                      middles=middles)


def settling_branch(inputs, folder, window_v, middles):
    """Block parameters for the model, then the settling run from them."""
    parameters = block_parameters(inputs, folder, window_v, middles)
    return parameters, settling_run(inputs, Path(folder) / "settling", parameters)


def lock_figures(folder, vdd):
    """Lock analysis of the transistor run: the result, and the figures by name."""
    data = spice.read_table(Path(folder) / "loop.txt", columns=18)
    t = data[:, 0]
    level = vdd / 2
    ref_edges = measure.edges(t, data[:, 1], level)
    fb_edges = measure.edges(t, data[:, 3], level)
    ck_edges = measure.edges(t, data[:, 9], level)

    # The PFD must be idle until the first reference edge
    before = t < ref_edges[0]
    idle_up, idle_down = np.max(data[before, 11]), np.max(data[before, 13])
    if max(idle_up, idle_down) >= level / 2:
        raise spice.SimulationError(f"the PFD was not idle before the first reference edge: up {idle_up:.3f} V, "
                                    f"dn {idle_down:.3f} V")

    # Lock figures over the reference edges whose feedback edge lies inside the run
    ref_edges = ref_edges[ref_edges < t[-1] - REF_PERIOD_S / 2]
    if ref_edges.size != STEP_CYCLES:
        raise spice.SimulationError(f"the transistor run holds {ref_edges.size} reference edges, not {STEP_CYCLES}")
    result = lock.analyse(ref_edges, fb_edges)
    hold_ref = ref_edges[-lock.HOLD_CYCLES:]
    window = (ref_edges[0] - REF_PERIOD_S / 2, ref_edges[-1] + REF_PERIOD_S / 2)
    hold_ck = ck_edges[(ck_edges >= hold_ref[0]) & (ck_edges <= hold_ref[-1])]
    hold_fb = fb_edges[(fb_edges >= hold_ref[0] - REF_PERIOD_S / 2) & (fb_edges < hold_ref[-1] + REF_PERIOD_S / 2)]
    power = measure.average_power(t, -data[:, 7], vdd, hold_ref[0], hold_ref[-1])
    c1 = np.interp(ref_edges, t, data[:, 17])
    np.savetxt(Path(folder) / "phase_errors.txt",
               np.column_stack([np.arange(result.errors_s.size), result.ref_edges_s * 1e9, result.errors_s * 1e12]),
               fmt=["%d", "%.6f", "%.4f"], header="edge  reference_edge_ns  phase_error_ps (fb less ref)")
    spice.progress(f"transistor run: start error {result.start_error_s * 1e12:+.1f} ps, "
                   f"{'settled' if result.settled else 'not settled'}, residual over the last {lock.HOLD_CYCLES} "
                   f"edges {result.phase_error_s * 1e12:.1f} ps")

    figures = {
        "step_start_error_ps": abs(result.start_error_s) * 1e12,
        "step_error_ps": result.phase_error_s * 1e12,
        "step_settled": int(result.settled),
    }
    if result.settled:
        figures["step_settle_ns"] = result.settle_s * 1e9
    figures.update({
        "count_errors": lock.count_errors(ref_edges, fb_edges, ck_edges, window, DIVIDE),
        "correction_sign": lock.correction_sign(result.errors_s, c1),
        "ck_ghz": measure.frequency(hold_ck) / 1e9,
        "fb_mhz": measure.frequency(hold_fb) / 1e6,
        "power_mw": power * 1e3,
    })
    return result, figures


def block_parameters(inputs, folder, window_v, middles):
    """The model's block parameters at this corner, measured in the run's own folder.

    middles are this run's mid-window points of every band, which the operating point ran
    with the same decks.
    """
    from montile import characterise

    # Characterise in one thread, since the lock runs go on beside it
    characterise.WORKERS = 1
    parameters = characterise.measure(inputs, Path(folder) / "blocks", window_v, middles=middles)
    parameters.to_json(Path(folder) / "blocks" / "parameters.json")
    return parameters


def model_comparison(parameters, folder, band, trim, result, frequency_error):
    """The model against the transistor run's phase step: fitted loop gain and largest difference.

    The model starts at its own vctrl for the measured frequency error, with the measured start
    error, and runs as many reference edges as the transistor run. Its loop gain is then scaled
    until its trajectory fits the transistors' best, and the figure is how far the model's own
    gain lies from that fit.
    """
    from montile import plant

    modelled = np.asarray(plant.phase_step(parameters, band, trim, DIVIDE, None, result.start_error_s,
                                           frequency_error, result.errors_s.size))
    if modelled.size and abs(modelled[0] - result.start_error_s) > 1e-12:
        raise spice.SimulationError(f"the model starts at {modelled[0] * 1e12:.1f} ps, not at the measured "
                                    f"{result.start_error_s * 1e12:.1f} ps")
    scale, offset, misfit = plant.gain_fit(parameters, band, trim, DIVIDE, result.errors_s, frequency_error)
    fitted = np.asarray(plant.phase_step(parameters, band, trim, DIVIDE, None, result.start_error_s,
                                         frequency_error, result.errors_s.size, gain_scale=scale)) + offset
    np.savetxt(Path(folder) / "model_errors.txt",
               np.column_stack([np.arange(modelled.size), result.errors_s * 1e12, modelled * 1e12, fitted * 1e12]),
               fmt=["%d", "%.4f", "%.4f", "%.4f"],
               header="edge  transistors_ps  model_ps  model_at_fitted_gain_ps (fb less ref)")
    spice.progress(f"model: the transistors' trajectory fits the model's gain times {scale:.3f}, offset "
                   f"{offset * 1e12:+.2f} ps, rms misfit {misfit * 1e12:.2f} ps")
    return {
        "model_error_pct": plant.gain_error_pct(scale),
        "model_gain_ratio": 1 / scale,
        "model_largest_pct": lock.model_error_pct(result.errors_s, modelled),
        "model_fit_rms_ps": misfit * 1e12,
    }


def band_curve(inputs, folder, parameters, band):
    """The band's measured points, with EXTRA_POINTS of the window added, and the curve fitted to them."""
    low, high = parameters.window_v
    extra = [low + share * (high - low) for share in EXTRA_POINTS]
    guess = parameters.frequency_hz(band, low)
    jobs = [(oscillator.run_point, (inputs.header, inputs.netlist_path, folder, band, vctrl, inputs.vdd, 0.8 * guess,
                                    f"extra_band{band}_{k}"), {"highest_hz": 1.6 * parameters.frequency_hz(band, high)})
            for k, vctrl in enumerate(extra)]
    points = oscillator.run_points(jobs)
    vctrl = np.concatenate([parameters.band_vctrl_v[band], extra])
    frequency = np.concatenate([parameters.band_frequency_hz[band], [point["frequency"] for point in points]])
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    curve = settling.fit_curve(vctrl, frequency)
    np.savetxt(Path(folder) / "curve.txt",
               np.column_stack([vctrl * 1e3, frequency / 1e9, [curve.frequency(v) / 1e9 for v in vctrl]]),
               fmt="%.6f", header="vctrl_mv  measured_ghz  fitted_ghz")
    return curve, settling.fit_error(curve, vctrl, frequency)


def settling_run(inputs, folder, parameters):
    """Acquisition from the IP's own preset on the behavioural oscillator; the figures by name."""
    folder = Path(folder)
    band = model.search_band(parameters, DIVIDE)
    trim = model.nearest_code(parameters, band, DIVIDE)
    preset_v = parameters.preset_v[PRESET_MIDDLE]
    pole = parameters.regulator_pole()
    spice.progress(f"settling run: band {band} (the search's), trim {trim} (the model's), middle preset "
                   f"{preset_v * 1e3:.2f} mV, regulator pole {pole / 1e6:.0f} MHz, divider delay "
                   f"{parameters.divider_delay_s * 1e12:.1f} ps")

    # Fit the band's curve, then run from the preset
    curve, fit_error = band_curve(inputs, folder / "curve", parameters, band)
    spice.progress(f"settling run: fitted curve within {fit_error:.3%} of the measured points, "
                   f"{curve.frequency(preset_v) / 1e9:.4f} GHz at the preset")
    stop = SETTLE_FIRST_REF_S + (SETTLE_CYCLES - 0.5) * REF_PERIOD_S + 0.3e-9
    for step in SETTLE_STEPS_S:
        try:
            log = spice.run_ngspice(settling_deck(inputs, curve, pole, parameters.divider_delay_s, trim, preset_v, stop,
                                            step), folder, "settling")
            break
        except spice.SimulationError:
            log = folder / "settling.log"
            if step == SETTLE_STEPS_S[-1] or not log.is_file() or "timestep too small" not in log.read_text().lower():
                raise
            spice.progress(f"settling run stopped on a too-small step at a {step * 1e12:g} ps largest step; "
                           f"running again at {step / 2e-12:g} ps")
    figures = settling_figures(folder, inputs.vdd, curve)
    figures.update({
        "settle_band": band,
        "settle_trim": trim,
        "settle_preset_mv": preset_v * 1e3,
        "settle_fit_error_pct": 100 * fit_error,
        "settle_analysis_s": analysis_seconds(log),
    })
    return figures


def settling_figures(folder, vdd, curve):
    """Lock figures of a settling run: start error, residual, settling time and release error."""
    data = spice.read_table(Path(folder) / "settling.txt", columns=12)
    t = data[:, 0]
    ref_edges = measure.edges(t, data[:, 1], vdd / 2)
    fb_edges = measure.edges(t, data[:, 3], vdd / 2)

    # Judge the reference edges whose feedback edge lies inside the run
    ref_edges = ref_edges[ref_edges < t[-1] - REF_PERIOD_S / 2]
    if ref_edges.size != SETTLE_CYCLES:
        raise spice.SimulationError(f"the settling run holds {ref_edges.size} reference edges, not {SETTLE_CYCLES}")
    errors = measure.phase_errors(ref_edges, fb_edges)
    settling.write_table(Path(folder) / "settling_errors.txt", ref_edges, errors, np.interp(ref_edges, t, data[:, 5]))
    residual, settled, edge = settling.residual(errors, lock.HOLD_CYCLES, lock.SETTLE_BAND_S)
    release = curve.frequency(np.interp(ref_edges[0], t, data[:, 9])) / F_TARGET - 1
    spice.progress(f"settling run: start error {errors[0] * 1e12:+.1f} ps, frequency error at release "
                   f"{release:+.3%}, {'settled' if settled else 'not settled'}, residual over the last "
                   f"{lock.HOLD_CYCLES} edges {residual * 1e12:.1f} ps")
    figures = {
        "start_error_ps": abs(errors[0]) * 1e12,
        "phase_error_ps": residual * 1e12,
        "settled": int(settled),
        "settle_start_error_ps": abs(errors[0]) * 1e12,
        "settle_phase_error_ps": residual * 1e12,
        "release_freq_error_pct": 100 * release,
    }
    if settled:
        figures["settle_time_ns"] = (ref_edges[edge] - ref_edges[0]) * 1e9
    return figures


if __name__ == "__main__":
    main()
