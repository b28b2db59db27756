"""Divider bench"""

import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from montile import cycles, oscillator  # noqa: E402
from montile.measure import crossings  # noqa: E402
from montile.spice import (  # noqa: E402
    SimulationError,
    background,
    figure,
    progress,
    read_table,
    run_ngspice,
    signoff_inputs,
)

# Word sequences. The top run takes the steps across 7 and 8, then large steps from 4..7 up to
# 12..15 and back, twice. The slow run checks the dynamic nodes, so it takes the first eight
# words once, which hold every word range, because its points cost as much as the top run's and
# its cycles are up to ten times longer.
SEQUENCES = {
    "top": [7, 8, 5, 8, 6, 8, 15, 4, 6, 12, 7, 13, 5, 12, 6],
    "slow": [7, 8, 5, 8, 6, 8, 15, 4],
}
PASSES = {"top": 2, "slow": 1}

# The top run goes 10 % above the ring's fastest frequency, band 7 with vctrl at the supply
# rail, and the slow run at the ring's slowest, band 0 at the window's low edge, but never
# above 1 GHz
TOP_MARGIN = 1.1
SLOW_CEILING_GHZ = 1.0
LAUNCH_PS = 50
START_PS = 300
SKIP = 3

# Cycles before the first launched word, and the divider's longest cycle as a margin
START_CYCLES = 16
MARGIN_CYCLES = 16


def budget(label):
    """Time budget in ck cycles: start-up, the passes, the words the skipped cycles missed, a margin."""
    sequence = SEQUENCES[label]
    return START_CYCLES + PASSES[label] * sum(sequence) + sum(sequence[:SKIP]) + MARGIN_CYCLES


# Integration method and largest time step in ps, tried in turn. The kit's compact
# model gives the step control no truncation error, so a coarse step can run through
# a fast edge and stall. Gear at 5 ps put every fb edge within 2.6 ps of trap's at
# 3 ps at tt_0v70_25c in about half the time, but stalls at once at ff_0v735_m40c,
# where trap at 3 ps put every edge within 1.5 ps of trap's at 1.5 ps.
GEAR = "gear"
TRAP = "trap"
STEPS_PS = {"tt": [(GEAR, 5.0), (TRAP, 3.0), (TRAP, 2.0), (TRAP, 1.5)],
            "ss": [(GEAR, 5.0), (TRAP, 3.0), (TRAP, 2.0), (TRAP, 1.5)],
            "ff": [(TRAP, 3.0), (TRAP, 1.5), (TRAP, 1.0)]}
METHOD_LINES = {GEAR: ["option method=gear maxord=2"], TRAP: []}

# Load-point sweep: every bit changes between the two words, at the ring's top frequency
# of the first design
LOAD_POINT_GHZ = {"tt": 4.3, "ss": 3.6, "ff": 5.0}
OLD_WORD = 5
NEW_WORD = 10
SWEEP_EDGE = 4
SWEEP_LIMITS_PS = (-150.0, 60.0)
SWEEP_RESOLUTION_PS = 2.0

# Nets of the bench that carry wire like any local net
BENCH_NETS = ["ck_inverted", "ck", "buffer_input", "pfd_input", "sampler_input", "logic_input"] + [
    f"{name}{bit}" for bit in (3, 2, 1, 0) for name in ("wordb", "n_prog")
]


def ring_states(sequence, bit):
    """Initial states of one bit's shift ring, so that its output steps through the sequence."""
    size = len(sequence)
    return [(sequence[(-stage) % size] >> bit) & 1 for stage in range(size)]


