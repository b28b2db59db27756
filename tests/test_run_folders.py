"""Benches keep to their run folders"""

import ast
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PLANTED = ROOT / "tests" / "cases" / "bench_store.py"

# The ngspice start-up file that make spiceinit writes and every run reads
ALLOWED = {("build", "spice"), ("build", "spice", ".spiceinit")}

# Functions that take a path as their first argument
PATH_CALLS = {"Path", "open", "join", "mkdir", "makedirs"}


def bench_scripts():
    """Python scripts that signoff runs as command benches, from the configurations."""
    scripts = set()
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        if config.name.endswith(".limits.toml"):
            continue
        for bench in tomllib.loads(config.read_text()).get("bench", []):
            words = bench.get("command", "").split()
            scripts.update(ROOT / word for word in words if word.endswith(".py"))
    if not scripts:
        raise AssertionError("no command bench found in signoff/*.toml")
    return sorted(scripts)


def scanned_files():
    """Every command bench, the package that they import and the logic's campaign."""
    files = bench_scripts() + sorted((ROOT / "montile").glob("*.py")) + sorted((ROOT / "tb" / "logic").glob("*.py"))
    missing = [path for path in files if not path.is_file()]
    if missing:
        raise AssertionError(f"missing bench sources: {missing}")
    return files


def root_names(tree):
    """Names bound to the project's root: assignments whose value reads __file__ or the working folder."""
    names = {"ROOT"}
    for node in ast.walk(tree):
        if isinstance(node, ast.Assign):
            text = ast.unparse(node.value)
            if "__file__" in text or "cwd()" in text or "getcwd()" in text:
                names.update(target.id for target in node.targets if isinstance(target, ast.Name))
    return names


def path_parts(node):
    """The parts of a path built with / as a list of nodes, leftmost first."""
    if isinstance(node, ast.BinOp) and isinstance(node.op, ast.Div):
        return path_parts(node.left) + [node.right]
    return [node]


def constant_words(nodes):
    """The path words of leading string constants, split at slashes."""
    words = []
    for node in nodes:
        if not (isinstance(node, ast.Constant) and isinstance(node.value, str)):
            break
        words += [word for word in node.value.split("/") if word]
    return tuple(words)


def is_root(node, names):
    """A node that names the project's root, including montile.spice.ROOT and Path.cwd()."""
    if isinstance(node, ast.Name):
        return node.id in names
    if isinstance(node, ast.Attribute):
        return node.attr == "ROOT"
    text = ast.unparse(node)
    return "__file__" in text or "cwd()" in text or "getcwd()" in text


def into_build(words):
    """A path below the root that enters build/, other than the allowed start-up file."""
    return bool(words) and words[0] == "build" and tuple(words[:3]) not in ALLOWED and tuple(words) not in ALLOWED


def run_folder_defaults(tree):
    """Nodes that are the default of os.environ.get("SIGNOFF_DIR", ...), a folder for runs by hand."""
    defaults = set()
    for node in ast.walk(tree):
        if (isinstance(node, ast.Call) and ast.unparse(node.func).endswith("environ.get") and len(node.args) == 2
                and isinstance(node.args[0], ast.Constant) and node.args[0].value == "SIGNOFF_DIR"):
            defaults.update(id(inner) for inner in ast.walk(node.args[1]))
    return defaults


def stray_paths(source, name="source"):
    """Lines of a Python source that build a path from the project's root into build/."""
    tree = ast.parse(source, name)
    names = root_names(tree)
    exempt = run_folder_defaults(tree)

    # Judge each chain of / whole, not its shorter heads
    exempt.update(id(node.left) for node in ast.walk(tree) if isinstance(node, ast.BinOp) and isinstance(node.op, ast.Div))
    found = []
    for node in ast.walk(tree):
        if id(node) in exempt:
            continue

        # ROOT / "build" / ...
        if isinstance(node, ast.BinOp) and isinstance(node.op, ast.Div):
            parts = path_parts(node)
            if is_root(parts[0], names) and into_build(constant_words(parts[1:])):
                found.append((node.lineno, ast.unparse(node)))
            elif into_build(constant_words(parts[:1])) and len(parts) > 1:
                found.append((node.lineno, ast.unparse(node)))

        # Path("build/..."), open("build/..."), os.path.join(ROOT, "build", ...)
        if isinstance(node, ast.Call) and node.args:
            function = ast.unparse(node.func).split(".")[-1]
            if function in PATH_CALLS:
                if into_build(constant_words(node.args[:1])):
                    found.append((node.lineno, ast.unparse(node)))
                elif is_root(node.args[0], names) and into_build(constant_words(node.args[1:])):
                    found.append((node.lineno, ast.unparse(node)))

        # f"{ROOT}/build/..."
        if isinstance(node, ast.JoinedStr) and len(node.values) > 1:
            first, rest = node.values[0], node.values[1]
            if (isinstance(first, ast.FormattedValue) and is_root(first.value, names)
                    and isinstance(rest, ast.Constant) and into_build(constant_words([rest]))):
                found.append((node.lineno, ast.unparse(node)))
    return sorted(set(found))


def test_no_bench_source_builds_a_path_into_build():
    files = scanned_files()
    print(f"run folders: scanning {len(files)} bench sources for paths from the root into build/")
    found = {}
    for path in files:
        lines = stray_paths(path.read_text(), str(path))
        if lines:
            found[str(path.relative_to(ROOT))] = lines
    assert not found, f"paths into build/ outside the run folder: {found}"


