"""Block measurements for the loop model"""

import re
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from montile import cycles, oscillator, window
from montile import measure as waveform
from montile.parameters import CODES, Parameters
from montile.spice import SimulationError, progress, read_table, run_ngspice

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
EDGE = 20e-12

# Preset codes as the pump's preset1 and preset0 rails
PRESET_LEVELS = {1: "vss vdd", 2: "vdd vss", 3: "vdd vdd"}
PRESET_PROBE_A = 20e-6

# Divider run: N = 8 at 3.0 GHz for a few fb cycles after start-up. Every cell is in the chain
# at 8, and the ck-to-fb path is the same for any N, so the short cycle saves run time.
DIVIDER_WORD = 8
DIVIDER_HZ = 3.0e9
DIVIDER_CYCLES = 3
DIVIDER_SKIP = 1
DIVIDER_STEPS_S = (3e-12, 1.5e-12)

# Sampler bisection on the fb delay at the source, to about half a picosecond
SAMPLER_LIMITS_S = (20e-12, 220e-12)
SAMPLER_RESOLUTION_S = 0.5e-12

# PFD and sampler decks need tight charge control (see the PFD's design note)
TIGHT_OPTIONS = ".option method=trap trtol=1 chgtol=1e-16"

# Blocks measured at a time: the ring's tuning, the pump, the PFD, the divider and the sampler
WORKERS = 5

DRIVER = """.subckt bench_driver in out vdd
Nn1 mid in 0 0 nmos_lvt l=20n nfin=2 nf=1 asej={1*34n*2*27n} adej={1*34n*2*27n} psej={1*68n+1*2*27n} pdej={1*68n+1*2*27n}
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={1*34n*2*27n} adej={1*34n*2*27n} psej={1*68n+1*2*27n} pdej={1*68n+1*2*27n}
Nn2 out mid 0 0 nmos_lvt l=20n nfin=4 nf=1 asej={1*34n*4*27n} adej={1*34n*4*27n} psej={1*68n+1*4*27n} pdej={1*68n+1*4*27n}
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={1*34n*4*27n} adej={1*34n*4*27n} psej={1*68n+1*4*27n} pdej={1*68n+1*4*27n}
Cmid mid 0 {0.15f*cap_spread}
Cout out 0 {0.15f*cap_spread}
.ends
.subckt bench_inverter a y vdd vss fins=2
Np y a vdd vdd pmos_lvt l=20n nfin={fins} nf=1 asej={fins*27n*34n} adej={fins*27n*34n} psej={68n+fins*27n} pdej={68n+fins*27n}
Nn y a vss vss nmos_lvt l=20n nfin={fins} nf=1 asej={fins*27n*34n} adej={fins*27n*34n} psej={68n+fins*27n} pdej={68n+fins*27n}
Cout y vss {0.15f*cap_spread}
.ends
"""

# SPICE scale suffixes, longest first
SUFFIXES = [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
            ("p", 1e-12), ("f", 1e-15)]


class CharacteriseError(ValueError):
    """A block measurement with no usable answer"""


# Filter from the netlist
def spice_value(text, names):
    """Value of a SPICE product such as {1.85k*res_spread}, with names from a dict."""
    text = text.strip().strip("{}").strip().lower()
    if not text:
        raise CharacteriseError("empty element value")
    value = 1.0
    for factor in text.split("*"):
        factor = factor.strip()
        if factor in names:
            value *= names[factor]
            continue
        match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([a-z]*)", factor)
        if not match:
            raise CharacteriseError(f"cannot read the factor {factor!r} of {text!r}")
        number, suffix = float(match.group(1)), match.group(2)
        scale = 1.0
        for name, multiple in SUFFIXES:
            if suffix.startswith(name):
                scale = multiple
                break
        else:
            if suffix:
                raise CharacteriseError(f"unknown suffix in {factor!r}")
        value *= number * scale
    return value


