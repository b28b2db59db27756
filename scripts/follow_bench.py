"""Bench run with its progress"""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

SIGNOFF_BUILD = Path("build/signoff")

# Logs that a bench writes in each run folder: command benches and ngspice decks
LOG_NAMES = ("command.log", "run.log")

# Lines of an ngspice deck's log worth printing, beside its figures
DECK_LINE = re.compile(r"error|abort|run complete", re.I)

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")

# Figures that end a bench's output, by run, each as (key, label, unit, format)
SUMMARIES = {
    "loop": (
        ("Settling run (behavioural oscillator and divider, PFD, pump and filter on transistors)", (
            ("settle_phase_error_ps", "residual over the last 20 reference cycles", "ps", "{:.1f}"),
            ("settle_time_ns", "settled after", "ns", "{:.0f}"),
            ("release_freq_error_pct", "frequency error at release", "%", "{:+.2f}"),
            ("settle_start_error_ps", "start error", "ps", "{:+.1f}"),
            ("settled", "settled", "(1 yes, 0 no)", "{:.0f}"),
        )),
        ("Transistor run (every block on transistors, started in lock with a phase step)", (
            ("step_start_error_ps", "phase step", "ps", "{:+.1f}"),
            ("step_error_ps", "residual over the last 20 of 32 reference cycles", "ps", "{:.1f}"),
            ("count_errors", "count errors", "", "{:.0f}"),
            ("correction_sign", "correction", "(1 right, -1 wrong)", "{:.0f}"),
            ("power_mw", "power at 3.0 GHz with the spine buffer", "mW", "{:.2f}"),
        )),
        ("Model against the transistor run", (
            ("model_error_pct", "model's loop gain against the fitted one", "%", "{:.1f}"),
        )),
    ),
}


class FollowError(ValueError):
    """A bench log without the figures that its summary needs"""


def progress(message):
    print(f"[follow_bench] {message}", flush=True)


def stamp(path):
    """Identity of a file as it stands, or None."""
    try:
        status = path.stat()
    except FileNotFoundError:
        return None
    return status.st_ino, status.st_mtime_ns, status.st_size


class LogFollower:
    """Prints the lines that the logs of one bench's run folders gain."""

    def __init__(self, bench_folder, corner, write=None):
        self.bench_folder = Path(bench_folder)
        self.corner = corner
        self.write = write or (lambda line: print(line, flush=True))
        self.offsets = {}
        self.partial = {}

        # Note the logs of an earlier run, which signoff empties before it starts
        self.stale = {path: stamp(path) for path in self.logs()}

    def logs(self):
        if not self.bench_folder.is_dir():
            return []
        return sorted(path for name in LOG_NAMES for path in self.bench_folder.glob(f"{self.corner}*/{name}"))

    def prefix(self, path):
        folder = path.parent.name
        return "" if folder == self.corner else f"{folder}: "

    def poll(self, final=False):
        """Print the complete lines that every current log has gained, and the rest too when final."""
        for path in self.logs():
            if path in self.stale and stamp(path) == self.stale[path]:
                continue
            self.stale.pop(path, None)
            try:
                with open(path, "rb") as handle:
                    handle.seek(self.offsets.get(path, 0))
                    data = handle.read()
            except FileNotFoundError:
                continue
            self.offsets[path] = self.offsets.get(path, 0) + len(data)
            text = self.partial.pop(path, "") + data.decode(errors="replace")
            lines = text.split("\n")
            rest = lines.pop()
            if rest and final:
                lines.append(rest)
            elif rest:
                self.partial[path] = rest
            for line in lines:
                line = line.rstrip("\r")
                if shown(path, line):
                    self.write(self.prefix(path) + line)

    def main_log(self):
        path = self.bench_folder / self.corner / "command.log"
        return path if path.is_file() else None


def shown(path, line):
    """Every line of a command bench's log but blank ones, and an ngspice log's figures and errors."""
    if not line.strip():
        return False
    if path.name == "command.log":
        return True
    return bool(FIGURE_LINE.match(line) or DECK_LINE.search(line))


def log_figures(text):
    """Every 'name = value' line of a log, the last one of each name."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line)
        if found:
            figures[found.group(1)] = found.group(2)
    return figures


def summary_lines(bench, text):
    """The summary of a bench's figures, run by run, or FollowError for a figure that is missing or garbled."""
    figures = log_figures(text)
    lines, missing = [], []
    for run, entries in SUMMARIES.get(bench, ()):
        cells = []
        for key, label, unit, form in entries:
            if key not in figures:
                missing.append(key)
                continue
            try:
                value = float(figures[key])
            except ValueError:
                raise FollowError(f"{key} is {figures[key]!r}, not a number") from None
            cells.append(f"{label} {form.format(value)}{' ' + unit if unit else ''}")
        lines.append(f"{run}: " + ", ".join(cells))
    if missing:
        raise FollowError(f"the bench printed no {', '.join(missing)}")
    return lines


def run(arguments):
    """Start signoff sim, follow its bench's log and return signoff's exit status."""
    out = arguments.out or SIGNOFF_BUILD / Path(arguments.config).stem
    follower = LogFollower(out / "spec" / arguments.bench, arguments.corner)
    command = ["signoff", "sim", arguments.config, arguments.bench, "--corner", arguments.corner]
    if arguments.out:
        command += ["--out", str(arguments.out)]
    if arguments.jobs:
        command += ["-j", str(arguments.jobs)]
    progress(" ".join(command))
    progress(f"following {out / 'spec' / arguments.bench / arguments.corner}*/ ({' or '.join(LOG_NAMES)})")

    # Poll the logs while signoff runs, and once more after it ends
    started = time.monotonic()
    process = subprocess.Popen(command)
    while process.poll() is None:
        follower.poll()
        time.sleep(arguments.interval)
    follower.poll(final=True)
    status = process.returncode
    progress(f"signoff sim ended with status {status} after {time.monotonic() - started:.0f} s")

    # End with the bench's figures, run by run
    if arguments.bench not in SUMMARIES:
        return status
    log = follower.main_log()
    if log is None:
        progress(f"no log {out / 'spec' / arguments.bench / arguments.corner / 'command.log'}, so no figures")
        return status or 1
    try:
        lines = summary_lines(arguments.bench, log.read_text(errors="replace"))
    except FollowError as error:
        progress(f"{log}: {error}")
        return status or 1
    print(f"\n{arguments.bench} at {arguments.corner}, from {log}:", flush=True)
    for line in lines:
        print(f"  {line}", flush=True)
    return status


def main():
    parser = argparse.ArgumentParser(description="Run one bench at one corner with signoff sim and print its "
                                                 "log as it grows")
    parser.add_argument("config", help="signoff configuration, such as signoff/montile.toml")
    parser.add_argument("bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, help=f"signoff's folder for logs and reports (default {SIGNOFF_BUILD}/NAME)")
    parser.add_argument("-j", "--jobs", type=int)
    parser.add_argument("--interval", type=float, default=1.0, help="seconds between looks at the logs")
    arguments = parser.parse_args()
    sys.exit(run(arguments))


if __name__ == "__main__":
    main()