def test_scan_finds_the_planted_store():
    print("run folders: the planted bench that writes build/shared")
    lines = stray_paths(PLANTED.read_text(), str(PLANTED))
    assert any("'shared'" in text for _, text in lines), lines


@pytest.mark.parametrize("source", [
    'from pathlib import Path\nROOT = Path(__file__).parent\nSTORE = ROOT / "build" / "shared"\n',
    'import os\nfrom montile import spice\nstore = os.path.join(spice.ROOT, "build", "shared")\n',
    'from pathlib import Path\nrecord = Path("build/shared/range.json")\n',
    'from pathlib import Path\nROOT = Path.cwd()\nrecord = f"{ROOT}/build/shared/range.json"\n',
    'from pathlib import Path\nROOT = Path(__file__).parent\nlog = ROOT / "build/sim/other/run.log"\n',
])
def test_scan_finds_each_form_of_a_store(source):
    print(f"run folders: scan of {source.splitlines()[-1]!r}")
    assert stray_paths(source)


@pytest.mark.parametrize("source", [
    'from pathlib import Path\nROOT = Path(__file__).parent\nINIT = ROOT / "build" / "spice" / ".spiceinit"\n',
    'import os\nfrom pathlib import Path\nROOT = Path(__file__).parent\n'
    'folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sim" / "bench"))\n',
    'from pathlib import Path\ndef run(folder):\n    return Path(folder) / "build" / "top"\n',
])
def test_scan_passes_the_run_folder_and_the_start_up_file(source):
    print(f"run folders: scan passes {source.splitlines()[-1].strip()!r}")
    assert not stray_paths(source)


# Run a bench in a copy of the project and look for files outside its run folder

DRIVER = """
import sys
from pathlib import Path
sys.path.insert(0, str(Path.cwd()))
from montile import characterise
from montile.spice import signoff_inputs
inputs = signoff_inputs()
print("reset and delay", characterise.pfd(inputs, inputs.folder / "pfd"))
"""

HEADER = """* tt_0v70_25c temp=25
.include {pdk}/asap7/models/ngspice/7nm_TT.pm
.option seed=1 method=trap
.temp 25
.param vdd=0.7
.param res_spread=1.0
.param cap_spread=1.0
"""


def project_copy(base):
    """The package, the benches and the start-up file in a fresh folder, as a bench sees the project."""
    project = base / "project"
    for folder in ("montile", "benches", "tb"):
        shutil.copytree(ROOT / folder, project / folder, ignore=shutil.ignore_patterns("__pycache__"))
    start_up = ROOT / "build" / "spice" / ".spiceinit"
    if not start_up.is_file():
        raise AssertionError("build/spice/.spiceinit is missing: run make spiceinit")
    (project / "build" / "spice").mkdir(parents=True)
    shutil.copy(start_up, project / "build" / "spice" / ".spiceinit")
    return project


def signoff_cells(base):
    """Every leaf netlist with its subcircuit lines, as signoff hands them to a bench."""
    leaves = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    if not leaves:
        raise AssertionError("build/netlist holds no netlist: run make netlists")
    text = "\n".join(re.sub(r"^\*\*\.(subckt|ends)", r".\1", leaf.read_text(), flags=re.M) for leaf in leaves)
    path = base / "inputs" / "cells.spice"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    (base / "inputs" / "header.sp").write_text(HEADER.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")))
    return path


def snapshot(folder):
    """Every file below folder with its size and time, leaving out Python's byte code."""
    return {path: (path.stat().st_size, path.stat().st_mtime_ns) for path in folder.rglob("*")
            if path.is_file() and "__pycache__" not in path.parts}


def strays(base, script):
    """Run a bench script in a project copy; files that it left outside its run folder."""
    project = project_copy(base)
    cells = signoff_cells(base)
    run = base / "run"
    target = project / "benches" / Path(script).name
    shutil.copy(script, target)
    before = snapshot(base)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.pop("SPICE_USERINIT_DIR", None)
    environment.update({"SIGNOFF_HEADER": str(base / "inputs" / "header.sp"), "SIGNOFF_NETLIST": str(cells),
                        "SIGNOFF_DIR": str(run), "SIGNOFF_CORNER": "tt_0v70_25c", "SIGNOFF_VDD": "0.7",
                        "SIGNOFF_TEMP": "25", "PYTHONDONTWRITEBYTECODE": "1"})
    run.mkdir()
    result = subprocess.run([sys.executable, str(target)], cwd=project, env=environment, capture_output=True,
                            text=True, timeout=600)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr[-2000:]
    after = snapshot(base)
    changed = [path for path, stamp in after.items() if before.get(path) != stamp and path != target]
    return sorted(str(path.relative_to(base)) for path in changed if run not in path.parents)


def test_a_bench_run_writes_only_in_its_run_folder(tmp_path):
    print("run folders: the PFD's characterisation in a project copy")
    script = tmp_path / "driver.py"
    script.write_text(DRIVER)
    assert strays(tmp_path / "copy", script) == []


def test_a_run_finds_the_planted_store(tmp_path):
    print("run folders: the planted bench in a project copy")
    found = strays(tmp_path, PLANTED)
    assert found == ["project/build/shared/window.json"], found
