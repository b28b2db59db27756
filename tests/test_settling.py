"""Settling run tests"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from montile import settling
from montile.measure import MeasurementError, edges
from script_module import load_script

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 4e-9

# Band 5 at tt_0v70_25c on the schematic, the settling run's five points in the loop bench run
# build/sim/lock/tt1 (its settling/curve/curve.txt)
VCTRL = [0.3850, 0.4375, 0.4900, 0.5425, 0.5950]
FREQUENCY = [1.486350e9, 2.116297e9, 2.749070e9, 3.362122e9, 3.938693e9]


def cubic(v):
    return 2.8e9 + 12e9 * (v - 0.49) - 8e9 * (v - 0.49) ** 2 + 30e9 * (v - 0.49) ** 3


def test_fit_of_a_known_cubic():
    vctrl = np.linspace(0.385, 0.595, 5)
    curve = settling.fit_curve(vctrl, cubic(vctrl))
    for v in (0.40, 0.47, 0.52, 0.59):
        assert curve.frequency(v) == pytest.approx(cubic(v), rel=1e-9)
    assert curve.gain(0.49) == pytest.approx(12e9, rel=1e-6)


def test_fit_goes_on_straight_beyond_the_points():
    vctrl = np.linspace(0.385, 0.595, 5)
    curve = settling.fit_curve(vctrl, cubic(vctrl))
    slope = curve.gain(0.595)
    assert curve.frequency(0.615) == pytest.approx(cubic(0.595) + 0.02 * slope, rel=1e-9)
    assert curve.gain(0.65) == pytest.approx(slope)


def test_fit_of_three_points_is_exact():
    curve = settling.fit_curve(VCTRL[::2], FREQUENCY[::2])
    assert settling.fit_error(curve, VCTRL[::2], FREQUENCY[::2]) < 1e-9


def test_fit_of_the_measured_band_within_its_points():
    curve = settling.fit_curve(VCTRL, FREQUENCY)
    error = settling.fit_error(curve, VCTRL, FREQUENCY)
    print(f"fit of band 5 at tt within {error:.3%}")
    assert error < settling.FIT_TOLERANCE


@pytest.mark.parametrize("vctrl, frequency", [
    ([0.4, 0.5], [2e9, 3e9]),
    ([0.4, 0.5, 0.6], [2e9, 3e9, 2.5e9]),
    ([0.4, 0.5, 0.6], [2e9, np.nan, 3e9]),
    ([0.4, 0.4, 0.6], [2e9, 2.5e9, 3e9]),
    ([0.4, 0.5, 0.6], [2e9, 2.5e9]),
])
def test_fit_of_garbled_points_fails(vctrl, frequency):
    with pytest.raises(settling.SettlingError):
        settling.fit_curve(vctrl, frequency)


def evaluate(expression, v):
    """An ngspice expression of v(vreg_model) evaluated in Python."""
    text = expression.replace("v(vreg_model)", repr(float(v)))
    assert re.fullmatch(r"[-+*/()., 0-9e minax]+", text), text
    return eval(text, {"min": min, "max": max})


def test_expression_matches_the_curve():
    curve = settling.fit_curve(VCTRL, FREQUENCY)
    for v in (0.30, 0.385, 0.45, 0.5, 0.595, 0.65):
        assert evaluate(curve.expression("vreg_model"), v) == pytest.approx(curve.frequency(v), rel=1e-9)


def test_start_phase_puts_the_first_rise_in_place():
    curve = settling.fit_curve(VCTRL, FREQUENCY)
    # The ring runs 3 % slow at 0.4795 V, so it must start that far ahead
    v = curve.frequency(0.4795)
    phase = settling.start_phase(curve, 0.4795, 3e9, 4.14e-9)
    assert phase == pytest.approx(-(v - 3e9) * 4.14e-9)
    assert phase > 0
    # The divider's delay takes back the phase gained over it
    delayed = settling.start_phase(curve, 0.4795, 3e9, 4.14e-9, 83e-12)
    assert delayed == pytest.approx(-(v - 3e9) * (4.14e-9 - 83e-12))


def test_transistor_cells_of_the_core():
    core = (ROOT / "spice" / "montile_core.sp").read_text()
    cells = settling.transistor_cells(core)
    assert [line.split()[0] for line in cells] == ["xbias", "xpfd", "xpump", "xfilter"]
    assert cells[2].split()[-3:] == ["vdd", "vss", "chargepump"]
    with pytest.raises(settling.SettlingError):
        settling.transistor_cells(core.replace("xfilter vctrl vss loopfilter", ""))
    with pytest.raises(settling.SettlingError):
        settling.transistor_cells(core.replace(".ends montile_core", ""))


REGULATOR = """**.subckt regulator vctrl vreg ibias vdd vss
N1 ibias ibias bias_stack vss nmos_lvt l=20n nfin=4 nf=2 asej=1
+ pdej=2
N2 bias_stack ibias vss vss nmos_lvt l=20n nfin=4 nf=2 asej=1
N3 tail ibias tail_stack vss nmos_lvt l=20n nfin=4 nf=64 asej=1
N4 tail_stack ibias vss vss nmos_lvt l=20n nfin=4 nf=64 asej=1
**.ends
"""


def test_regulator_input_keeps_the_diode_stack():
    text = settling.regulator_input(REGULATOR)
    assert text.startswith(".subckt regulator_input ibias vss")
    assert "N1 ibias ibias bias_stack" in text and "+ pdej=2" in text
    assert "N2 bias_stack ibias vss" in text
    assert "N3" not in text and "N4" not in text
    with pytest.raises(settling.SettlingError):
        settling.regulator_input(REGULATOR.replace("N1 ibias ibias", "N1 ibias other"))
    with pytest.raises(settling.SettlingError):
        settling.regulator_input(REGULATOR.replace("ibias vdd vss", "bias vdd vss", 1))


def test_residual_of_a_settling_trajectory():
    errors = 150e-12 * np.exp(-np.arange(100) / 8.0)
    residual, settled, edge = settling.residual(errors, 20, 20e-12)
    # 150 ps falls under 20 ps after 8 ln(7.5) = 16.1 edges
    assert settled and edge == 17
    assert residual == pytest.approx(150e-12 * np.exp(-80 / 8.0))


def test_residual_picks_the_largest_of_either_sign():
    errors = np.zeros(60)
    errors[0] = 150e-12
    errors[50], errors[55] = 9e-12, -11e-12
    assert settling.residual(errors, 20, 20e-12)[0] == pytest.approx(11e-12)
    errors[50], errors[55] = -11e-12, 9e-12
    assert settling.residual(errors, 20, 20e-12)[0] == pytest.approx(11e-12)


def test_residual_of_a_run_that_has_not_settled():
    errors = 150e-12 * np.exp(-np.arange(30) / 8.0)
    residual, settled, edge = settling.residual(errors, 20, 20e-12)
    assert not settled and edge is None
    assert residual == pytest.approx(150e-12 * np.exp(-10 / 8.0))


@pytest.mark.parametrize("errors", [np.zeros(20), np.array([1e-12] * 10 + [np.nan] * 15)])
def test_residual_of_garbled_errors_fails(errors):
    with pytest.raises(MeasurementError):
        settling.residual(errors, 20, 20e-12)


def test_table_round_trip_and_garbled(tmp_path):
    edges_s = 4e-9 + np.arange(5) * PERIOD
    errors = np.array([150, 80, 30, 10, 2]) * 1e-12
    vctrl = np.array([0.499, 0.5, 0.501, 0.502, 0.5021])
    settling.write_table(tmp_path / "table.txt", edges_s, errors, vctrl)
    read = settling.read_table(tmp_path / "table.txt")
    assert read[0] == pytest.approx(edges_s) and read[1] == pytest.approx(errors) and read[2] == pytest.approx(vctrl)
    with pytest.raises(MeasurementError):
        settling.read_table(tmp_path / "missing.txt")
    (tmp_path / "bad.txt").write_text("1 2 three 4\n")
    with pytest.raises(MeasurementError):
        settling.read_table(tmp_path / "bad.txt")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_behavioural_oscillator_in_ngspice(tmp_path):
    """The oscillator's lines at a held vctrl: fb at f(v) / 12, first rise where asked."""
    curve = settling.fit_curve(VCTRL, FREQUENCY)
    vctrl = 0.4795
    first = 4.14e-9
    phase = settling.start_phase(curve, vctrl, 3e9, first, 83e-12)
    deck = f"""* behavioural oscillator test
.param vdd=0.7
vctrl vctrl 0 {vctrl}
{settling.oscillator_lines(curve, 3e9, 12, 760e6, 83e-12, first, phase)}
.ic v(vreg_model)={vctrl}
.control
tran 1p 30n 0 5p
wrdata fb.txt v(fb_source)
.endc
.end
"""
    (tmp_path / "fb.sp").write_text(deck)
    print("running the behavioural oscillator in ngspice")
    subprocess.run(["ngspice", "-b", "fb.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=120)
    table = np.loadtxt(tmp_path / "fb.txt")
    rises = edges(table[:, 0], table[:, 1], 0.35)
    assert rises[0] == pytest.approx(first, abs=0.5e-12)
    assert 12 / np.mean(np.diff(rises)) == pytest.approx(curve.frequency(vctrl), rel=1e-4)
    # Held low before its release
    assert np.max(table[table[:, 0] < first - 1.2e-9, 1]) < 0.01


def load_bench():
    return load_script("benches/loop.py", "loop_bench")


def pulse_train(rises, high_s, edge_s=20e-12, vdd=0.7):
    times = np.column_stack([rises - edge_s / 2, rises + edge_s / 2, rises + high_s - edge_s / 2,
                             rises + high_s + edge_s / 2]).ravel()
    return times, np.tile([0.0, vdd, vdd, 0.0], rises.size)


def settling_table(path, cycles, tau_cycles=40.0, start=150e-12, vreg=0.4795):
    """A settling.txt as the settling deck writes it: pairs of time and value for six vectors."""
    ref = 4e-9 + np.arange(cycles) * PERIOD
    fb = ref + start * np.exp(-np.arange(cycles) / tau_cycles)
    end = ref[-1] + 2.3e-9
    signals = [pulse_train(ref, 2e-9), pulse_train(fb, 2e-9)]
    grid = np.unique(np.concatenate([[0.0, end]] + [times for times, _ in signals]))
    grid = grid[grid <= end]
    columns = [np.interp(grid, times, levels, left=0.0, right=0.0) for times, levels in signals]
    columns += [np.full_like(grid, 0.5), np.full_like(grid, 0.5), np.full_like(grid, vreg), np.zeros_like(grid)]
    np.savetxt(path / "settling.txt", np.column_stack([column for value in columns for column in (grid, value)]))


def test_settling_figures_of_a_settled_run(tmp_path):
    bench = load_bench()
    curve = settling.fit_curve(VCTRL, FREQUENCY)
    settling_table(tmp_path, bench.SETTLE_CYCLES)
    figures = bench.settling_figures(tmp_path, 0.7, curve)
    assert figures["start_error_ps"] == pytest.approx(150, abs=0.01)
    assert figures["settled"] == 1
    # 150 ps falls under 20 ps after 40 ln(7.5) = 80.6 edges
    assert figures["settle_time_ns"] == pytest.approx(81 * 4, abs=0.01)
    residual = 150 * math.exp(-(bench.SETTLE_CYCLES - 20) / 40)
    assert figures["phase_error_ps"] == pytest.approx(residual, abs=0.01)
    assert figures["settle_phase_error_ps"] == figures["phase_error_ps"]
    assert figures["release_freq_error_pct"] == pytest.approx(100 * (curve.frequency(0.4795) / 3e9 - 1), abs=1e-6)
    assert figures["release_freq_error_pct"] < 0


def test_settling_figures_of_a_run_that_has_not_settled(tmp_path):
    bench = load_bench()
    curve = settling.fit_curve(VCTRL, FREQUENCY)
    settling_table(tmp_path, bench.SETTLE_CYCLES, tau_cycles=bench.SETTLE_CYCLES)
    figures = bench.settling_figures(tmp_path, 0.7, curve)
    assert figures["settled"] == 0
    assert "settle_time_ns" not in figures
    assert figures["phase_error_ps"] == pytest.approx(150 * math.exp(-(bench.SETTLE_CYCLES - 20) / bench.SETTLE_CYCLES),
                                                      abs=0.01)


def test_settling_figures_need_the_whole_run(tmp_path):
    bench = load_bench()
    curve = settling.fit_curve(VCTRL, FREQUENCY)
    settling_table(tmp_path, bench.SETTLE_CYCLES - 3)
    with pytest.raises(Exception, match="reference edges"):
        bench.settling_figures(tmp_path, 0.7, curve)


def test_analysis_time_from_the_log():
    bench = load_bench()
    log = "No. of Data Rows : 59\nTotal analysis time (seconds) = 1467.25\nmontile run complete\n"
    assert bench.analysis_seconds(log) == pytest.approx(1467.25)
    with pytest.raises(Exception):
        bench.analysis_seconds("montile run complete\n")
    with pytest.raises(Exception):
        bench.analysis_seconds(log + log)