def filter_values(netlist_text, res_spread, cap_spread):
    """R, C1 and C2 of the loopfilter cell: R from vctrl to the zero node, C1 on that node, C2 on vctrl."""
    lines = []
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() in (".subckt", "**.subckt") and len(words) > 1 and words[1] == "loopfilter":
            inside = True
            ports = words[2:4]
            continue
        if inside and words[0].lower() in (".ends", "**.ends"):
            break
        if inside and words[0][0].lower() in "rc":
            lines.append(words)
    if not lines:
        raise CharacteriseError("the netlist holds no loopfilter cell with R and C")
    names = {"res_spread": res_spread, "cap_spread": cap_spread}
    top, ground = ports
    resistors = [words for words in lines if words[0][0].lower() == "r"]
    if len(resistors) != 1 or top not in resistors[0][1:3]:
        raise CharacteriseError("the loopfilter needs exactly one resistor on its top port")
    resistor = resistors[0]
    zero = resistor[2] if resistor[1] == top else resistor[1]
    c1 = c2 = 0.0
    for words in lines:
        if words[0][0].lower() != "c":
            continue
        nodes = set(words[1:3])
        if nodes == {zero, ground}:
            c1 += spice_value(words[3], names)
        elif nodes == {top, ground}:
            c2 += spice_value(words[3], names)
        else:
            raise CharacteriseError(f"capacitor {words[0]} sits between {words[1]} and {words[2]}")
    r = spice_value(resistor[3], names)
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise CharacteriseError("the loopfilter lacks R, C1 or C2")
    return r, c1, c2


# Pump currents and presets
def pump_deck(header_text, netlist_path, vdd, vctrl, part):
    """DC deck: currents at every code with vctrl forced ("codes"), or every preset open and probed ("presets").

    The two parts run as separate decks, because an operating point of all eight pumps together
    takes several times as long as the two parts.
    """
    lines = [f"* montile model pump {part}", header_text, f".include {Path(netlist_path).resolve()}", "",
             "vdd vdd 0 {vdd}", "vss vss 0 0", DRIVER,
             "* Idle and active steering levels", "xhigh vdd high vdd bench_driver", "xlow vss low vdd bench_driver", ""]
    if part == "codes":
        lines += [f"vforce force 0 {vctrl:.6f}", "* Trim bits through drivers"]
        for bit in (3, 2, 1, 0):
            lines += [f"vtrim{bit} trim{bit}_source 0 0", f"xdrive_trim{bit} trim{bit}_source trim{bit} vdd bench_driver"]
        trims = "trim3 trim2 trim1 trim0"
        lines += ["", "* Pumps with an ammeter each",
                  "ibias_up vdd ibias_up 10u", "ibias_down vdd ibias_down 10u",
                  "vmeter_up force vctrl_up 0", "vmeter_down force vctrl_down 0",
                  f"xpump_up high low low high {trims} vss vss vctrl_up ibias_up vdd vss chargepump",
                  f"xpump_down low high high low {trims} vss vss vctrl_down ibias_down vdd vss chargepump",
                  "", ".control"]
        for code in range(CODES):
            lines += [f"alter vtrim{bit} dc={vdd if code >> bit & 1 else 0}" for bit in (3, 2, 1, 0)]
            lines += ["op", "let up_current = -i(vmeter_up)", "let down_current = i(vmeter_down)",
                      f'echo "up{code} = $&up_current"', f'echo "down{code} = $&down_current"']
    elif part == "presets":
        lines += ["* Idle pumps at code 6 with each preset, open and with a probe current"]
        for code, levels in PRESET_LEVELS.items():
            for probe, current in (("open", 0.0), ("probe", PRESET_PROBE_A)):
                name = f"preset{code}_{probe}"
                lines += [f"ibias_{name} vdd ibias_{name} 10u", f"iprobe_{name} 0 vctrl_{name} {current}",
                          f"xpump_{name} low high low high vss vdd vdd vss {levels} vctrl_{name} ibias_{name} vdd vss chargepump"]
        lines += ["", ".control", "op"]
        lines += [f'echo "preset{code}_{probe} = $&v(vctrl_preset{code}_{probe})"'
                  for code in PRESET_LEVELS for probe in ("open", "probe")]
    else:
        raise ValueError(f"unknown pump deck part {part!r}")
    lines += ["echo montile run complete", ".endc", ".end", ""]
    return "\n".join(lines)