def logic_lines(sequence):
    """Stand-in for the fb-clocked logic: four shift rings of flip-flops clocked by fb."""
    lines = [
        "afb [logic_input] [fb_logic_inverted] fb_adc",
        "afb_inverter fb_logic_inverted fb_logic fb_inverter",
        ".model fb_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)",
        ".model fb_inverter d_inverter(rise_delay=1p fall_delay=1p)",
        f".model stage_low d_dff(clk_delay={LAUNCH_PS}p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)",
        f".model stage_high d_dff(clk_delay={LAUNCH_PS}p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)",
        ".model word_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)",
    ]
    size = len(sequence)
    for bit in (3, 2, 1, 0):
        for stage, state in enumerate(ring_states(sequence, bit)):
            source = f"ring{bit}_{(stage - 1) % size}"
            model = "stage_high" if state else "stage_low"
            lines.append(f"aring{bit}_{stage} {source} fb_logic NULL NULL ring{bit}_{stage} NULL {model}")
        lines.append(f"aword{bit} [ring{bit}_0] [word{bit}] word_dac")
    return lines


def step_lines(change, old, new):
    """Word sources that step once from old to new, for the load-point sweep."""
    lines = []
    for bit in (3, 2, 1, 0):
        before = (old >> bit) & 1
        after = (new >> bit) & 1
        lines.append(
            f"vword{bit} word{bit} 0 pwl(0 0 200p {{vdd*{before}}} "
            f"{change - 10e-12:.5e} {{vdd*{before}}} {change + 10e-12:.5e} {{vdd*{after}}})"
        )
    return lines


