"""Modulator sequence and divider cycle checks"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from script_module import load_script


ROOT = Path(__file__).resolve().parent.parent
divider_mash = load_script("benches/divider_mash.py", "divider_mash")


def test_offsets_of_one_half():
    # A constant input of 1/2 from seed 0 gives 0, 1, 1, 0 over and over
    assert divider_mash.tone_offsets(1311, 0, 0, 8) == [0, 1, 1, 0, 0, 1, 1, 0]


def test_offsets_of_the_test_tone():
    offsets = divider_mash.tone_offsets(1311, 3277, 0, 12)
    assert offsets == [0, 2, 1, 0, 2, 0, 1, 1, 0, 2, -1, 2]


def test_offsets_keep_range_and_exact_mean():
    for seed in (0, 5):
        offsets = divider_mash.tone_offsets(1311, 3277, seed, 65536)
        assert min(offsets) == -1 and max(offsets) == 2
        assert sum(offsets) == 32768


def test_model_matches_the_rtl():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the modulator")
    build = ROOT / "build" / "modulator"
    build.mkdir(parents=True, exist_ok=True)
    sources = [
        "tb/modulator_cosim_tb.sv",
        "benches/divider_mash/modulator_cosim.sv",
        "rtl/sine_generator.sv",
        "rtl/mash11.sv",
        "rtl/modulator.sv",
    ]
    target = build / "modulator_cosim_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-s", "modulator_cosim_tb", "-o", str(target)]
        + [str(ROOT / source) for source in sources],
        check=True,
    )
    result = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, check=True)

    # Read one interval a line
    done = []
    words = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "interval":
            done.append(int(fields[3]))
            words.append(int(fields[5]))
    assert len(words) == 80

    offsets = divider_mash.tone_offsets(1311, 3277, 0, len(words))
    expected, start = divider_mash.expected_words(np.array(done), 6, offsets)
    assert start > 0
    assert list(expected) == words


def test_expected_words_layout():
    done = np.array([0, 0, 1, 1, 1, 1, 1, 1, 1, 1])
    expected, start = divider_mash.expected_words(done, 6, [2, -1, 1])
    assert start == 2
    assert list(expected) == [12, 12, 6, 6, 6, 6, 6, 8, 5, 7]


def test_expected_words_need_a_start():
    with pytest.raises(divider_mash.SequenceError):
        divider_mash.expected_words(np.zeros(8, dtype=int), 6, [0] * 8)
    with pytest.raises(divider_mash.SequenceError):
        divider_mash.expected_words(np.array([0, 1, 1, 0, 1, 1, 1, 1]), 6, [0] * 8)


def test_attempts_follow_the_process():
    print("divider_mash: integration settings by corner")
    corner = lambda name, process="": type("Inputs", (), {"corner": name, "process": process})()
    assert divider_mash.attempts_for(corner("ff_0v735_m40c"))[0] == (divider_mash.TRAP, 3e-12)
    assert divider_mash.attempts_for(corner("tt_0v70_25c"))[0] == (divider_mash.GEAR, 5e-12)
    assert divider_mash.attempts_for(corner("x", "ss"))[0] == (divider_mash.GEAR, 5e-12)
    for settings in divider_mash.ATTEMPTS.values():
        steps = [step for _, step in settings]
        assert steps == sorted(steps, reverse=True)


def test_unknown_process_fails():
    with pytest.raises(divider_mash.spice.SimulationError):
        divider_mash.attempts_for(type("Inputs", (), {"corner": "xx_0v70_25c", "process": ""})())