def printed(log, names):
    """Values echoed as name = value, each exactly once."""
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            name = parts[0].strip()
            if name in values:
                raise CharacteriseError(f"ngspice printed {name} twice")
            try:
                values[name] = float(parts[1])
            except ValueError as error:
                raise CharacteriseError(f"cannot read {line.strip()!r}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacteriseError(f"ngspice printed no {', '.join(missing)}")
    return values


def pump_figures(values, vctrl):
    """Up and down current at each code, preset voltages and the worst preset resistance."""
    up = np.array([values[f"up{code}"] for code in range(CODES)])
    down = np.array([values[f"down{code}"] for code in range(CODES)])
    if np.any(up <= 0) or np.any(down <= 0):
        raise CharacteriseError(f"a pump current at {vctrl:.3f} V is not positive")
    if np.any(np.diff(up) <= 0) or np.any(np.diff(down) <= 0):
        raise CharacteriseError("pump current does not rise with the code")
    presets = {code: values[f"preset{code}_open"] for code in PRESET_LEVELS}
    resistance = max((values[f"preset{code}_probe"] - values[f"preset{code}_open"]) / PRESET_PROBE_A
                     for code in PRESET_LEVELS)
    if not resistance > 0:
        raise CharacteriseError("the preset's output resistance is not positive")
    return up, down, presets, resistance


def pump(inputs, folder, vctrl):
    progress(f"pump currents at every code and presets, vctrl {vctrl:.3f} V")
    values = {}
    for part in ("codes", "presets"):
        log = run_ngspice(pump_deck(inputs.header, inputs.netlist_path, inputs.vdd, vctrl, part), folder, part)
        if part == "codes":
            names = [f"{side}{code}" for code in range(CODES) for side in ("up", "down")]
        else:
            names = [f"preset{code}_{probe}" for code in PRESET_LEVELS for probe in ("open", "probe")]
        values.update(printed(log, names))
    return pump_figures(values, vctrl)


# Regulator pole
def regulator_poles(inputs, folder, points):
    """The -3 dB frequency of vreg over vctrl with the transistor ring as the load, one per point.

    Each point is a (band, vctrl) pair. The AC run is taken about the DC operating point, where
    every ring stage sits at its switching threshold, with the divider's and the buffer's clock
    loads on ck (oscillator.operating_point_ac, the regulator bench's run for band 0 at the
    window's bottom). Against tones with the ring running it reads band 0's loop low, so the
    model's lowest pole errs on the side of less phase margin.
    """
    folder = Path(folder)
    jobs = [(oscillator.operating_point_ac, (inputs.header, inputs.netlist_path, folder, band, vctrl, f"pole_band{band}"))
            for band, vctrl in points]
    poles = []
    for (band, vctrl), (_, _, bandwidth) in zip(points, oscillator.run_points(jobs)):
        if not np.isfinite(bandwidth) or bandwidth <= 0:
            raise CharacteriseError(f"the regulator's response in band {band} at {vctrl:.3f} V has no -3 dB point")
        poles.append(float(bandwidth))
    return poles


# PFD
def pfd_deck(header_text, netlist_path, vdd):
    """One PFD with its pump, ref and fb aligned through drivers, vctrl held by the mid preset."""
    start = 1e-9
    return f"""* montile model pfd
{header_text}
.include {Path(netlist_path).resolve()}

vdd vdd 0 {{vdd}}
ibias vdd ibias 10u
{DRIVER}
vref ref_source 0 pulse(0 {{vdd}} {start:.4e} {EDGE:.2e} {EDGE:.2e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})
vfb fb_source 0 pulse(0 {{vdd}} {start:.4e} {EDGE:.2e} {EDGE:.2e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})
xdrive_ref ref_source ref vdd bench_driver
xdrive_fb fb_source fb vdd bench_driver
xpfd ref fb up upb dn dnb vdd 0 pfd
xpump up upb dn dnb 0 vdd vdd 0 0 vdd vctrl ibias vdd 0 chargepump
cvctrl vctrl 0 {{1.31p*cap_spread}}

.nodeset v(up)=0 v(upb)={{vdd}} v(dn)=0 v(dnb)={{vdd}}
{TIGHT_OPTIONS}
.control
tran 2p {start + PERIOD + 1e-9:.4e}
wrdata pfd.txt v(ref) v(fb) v(up) v(dn)
echo montile run complete
.endc
.end
"""


def pfd_figures(t, ref, fb, up, down, vdd, skip=1):
    """Reset overlap and the mean input-to-output delay over the cycles after skip.

    The overlap runs from the later of the up and dn rises to the earlier of their falls.
    """
    level = vdd / 2
    ref_rises = waveform.edges(t, ref, level, "rise", least=skip + 1)
    fb_rises = waveform.edges(t, fb, level, "rise", least=skip + 1)
    overlaps, delays = [], []
    for ref_edge, fb_edge in zip(ref_rises[skip:], fb_rises[skip:]):
        up_rise = _after(waveform.crossings(t, up, level, "rise"), ref_edge, "up rise")
        down_rise = _after(waveform.crossings(t, down, level, "rise"), fb_edge, "dn rise")
        up_fall = _after(waveform.crossings(t, up, level, "fall"), up_rise, "up fall")
        down_fall = _after(waveform.crossings(t, down, level, "fall"), down_rise, "dn fall")
        overlaps.append(min(up_fall, down_fall) - max(up_rise, down_rise))
        delays.append(0.5 * ((up_rise - ref_edge) + (down_rise - fb_edge)))
    overlap, delay = float(np.mean(overlaps)), float(np.mean(delays))
    if not (0 < overlap < PERIOD / 4 and 0 < delay < PERIOD / 4):
        raise CharacteriseError(f"PFD overlap {overlap * 1e12:.1f} ps or delay {delay * 1e12:.1f} ps is not plausible")
    return overlap, delay


def _after(times, start, name):
    later = times[times > start]
    if later.size == 0:
        raise CharacteriseError(f"no {name} after {start * 1e9:.3f} ns")
    return float(later[0])


def pfd(inputs, folder):
    progress("PFD reset overlap and delay")
    run_ngspice(pfd_deck(inputs.header, inputs.netlist_path, inputs.vdd), folder, "pfd")
    table = read_table(Path(folder) / "pfd.txt", columns=8)
    return pfd_figures(table[:, 0], table[:, 1], table[:, 3], table[:, 5], table[:, 7], inputs.vdd)


# Divider
def divider_deck(header_text, netlist_path, step, stop):
    period = 1 / DIVIDER_HZ
    start = 300e-12
    words = []
    for bit in (3, 2, 1, 0):
        level = "vdd" if DIVIDER_WORD >> bit & 1 else "0"
        words += [f"vword{bit} word{bit} 0 {{{level}}}", f"rword{bit} word{bit} n_prog{bit} {{1k*res_spread}}",
                  f"cwire_n_prog{bit} n_prog{bit} 0 {{0.15f*cap_spread}}"]
    return f"""* montile model divider delay
{header_text}
.include {Path(netlist_path).resolve()}

* Supply ramp, so that start-up needs no operating point of the dynamic nodes
vdd vdd 0 pwl(0 0 200p {{vdd}})
{DRIVER}
vck ck_source 0 pulse(0 {{vdd}} {start:.4e} {EDGE:.2e} {EDGE:.2e} {period / 2 - EDGE:.4e} {period:.4e})
xck1 ck_source ck_inverted vdd 0 bench_inverter fins=1
xck2 ck_inverted ck vdd 0 bench_inverter fins=2
{chr(10).join(words)}
xdut ck n_prog3 n_prog2 n_prog1 n_prog0 fb vdd 0 divider
xpfd_load fb pfd_input vdd 0 bench_inverter fins=2
xsampler_load fb sampler_input vdd 0 bench_inverter fins=2
xlogic_load fb logic_input vdd 0 bench_inverter fins=2
.control
tran {step:.3e} {stop:.4e} 0 {step:.3e}
wrdata divider.txt v(ck) v(fb)
echo montile run complete
.endc
.end
"""


def divider_figures(t, ck, fb, vdd, word=DIVIDER_WORD, skip=DIVIDER_SKIP):
    """Delay from the ck edge that starts a cycle to fb, and the least fb high time in ck cycles."""
    level = vdd / 2
    ck_edges = waveform.edges(t, ck, level, "rise")
    fb_edges = waveform.crossings(t, fb, level, "rise")
    fb_edges = fb_edges[(fb_edges > ck_edges[0]) & (fb_edges < ck_edges[-1])]
    if fb_edges.size < skip + 2:
        raise CharacteriseError(f"divider gave {fb_edges.size} fb edges, need {skip + 2}")
    lengths = cycles.cycle_lengths(fb_edges, ck_edges)[skip:]
    if np.any(lengths != word):
        raise CharacteriseError(f"divider cycles of {sorted(set(lengths.tolist()))} ck cycles, not {word}")
    period = float(np.median(np.diff(ck_edges)))
    delays = [edge - ck_edges[ck_edges < edge][-1] for edge in fb_edges[skip:]]
    widths = cycles.high_times(t, fb, level, period, after=fb_edges[skip])
    return float(np.mean(delays)), float(np.min(widths))


def divider(inputs, folder):
    progress(f"divider delay at N = {DIVIDER_WORD}, {DIVIDER_HZ / 1e9:g} GHz")
    stop = 300e-12 + (DIVIDER_CYCLES + 1) * DIVIDER_WORD / DIVIDER_HZ
    for step in DIVIDER_STEPS_S:
        try:
            run_ngspice(divider_deck(inputs.header, inputs.netlist_path, step, stop), folder, "divider")
            break
        except SimulationError:
            log = Path(folder) / "divider.log"
            if step == DIVIDER_STEPS_S[-1] or "timestep too small" not in log.read_text().lower():
                raise
            progress(f"divider stalled at a {step * 1e12:g} ps step, running again finer")
    table = read_table(Path(folder) / "divider.txt", columns=4)
    return divider_figures(table[:, 0], table[:, 1], table[:, 3], inputs.vdd)


# Sampler
def sampler_deck(header_text, netlist_path, offset):
    """Four reference cycles: fb 300 ps early, at the offset, 1 ns late, at the offset again."""
    start = 1e-9
    offsets = [-300e-12, offset, 1e-9, offset]
    points = ["0 0"]
    for index, shift in enumerate(offsets):
        rise = start + index * PERIOD + shift
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}",
                   f"{rise + PERIOD / 4:.6e} {{vdd}}", f"{rise + PERIOD / 4 + EDGE:.6e} 0"]
    stop = start + len(offsets) * PERIOD
    return f"""* montile model sampler at {offset * 1e12:.2f} ps
{header_text}
.include {Path(netlist_path).resolve()}

vdd vdd 0 {{vdd}}
{DRIVER}
vref ref_source 0 pulse(0 {{vdd}} {start:.4e} {EDGE:.2e} {EDGE:.2e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})
vfb fb_source 0 pwl({' '.join(points)})
xdrive_ref ref_source ref vdd bench_driver
xdrive_fb fb_source fb vdd bench_driver
xdut ref fb late vdd 0 sampler
xlogic late logic_input vdd 0 bench_inverter fins=1
.option chgtol=1e-17
.control
tran 2p {stop:.4e} 0 50p
wrdata sampler.txt v(ref) v(fb) v(late) v(xdut.clk)
echo montile run complete
.endc
.end
"""


