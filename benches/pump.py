"""montile pump bench"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from montile import bias_feed, measure, mismatch, oscillator, trim_codes, window  # noqa: E402
from montile.spice import SimulationError, background, figure, progress, read_table, run_ngspice, signoff_inputs  # noqa: E402

PERIOD = 4e-9
EDGE = 20e-12
SEEDS = range(1, 21)
PROBE_OFFSET = 8e-12
HARMONICS = 4
PRESET_CODES = {"mid": "vss vdd", "low": "vdd vss", "high": "vdd vdd"}
PRESET_PROBE = 20e-6

# Step control as in the pfd bench, which stops at ff_0v735_m40c without it
OPTIONS = ".option method=trap trtol=1 chgtol=1e-16"

# Operating points of the DC decks from source stepping where the direct try fails, without gmin
# stepping. At every corner the presets and the code currents came to the same values within 1e-5
# in a third to a seventh of the iterations. A deck that fails this way runs again with ngspice's
# own sequence.
DC_OPTIONS = ".option gminsteps=0"

# Fall back on ngspice's transient operating point, 1 us long in steps of at most 100 ps, where
# both stepping methods fail. At ss_0v665_125c with temp=-40 the preset deck fails source and
# gmin stepping, and ngspice's default steps of 100 ns then stop with "timestep too small".
TRANSIENT_OP_STEP = "100p"
TRANSIENT_OP_STOP = "1u"

# Largest time step of the balance runs: 40 ps gave the balance offsets of 5 ps within 0.07 ps at
# tt_0v70_25c (codes 0, 6 and 15, and two mismatch seeds) at under half the CPU. The ripple runs
# take 40 ps too, which read every harmonic at tt_0v70_25c within 1 % of 5 ps at a third of the
# CPU. The edges set their steps, and runs at 2.5 ps, 5 ps and 10 ps differ as much among themselves.
BALANCE_STEP_S = 40e-12
RIPPLE_STEP_S = 40e-12

DRIVER = """.subckt bench_driver in out vdd
Nn1 mid in 0 0 nmos_lvt l=20n nfin=2 nf=1 asej={1*34n*2*27n} adej={1*34n*2*27n} psej={1*68n+1*2*27n} pdej={1*68n+1*2*27n}
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={1*34n*2*27n} adej={1*34n*2*27n} psej={1*68n+1*2*27n} pdej={1*68n+1*2*27n}
Nn2 out mid 0 0 nmos_lvt l=20n nfin=4 nf=1 asej={1*34n*4*27n} adej={1*34n*4*27n} psej={1*68n+1*4*27n} pdej={1*68n+1*4*27n}
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={1*34n*4*27n} adej={1*34n*4*27n} psej={1*68n+1*4*27n} pdej={1*68n+1*4*27n}
Cmid mid 0 {0.15f*cap_spread}
Cout out 0 {0.15f*cap_spread}
.ends
"""


def clock_pwl(edges, vdd):
    """PWL text for a 50 % clock with rising edges at the given times."""
    points = ["0 0"]
    for start in edges:
        points += [f"{start:.6e} 0", f"{start + EDGE:.6e} {vdd}",
                   f"{start + PERIOD / 2:.6e} {vdd}", f"{start + PERIOD / 2 + EDGE:.6e} 0"]
    return " ".join(points)


def transient_start(options):
    """ngspice's optran line for a DC deck, keeping the deck's own choice of gmin stepping."""
    gmin_stepping = 0 if "gminsteps=0" in options else 1
    return f"optran 1 {gmin_stepping} 1 {TRANSIENT_OP_STEP} {TRANSIENT_OP_STOP} 0"


def preset_deck(header_text, netlist_path, vdd, options=DC_OPTIONS):
    """DC deck: six idle pumps, each preset code with and without a probe current."""
    lines = ["* montile pump presets", header_text, f".include {netlist_path}", "", options,
             "vdd vdd 0 {vdd}", "vss vss 0 0", "", DRIVER,
             "* Idle steering levels and code 6",
             "xhigh vdd high vdd bench_driver", "xlow vss low vdd bench_driver"]
    for zone, code in PRESET_CODES.items():
        for probe, current in (("open", 0.0), ("probe", PRESET_PROBE)):
            name = f"{zone}_{probe}"
            lines += [f"ibias_{name} vdd ibias_{name} 10u",
                      f"iprobe_{name} 0 vctrl_{name} {current}",
                      f"xpump_{name} low high low high vss vdd vdd vss {code} vctrl_{name} ibias_{name} vdd vss chargepump"]
    lines += ["ibias_off vdd ibias_off 10u",
              "vmeter_off vdd vdd_off 0",
              "xpump_off low high low high vss vdd vdd vss vss vss vctrl_off ibias_off vdd_off vss chargepump",
              "vhold_off vctrl_off 0 {vdd/2}",
              "", ".control", transient_start(options), "op"]
    names = [f"{zone}_{probe}" for zone in PRESET_CODES for probe in ("open", "probe")]
    lines += [f"let v_{name} = v(vctrl_{name})" for name in names]
    lines += ["let supply_off = i(vmeter_off)"]
    lines += ["print " + " ".join(f"v_{name}" for name in names) + " supply_off",
              "echo montile run complete", ".endc", ".end", ""]
    return "\n".join(lines)


def read_print(log, names):
    """Values printed as name = value by ngspice's print."""
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                values[parts[0].strip()] = float(parts[1])
            except ValueError as error:
                raise SimulationError(f"ngspice printed {line.strip()!r}, not a number") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"ngspice printed no {', '.join(missing)}")
    return values


