"""Closed loop on transistors"""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from montile import lock, loop, measure, oscillator, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DIVIDE = 12
F_TARGET = DIVIDE * loop.F_REF
START_LEAD_S = 120e-12
RUN_S = 120e-9
PROBE_S = 6e-9
TUNE_DIVIDE = 15
TUNE_S = 6.5e-9
TUNE_FROM_S = 1.5e-9
TUNE_TOLERANCE = 2e-4
TUNE_TRIES = 3
STEP_TRIES = 3

STIMULUS = """
* Bench drivers on their own supply, so that the core's power is the IP's
vdrive vdrive 0 {{vdd}}
.subckt drive_inverter a y vp vn
Np y a vp vp pmos_lvt l=20n nfin=4 nf=1 asej={{1*34n*4*27n}} adej={{1*34n*4*27n}} psej={{1*68n+1*4*27n}} pdej={{1*68n+1*4*27n}}
Nn y a vn vn nmos_lvt l=20n nfin=4 nf=1 asej={{1*34n*4*27n}} adej={{1*34n*4*27n}} psej={{1*68n+1*4*27n}} pdej={{1*68n+1*4*27n}}
.ends drive_inverter

* Reference through two inverters
vref_source ref_source 0 pulse(0 {{vdd}} {ref_delay} 20p 20p 1.98n 4n)
xref1 ref_source ref_bar vdrive 0 drive_inverter
xref2 ref_bar ref vdrive 0 drive_inverter
cref_wire ref 0 {{0.15f*cap_spread}}

* Static codes through 1 kOhm, as from the logic's output stages
{codes}

* Supply and bias
vdd vdd 0 {{vdd}}
ibias vdd ibias 10u

xcore ref ibias band2 band1 band0 trim3 trim2 trim1 trim0 preset1 preset0
+ n_prog3 n_prog2 n_prog1 n_prog0 fb late vctrl vreg ck spine_near spine_far vdd 0 montile_core

.ic v(vctrl)={vctrl} v(xcore.xfilter.zero)={vctrl} v(vreg)={vctrl}

* Start the PFD idle, without which the operating point fails at the fast and cold corner
.nodeset v(xcore.up)=0 v(xcore.dn)=0 v(xcore.upb)={{vdd}} v(xcore.dnb)={{vdd}}
* Tie every node to ground through 10 GOhm, so that the dynamic nodes of the divider and
* PFD have a DC path; the 70 pA this leaks is far below any device's current
.option klu method=gear maxord=2 chgtol=1e-16 rshunt=1e10
.save v(ref) v(fb) v(vctrl) v(ck) v(late) i(vdd)
.control
tran 1p {stop} 0 {max_step}
wrdata {table} v(ref) v(fb) v(vctrl) i(vdd) v(ck)
echo montile run complete
.endc
.end
"""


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


def deck(inputs, band, trim, vctrl, ref_delay, stop, table, divide=DIVIDE, max_step=1.0 / F_TARGET / 50):
    body = STIMULUS.format(
        codes=code_lines(band, trim, divide, 0),
        ref_delay=ref_delay,
        vctrl=vctrl,
        stop=stop,
        max_step=max_step,
        table=table,
    )
    core = (ROOT / "spice" / "montile_core.sp").read_text()
    return f"* montile loop at {inputs.corner}\n.include {inputs.header_path}\n.include {inputs.netlist_path}\n{core}\n{body}"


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


def main():
    inputs = spice.signoff_inputs()
    folder = inputs.folder
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # Operating point from the oscillator's own runs
    usable, _, _ = oscillator.usable_window(inputs.header, inputs.netlist_path, folder / "window", inputs.vdd)
    band, vctrl, gain = oscillator.operating_point(
        inputs.header, inputs.netlist_path, folder / "oscillator", F_TARGET, inputs.vdd, usable
    )
    trim = preset_code(gain, inputs.res_spread, inputs.cap_spread)
    spice.progress(f"band {band}, vctrl {vctrl:.3f} V, gain {gain / 1e9:.2f} GHz/V, trim {trim}")

    # Trim the preset vctrl on the loop's own loads, before any feedback edge
    for attempt in range(TUNE_TRIES):
        tune_table = folder / "tune.txt"
        run_with_retry(
            lambda step: deck(inputs, band, trim, vctrl, 1.0, TUNE_S, tune_table, TUNE_DIVIDE, step),
            folder,
            f"tune{attempt}",
        )
        data = spice.read_table(tune_table)
        first_fb = measure.edges(data[:, 0], data[:, 3], inputs.vdd / 2, least=1)[0]
        ck_edges = measure.edges(data[:, 8], data[:, 9], inputs.vdd / 2)
        ck_edges = ck_edges[(ck_edges > TUNE_FROM_S) & (ck_edges < first_fb)]
        frequency = measure.frequency(ck_edges)
        error = frequency / F_TARGET - 1
        spice.progress(f"preset {vctrl:.4f} V gives {frequency / 1e9:.4f} GHz ({error * 100:+.3f} %)")
        if abs(error) < TUNE_TOLERANCE:
            break
        vctrl += (F_TARGET - frequency) / gain
    else:
        raise spice.SimulationError(f"preset vctrl still {error * 100:+.3f} % off after {TUNE_TRIES} runs")

    # Find the first feedback edge with the reference held low
    probe_table = folder / "probe.txt"
    run_with_retry(lambda step: deck(inputs, band, trim, vctrl, 1.0, PROBE_S, probe_table, max_step=step), folder, "probe")
    data = spice.read_table(probe_table)
    first_fb = measure.edges(data[:, 0], data[:, 3], inputs.vdd / 2, least=1)[0]
    spice.progress(f"first feedback edge at {first_fb * 1e9:.3f} ns")

    # Lead the first feedback edge by the start error
    table = folder / "loop.txt"
    ref_delay = first_fb - START_LEAD_S - 10e-12
    run_with_retry(lambda step: deck(inputs, band, trim, vctrl, ref_delay, RUN_S, table, max_step=step), folder, "loop")
    data = spice.read_table(table)
    t = data[:, 0]
    ref_edges = measure.edges(t, data[:, 1], inputs.vdd / 2)
    fb_edges = measure.edges(t, data[:, 3], inputs.vdd / 2)
    result = lock.analyse(ref_edges, fb_edges)

    # Power over the locked cycles
    t1 = ref_edges[-1]
    t0 = ref_edges[-1 - lock.LAST_CYCLES]
    power = measure.average_power(t, -data[:, 7], inputs.vdd, t0, t1) + 10e-6 * inputs.vdd
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_before

    spice.figure("start_error_ps", abs(result.start_error_s) * 1e12)
    spice.figure("phase_error_ps", result.phase_error_s * 1e12)
    spice.figure("settle_ns", result.settle_s * 1e9 if np.isfinite(result.settle_s) else RUN_S * 1e9)
    spice.figure("power_mw", power * 1e3)
    spice.figure("fb_mhz", measure.frequency(fb_edges[-lock.LAST_CYCLES:]) / 1e6)
    spice.figure("trim_code", trim)
    spice.figure("cpu_s", cpu)


if __name__ == "__main__":
    main()