def sampler_outcomes(t, ref, fb, late, clock, vdd):
    """For the two test cycles: fb delay at the pins, late after settling, and the clock-to-late time."""
    level = vdd / 2
    ref_rises = waveform.edges(t, ref, level, "rise", least=4)
    fb_rises = waveform.edges(t, fb, level, "rise", least=4)
    clock_rises = waveform.edges(t, clock, level, "rise", least=4)
    results = []
    for index in (1, 3):
        delay = fb_rises[index] - ref_rises[index]
        clock_edge = clock_rises[clock_rises > ref_rises[index]][0]
        settle = clock_edge + PERIOD / 2
        value = float(np.interp(settle, t, late))
        if 0.2 * vdd < value < 0.8 * vdd:
            raise CharacteriseError(f"late had not settled {PERIOD / 2 * 1e9:g} ns after its clock")
        outcome = int(value > level)
        switched = waveform.crossings(t, late, level, "both")
        switched = switched[(switched > clock_edge) & (switched < settle)]
        clock_to_late = float(switched[-1] - clock_edge) if switched.size else None
        results.append((float(delay), outcome, clock_to_late, float(clock_edge - ref_rises[index])))
    return results


def measure_sampler(inputs, folder):
    """tau_th by bisection, the time from the delayed clock to late, and the clock's delay after ref."""
    progress("sampler threshold by bisection")
    folder = Path(folder)

    def trial(offset):
        name = f"sampler_{offset * 1e12:+.2f}ps"
        run_ngspice(sampler_deck(inputs.header, inputs.netlist_path, offset), folder / name, "sampler")
        table = read_table(folder / name / "sampler.txt", columns=8)
        return sampler_outcomes(table[:, 0], table[:, 1], table[:, 3], table[:, 5], table[:, 7], inputs.vdd)

    low, high = SAMPLER_LIMITS_S
    on_time, late = trial(low), trial(high)
    if any(outcome for _, outcome, _, _ in on_time) or not all(outcome for _, outcome, _, _ in late):
        raise CharacteriseError("the sampler's decision does not switch between the bisection's limits")
    switching = [result for result in late if result[2] is not None]
    while high - low > SAMPLER_RESOLUTION_S:
        middle = 0.5 * (low + high)
        results = trial(middle)
        outcomes = {outcome for _, outcome, _, _ in results}
        if outcomes == {1}:
            high, late = middle, results
            switching += [result for result in results if result[2] is not None]
        elif outcomes == {0}:
            low, on_time = middle, results
        else:
            # Either outcome at one delay: the threshold lies here
            low = high = middle
            on_time = late = results
            break
    tau_th = 0.5 * (np.mean([delay for delay, *_ in on_time]) + np.mean([delay for delay, *_ in late]))
    if not switching:
        raise CharacteriseError("late never switched within the bisection")
    clock_to_late = float(np.median([result[2] for result in switching]))
    clock_delay = float(np.median([result[3] for result in switching]))
    return float(tau_th), clock_to_late, clock_delay