def run_dc(deck, folder, name, names):
    """Values that a DC deck built by deck(options) prints, again with ngspice's own start if it fails."""
    try:
        return read_print(run_ngspice(deck(DC_OPTIONS), folder, name), names)
    except SimulationError as error:
        progress(f"{name}: {error}; running again with gmin stepping")
        return read_print(run_ngspice(deck(""), folder, name), names)


def measure_presets(inputs, folder):
    progress("preset voltages and output resistance")
    names = [f"v_{zone}_{probe}" for zone in PRESET_CODES for probe in ("open", "probe")]
    values = run_dc(lambda options: preset_deck(inputs.header, inputs.netlist_path, inputs.vdd, options), folder,
                    "presets", names + ["supply_off"])
    voltages = {zone: values[f"v_{zone}_open"] for zone in PRESET_CODES}
    resistance = {zone: (values[f"v_{zone}_probe"] - values[f"v_{zone}_open"]) / PRESET_PROBE for zone in PRESET_CODES}
    return voltages, resistance, abs(values["supply_off"])


def code_deck(header_text, netlist_path, vdd, vctrl, options=DC_OPTIONS):
    """DC deck: one pump with up on and one with dn on, vctrl forced, stepped through every code."""
    lines = ["* montile pump codes", header_text, f".include {netlist_path}", "", options,
             "vdd vdd 0 {vdd}", "vss vss 0 0", f"vforce force 0 {vctrl:.6f}", "", DRIVER,
             "xhigh vdd high vdd bench_driver", "xlow vss low vdd bench_driver", "",
             "* Trim bits through drivers"]
    for bit in (3, 2, 1, 0):
        lines += [f"vtrim{bit} trim{bit}_source 0 0", f"xdrive_trim{bit} trim{bit}_source trim{bit} vdd bench_driver"]
    trims = "trim3 trim2 trim1 trim0"
    lines += ["", "* Pumps with an ammeter each",
              "ibias_up vdd ibias_up 10u", "ibias_down vdd ibias_down 10u",
              "vmeter_up force vctrl_up 0", "vmeter_down force vctrl_down 0",
              f"xpump_up high low low high {trims} vss vss vctrl_up ibias_up vdd vss chargepump",
              f"xpump_down low high high low {trims} vss vss vctrl_down ibias_down vdd vss chargepump",
              "", ".control", transient_start(options)]
    for code in range(16):
        lines += [f"alter vtrim{bit} dc={vdd if code >> bit & 1 else 0}" for bit in (3, 2, 1, 0)]
        lines += ["op", "let up_current = -i(vmeter_up)", "let down_current = i(vmeter_down)",
                  f'echo "up{code} = $&up_current"', f'echo "down{code} = $&down_current"']
    lines += ["echo montile run complete", ".endc", ".end", ""]
    return "\n".join(lines)


def code_currents(inputs, folder, vctrl):
    """Up and down current at each trim code, in A."""
    progress(f"pump current at every code, vctrl {vctrl:.3f} V")
    names = [f"{name}{code}" for code in range(16) for name in ("up", "down")]
    values = run_dc(lambda options: code_deck(inputs.header, inputs.netlist_path, inputs.vdd, vctrl, options), folder,
                    "codes", names)
    up = np.array([values[f"up{code}"] for code in range(16)])
    down = np.array([values[f"down{code}"] for code in range(16)])
    return up, down


