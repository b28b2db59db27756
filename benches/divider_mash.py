"""Divider driven by the modulator's own sequence"""

import math
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from montile import cycles, measure, spice  # noqa: E402

# Self-test tone at A = 0.4, 5.0 MHz at 250 MHz
TONE_STEP = 1311
AMPLITUDE = 3277
SEED = 0
F_REF = 250e6


@dataclass(frozen=True)
class Plan:
    """One modulated run, at the test's mean VCO frequency for N0"""

    n0: int
    name: str
    stop_s: float

    @property
    def frequency(self):
        return (self.n0 + 0.5) * F_REF


# N0 = 6 (words 5 to 8) crosses 7 and 8, and N0 = 12 (words 11 to 14) runs near 3.125 GHz.
# Each run stops a few cycles after the twentieth modulated word has been checked.
# Each run starts with Gear at 5 ps at tt and ss, and falls back to trap at finer steps if the
# time step stalls. At N0 = 12 at tt_0v70_25c, Gear at 5 ps put every fb edge within 2.5 ps of
# trap's at 1.5 ps, with the same words and lengths, in 46 % of the CPU time. Gear at 10 ps
# stalls on the first ck edge at tt_0v70_25c. Gear at 5 ps stalls at ff_0v735_m40c after 50 to
# 75 ns, where trap at 3 ps runs through with the same words and lengths, so the fast corner
# starts there and wastes no Gear run. Trap stalled at 2 ps at N0 = 12 at tt_0v70_25c and
# ss_0v665_125c.
GEAR = "method=gear maxord=2"
TRAP = "method=trap"
GEAR_FIRST = ((GEAR, 5e-12), (TRAP, 3e-12), (TRAP, 1.5e-12))
ATTEMPTS = {"tt": GEAR_FIRST, "ss": GEAR_FIRST, "ff": GEAR_FIRST[1:]}
PLANS = [Plan(6, "n6", 170e-9), Plan(12, "n12", 150e-9)]

# Modulator facts
ONE = 1 << 25
RESET_N0 = 12
FILL_CYCLES = 5
CLOCK_TO_OUTPUT_PS = 40

# Divider load point: the word launched on fb edge k sets the interval from edge k + 1
LOAD_LATENCY = 1

# Run plan
RESET_RELEASE_S = 6e-9
UPDATE_S = 14e-9
MODULATED_LEAST = 20

RTL = ["rtl/sine_generator.sv", "rtl/mash11.sv", "rtl/modulator.sv"]
COSIM = "benches/divider_mash/modulator_cosim.sv"

DECK = """* montile divider driven by the modulator at {corner}
.include {header}
.include {netlist}

* Bench drivers on their own supply
* Both supplies ramp up over 200 ps, as in the divider's own bench, because a
* run that starts at full supply stops on a time step that is too small.
vdrive vdrive 0 pwl(0 0 200p {{vdd}})
.subckt clock_inverter a y vp vn
Np y a vp vp pmos_lvt l=20n nfin=4 nf=1 asej={{1*34n*4*27n}} adej={{1*34n*4*27n}} psej={{1*68n+1*4*27n}} pdej={{1*68n+1*4*27n}}
Nn y a vn vn nmos_lvt l=20n nfin=4 nf=1 asej={{1*34n*4*27n}} adej={{1*34n*4*27n}} psej={{1*68n+1*4*27n}} pdej={{1*68n+1*4*27n}}
.ends clock_inverter
.subckt logic_inverter a y vp vn
Np y a vp vp pmos_lvt l=20n nfin=2 nf=1 asej={{1*34n*2*27n}} adej={{1*34n*2*27n}} psej={{1*68n+1*2*27n}} pdej={{1*68n+1*2*27n}}
Nn y a vn vn nmos_lvt l=20n nfin=2 nf=1 asej={{1*34n*2*27n}} adej={{1*34n*2*27n}} psej={{1*68n+1*2*27n}} pdej={{1*68n+1*2*27n}}
.ends logic_inverter

* Input clock at the test's mean VCO frequency, through two inverters
vck_source ck_source 0 pulse(0 {{vdd}} 0.3n 15p 15p {high} {period})
xck1 ck_source ck_bar vdrive 0 clock_inverter
xck2 ck_bar ck vdrive 0 clock_inverter
cck_wire ck 0 {{0.15f*cap_spread}}

* Divider under test
vdd vdd 0 pwl(0 0 200p {{vdd}})
xdivider ck n_prog3 n_prog2 n_prog1 n_prog0 fb vdd 0 divider

* Load fb as the PFD, the sampler and the logic's clock pin do
xfb_pfd fb fb_pfd vdrive 0 logic_inverter
xfb_sampler fb fb_sampler vdrive 0 logic_inverter
xfb_logic fb fb_logic vdrive 0 logic_inverter
cfb_pfd fb_pfd 0 {{0.15f*cap_spread}}
cfb_sampler fb_sampler 0 {{0.15f*cap_spread}}
cfb_logic fb_logic 0 {{0.15f*cap_spread}}

* Modulator in Icarus, clocked by the transistor divider's fb
vreset reset_source 0 pwl(0 0 {release} 0 {release_end} {{vdd}})
vupdate update_source 0 pwl(0 0 {update} 0 {update_end} {{vdd}})
asense [fb reset_source update_source] [fb_clk rst_n update] sense
.model sense adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
amodulator [fb_clk rst_n update] [update_done word3 word2 word1 word0] modulator
.model modulator d_cosim delay=1p simulation="ivlng" sim_args=["{vvp}"]
aoutputs [update_done word3 word2 word1 word0] [done word3_source word2_source word1_source word0_source] drive
.model drive dac_bridge(out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p)

* Divider word through two inverters a bit
{word_drivers}

.option {options}
.control
tran {max_step} {stop} 0 {max_step}
wrdata {table} v(ck) v(fb) v(n_prog3) v(n_prog2) v(n_prog1) v(n_prog0) v(done)
echo montile run complete
.endc
.end
"""