# Tuning curves
def tuning_curves(inputs, folder, window_v, middles=None):
    """Every band at the window's low edge, middle and high edge, as the vco bench runs them.

    middles, where given, are the calling bench's own points of every band at the window's
    middle (oscillator.points_at), band 0 first, which are then not run again.
    """
    points = oscillator.window_points(window_v)
    if middles is None:
        middles = oscillator.points_at(inputs.header, inputs.netlist_path, folder, points[1], inputs.vdd, "middle")
    elif len(middles) != len(oscillator.BANDS):
        raise CharacteriseError(f"need a mid-window point for each of {len(oscillator.BANDS)} bands, "
                                f"not {len(middles)}")
    middles = [float(point["frequency"]) for point in middles]
    if not all(np.isfinite(frequency) and frequency > 0 for frequency in middles):
        raise CharacteriseError("a mid-window frequency is not positive and finite")
    jobs = []
    for band in oscillator.BANDS:
        jobs.append((oscillator.run_point, (inputs.header, inputs.netlist_path, folder, band, points[0], inputs.vdd,
                                            0.45 * middles[band], f"low_band{band}"),
                     {"highest_hz": 0.8 * middles[band]}))
        jobs.append((oscillator.run_point, (inputs.header, inputs.netlist_path, folder, band, points[2], inputs.vdd,
                                            middles[band], f"high_band{band}"),
                     {"highest_hz": 1.6 * middles[band]}))
    edges = oscillator.run_points(jobs)
    frequencies = [[edges[2 * band]["frequency"], middles[band], edges[2 * band + 1]["frequency"]]
                   for band in oscillator.BANDS]
    return [np.array(points) for _ in oscillator.BANDS], [np.array(row) for row in frequencies]