def transient_deck(header_text, netlist_path, vdd, vctrl, offsets, trim=window.trim_levels(window.WINDOW_CODE),
                   step_s=RIPPLE_STEP_S):
    """PFD, pump and filter from a settled start at vctrl, one cycle per offset."""
    reference = [3e-9 + PERIOD * k for k in range(len(offsets))]
    feedback = [start + offset for start, offset in zip(reference, offsets)]
    stop = reference[-1] + PERIOD / 2 + 0.5e-9
    return f"""* montile pump cycles
{header_text}
.include {netlist_path}

vdd vdd 0 {{vdd}}
vss vss 0 0
ibias vdd ibias 10u
{DRIVER}
* Clocks through drivers
vref ref_source 0 pwl({clock_pwl(reference, vdd)})
vfb fb_source 0 pwl({clock_pwl(feedback, vdd)})
xdrive_ref ref_source ref vdd bench_driver
xdrive_fb fb_source fb vdd bench_driver

* Blocks under test, with an ammeter between the pump and the filter
xpfd ref fb up upb dn dnb vdd vss pfd
xpump up upb dn dnb {trim} vss vss pump_out ibias vdd vss chargepump
vmeter pump_out vctrl 0
xfilter vctrl vss loopfilter

* Start settled, with both flip-flops clear, so that no start-up charge reaches the filter
.ic v(vctrl)={vctrl:.6f} v(xfilter.zero)={vctrl:.6f} v(xpfd.up_q)=0 v(xpfd.down_q)=0

* Start the bias near its diode voltage, without which the operating point of some mismatch
* seeds fails at ff_0v735_m40c
.nodeset v(ibias)={{0.5*vdd}}

{OPTIONS}
.tran {step_s:.3e} {stop:.6e}

.control
run
wrdata cycles.txt i(vmeter) v(vctrl) v(ref)
echo montile run complete
.endc
.end
"""


def cycle_results(folder, count):
    """Charge in each cycle after preset, and the reference edges."""
    table = read_table(Path(folder) / "cycles.txt", columns=6)
    t, current, vctrl, ref = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    edges = measure.edges(t, ref, ref.max() / 2, "rise", least=count)
    if edges.size != count:
        raise SimulationError(f"found {edges.size} reference edges after preset, expected {count}")
    bounds = np.concatenate((edges - PERIOD / 2, [edges[-1] + PERIOD / 2]))
    return window.cycle_charges(t, current, bounds), t, vctrl, edges


def static_offset(inputs, netlist_path, folder, vctrl, code, name="cycles"):
    """Run one sample at a trim code and return the offset at which the net charge per cycle is zero."""
    offsets = [0.0, 0.0, PROBE_OFFSET, -PROBE_OFFSET]
    deck = transient_deck(inputs.header, netlist_path, inputs.vdd, vctrl, offsets, window.trim_levels(code),
                          BALANCE_STEP_S)
    run_ngspice(deck, folder, name)
    charges, *_ = cycle_results(folder, len(offsets))

    # Skip one warm-up cycle
    return window.balance_offset(0.0, charges[1], -PROBE_OFFSET, charges[3], PROBE_OFFSET, charges[2])


def mismatch_sample(inputs, vctrl, seed, codes):
    """Balance offsets of one mismatch seed at each trim code."""
    folder = inputs.folder / "mismatch" / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / "cells_mismatch.spice"
    netlist_path.write_text(mismatch.apply(inputs.netlist, seed))
    offsets = {}
    for code in codes:
        offsets[code] = static_offset(inputs, netlist_path, folder, vctrl, code, f"cycles_code{code}")
        progress(f"seed {seed}, code {code}: balance at {offsets[code] * 1e12:.2f} ps")
    return offsets


def ripple(inputs, vctrl, offset, code):
    """vctrl ripple amplitudes at the reference and its harmonics, fb at the balance offset."""
    folder = inputs.folder / "ripple" / f"code{code}"
    cycles = 8
    deck = transient_deck(inputs.header, inputs.netlist_path, inputs.vdd, vctrl, [offset] * cycles,
                          window.trim_levels(code))
    progress(f"ripple at code {code} with fb at {offset * 1e12:.2f} ps")
    run_ngspice(deck, folder, "ripple")
    _, t, vctrl, edges = cycle_results(folder, cycles)

    # Skip the first cycles, then take whole ones
    start = edges[3] - PERIOD / 2
    return [measure.tone_amplitude(t, vctrl, n / PERIOD, start, 4 * n) for n in range(1, HARMONICS + 1)]


def oscillator_gain(inputs, usable):
    """Local oscillator gain in Hz/V at 3.0 GHz, from the oscillator's own search."""
    _, vctrl, gain = oscillator.operating_point(
        inputs.header, inputs.netlist_path, inputs.folder / "oscillator", 3.0e9, inputs.vdd, usable
    )
    progress(f"oscillator at 3.0 GHz: vctrl {vctrl:.3f} V, gain {gain / 1e9:.2f} GHz/V")
    return gain