class SequenceError(RuntimeError):
    """The co-simulated modulator did not produce the expected words"""


def cosine(phase):
    """Quarter-wave table value for a 16-bit phase, rebuilt from the cosine."""
    value = math.cos(2 * math.pi * ((phase >> 8) + 0.5) / 256)
    magnitude = math.floor(4095 * abs(value) + 0.5)
    return -magnitude if value < 0 else magnitude


def tone_offsets(tone_step, amplitude, seed, count):
    """MASH 1-1 offsets y[k] on 1/2 + d[k], from the floors of running totals."""
    first_total = seed << 21
    second_total = 0
    carry_previous = 0
    offsets = []
    for k in range(count):
        x = ONE // 2 + amplitude * cosine((k * tone_step) % 65536)
        first_carry = (first_total + x) // ONE - first_total // ONE
        first_total += x
        residue = first_total % ONE
        second_carry = (second_total + residue) // ONE - second_total // ONE
        second_total += residue
        offsets.append(first_carry + second_carry - carry_previous)
        carry_previous = second_carry
    return offsets


def expected_words(done, n0, offsets):
    """Words the modulator should launch, interval by interval."""
    done = np.asarray(done)
    if not np.any(done):
        raise SequenceError("update_done never rose, so the modulator never started")
    start = int(np.argmax(done))
    if np.any(done[start:] == 0):
        raise SequenceError("update_done fell again after the start")
    words = []
    for m in range(done.size):
        if m < start:
            words.append(RESET_N0)
        elif m - start < FILL_CYCLES:
            words.append(n0)
        else:
            k = m - start - FILL_CYCLES
            if k >= len(offsets):
                raise SequenceError("the reference sequence is shorter than the run")
            words.append(n0 + offsets[k])
    return np.array(words), start


def word_drivers():
    lines = []
    for bit in range(3, -1, -1):
        lines.append(f"xword{bit}a word{bit}_source word{bit}_bar vdrive 0 logic_inverter")
        lines.append(f"xword{bit}b word{bit}_bar n_prog{bit} vdrive 0 logic_inverter")
        lines.append(f"cword{bit} n_prog{bit} 0 {{0.15f*cap_spread}}")
    return "\n".join(lines)


def compile_modulator(folder, n0):
    """Build the co-simulated modulator for Icarus."""
    if shutil.which("iverilog") is None:
        raise spice.SimulationError("iverilog is not installed")
    target = folder / "modulator_cosim.vvp"
    command = [
        "iverilog", "-g2012", "-s", "modulator_cosim",
        f"-Pmodulator_cosim.N0={n0}",
        f"-Pmodulator_cosim.TONE_STEP={TONE_STEP}",
        f"-Pmodulator_cosim.AMPLITUDE={AMPLITUDE}",
        f"-Pmodulator_cosim.SEED={SEED}",
        f"-Pmodulator_cosim.CLOCK_TO_OUTPUT_PS={CLOCK_TO_OUTPUT_PS}",
        "-o", str(target), str(ROOT / COSIM),
    ] + [str(ROOT / path) for path in RTL]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise spice.SimulationError(f"iverilog failed: {result.stderr.strip()}")
    return target


def attempts_for(inputs):
    """Integration settings to try in turn at the run's process corner."""
    process = inputs.process or inputs.corner.split("_")[0]
    if process not in ATTEMPTS:
        raise spice.SimulationError(f"no time steps for process {process!r}")
    return ATTEMPTS[process]


