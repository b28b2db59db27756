"""Regulator noise over the ring's cycle"""

import re
from pathlib import Path

import numpy as np
import pytest

from montile import regulator_noise
from montile.regulator_noise import RegulatorNoiseError
from montile.spice import SimulationError, read_table

NV = 1e-9
VDD = 0.7
PERIOD_S = 500e-12


def cycle_table(period_s=PERIOD_S, stop_s=4e-9, step_s=2e-12):
    """A cycle run's wrdata table: ck a square-ish sine, vreg and the stage outputs known sines."""
    t = np.arange(0, stop_s, step_s)
    omega = 2 * np.pi / period_s
    columns = [
        VDD / 2 * (1 - np.cos(omega * t)),
        0.5 + 0.01 * np.sin(omega * t),
        np.full_like(t, 1e-3),
        np.full_like(t, 2e-3),
        np.full_like(t, 3e-3),
    ]
    columns += [0.25 * (1 - np.cos(omega * t - 2 * np.pi * k / 5)) for k in range(5)]
    table = np.empty((t.size, 2 * len(columns)))
    for number, column in enumerate(columns):
        table[:, 2 * number] = t
        table[:, 2 * number + 1] = column
    return table


# Averaging

def test_cycle_average_is_the_root_of_the_mean_power():
    print("regulator noise: 1 and 7 nV/rtHz average to 5, not 4")
    densities = [[1 * NV, 2 * NV], [7 * NV, 2 * NV]]
    average = regulator_noise.cycle_average(densities)
    assert average[0] == pytest.approx(5 * NV, rel=1e-12)
    assert average[1] == pytest.approx(2 * NV, rel=1e-12)


def test_cycle_average_of_a_known_modulation():
    print("regulator noise: a density whose square follows 1 + 0.5 cos averages to 1")
    phase = 2 * np.pi * np.arange(16) / 16
    densities = np.sqrt(1 + 0.5 * np.cos(phase))[:, None] * 3 * NV
    assert regulator_noise.cycle_average(densities)[0] == pytest.approx(3 * NV, rel=1e-12)
    assert regulator_noise.cycle_average(densities[::2])[0] == pytest.approx(3 * NV, rel=1e-12)


@pytest.mark.parametrize("densities", [
    [[1 * NV, 2 * NV]],
    [1 * NV, 2 * NV],
    [[1 * NV, np.nan], [1 * NV, 2 * NV]],
    [[1 * NV, -2 * NV], [1 * NV, 2 * NV]],
    [[0.0, 2 * NV], [1 * NV, 2 * NV]],
])
def test_cycle_average_refuses_a_garbled_table(densities):
    print("regulator noise: a single point, a flat list or a bad density must fail")
    with pytest.raises(RegulatorNoiseError):
        regulator_noise.cycle_average(densities)


# Worst of two loads

def test_worst_of_loads_in_both_orders():
    print("regulator noise: the worst load wins whichever comes first")
    light = [4.4 * NV, 4.2 * NV]
    heavy = [4.1 * NV, 4.6 * NV]
    for loads in ({"light": light, "heavy": heavy}, {"heavy": heavy, "light": light}):
        assert regulator_noise.worst_of_loads(loads) == pytest.approx([4.4 * NV, 4.6 * NV])


def test_worst_of_loads_refuses_no_load_or_a_bad_value():
    print("regulator noise: no load, a missing frequency or a bad value must fail")
    with pytest.raises(RegulatorNoiseError):
        regulator_noise.worst_of_loads({})
    with pytest.raises(RegulatorNoiseError):
        regulator_noise.worst_of_loads({"light": [4 * NV, 4 * NV], "heavy": [4 * NV]})
    with pytest.raises(RegulatorNoiseError):
        regulator_noise.worst_of_loads({"light": [4 * NV, np.nan], "heavy": [4 * NV, 4 * NV]})


# Bias points

