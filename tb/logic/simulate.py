"""Build the logic and run cocotb cases on it in Icarus"""

import json
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOP = "montile_logic"
BENCH_TOP = "logic_bench_top"

# Variable that names the results files whose fb edge spacing records the summary case reads
SPACING_FROM = "MONTILE_SPACING_FROM"


class SimulationError(RuntimeError):
    """A build or a simulation that did not finish"""


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == TOP for path in files):
        raise SimulationError(f"no rtl/{TOP}.sv")
    return files + [Path(__file__).with_name(f"{BENCH_TOP}.sv")]


def build(folder, runner=None, again=True):
    """Build the bench top with the logic in folder/build; the build folder.

    With again False, a build that is newer than every source is kept as it is, though the
    runner still takes the build's settings, which its test step needs.
    """
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Build with femtosecond precision, since the plant's edges are placed to 1 fs
    runner = runner or get_runner("icarus")
    if again:
        print(f"building {BENCH_TOP} with {TOP} in {folder / 'build'}", flush=True)
    try:
        runner.build(sources=sources(), hdl_toplevel=BENCH_TOP, build_dir=folder / "build", timescale=("1ps", "1fs"),
                     build_args=["-g2012"], always=again, log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        raise SimulationError(f"the logic did not build: {error} (see {folder / 'build.log'})") from error
    return folder / "build"


def run(module, folder, cases=None, environment=None, build_dir=None):
    """Run the cocotb module's cases on the logic in folder; the results' JSON records.

    Each case appends its checks and figures to results.jsonl in folder. A build that
    fails or a simulator that exits with an error raises SimulationError. A case that
    stops early leaves no done record, which the caller counts. build_dir, where given,
    holds a build to run instead of building afresh.
    """
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    if build_dir is None:
        build_dir = build(folder, runner)
    else:
        build(Path(build_dir).parent, runner, again=False)

    # Run the cases with the project on the module path
    env = dict(environment or {})
    env["MONTILE_LOGIC_RESULTS"] = str(results)

    # Apply pin writes at once rather than in a later phase of the same time step. Every
    # write of the bench comes from a timer or lies half a reference period from the edge
    # that samples it, so no race arises, and it halves the simulator callbacks.
    env["COCOTB_TRUST_INERTIAL_WRITES"] = "1"

    # Skip pytest's assertion rewriting, which cocotb applies to every module imported, numpy and
    # scipy among them, and which costs about 10 s of CPU at each start. The logic's cases and
    # the plant record their checks without assert statements.
    env["COCOTB_REWRITE_ASSERTION_FILES"] = ""

    # The runner passes its own sys.path to the simulator as PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    print(f"running {module} in Icarus, log in {folder / 'simulation.log'}", flush=True)
    follower = Follower(results)
    follower.start()
    try:
        runner.test(test_module=module, hdl_toplevel=BENCH_TOP, build_dir=build_dir, test_dir=folder,
                    testcase=cases, extra_env=env, results_xml=str(folder / "results.xml"),
                    log_file=folder / "simulation.log")
    except (SystemExit, Exception) as error:
        raise SimulationError(f"the simulation stopped: {error} (see {folder / 'simulation.log'})") from error
    finally:
        follower.finish()
    return read_results(results)


class Follower(threading.Thread):
    """Prints each case's outcome as the simulation writes it."""

    def __init__(self, path):
        super().__init__(daemon=True)
        self.path = Path(path)
        self.done = threading.Event()
        self.offset = 0

    def run(self):
        while not self.done.wait(1.0):
            self.show()
        self.show()

    def finish(self):
        self.done.set()
        self.join()

    def show(self):
        if not self.path.is_file():
            return
        with open(self.path) as file:
            file.seek(self.offset)
            text = file.read()
        end = text.rfind("\n") + 1
        self.offset += end
        for line in text[:end].splitlines():
            try:
                record = json.loads(line)
            except json.JSONDecodeError:
                continue
            # Keep "=" for figure lines, which the sign-off reads as name = value
            if "progress" in record:
                print(f"  {record['case']}: {record['progress']}".replace("=", ":"), flush=True)
            if record.get("check") and not record.get("ok"):
                print(f"  miss in {record['case']}: {record['check']} ({record['detail']})".replace("=", ":"), flush=True)
            if record.get("event") == "done":
                print(f"  {record['case']}: {record['checks']} checks, {record['failures']} failed, "
                      f"{record['cpu_s']} s of CPU", flush=True)


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"the simulation wrote no results to {path}")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            records.append(json.loads(line))
        except json.JSONDecodeError as error:
            raise SimulationError(f"{path} line {number} is garbled: {error}") from error
    return records