def run(inputs, plan):
    """Run the transistor divider with the modulator in the loop and check every interval."""
    folder = inputs.folder / plan.name
    folder.mkdir(parents=True, exist_ok=True)
    spice.progress(f"{plan.name}: N0 {plan.n0} at {plan.frequency / 1e9:.3f} GHz")

    # Build the modulator
    vvp = compile_modulator(folder, plan.n0)
    spice.progress(f"{plan.name}: compiled {vvp.name}")

    # Run the transistor divider with the modulator in the loop
    period = 1.0 / plan.frequency
    table = folder / "divider_mash.txt"
    attempts = attempts_for(inputs)
    for options, max_step in attempts:
        deck = DECK.format(
            corner=inputs.corner,
            header=inputs.header_path,
            netlist=inputs.netlist_path,
            high=f"{period / 2 - 15e-12:.6g}",
            period=f"{period:.6g}",
            release=f"{RESET_RELEASE_S:.6g}",
            release_end=f"{RESET_RELEASE_S + 20e-12:.6g}",
            update=f"{UPDATE_S:.6g}",
            update_end=f"{UPDATE_S + 20e-12:.6g}",
            vvp=vvp.name,
            word_drivers=word_drivers(),
            stop=f"{plan.stop_s:.6g}",
            max_step=f"{max_step:.6g}",
            options=options,
            table=table.name,
        )
        try:
            spice.run_ngspice(deck, folder, "divider_mash")
            break
        except spice.SimulationError:
            log = folder / "divider_mash.log"
            stalled = log.is_file() and "timestep too small" in log.read_text().lower()
            if not stalled or (options, max_step) == attempts[-1]:
                raise
            spice.progress(f"{plan.name}: time step stalled with {options} at {max_step * 1e12:g} ps, "
                           f"running again with the next setting")
    data = spice.read_table(table, columns=14)
    t = data[:, 0]
    ck, fb, done = data[:, 1], data[:, 3], data[:, 13]
    bit_waves = [data[:, 5], data[:, 7], data[:, 9], data[:, 11]]
    level = inputs.vdd / 2

    # Measure every fb interval
    ck_rises = measure.edges(t, ck, level, "rise")
    fb_rises = measure.edges(t, fb, level, "rise", least=MODULATED_LEAST + 10)

    # Drop fb crossings made by the supply ramp before the first ck edge
    fb_rises = fb_rises[fb_rises > ck_rises[0]]
    lengths = cycles.cycle_lengths(fb_rises, ck_rises)
    words = cycles.launched_words(t, bit_waves, fb_rises, inputs.vdd)
    done_bits = cycles.launched_words(t, [done], fb_rises, inputs.vdd)
    spice.progress(f"{plan.name}: {fb_rises.size} fb edges, lengths {' '.join(str(n) for n in lengths)}")
    spice.progress(f"{plan.name}: words {' '.join(str(w) for w in words)}")

    # Check the words against the modulator's sequence
    offsets = tone_offsets(TONE_STEP, AMPLITUDE, SEED, words.size)
    expected, start = expected_words(done_bits, plan.n0, offsets)
    wrong = np.flatnonzero(words != expected)
    if wrong.size:
        raise SequenceError(f"{plan.name}: words differ from the modulator's sequence at intervals {wrong.tolist()}")

    # Check every cycle under the load point
    report = cycles.check(lengths, words, latency=LOAD_LATENCY)
    for index, length, word in report.mismatches:
        spice.progress(f"{plan.name}: interval {index}: {length} cycles, word {word}")
    modulated = words.size - LOAD_LATENCY - (start + FILL_CYCLES)
    assigned = words[start + FILL_CYCLES : words.size - LOAD_LATENCY]
    steps = int(np.sum((assigned[1:] >= 8) != (assigned[:-1] >= 8)))
    spice.progress(f"{plan.name}: {report.checked} cycles checked, {modulated} of them modulated, "
                   f"words {assigned.min()} to {assigned.max()}, {steps} steps across 7 and 8")
    if modulated < MODULATED_LEAST:
        raise SequenceError(f"{plan.name}: only {modulated} modulated cycles reached the divider")
    return report, modulated, assigned, steps


def main():
    spice.background()
    started = time.monotonic()
    inputs = spice.signoff_inputs()
    inputs.folder.mkdir(parents=True, exist_ok=True)
    attempts_for(inputs)
    spice.progress(f"divider_mash at {inputs.corner}, tone step {TONE_STEP}, amplitude {AMPLITUDE}")

    # Run both plans side by side, one ngspice each
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda plan: run(inputs, plan), PLANS))

    # Each plan must reach its own words
    for plan, (report, modulated, assigned, steps) in zip(PLANS, results):
        if plan.n0 < 8 <= plan.n0 + 2 and steps == 0:
            raise SequenceError(f"{plan.name}: the sequence never stepped across 7 and 8")
        spice.figure(f"{plan.name}_bad_cycles", report.bad)
        spice.figure(f"{plan.name}_lowest_word", assigned.min())
        spice.figure(f"{plan.name}_highest_word", assigned.max())

    spice.figure("bad_cycles", sum(report.bad for report, *_ in results))
    spice.figure("cycles_checked", sum(report.checked for report, *_ in results))
    spice.figure("modulated_cycles", min(modulated for _, modulated, *_ in results))
    report_time("divider_mash bench", started)


def report_time(name, started):
    """Print the bench's wall time and the CPU time of its simulations."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.progress(f"{name} done in {time.monotonic() - started:.0f} s, {usage.ru_utime + usage.ru_stime:.0f} s of child CPU")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, cycles.CycleError, SequenceError) as error:
        spice.progress(f"failed: {error}")
        sys.exit(1)