def cpu_seconds():
    """CPU time of finished child processes (the ngspice runs)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(inputs, folder, window_v=None, sampler=True, middles=None):
    """Measure every block at the inputs' corner and return the model's Parameters.

    window_v, where given, is the usable window that the calling bench measured at this corner
    in its own run, and middles its own runs of every band at that window's middle. Every other
    block is measured in folder, by the bench that asks. Without sampler, the sampler's
    bisection is left out and its figures are None, for a bench whose rows rest on the linear
    loop alone.
    """
    folder = Path(folder)
    progress(f"characterising the blocks at {inputs.corner}")

    # Refuse mid-window points without the window they were run in
    if middles is not None and window_v is None:
        raise CharacteriseError("mid-window points need the window they were run in")

    # Pump window, then the usable window within the regulator's range
    if window_v is None:
        vctrl, up, down = window.window_table(inputs.header, inputs.netlist_path, folder / "pump_window", inputs.vdd)
        pump_window = window.window_from_table(vctrl, up, down, inputs.vdd)
        window_v, _ = oscillator.usable_window(inputs.header, inputs.netlist_path, folder / "window",
                                               inputs.vdd, pump_window=pump_window)
    window_v = (float(window_v[0]), float(window_v[1]))
    return measure_blocks(inputs, folder, window_v, sampler, middles)


def measure_blocks(inputs, folder, window_v, sampler=True, middles=None):
    """Measure every block at the inputs' corner within a given window; the model's Parameters."""
    folder = Path(folder)
    start = cpu_seconds()
    middle = 0.5 * (window_v[0] + window_v[1])
    progress(f"window {window_v[0]:.3f} to {window_v[1]:.3f} V")

    # Measure the blocks side by side
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        ring_future = pool.submit(tuning_curves, inputs, folder / "tuning", window_v, middles)
        pump_future = pool.submit(pump, inputs, folder / "pump", middle)
        pfd_future = pool.submit(pfd, inputs, folder / "pfd")
        divider_future = pool.submit(divider, inputs, folder / "divider")
        sampler_future = pool.submit(measure_sampler, inputs, folder / "sampler") if sampler else None
        band_vctrl, band_frequency = ring_future.result()
        pump_result, pfd_result = pump_future.result(), pfd_future.result()
        divider_result = divider_future.result()
        sampler_result = sampler_future.result() if sampler else (None, None, None)

    # Regulator pole at the lightest and the heaviest ring load
    poles = regulator_poles(inputs, folder / "regulator", [(0, window_v[0]), (7, window_v[1])])
    progress(f"regulator pole {poles[0] / 1e6:.0f} MHz (band 0, bottom) and {poles[1] / 1e6:.0f} MHz (band 7, top)")

    pump_up, pump_down, presets, preset_ohm = pump_result
    reset, pfd_delay = pfd_result
    divider_delay, fb_high = divider_result
    tau_th, clock_to_late, clock_delay = sampler_result
    r, c1, c2 = filter_values(inputs.netlist, inputs.res_spread, inputs.cap_spread)
    progress(f"pump code 6 up {pump_up[6] * 1e6:.2f} uA, down {pump_down[6] * 1e6:.2f} uA; PFD overlap "
             f"{reset * 1e12:.1f} ps, delay {pfd_delay * 1e12:.1f} ps; divider delay {divider_delay * 1e12:.1f} ps; "
             + (f"tau_th {tau_th * 1e12:.1f} ps" if sampler else "sampler not measured"))
    progress(f"characterisation took {cpu_seconds() - start:.0f} s of ngspice CPU")

    run = f"characterise.measure at {inputs.corner}, {folder}"
    return Parameters(
        corner=inputs.corner, vdd_v=inputs.vdd, temp_c=inputs.temp,
        res_spread=inputs.res_spread, cap_spread=inputs.cap_spread,
        window_v=window_v, band_vctrl_v=band_vctrl, band_frequency_hz=band_frequency,
        pump_up_a=pump_up, pump_down_a=pump_down, preset_v=presets,
        regulator_pole_hz=(min(poles), max(poles)),
        pfd_reset_s=reset, pfd_delay_s=pfd_delay, divider_delay_s=divider_delay, tau_th_s=tau_th,
        fb_high_cycles=fb_high, filter_r_ohm=r, filter_c1_f=c1, filter_c2_f=c2,
        preset_ohm=preset_ohm, sampler_delay_s=clock_delay + clock_to_late - tau_th if sampler else None,
        sources={"run": run, "kind": "schematic", **({} if sampler else {"not measured": "sampler"})},
    )