def deck(inputs, frequency, label, step, stop, words, method=TRAP):
    period = 1.0 / frequency
    lines = [
        f"* divider bench, {label}",
        f".include {inputs.header_path}",
        f".include {inputs.netlist_path}",
        "",
        ".subckt bench_inverter a y vdd vss fins=2",
        "Np y a vdd vdd pmos_lvt l=20n nfin={fins} nf=1 asej={fins*27n*34n} adej={fins*27n*34n} psej={68n+fins*27n} pdej={68n+fins*27n}",
        "Nn y a vss vss nmos_lvt l=20n nfin={fins} nf=1 asej={fins*27n*34n} adej={fins*27n*34n} psej={68n+fins*27n} pdej={68n+fins*27n}",
        ".ends",
        ".subckt bench_stack_inverter a y vdd vss fins=2",
        "Np1 p a vdd vdd pmos_lvt l=20n nfin={fins} nf=1 asej={fins*27n*34n} adej={fins*27n*34n} psej={68n+fins*27n} pdej={68n+fins*27n}",
        "Np2 y a p vdd pmos_lvt l=20n nfin={fins} nf=1 asej={fins*27n*34n} adej={fins*27n*34n} psej={68n+fins*27n} pdej={68n+fins*27n}",
        "Nn2 y a n vss nmos_lvt l=20n nfin={fins} nf=1 asej={fins*27n*34n} adej={fins*27n*34n} psej={68n+fins*27n} pdej={68n+fins*27n}",
        "Nn1 n a vss vss nmos_lvt l=20n nfin={fins} nf=1 asej={fins*27n*34n} adej={fins*27n*34n} psej={68n+fins*27n} pdej={68n+fins*27n}",
        ".ends",
        "",
        "* supply ramp, so that start-up needs no operating point of the dynamic nodes",
        "vdd vdd 0 pwl(0 0 200p {vdd})",
        "",
        "* ring clock through two inverters, the second a stack for edges near the ring's, and the buffer's input",
        f"vck ck_source 0 pulse(0 {{vdd}} {START_PS}p 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})",
        "xck1 ck_source ck_inverted vdd 0 bench_inverter fins=1",
        "xck2 ck_inverted ck vdd 0 bench_stack_inverter fins=2",
        "xbuffer_load ck buffer_input vdd 0 bench_inverter fins=2",
        "",
        "* word sources",
        *words,
        "",
        "* program bits through two inverters each",
        *[f"xw{bit}a word{bit} wordb{bit} vdd 0 bench_inverter fins=1" for bit in (3, 2, 1, 0)],
        *[f"xw{bit}b wordb{bit} n_prog{bit} vdd 0 bench_inverter fins=2" for bit in (3, 2, 1, 0)],
        "",
        "* divider and its loads: PFD, sampler and logic clock inputs",
        "xdut ck n_prog3 n_prog2 n_prog1 n_prog0 fb vdd 0 divider",
        "xpfd_load fb pfd_input vdd 0 bench_inverter fins=2",
        "xsampler_load fb sampler_input vdd 0 bench_inverter fins=2",
        "xlogic_load fb logic_input vdd 0 bench_inverter fins=2",
        "",
        "* wire on the bench's own nets",
        *[f"cwire_{net} {net} 0 {{0.15f*cap_spread}}" for net in BENCH_NETS],
        "",
        ".control",
        *METHOD_LINES[method],
        f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
        "set wr_singlescale",
        "wrdata divider.txt v(ck) v(fb) v(n_prog3) v(n_prog2) v(n_prog1) v(n_prog0)",
        "echo montile run complete",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(inputs, process, frequency, label, folder, stop=None, words=None):
    """Run one deck, again with a finer step if ngspice stalls on an edge."""
    stop = stop or START_PS * 1e-12 + budget(label) / frequency
    words = words or ["* fb-clocked logic stand-in, clocked from the logic's clock input", *logic_lines(SEQUENCES[label])]
    steps = STEPS_PS[process]
    for method, step in steps:
        try:
            return run_ngspice(deck(inputs, frequency, label, step * 1e-12, stop, words, method), folder, "divider")
        except SimulationError:
            log = folder / "divider.log"
            stalled = log.is_file() and "timestep too small" in log.read_text().lower()
            if not stalled or (method, step) == steps[-1]:
                raise
            progress(f"{label}: time step stalled with {method} at {step} ps, running again with the next setting")


def measure(folder, frequency, vdd):
    """Check every fb cycle of one run against the load-point rule."""
    data = read_table(folder / "divider.txt", columns=7)
    t, ck, fb = data[:, 0], data[:, 1], data[:, 2]
    bits = [data[:, 3 + index] for index in range(4)]
    level = vdd / 2
    period = 1.0 / frequency

    # Edges after ck starts
    ck_edges = crossings(t, ck, level, "rise")
    if ck_edges.size < 2:
        raise SimulationError(f"{folder}: ck has no edges")
    fb_edges = crossings(t, fb, level, "rise")
    fb_edges = fb_edges[(fb_edges > ck_edges[0]) & (fb_edges < ck_edges[-1])]

    # Lengths against launched words
    lengths = cycles.cycle_lengths(fb_edges, ck_edges)
    words = cycles.launched_words(t, bits, fb_edges, vdd)
    report = cycles.check(lengths, words, latency=1, skip=SKIP)
    for index, length, expected in report.mismatches:
        progress(f"cycle {index} lasted {length} ck cycles against word {expected}")

    # Pulse width and delay after start-up
    widths = cycles.high_times(t, fb, level, period, after=fb_edges[SKIP])
    delays = [edge - ck_edges[ck_edges < edge][-1] for edge in fb_edges[SKIP:]]
    return report, float(widths.min()), float(np.max(delays))


def run(inputs, process, frequency, label):
    folder = inputs.folder / label
    simulate(inputs, process, frequency, label, folder)
    report, width, delay = measure(folder, frequency, inputs.vdd)

    # Refuse a run that ended before every step of its passes was checked
    wanted = PASSES[label] * len(SEQUENCES[label])
    if report.checked < wanted:
        raise SimulationError(f"{label}: {report.checked} cycles checked, the passes need {wanted}")
    progress(
        f"{label}: {report.checked} cycles checked, {report.bad} bad, "
        f"fb high {width:.2f} ck cycles, fb delay {delay * 1e12:.1f} ps"
    )
    return report, width, delay


def sweep_trial(inputs, process, frequency, edge, offset, tag="end"):
    """Step the word at a source offset from fb edge SWEEP_EDGE.

    Returns the length of the cycle that edge starts, which is neither word when
    the register takes some bits of each, and the offset of the step from the
    edge at the divider's pins.
    """
    period = 1.0 / frequency
    folder = inputs.folder / "load_point" / f"{tag}_{offset * 1e12:+.1f}"
    stop = edge + (15 + 3) * period
    simulate(inputs, process, frequency, "load point", folder, stop, step_lines(edge + offset, OLD_WORD, NEW_WORD))
    data = read_table(folder / "divider.txt", columns=7)
    t = data[:, 0]
    level = inputs.vdd / 2
    ck_edges = crossings(t, data[:, 1], level, "rise")
    fb_edges = crossings(t, data[:, 2], level, "rise")
    fb_edges = fb_edges[fb_edges > ck_edges[0]]
    if fb_edges.size < SWEEP_EDGE + 2:
        raise SimulationError(f"load-point trial at {offset * 1e12:+.1f} ps has {fb_edges.size} fb edges")
    lengths = cycles.cycle_lengths(fb_edges, ck_edges)
    steps = crossings(t, data[:, 6], level, "both")
    steps = steps[steps > ck_edges[0]]
    if steps.size != 1:
        raise SimulationError(f"load-point trial at {offset * 1e12:+.1f} ps: n_prog0 stepped {steps.size} times")
    length = int(lengths[SWEEP_EDGE])
    pin_offset = steps[0] - fb_edges[SWEEP_EDGE]
    progress(f"load point: step {pin_offset * 1e12:+.1f} ps from the fb edge, cycle of {length}")
    return length, pin_offset


def boundary(inputs, process, frequency, edge, wanted, low, high):
    """Bisect for the edge of the offsets whose cycle has the wanted length.

    wanted holds at low for NEW_WORD and at high for OLD_WORD; returns the run
    nearest the boundary on the wanted side.
    """
    while high[0] - low[0] > SWEEP_RESOLUTION_PS * 1e-12:
        middle = 0.5 * (low[0] + high[0])
        tag = "setup" if wanted == NEW_WORD else "hold"
        length, pin_offset = sweep_trial(inputs, process, frequency, edge, middle, tag)
        if (length == wanted) == (wanted == NEW_WORD):
            low = (middle, length, pin_offset)
        else:
            high = (middle, length, pin_offset)
    return low if wanted == NEW_WORD else high


def load_point(inputs, process):
    """Setup and hold of n_prog to the fb rising edge, at the first design's top frequency."""
    frequency = LOAD_POINT_GHZ[process] * 1e9
    period = 1.0 / frequency
    progress(f"load point at {inputs.corner}, {LOAD_POINT_GHZ[process]} GHz, words {OLD_WORD} then {NEW_WORD}")

    # Find the settled fb edge with a constant word
    folder = inputs.folder / "load_point" / "reference"
    stop = START_PS * 1e-12 + (SWEEP_EDGE + 4) * 15 * period
    simulate(inputs, process, frequency, "load point", folder, stop, step_lines(stop * 2, OLD_WORD, OLD_WORD))
    data = read_table(folder / "divider.txt", columns=7)
    ck_edges = crossings(data[:, 0], data[:, 1], inputs.vdd / 2, "rise")
    fb_edges = crossings(data[:, 0], data[:, 2], inputs.vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > ck_edges[0]]
    if fb_edges.size <= SWEEP_EDGE:
        raise SimulationError(f"reference run has {fb_edges.size} fb edges")
    edge = fb_edges[SWEEP_EDGE]

    # Check both ends of the sweep, then bisect for setup and hold side by side
    offsets = [limit * 1e-12 for limit in SWEEP_LIMITS_PS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        ends = list(pool.map(lambda offset: sweep_trial(inputs, process, frequency, edge, offset), offsets))
    if ends[0][0] != NEW_WORD or ends[1][0] != OLD_WORD:
        raise SimulationError(f"sweep ends gave cycles of {ends[0][0]} and {ends[1][0]}")
    low = (offsets[0], *ends[0])
    high = (offsets[1], *ends[1])
    with ThreadPoolExecutor(max_workers=2) as pool:
        setup_run, hold_run = pool.map(
            lambda wanted: boundary(inputs, process, frequency, edge, wanted, low, high), (NEW_WORD, OLD_WORD)
        )

    setup = -setup_run[2]
    hold = hold_run[2]
    figure("setup_ps", setup * 1e12)
    figure("hold_ps", hold * 1e12)
    figure("setup_ck_cycles", setup / period)
    figure("hold_ck_cycles", hold / period)


def ring_extremes(inputs):
    """The ring's fastest and slowest frequency at this corner, from the ring itself."""
    folder = inputs.folder / "ring"

    # Fastest: band 7 with vctrl at the supply rail
    guess = oscillator.guess_frequency(7, inputs.vdd)
    top = oscillator.run_point(inputs.header, inputs.netlist_path, folder, 7, inputs.vdd, inputs.vdd,
                               0.7 * guess, "band7_rail", highest_hz=2.5 * guess)

    # Slowest: band 0 at the low edge of the vctrl window
    window, _ = oscillator.usable_window(inputs.header, inputs.netlist_path, folder, inputs.vdd)
    guess = oscillator.guess_frequency(0, window[0])
    bottom = oscillator.run_point(inputs.header, inputs.netlist_path, folder, 0, window[0], inputs.vdd,
                                  0.7 * guess, "band0_window_low", highest_hz=2.5 * guess)
    progress(f"ring: band 7 at {inputs.vdd:.3f} V runs at {top['frequency'] / 1e9:.3f} GHz, "
             f"band 0 at {window[0]:.3f} V at {bottom['frequency'] / 1e9:.3f} GHz")
    return top["frequency"], bottom["frequency"]


def main():
    background()
    started = time.monotonic()
    inputs = signoff_inputs()
    process = inputs.process or inputs.corner.split("_")[0]
    if process not in STEPS_PS:
        raise SimulationError(f"no time steps for process {process!r}")

    # Characterise setup and hold on request, outside sign-off
    if "--load-point" in sys.argv[1:]:
        load_point(inputs, process)
        return

    # Run frequencies from the ring's own extremes
    ring_top, ring_slow = ring_extremes(inputs)
    top = TOP_MARGIN * ring_top
    slow = min(ring_slow, SLOW_CEILING_GHZ * 1e9)
    figure("ring_top_ghz", ring_top / 1e9)
    figure("ring_slow_ghz", ring_slow / 1e9)
    figure("top_ghz", top / 1e9)
    figure("slow_ghz", slow / 1e9)
    plan = [(top, "top"), (slow, "slow")]
    for frequency, label in plan:
        progress(f"divider at {inputs.corner}, {label}: {frequency / 1e9:.3f} GHz, "
                 f"{PASSES[label]} x {' '.join(str(word) for word in SEQUENCES[label])}")

    # Run both frequencies side by side, one ngspice each
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda item: run(inputs, process, *item), plan))

    for (report, _, _), (_, label) in zip(results, plan):
        figure(f"{label}_bad_cycles", report.bad)
        figure(f"{label}_cycles_checked", report.checked)
    figure("bad_cycles", sum(report.bad for report, _, _ in results))
    figure("cycles_checked", sum(report.checked for report, _, _ in results))
    figure("latency_errors", sum(report.latency_errors for report, _, _ in results))
    figure("fb_high_min_cycles", min(width for _, width, _ in results))
    figure("fb_delay_ps", results[0][2] * 1e12)
    report_time("divider bench", started)


def report_time(name, started):
    """Print the bench's wall time and the CPU time of its simulations."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"{name} done in {time.monotonic() - started:.0f} s, {usage.ru_utime + usage.ru_stime:.0f} s of child CPU")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, cycles.CycleError, oscillator.TuningError) as error:
        progress(f"failed: {error}")
        sys.exit(1)