def test_bias_points_sample_the_last_cycle_evenly():
    print("regulator noise: bias points of known sines over the last cycle")
    period, bias = regulator_noise.bias_points(cycle_table(), VDD, points=8, after_s=1e-9)
    assert period == pytest.approx(PERIOD_S, rel=1e-3)
    assert len(bias) == 8
    # Start at ck's rising mid-swing, a quarter period into the sines
    phase = np.pi / 2 + 2 * np.pi * np.arange(8) / 8
    vreg = np.array([point[0] for point in bias])
    phase0 = np.array([point[1][0] for point in bias])
    phase2 = np.array([point[1][2] for point in bias])
    assert vreg == pytest.approx(0.5 + 0.01 * np.sin(phase), abs=2e-4)
    assert phase0 == pytest.approx(0.25 * (1 - np.cos(phase)), abs=2e-3)
    assert phase2 == pytest.approx(0.25 * (1 - np.cos(phase - 4 * np.pi / 5)), abs=2e-3)


def test_bias_points_refuse_a_garbled_table():
    print("regulator noise: a short, non-finite, reordered or edgeless cycle table must fail")
    table = cycle_table()
    with pytest.raises(RegulatorNoiseError):
        regulator_noise.bias_points(table[:, :-2], VDD)
    broken = table.copy()
    broken[100, 7] = np.nan
    with pytest.raises(RegulatorNoiseError):
        regulator_noise.bias_points(broken, VDD)
    reordered = table.copy()
    reordered[[10, 11], 0] = reordered[[11, 10], 0]
    with pytest.raises(RegulatorNoiseError):
        regulator_noise.bias_points(reordered, VDD)
    flat = table.copy()
    flat[:, 1] = 0.1
    with pytest.raises(RegulatorNoiseError):
        regulator_noise.bias_points(flat, VDD)
    with pytest.raises(RegulatorNoiseError):
        regulator_noise.bias_points(table, VDD, after_s=3.8e-9)


def test_missing_or_garbled_bias_file_fails(tmp_path):
    print("regulator noise: a missing or garbled cycle file must fail")
    with pytest.raises(SimulationError):
        read_table(tmp_path / "cycle_noise_cycle.txt", columns=2 * regulator_noise.VECTORS)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-12 0.1 1e-12\n2e-12 0.2 x\n")
    with pytest.raises((SimulationError, RegulatorNoiseError)):
        regulator_noise.bias_points(read_table(garbled, columns=2 * regulator_noise.VECTORS), VDD)


# Operating points

def test_operating_points_read_each_point():
    print("regulator noise: vreg and the ring's current at each point from the log")
    log = "point00_vreg = 3.83e-01\npoint00_load = 1.17e-04\npoint01_vreg = 3.82e-01\npoint01_load = 1.91e-04\n"
    assert regulator_noise.operating_points(log, 2) == [(0.383, 1.17e-4), (0.382, 1.91e-4)]
    with pytest.raises(RegulatorNoiseError):
        regulator_noise.operating_points(log, 3)
    with pytest.raises(RegulatorNoiseError):
        regulator_noise.operating_points(log.replace("1.91e-04", "nan?"), 2)


# Deck

def test_noise_deck_holds_every_stage_output_and_leaves_vreg_free():
    print("regulator noise: the deck holds the five stage outputs without AC and reads onoise at vreg")
    bias = [(0.5, [0.1, 0.2, 0.3, 0.4, 0.5]), (0.5, [0.5, 0.4, 0.3, 0.2, 0.1])]
    deck = regulator_noise.noise_deck("* nokit header", "cells.spice", 7, 0.55, bias, "cycle_noise")
    for node in ("phase0", "phase1", "phase2", "phase3", "phase4"):
        assert f"vhold_{node} xring.{node} 0 dc" in deck
        assert deck.count(f"alter vhold_{node} dc =") == 2
    assert "vhold_vreg" not in deck
    assert " ac " not in deck.replace("vset vctrl 0 dc 0.550000 ac 1", "")
    assert deck.count("noise v(vreg) vset") == 2
    assert "wrdata cycle_noise_01.txt onoise_spectrum" in deck