def main():
    background()
    inputs = signoff_inputs()
    progress(f"pump bench at {inputs.corner}")

    # Feed the pump and the regulator through the bias splitter, 10 uA into each splitter
    inputs.netlist = bias_feed.with_splitter(inputs.netlist)
    inputs.netlist_path = inputs.folder / "cells_biased.spice"
    inputs.netlist_path.write_text(inputs.netlist)

    # Window and mismatch at code 6
    vctrl, up_current, down_current = window.window_table(
        inputs.header, inputs.netlist_path, inputs.folder / "window", inputs.vdd
    )
    low, high = window.window_from_table(vctrl, up_current, down_current, inputs.vdd)
    worst = window.worst_mismatch(vctrl, up_current, down_current, low, high)
    middle = float(np.interp(inputs.vdd / 2, vctrl, up_current))
    figure("window_low_v", low)
    figure("window_high_v", high)
    figure("window_mv", 1000 * (high - low))
    figure("mismatch_pct", 100 * abs(worst))
    figure("window_current_ua", 1e6 * middle)

    # Presets
    voltages, resistance, supply_off = measure_presets(inputs, inputs.folder / "presets")
    for zone in ("mid", "low", "high"):
        figure(f"preset_{zone}_v", voltages[zone])
    figure("preset_ohm", max(resistance.values()))
    figure("idle_supply_ua", 1e6 * supply_off)

    # Usable window within the regulator's input range, and the preset zones in it
    usable, _ = oscillator.usable_window(
        inputs.header, inputs.netlist_path, inputs.folder / "usable", inputs.vdd, pump_window=(low, high)
    )
    zones = window.zone_edges(*usable)
    for zone, (start, stop) in zones.items():
        progress(f"preset {zone} zone {start:.3f} to {stop:.3f} V, preset at {voltages[zone]:.3f} V")
    figure("usable_low_v", usable[0])
    figure("usable_high_v", usable[1])
    figure("preset_zone_misses", window.preset_zone_misses(usable[0], usable[1], voltages))

    # Current at every code at the mid preset
    vmid = voltages["mid"]
    up, down = code_currents(inputs, inputs.folder / "codes", vmid)
    mean = (up + down) / 2
    for code in range(16):
        figure(f"current_code{code}_ua", 1e6 * mean[code])
    figure("code_mismatch_pct", 100 * float(np.max(np.abs(up - down) / mean)))
    ideal = (np.arange(16) + 4) * 2.5e-6
    figure("code_gain_error_pct", 100 * float(np.max(np.abs(mean / ideal - 1))))

    # Static phase error at the mid preset over the mismatch seeds at each code, and the ripple
    # at each code's balance offset, two runs at a time
    codes = trim_codes.CODES
    with ThreadPoolExecutor(max_workers=2) as pool:
        nominal_runs = {code: pool.submit(static_offset, inputs, inputs.netlist_path,
                                          inputs.folder / "nominal" / f"code{code}", vmid, code) for code in codes}
        first_seed, *other_seeds = SEEDS
        sample_runs = [pool.submit(mismatch_sample, inputs, vmid, first_seed, codes)]

        # Queue the ripple runs ahead of the other seeds, since each takes two balance runs' time
        nominal = {code: run.result() for code, run in nominal_runs.items()}
        ripple_runs = {code: pool.submit(ripple, inputs, vmid, nominal[code], code) for code in codes}
        sample_runs += [pool.submit(mismatch_sample, inputs, vmid, seed, codes) for seed in other_seeds]
        samples = [run.result() for run in sample_runs]
        ripples = {code: run.result() for code, run in ripple_runs.items()}
    errors = {code: float(np.max(np.abs([sample[code] for sample in samples]))) for code in codes}
    for code in codes:
        figure(f"static_nominal_code{code}_ps", 1e12 * nominal[code])
        figure(f"static_error_code{code}_ps", 1e12 * errors[code])
        figure(f"static_sigma_code{code}_ps", 1e12 * float(np.std([sample[code] for sample in samples])))
    worst_code, worst_error = trim_codes.largest(errors)
    figure("static_nominal_ps", 1e12 * nominal[window.WINDOW_CODE])
    figure("static_error_ps", 1e12 * worst_error)
    figure("static_error_worst_code", worst_code)

    # Reference spur from the ripple and the oscillator's gain
    gain = oscillator_gain(inputs, usable)
    spurs = {}
    for code in codes:
        amplitudes = ripples[code]
        weights = [amplitude / n for n, amplitude in enumerate(amplitudes, start=1)]
        worst_harmonic = int(np.argmax(weights)) + 1
        spurs[code] = measure.spur_dbc(amplitudes[worst_harmonic - 1], gain, worst_harmonic / PERIOD)
        figure(f"ripple_code{code}_uv", 1e6 * amplitudes[0])
        figure(f"spur_code{code}_dbc", spurs[code])
    worst_code, worst_spur = trim_codes.largest(spurs)
    figure("spur_dbc", worst_spur)
    figure("spur_worst_code", worst_code)
    progress("pump bench done")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, oscillator.TuningError, bias_feed.BiasFeedError,
            trim_codes.TrimCodeError) as error:
        progress(f"failed: {error}")
        sys.exit(1)
