"""Logic bench around the plant"""

import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from montile.spice import background  # noqa: E402
from tb.logic import simulate  # noqa: E402

CASES = ROOT / "tb" / "logic" / "cases.py"
RESET_FIGURE = re.compile(r"^reset_unknowns = (\d+)\s*$", re.MULTILINE)
SPACING_FIGURE = "fb_ref_fall_spacing_ps"

# Cases run in this many simulations at once, each case in the group that names it or else in
# the last. The self-test cases take most of the time, so each has a simulation of its own.
PROCESSES = 4
GROUPS = (("selftest_trim_n6",), ("selftest_trim_n12",), ("reading_against_code_n6",))

# The summary over every case's fb edges runs last, in a simulation of its own
SUMMARY = "spacing_summary"


def case_names():
    """Every case that the cases module defines, in its order."""
    names = re.findall(r"^@bench_case\s*\nasync def (\w+)\(", CASES.read_text(), re.MULTILINE)
    if not names:
        raise simulate.SimulationError(f"no cases found in {CASES}")
    return names


def groups(names):
    """The cases of each simulation, in the cases module's order; the summary is left out."""
    unknown = {name for group in GROUPS for name in group} - set(names)
    if unknown or SUMMARY not in names:
        raise simulate.SimulationError(f"the bench's groups name cases that {CASES} lacks: {sorted(unknown or {SUMMARY})}")
    chosen = [list(group) for group in GROUPS]
    chosen.append([name for name in names if name != SUMMARY and not any(name in group for group in GROUPS)])
    return [group for group in chosen if group]


def run_cases(folder, names):
    """Run the cases in groups side by side, then the summary; every group's records, in case order.

    A group whose simulation stops keeps the records it wrote, and the error is returned with them.
    """
    build = simulate.build(folder / "cases")
    plan = groups(names)
    folders = [folder / "cases" / f"group{index}" for index in range(len(plan))]

    def run(group_folder, group):
        try:
            simulate.run("tb.logic.cases", group_folder, cases=group, build_dir=build)
            return None
        except simulate.SimulationError as error:
            return error

    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        errors = list(pool.map(run, folders, plan))

    # Summarise the spacing over every group's records
    results = [group_folder / "results.jsonl" for group_folder in folders]
    environment = {simulate.SPACING_FROM: os.pathsep.join(str(path) for path in results)}
    summary_folder = folder / "cases" / "summary"
    try:
        simulate.run("tb.logic.cases", summary_folder, cases=[SUMMARY], environment=environment, build_dir=build)
    except simulate.SimulationError as error:
        errors.append(error)
    records = []
    for path in results + [summary_folder / "results.jsonl"]:
        if path.is_file():
            records += simulate.read_results(path)
    return records, [error for error in errors if error is not None]


def reset_unknowns(folder):
    """Run the logic's reset test in Icarus in folder and read its count of unknown outputs, or None."""
    print(f"running make logic-reset in {folder}", flush=True)
    result = subprocess.run(["make", "-s", "logic-reset", f"RESET_DIR={folder}"], cwd=ROOT, capture_output=True,
                            text=True)
    found = RESET_FIGURE.findall(result.stdout)
    if result.returncode != 0 or len(found) != 1:
        print(f"the reset test did not run to its figure (exit {result.returncode}):", flush=True)
        print((result.stdout + result.stderr)[-2000:].replace("=", ":"), flush=True)
        return None
    return int(found[0])


def main():
    started = time.monotonic()
    background()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sim" / "logicbench" / "bench"))
    names = case_names()
    print(f"logic bench: {len(names)} cases in {folder}", flush=True)

    # Run every case, then tally the checks of each
    crashed = None
    try:
        records, errors = run_cases(folder, names)
    except simulate.SimulationError as error:
        records, errors = [], [error]
    for error in errors:
        crashed = error
        print(f"logic bench: {error}".replace("=", ":"), flush=True)
    done = {record["case"]: record for record in records if record.get("event") == "done"}
    figures = {record["figure"]: record["value"] for record in records if "figure" in record}
    misses = [record for record in records if "check" in record and not record["ok"]]
    checks = sum(record["checks"] for record in done.values())
    failures = sum(record["failures"] for record in done.values())

    # A case that did not finish counts as a failed check
    unfinished = [name for name in names if name not in done]
    checks += len(unfinished)
    failures += len(unfinished)

    # Report the cases
    print("case outcomes:", flush=True)
    for name in names:
        if name in done:
            record = done[name]
            print(f"  {name}: {record['checks']} checks, {record['failures']} failed, {record['cpu_s']} s of CPU", flush=True)
        else:
            print(f"  {name}: did not finish", flush=True)
    if misses:
        print("missed checks:", flush=True)
        for record in misses:
            print(f"  {record['case']}: {record['check']} ({record['detail']})".replace("=", ":"), flush=True)

    unknowns = reset_unknowns(folder / "reset")

    # Figures
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    if SPACING_FIGURE in figures:
        print(f"{SPACING_FIGURE} = {figures[SPACING_FIGURE]}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic bench done in {time.monotonic() - started:.0f} s, {cpu.ru_utime + cpu.ru_stime:.0f} s of CPU", flush=True)
    if crashed is not None or unknowns is None or SPACING_FIGURE not in figures:
        sys.exit(1)


if __name__ == "__main__":
    main()
