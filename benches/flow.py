"""Logic flow bench"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraints.sdc"
TIMING_SCRIPT = ROOT / "flow" / "final_timing.tcl"
REROUTE_SCRIPT = ROOT / "flow" / "reroute.sh"

# Text that a rerun from routing prints when the router leaves violations
REROUTE_CAUGHT = "layout violations after rerouting"

# Liberty lists of the two corners, as the flow's configuration names them
CORNER_LIBRARIES = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
WORST_SETUP = re.compile(r"^worst slack max (\S+)\s*$", re.MULTILINE)
WORST_HOLD = re.compile(r"^worst slack min (\S+)\s*$", re.MULTILINE)
CELL_AREA = re.compile(r"^cell area (\S+) um2\s*$", re.MULTILINE)
FB_PERIOD = re.compile(r"^fb_clk period (\S+) ps\s*$", re.MULTILINE)
DRC_MARKER = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")


class FlowError(Exception):
    """A report of the flow that is missing or can't be read."""


def read_report(path):
    """Text of one report, or FlowError when it is missing."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"report {path} is missing")
    return path.read_text(errors="replace")


def only_number(pattern, text, what):
    """The one number that pattern finds in text, or FlowError."""
    found = pattern.findall(text)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one figure, found {len(found)}")
    if not re.fullmatch(NUMBER, found[0]):
        raise FlowError(f"{what}: '{found[0]}' is not a number")
    return float(found[0])


def corner_figures(text):
    """fb_clk period, worst setup slack, worst hold slack and cell area from one corner's timing report."""
    return {
        "fb_period_ps": only_number(FB_PERIOD, text, "fb_clk period"),
        "setup_slack_ps": only_number(WORST_SETUP, text, "worst setup slack"),
        "hold_slack_ps": only_number(WORST_HOLD, text, "worst hold slack"),
        "area_um2": only_number(CELL_AREA, text, "cell area"),
    }


def worst_slacks(corners):
    """Least setup and least hold slack over the corners' figures."""
    if not corners:
        raise FlowError("no corner was timed")
    setup = min(figures["setup_slack_ps"] for figures in corners.values())
    hold = min(figures["hold_slack_ps"] for figures in corners.values())
    return setup, hold


def routing_violations(reports, logs):
    """DRC markers and antenna nets that the detailed router left in one run."""
    markers = drc_markers(read_report(reports / "5_route_drc.rpt"))
    antennas = antenna_violations(read_report(logs / "5_2_route.log"))
    return markers, antennas


def drc_markers(text):
    """Count the detailed router's DRC markers in its report."""
    return len(DRC_MARKER.findall(text))


def antenna_violations(text):
    """Nets that break the antenna rule in the router's log, from its last antenna check."""
    nets = ANTENNA_COUNT.findall(text)
    if not nets:
        raise FlowError("the router's log holds no antenna check")
    if not re.fullmatch(r"\d+", nets[-1]):
        raise FlowError(f"antenna count '{nets[-1]}' is not a number")
    return int(nets[-1])


def flow_variable(name):
    """Value of one variable of the flow's configuration, split into words."""
    result = subprocess.run(
        ["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"print-{name}"],
        capture_output=True, text=True, env={**os.environ, "MONTILE_ROOT": str(ROOT)})
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{name}: ")]
    if result.returncode != 0 or len(lines) != 1:
        raise FlowError(f"the flow did not print {name} (exit {result.returncode})")
    words = lines[0].split(": ", 1)[1].split()
    if not words:
        raise FlowError(f"{name} is empty")
    return words


def time_corner(corner, results, reports):
    """Run OpenSTA on the routed layout at one corner and read its figures."""
    libraries = flow_variable(CORNER_LIBRARIES[corner])
    report = reports / f"final_timing_{corner}.rpt"
    environment = {**os.environ, "FLOW_CORNER": corner, "FLOW_RESULTS": str(results),
                   "FLOW_LIBERTY": " ".join(libraries), "FLOW_SDC": str(SDC)}
    print(f"flow bench: timing the routed layout at the {corner} corner", flush=True)
    with open(report, "w") as log:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "2", str(TIMING_SCRIPT)],
                                stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = read_report(report)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA at the {corner} corner stopped with exit {result.returncode}, see {report}")
    return corner_figures(text)


