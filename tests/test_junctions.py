"""Junction areas on every device"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlist"
CELLS = ["bias", "pfd", "chargepump", "loopfilter", "regulator", "ring", "divider", "sampler", "buffer"]
# Allow a device line that starts inside a quote, as where a Python bench builds one
DEVICE = re.compile(r"(?:^|['\"])\s*[NnMm]\w*\s.*\b[np]mos_lvt\b", re.IGNORECASE)
JUNCTION = ("asej=", "adej=", "psej=", "pdej=")


def logical_lines(text):
    """Join SPICE continuation lines onto the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def bare_devices(text):
    """Device lines that lack any of the four junction parameters."""
    return [
        line.strip()
        for line in logical_lines(text)
        if DEVICE.search(line) and not all(name in line.lower() for name in JUNCTION)
    ]


def test_bare_device_is_found():
    text = "N1 d g s b nmos_lvt l=20n nfin=2 nf=1 asej=1 adej=1\n+ psej=1\n"
    assert bare_devices(text) == ["N1 d g s b nmos_lvt l=20n nfin=2 nf=1 asej=1 adej=1  psej=1"]


def test_quoted_bare_device_is_found():
    text = 'lines.append(f"Nn y a 0 0 nmos_lvt l=20n nfin={fins} nf=1")\n    "Np y a vdd vdd pmos_lvt l=20n nfin=2 nf=1",\n'
    assert len(bare_devices(text)) == 2


def test_continued_device_passes():
    text = "N1 d g s b pmos_lvt l=20n nfin=2 nf=1 asej=1 adej=1\n+ psej=1 pdej=1\n"
    assert bare_devices(text) == []


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_devices_carry_junctions(cell):
    path = NETLISTS / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make netlists"
    text = path.read_text()
    print(f"checking {path.name}")
    assert bare_devices(text) == []


def test_netlists_hold_devices():
    count = sum(
        1 for cell in CELLS for line in logical_lines((NETLISTS / f"{cell}.spice").read_text()) if DEVICE.match(line)
    )
    assert count > 100


@pytest.mark.parametrize(
    "path",
    sorted(p for folder in ("benches", "montile", "spice") for p in (ROOT / folder).rglob("*") if p.suffix in {".sp", ".py"}),
    ids=lambda p: str(p.relative_to(ROOT)),
)
def test_bench_devices_carry_junctions(path):
    assert bare_devices(path.read_text()) == []