# Operating point check

CASES = Path(__file__).resolve().parent / "cases" / "operating_point"

# The case logs' corner and band: ff_0v735_m40c at -40 C, band 0, the splitter in the regulator
CASE_VDD = 0.735
CASE_BAND = 0


def test_points_on_the_intended_solution_pass():
    print("regulator noise: a real log's decoder and splitter sit where the band code and the bias put them")
    log = (CASES / "regulator_intended.log").read_text()
    operating = regulator_noise.check_points(log, CASE_BAND, CASE_VDD, 16, splitter=True)
    assert len(operating) == 16
    assert operating[0] == pytest.approx((0.39110210951, 1.7055061180e-4), rel=1e-9)


def test_points_on_another_solution_fail():
    print("regulator noise: any10_p1 and copy3 0.63 V away at one point must fail, both named")
    log = (CASES / "regulator_other_solution.log").read_text()
    with pytest.raises(RegulatorNoiseError, match="point 3.*any10_p1.*splitter_copy3"):
        regulator_noise.check_points(log, CASE_BAND, CASE_VDD, 16, splitter=True)

    # Without the splitter the decoder alone still catches it
    with pytest.raises(RegulatorNoiseError, match="any10_p1"):
        regulator_noise.check_points(log, CASE_BAND, CASE_VDD, 16, splitter=False)


def test_points_without_their_check_fail():
    print("regulator noise: a missing splitter line, a missing decoder line or a wrong band must fail")
    log = (CASES / "regulator_intended.log").read_text()
    with pytest.raises(RegulatorNoiseError, match="lacks"):
        regulator_noise.check_points(re.sub(r"^point09_splitter_copy3 = .*$", "", log, flags=re.MULTILINE),
                                     CASE_BAND, CASE_VDD, 16, splitter=True)
    with pytest.raises(RegulatorNoiseError, match="lacks"):
        regulator_noise.check_points(re.sub(r"^point15_load6 = .*$", "", log, flags=re.MULTILINE),
                                     CASE_BAND, CASE_VDD, 16, splitter=False)
    with pytest.raises(RegulatorNoiseError, match="off0"):
        regulator_noise.check_points(log, 1, CASE_VDD, 16, splitter=True)


def test_splitter_is_found_only_inside_the_regulator():
    print("regulator noise: a splitter instance counts inside the regulator's subcircuit only")
    regulator = ".subckt regulator vctrl vreg ibias vdd vss\n{}N1 a b c vss nmos_lvt\n.ends regulator\n"
    split = "xsplitter ibias ibias_other ibias_split vdd vss bias\n"
    assert regulator_noise.has_splitter(regulator.format(split))
    assert not regulator_noise.has_splitter(regulator.format(""))
    assert not regulator_noise.has_splitter(regulator.format("") + ".subckt pump a\n" + split + ".ends\n")


def test_noise_deck_prints_the_splitter_where_it_has_one():
    print("regulator noise: decoder lines at every point, the splitter's copy only with a splitter")
    bias = [(0.5, [0.1, 0.2, 0.3, 0.4, 0.5]), (0.5, [0.5, 0.4, 0.3, 0.2, 0.1])]
    plain = regulator_noise.noise_deck("* nokit header", "cells.spice", 0, 0.39, bias, "cycle_noise")
    split = regulator_noise.noise_deck("* nokit header", "cells.spice", 0, 0.39, bias, "cycle_noise", splitter=True)
    assert "let point01_any10_p1 = v(xring.any10_p1)" in plain
    assert "splitter" not in plain
    assert "let point01_splitter_copy3 = v(xregulator.xsplitter.copy3)" in split