def run_script(command, work, log_path, prefix):
    """Run a flow script, passing on its step lines and keeping its output in a log."""
    work.mkdir(parents=True, exist_ok=True)
    print(f"{prefix}: running {' '.join(command)}, log in {log_path}", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)

            # Pass on the script's own steps and the flow's stages
            if line.startswith("flow: ") or line.startswith("Running "):
                print(f"{prefix}: {line.strip()}".replace("=", ":"), flush=True)
        result = process.wait()
    if result != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail).replace("=", ":"), flush=True)
        raise FlowError(f"{Path(command[1]).name} stopped with exit {result}")


def run_flow(work):
    """Run the whole flow into the work folder."""
    run_script(["bash", str(FLOW_SCRIPT), str(work)], work, work / "flow.log", "flow bench")


def rerun_from_routing(source, work):
    """Route again from the clean run's pre-route database and count what the router left."""
    for name in ("4_cts.odb", "4_cts.sdc"):
        if not (source / "results" / name).is_file():
            raise FlowError(f"the pre-route database {source / 'results' / name} is missing")
    run_script(["bash", str(REROUTE_SCRIPT), str(source), str(work)], work, work / "reroute.log", "flow rerun")
    return routing_violations(work / "reports", work / "logs")


def reroute_main(source):
    """Rerun routing from a clean run's pre-route database, failing on any violation."""
    started = time.monotonic()

    # Reroute beside the copied run, inside the same bench folder
    work = Path(source).parent / "reroute"
    try:
        markers, antennas = rerun_from_routing(Path(source), work)
    except FlowError as error:
        print(f"flow rerun: {error}".replace("=", ":"), flush=True)
        sys.exit(1)
    print(f"flow rerun: {markers} DRC markers after detailed routing, {antennas} antenna nets, "
          f"after {time.monotonic() - started:.0f} s", flush=True)
    if markers + antennas > 0:
        print(f"flow rerun: {REROUTE_CAUGHT}", flush=True)
        sys.exit(1)
    print("flow rerun: routed without violations", flush=True)


def main():
    started = time.monotonic()
    if not os.environ.get("FLOW_HOME"):
        print("flow bench: FLOW_HOME is not set", flush=True)
        sys.exit(1)
    if len(sys.argv) == 3 and sys.argv[1] == "--from-routing":
        reroute_main(sys.argv[2])
        return
    if len(sys.argv) != 1:
        print("flow bench: usage: flow.py [--from-routing RUN_FOLDER]", flush=True)
        sys.exit(1)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sim" / "flow" / "bench"))
    work = folder / "run"
    results, reports, logs = work / "results", work / "reports", work / "logs"

    try:
        # Build the layout
        run_flow(work)
        flow_seconds = time.monotonic() - started
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        flow_cpu_seconds = usage.ru_utime + usage.ru_stime
        print(f"flow bench: flow finished after {flow_seconds:.0f} s of wall and {flow_cpu_seconds:.0f} s of CPU",
              flush=True)

        # Count router and antenna violations
        markers, antennas = routing_violations(reports, logs)
        print(f"flow bench: {markers} DRC markers after detailed routing, {antennas} antenna nets", flush=True)

        # Time both corners one at a time
        corners = {corner: time_corner(corner, results, reports) for corner in CORNER_LIBRARIES}
    except FlowError as error:
        print(f"flow bench: {error}".replace("=", ":"), flush=True)
        sys.exit(1)

    for corner, figures in corners.items():
        print(f"flow bench: {corner} corner with fb_clk at {figures['fb_period_ps']:.0f} ps, "
              f"setup {figures['setup_slack_ps']:.2f} ps, hold {figures['hold_slack_ps']:.2f} ps", flush=True)
    setup, hold = worst_slacks(corners)

    # Figures
    print(f"violations = {markers + antennas}")
    print(f"setup_slack_ps = {setup:.2f}")
    print(f"hold_slack_ps = {hold:.2f}")
    print(f"area_um2 = {corners['slow']['area_um2']:.2f}")

    # Each corner's own figures
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ps = {figures['setup_slack_ps']:.2f}")
        print(f"hold_slack_{corner}_ps = {figures['hold_slack_ps']:.2f}")
        print(f"fb_period_{corner}_ps = {figures['fb_period_ps']:.2f}")
    print(f"flow_wall_s = {flow_seconds:.0f}")
    print(f"flow_cpu_s = {flow_cpu_seconds:.0f}")
    print(f"flow bench done in {time.monotonic() - started:.0f} s", flush=True)


if __name__ == "__main__":
    main()
