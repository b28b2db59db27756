"""ngspice runs"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
COMPLETE = "montile run complete"

# Lines in an ngspice log that void a run
FATAL = re.compile(
    r"(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
    r"transient solution failed|singular matrix|no such vector|"
    r"could not find a valid modelname|unknown subckt",
    re.IGNORECASE,
)

# Log lines that mention an error but are harmless
BENIGN = re.compile(r"^\s*(warning|note)\b|reltol|abstol|error\s*=\s*", re.IGNORECASE)


class SimulationError(RuntimeError):
    """ngspice failed, stopped early, or left no usable output"""


def progress(message):
    print(f"[montile] {message}", file=sys.stderr, flush=True)


# Niceness of every bench but the loop's, whose lock run is the longest chain of runs in a
# sign-off, so that the others take the cores it leaves
BACKGROUND_NICE = 5


def background():
    """Run this bench and its simulators below the loop bench's priority."""
    os.nice(BACKGROUND_NICE)


def signoff_inputs():
    """Read the corner and the cells that signoff hands to a command bench."""
    names = {
        "header": "SIGNOFF_HEADER",
        "netlist": "SIGNOFF_NETLIST",
        "folder": "SIGNOFF_DIR",
        "corner": "SIGNOFF_CORNER",
        "vdd": "SIGNOFF_VDD",
        "temp": "SIGNOFF_TEMP",
    }
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")

    header_path = Path(os.environ["SIGNOFF_HEADER"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header_path, netlist_path):
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"missing or empty input {path}")

    # Read both files, so that a missing cell fails here
    header = header_path.read_text()
    netlist = netlist_path.read_text()
    if ".subckt" not in netlist.lower():
        raise SimulationError(f"{netlist_path} holds no subcircuit")

    seed = os.environ.get("SIGNOFF_SEED") or "1"
    return SimpleNamespace(
        header=header,
        header_path=header_path,
        netlist=netlist,
        netlist_path=netlist_path,
        folder=Path(os.environ["SIGNOFF_DIR"]),
        corner=os.environ["SIGNOFF_CORNER"],
        process=os.environ.get("SIGNOFF_PROCESS", ""),
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        res_spread=float(os.environ.get("SIGNOFF_RES_SPREAD", "1")),
        cap_spread=float(os.environ.get("SIGNOFF_CAP_SPREAD", "1")),
        seed=int(seed),
    )


def check_log(log, name="run"):
    """Raise when a log shows an error or lacks the completion line."""
    for line in log.splitlines():
        if FATAL.search(line) and not BENIGN.search(line):
            raise SimulationError(f"{name}: ngspice said: {line.strip()}")
    if COMPLETE not in log:
        raise SimulationError(f"{name}: the run stopped before its end (no '{COMPLETE}')")


def run_ngspice(deck, folder, name="run", timeout_s=3600):
    """Write deck to folder/name.sp, run ngspice in batch there, return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)

    # Keep signoff's start-up file where it set one
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        environment["SPICE_USERINIT_DIR"] = str(ROOT / "build" / "spice")
        if not (ROOT / "build" / "spice" / ".spiceinit").is_file():
            raise SimulationError("build/spice/.spiceinit is missing: run make spiceinit")

    progress(f"ngspice {deck_path}")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=timeout_s,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout_s} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {folder / name}.log")
    check_log(log, name)
    return log


def read_table(path, columns=None):
    """Read an ngspice wrdata file into an array, one column a value."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"missing or empty table {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"garbled table {path}: {error}") from error
    if data.shape[0] < 2:
        raise SimulationError(f"table {path} has fewer than two rows")
    if columns is not None and data.shape[1] != columns:
        raise SimulationError(f"table {path} has {data.shape[1]} columns, not {columns}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"table {path} holds a value that is not finite")
    return data


def figure(name, value):
    """Print one figure for signoff as name = value."""
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise ValueError(f"bad figure name {name!r}")
    value = float(value)
    if not math.isfinite(value):
        raise SimulationError(f"figure {name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)
