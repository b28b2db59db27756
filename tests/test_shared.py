"""Results shared by the benches at one corner"""

import json
import threading
import time
from pathlib import Path

import pytest

from montile import shared

NETLIST = """* cells
.param spread=1
.subckt ring vreg ck vdd vss
N1 ck vreg vdd vdd pmos_lvt l=20n nfin=4
xload ck vss load
.ends
.subckt load a b
C1 a b 10.6f
.ends
.subckt regulator vctrl vreg vdd vss
N2 vreg vctrl vdd vdd pmos_lvt l=20n nfin=8
.ends
.subckt chargepump up vctrl vdd vss
N3 vctrl up vdd vdd pmos_lvt l=20n nfin=2
.ends
"""
HEADER = "* tt_0v70_25c temp=25\n.include models.pm\n.temp 25\n.param vdd=0.7\n"


def digest(netlist=NETLIST, header=HEADER, vdd=0.7):
    return shared.key("range", header, netlist, ("regulator", "ring"), vdd)


def test_subcircuits_follow_instances_and_keep_top_lines():
    text = shared.subcircuits(NETLIST, ["ring"])
    assert ".subckt load a b" in text and ".param spread=1" in text
    assert "regulator" not in text and "chargepump" not in text


def test_key_moves_with_a_used_subcircuit_only():
    assert digest(NETLIST.replace("10.6f", "106f")) != digest()
    assert digest(NETLIST.replace("nfin=8", "nfin=9")) != digest()
    assert digest(NETLIST.replace("nfin=2", "nfin=3")) == digest()


def test_key_moves_with_the_header_but_not_its_comments():
    assert digest(header=HEADER.replace("* tt_0v70_25c temp=25", "* tt_0v70_25c")) == digest()
    assert digest(header=HEADER.replace(".temp 25", ".temp 125")) != digest()
    assert digest(vdd=0.665) != digest()


def test_missing_or_unclosed_subcircuit_fails():
    with pytest.raises(shared.SharedError):
        shared.subcircuits(NETLIST, ["divider"])
    with pytest.raises(shared.SharedError):
        shared.subcircuits(NETLIST.replace(".ends\n.subckt chargepump", ".subckt chargepump"), ["ring"])


def test_once_computes_once_and_records_the_folder(tmp_path):
    calls = []

    def compute():
        calls.append(1)
        return [0.385, 0.595]

    first = shared.once("range", "abc", compute, "runs/first", store=tmp_path)
    second = shared.once("range", "abc", compute, "runs/second", store=tmp_path)
    assert first == second == [0.385, 0.595]
    assert len(calls) == 1
    assert json.loads((tmp_path / "range_abc.json").read_text())["folder"] == "runs/first"
    assert shared.once("range", "abd", lambda: [0.39, 0.6], "runs/third", store=tmp_path) == [0.39, 0.6]


def test_waiting_caller_reads_the_first_result(tmp_path):
    started = threading.Event()
    results = []

    def slow():
        started.set()
        time.sleep(0.5)
        return [0.38, 0.57]

    first = threading.Thread(target=lambda: results.append(shared.once("range", "key", slow, "a", store=tmp_path)))
    first.start()
    started.wait()
    results.append(shared.once("range", "key", lambda: [9.0, 9.0], "b", store=tmp_path))
    first.join()
    assert results == [[0.38, 0.57], [0.38, 0.57]]


def test_failed_compute_records_nothing(tmp_path):
    def broken():
        raise RuntimeError("ngspice stopped")

    with pytest.raises(RuntimeError):
        shared.once("range", "key", broken, "a", store=tmp_path)
    assert shared.once("range", "key", lambda: [0.4, 0.6], "b", store=tmp_path) == [0.4, 0.6]


def test_garbled_record_fails(tmp_path):
    (tmp_path / "range_key.json").write_text("{ garbled")
    with pytest.raises(shared.SharedError):
        shared.once("range", "key", lambda: [0.4, 0.6], "a", store=tmp_path)


def test_record_that_can_no_longer_serve_is_measured_again(tmp_path):
    gone = tmp_path / "gone.json"
    shared.once("parameters", "key", lambda: str(gone), "a", store=tmp_path)
    kept = tmp_path / "kept.json"
    kept.write_text("{}")
    value = shared.once("parameters", "key", lambda: str(kept), "b", store=tmp_path,
                        usable=lambda path: Path(path).is_file())
    assert value == str(kept)
    assert shared.once("parameters", "key", lambda: "other", "c", store=tmp_path,
                       usable=lambda path: Path(path).is_file()) == str(kept)


def test_key_of_every_subcircuit_moves_with_any_cell():
    every = shared.key("parameters", HEADER, NETLIST, None, (0.385, 0.595))
    assert shared.key("parameters", HEADER, NETLIST.replace("nfin=2", "nfin=3"), None, (0.385, 0.595)) != every
    assert shared.key("parameters", HEADER, "* other title\n" + NETLIST, None, (0.385, 0.595)) == every
    assert shared.key("parameters", HEADER, NETLIST, None, (0.385, 0.6)) != every
