"""Logic bench around the plant"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from montile.spice import background  # noqa: E402
from tb.logic import simulate  # noqa: E402

CASES = ROOT / "tb" / "logic" / "cases.py"
RESET_FIGURE = re.compile(r"^reset_unknowns = (\d+)\s*$", re.MULTILINE)
SPACING_FIGURE = "fb_ref_fall_spacing_ps"


def case_names():
    """Every case that the cases module defines, in its order."""
    names = re.findall(r"^@bench_case\s*\nasync def (\w+)\(", CASES.read_text(), re.MULTILINE)
    if not names:
        raise simulate.SimulationError(f"no cases found in {CASES}")
    return names


def reset_unknowns():
    """Run the logic's reset test in Icarus and read its count of unknown outputs, or None."""
    print("running make logic-reset", flush=True)
    result = subprocess.run(["make", "-s", "logic-reset"], cwd=ROOT, capture_output=True, text=True)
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
        records = simulate.run("tb.logic.cases", folder / "cases")
    except simulate.SimulationError as error:
        crashed = error
        print(f"logic bench: {error}".replace("=", ":"), flush=True)
        records = simulate.read_results(folder / "cases" / "results.jsonl") if (folder / "cases" / "results.jsonl").is_file() else []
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

    unknowns = reset_unknowns()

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
