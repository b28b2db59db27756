"""Lock analysis tests"""

from pathlib import Path

import numpy as np
import pytest

from montile import lock
from montile.measure import MeasurementError
from script_module import load_script

PERIOD = 4e-9
CK_PERIOD = PERIOD / 12
ROOT = Path(__file__).resolve().parent.parent


def decaying(start, tau_cycles, cycles=80):
    ref = np.arange(cycles) * PERIOD + 1e-9
    error = start * np.exp(-np.arange(cycles) / tau_cycles)
    return ref, ref + error


def test_settling_loop():
    ref, fb = decaying(150e-12, 5.0)
    result = lock.analyse(ref, fb)
    assert result.start_error_s == pytest.approx(150e-12)
    assert result.settled
    # 150 ps falls under 20 ps after ln(7.5) x 5 = 10.07 cycles, so edge 11 is the first inside
    assert result.hold_start == 11
    assert result.settle_s == pytest.approx(11 * PERIOD)
    assert result.hold_cycles == 69
    # The residual is the largest error over the last 20 of 80 edges, edge 60's
    assert result.phase_error_s == pytest.approx(150e-12 * np.exp(-60 / 5.0))


def test_early_feedback_keeps_its_sign():
    ref, fb = decaying(-120e-12, 5.0)
    result = lock.analyse(ref, fb)
    assert result.start_error_s == pytest.approx(-120e-12)
    assert result.errors_s[1] < 0


def test_hold_window_starts_after_a_late_excursion():
    ref, fb = decaying(150e-12, 5.0)
    fb[30] += 25e-12
    fb[45] -= 12e-12
    result = lock.analyse(ref, fb)
    assert result.settled
    assert result.hold_start == 31
    # Both excursions lie before the last 20 edges, so the residual does not see them
    assert result.phase_error_s == pytest.approx(150e-12 * np.exp(-60 / 5.0))
    fb[70] -= 12e-12
    assert lock.analyse(ref, fb).phase_error_s == pytest.approx(12e-12, rel=1e-3)


def test_late_disturbance_reads_as_unsettled():
    ref, fb = decaying(150e-12, 5.0)
    fb[-5] += 40e-12
    result = lock.analyse(ref, fb)
    assert not result.settled
    assert np.isnan(result.settle_s)
    assert result.hold_cycles == lock.HOLD_CYCLES
    assert result.phase_error_s == pytest.approx(40e-12, rel=1e-6)


def test_short_hold_reads_as_unsettled():
    # Settles at edge 11 of 25, which leaves 14 edges, fewer than 20
    ref, fb = decaying(150e-12, 5.0, cycles=25)
    result = lock.analyse(ref, fb)
    assert not result.settled
    assert result.hold_start == 5
    assert result.phase_error_s == pytest.approx(150e-12 * np.exp(-1.0))


def test_largest_error_either_sign():
    ref, fb = decaying(150e-12, 5.0)
    fb[-3] -= 19e-12
    fb[-7] += 18e-12
    assert lock.analyse(ref, fb).phase_error_s == pytest.approx(19e-12, rel=1e-3)
    ref, fb = decaying(150e-12, 5.0)
    fb[-3] += 18e-12
    fb[-7] -= 19e-12
    assert lock.analyse(ref, fb).phase_error_s == pytest.approx(19e-12, rel=1e-3)


def test_missing_feedback_cycle_fails():
    ref, fb = decaying(150e-12, 5.0)
    fb = np.delete(fb, 30)
    with pytest.raises(MeasurementError):
        lock.analyse(ref, fb)


def test_too_few_edges_fail():
    ref, fb = decaying(150e-12, 5.0, cycles=15)
    with pytest.raises(MeasurementError):
        lock.analyse(ref, fb)


def clocks(cycles=30, divide=12, fb_divide=12):
    ck = 0.3e-9 + np.arange(cycles * divide + 40) * CK_PERIOD
    fb = ck[::fb_divide][: cycles + 2] + 20e-12
    ref = 1e-9 + np.arange(cycles) * PERIOD
    return ref, fb, ck


def test_counts_of_a_right_divider():
    ref, fb, ck = clocks()
    assert lock.count_errors(ref, fb, ck, (ref[5] - 2e-9, ref[-1] + 2e-9), 12) == 0


def test_counts_catch_a_wrong_ratio():
    ref, fb, ck = clocks(fb_divide=13)
    window = (ref[5] - 2e-9, ref[15] + 2e-9)
    fb_inside = fb[(fb >= window[0]) & (fb < window[1])]
    assert lock.count_errors(ref, fb, ck, window, 12) == (fb_inside.size - 1) + abs(11 - fb_inside.size)
    assert lock.count_errors(ref, fb, ck, window, 13) == abs(11 - fb_inside.size)


def test_counts_catch_a_lost_ck_edge_and_a_lost_fb_edge():
    ref, fb, ck = clocks()
    lost_ck = np.delete(ck, 12 * 10 + 5)
    window = (ref[5] - 2e-9, ref[-1] + 2e-9)
    assert lock.count_errors(ref, fb, lost_ck, window, 12) == 1
    lost_fb = np.delete(fb, 12)
    # One merged cycle of 24 ck rises, and one reference edge too many
    assert lock.count_errors(ref, lost_fb, ck, window, 12) == 2


def test_counts_need_a_window_and_ck_cover():
    ref, fb, ck = clocks()
    with pytest.raises(MeasurementError):
        lock.count_errors(ref, fb, ck, (10e-9, 10e-9), 12)
    with pytest.raises(MeasurementError):
        lock.count_errors(ref, fb, ck[ck > 50e-9], (ref[5], ref[-1]), 12)


def correction(start, gain=0.8, c1_step=0.02e-3, cycles=6):
    errors = start * gain ** np.arange(cycles)
    c1 = 0.48 + c1_step * np.sign(start) * np.arange(cycles)
    return errors, c1


def test_correction_of_a_late_and_an_early_start():
    assert lock.correction_sign(*correction(118e-12)) == 1
    assert lock.correction_sign(*correction(-118e-12)) == 1


def test_correction_of_the_wrong_sign():
    # C1 moving against the error, as with up and dn swapped
    errors, c1 = correction(118e-12)
    assert lock.correction_sign(errors, 0.96 - c1) == -1
    # An error that grows
    errors, c1 = correction(-118e-12, gain=1.2)
    assert lock.correction_sign(errors, c1) == -1
    # An error driven through zero and beyond on the other side
    errors, c1 = correction(118e-12, gain=-0.9)
    assert lock.correction_sign(errors, c1) == -1


def test_correction_needs_clean_input():
    errors, c1 = correction(118e-12)
    with pytest.raises(MeasurementError):
        lock.correction_sign(errors[:3], c1[:3])
    with pytest.raises(MeasurementError):
        lock.correction_sign(errors, c1[:-1])
    with pytest.raises(MeasurementError):
        lock.correction_sign(np.where(np.arange(6) == 2, np.nan, errors), c1)
    with pytest.raises(MeasurementError):
        lock.correction_sign(errors * 0.1, c1)


def test_model_error_known_answer_either_order():
    measured = np.array([100e-12, 50e-12, 10e-12, 0.0])
    assert lock.model_error_pct(measured, measured + [0, 8e-12, -20e-12, 3e-12]) == pytest.approx(20.0)
    assert lock.model_error_pct(measured, measured + [0, -20e-12, 8e-12, 3e-12]) == pytest.approx(20.0)
    # The start error's size sets the scale, whatever its sign
    assert lock.model_error_pct(-measured, -measured + [0, 10e-12, 0, 0]) == pytest.approx(10.0)


@pytest.mark.parametrize("modelled", [[1e-10, 5e-11, 1e-11], [1e-10, np.nan, 1e-11, 0.0], []])
def test_model_error_garbled_input_fails(modelled):
    with pytest.raises(MeasurementError):
        lock.model_error_pct([1e-10, 5e-11, 1e-11, 0.0], modelled)


def test_model_error_needs_a_start_error():
    with pytest.raises(MeasurementError):
        lock.model_error_pct([0.0, 1e-12], [0.0, 2e-12])


def write_raw(path, names, data, declared_points=None):
    points = declared_points if declared_points is not None else data.shape[0]
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + np.asarray(data, dtype="<f8").tobytes())


def test_raw_file_known_values(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    data = np.column_stack([t, 0.1 + t * 1e8, -t])
    write_raw(tmp_path / "run.raw", ["time", "v(a)", "i(vdd)"], data)
    names, read = lock.read_raw(tmp_path / "run.raw")
    assert names == ["time", "v(a)", "i(vdd)"]
    assert read[-1, 1] == pytest.approx(0.2)
    assert read[2, 2] == pytest.approx(-0.5e-9)


def test_raw_file_garbled_fails(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    data = np.column_stack([t, t])
    with pytest.raises(MeasurementError):
        lock.read_raw(tmp_path / "missing.raw")
    write_raw(tmp_path / "short.raw", ["time", "v(a)"], data, declared_points=9)
    with pytest.raises(MeasurementError):
        lock.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n0 0\n")
    with pytest.raises(MeasurementError):
        lock.read_raw(tmp_path / "text.raw")
    write_raw(tmp_path / "backwards.raw", ["time", "v(a)"], data[::-1])
    with pytest.raises(MeasurementError):
        lock.read_raw(tmp_path / "backwards.raw")


def test_settling_shift_of_an_exponential():
    # Settles from 0.3 V towards 0.48 V with a ratio of 0.8 a spacing, and a second node falls
    settled = np.array([0.48, 0.2])
    start = np.array([0.3, 0.26])
    averages = settled + (start - settled) * 0.8 ** np.arange(3)[:, None]
    # With a vanishing window the mean is the value at its end
    shift = lock.settling_shift(averages, 2e-9, 1e-15)
    assert shift == pytest.approx(settled - averages[2], rel=1e-6)
    # A 1 ns window's mean lies further from the settled value than its end does
    wide = lock.settling_shift(averages, 2e-9, 1e-9)
    tau = 2e-9 / np.log(1 / 0.8)
    assert wide == pytest.approx((settled - averages[2]) * (1e-9 / tau) / np.expm1(1e-9 / tau), rel=1e-9)


def test_settling_shift_leaves_steady_and_ringing_nodes():
    averages = np.array([[0.4, 0.40, 0.1], [0.4, 0.41, 0.1 + 1e-5], [0.4, 0.40, 0.1 + 2e-5]])
    assert lock.settling_shift(averages, 2e-9, 1e-9) == pytest.approx(np.zeros(3))


@pytest.mark.parametrize("averages", [np.zeros((2, 3)), np.array([[0.1], [np.nan], [0.2]])])
def test_settling_shift_garbled_fails(averages):
    with pytest.raises(MeasurementError):
        lock.settling_shift(averages, 2e-9, 1e-9)


def test_settled_state_moves_a_slow_plate():
    # A plate settling with a 12 ns time constant under a 3 GHz ripple, and a steady node
    t = np.arange(0, 8e-9, 1e-12)
    plate = 0.48 - 0.15 * np.exp(-t / 12e-9) + 0.1 * np.sin(2 * np.pi * 3e9 * t)
    steady = np.full_like(t, 0.7)
    names = ["time", "v(xcore.xring.plate1_0)", "v(xcore.vdd)", "v(n.x1#t)", "i(vdd)"]
    data = np.column_stack([t, plate, steady, steady, steady])
    state, moved = lock.settled_state(names, data, 1 / 3e9, 2e-9)
    assert set(state) == {"xcore.xring.plate1_0", "xcore.vdd"}
    assert list(moved) == ["xcore.xring.plate1_0"]
    assert state["xcore.xring.plate1_0"] == pytest.approx(0.48 + 0.1 * np.sin(2 * np.pi * 3e9 * t[-1]), abs=2e-5)
    assert state["xcore.vdd"] == pytest.approx(0.7)


def test_settled_state_needs_a_long_enough_run():
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(MeasurementError):
        lock.settled_state(["time", "v(a)"], np.column_stack([t, t]), 1 / 3e9, 2e-9)


def settling_clock(start_hz, settled_hz, tau_s, stop_s=10e-9, step_s=1e-14):
    """Rising edges of a clock whose frequency moves exponentially from start_hz to settled_hz."""
    t = np.arange(0, stop_s, step_s)
    frequency = settled_hz + (start_hz - settled_hz) * np.exp(-t / tau_s)
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step_s)])
    return np.interp(np.arange(1, int(phase[-1])), phase, t)


@pytest.mark.parametrize("start_hz", [3.003e9, 2.997e9])
def test_settled_frequency_of_a_slowing_and_a_quickening_clock(start_hz):
    # 1000 ppm from 3 GHz with a 12 ns time constant: over 300 ppm of the move is still to come
    edges = settling_clock(start_hz, 3.0e9, 12e-9)
    print(f"{edges.size} edges from {start_hz / 1e9:g} GHz")
    estimate, last = lock.settled_frequency(edges, 1.5e-9, 12)
    assert abs(last / 3.0e9 - 1) > 300e-6
    assert np.sign(last - 3.0e9) == np.sign(start_hz - 3.0e9)
    assert estimate == pytest.approx(3.0e9, rel=20e-6)


def test_settled_frequency_keeps_a_steady_and_a_ringing_clock():
    steady = np.arange(1, 31) / 3.0e9
    assert lock.settled_frequency(steady, 1.5e-9, 12) == pytest.approx((3.0e9, 3.0e9))
    # Periods that swing back and forth give moves of opposite sign, which are not extrapolated
    periods = 1 / 3.0e9 * (1 + 1e-3 * np.sign(np.sin(np.arange(40) * 2 * np.pi / 9)))
    estimate, last = lock.settled_frequency(np.cumsum(periods), 1.5e-9, 12)
    assert estimate == last


@pytest.mark.parametrize("edges", [np.arange(1, 15) / 3e9, np.arange(30, 0, -1) / 3e9,
                                   np.concatenate([np.arange(1, 30) / 3e9, [np.nan]])])
def test_settled_frequency_garbled_fails(edges):
    with pytest.raises(MeasurementError):
        lock.settled_frequency(edges, 1.5e-9, 12)


def test_initial_conditions():
    lines = lock.initial_conditions({"vctrl": 0.48, "xcore.ck": 0.1, "vdd": 0.7}, exclude=["vdd"])
    assert lines.splitlines() == [".ic v(vctrl)=0.48", ".ic v(xcore.ck)=0.1"]
    with pytest.raises(MeasurementError):
        lock.initial_conditions({"vdd": 0.7}, exclude=["vdd"])


def load_bench():
    return load_script("benches/loop.py", "loop_bench")


def test_preset_core_brings_out_the_pfd_feedback_input():
    bench = load_bench()
    core = (ROOT / "spice" / "montile_core.sp").read_text()
    changed = bench.preset_core(core)
    assert ".subckt montile_core_preset pfd_fb ref ibias" in changed
    assert "xpfd ref pfd_fb up upb dn dnb vdd vss pfd" in changed
    assert "xdivider ck n_prog3 n_prog2 n_prog1 n_prog0 fb vdd vss divider" in changed
    assert changed.rstrip().endswith(".ends montile_core_preset")
    with pytest.raises(Exception):
        bench.preset_core(core.replace("xpfd ref fb", "xpfd fb ref"))


def test_next_rises_on_the_next_run_axis():
    bench = load_bench()
    reading = {"fb_rises": np.array([1.0e-9, 5.0e-9]), "end": 6.5e-9}
    rises = bench.next_rises(reading, 3e9, count=3)
    assert rises == pytest.approx([2.5e-9, 6.5e-9, 10.5e-9])
    with pytest.raises(Exception):
        bench.next_rises({"fb_rises": np.array([]), "end": 1e-9}, 3e9)


def test_quiet_stop_keeps_clear_of_fb_edges():
    bench = load_bench()
    rises = np.array([2.0e-9, 6.0e-9, 10.0e-9])
    # Inside a quiet stretch the stop is least itself
    assert bench.quiet_stop(rises, 3.5e-9) == pytest.approx(3.5e-9)
    # Too near the next rise, or just after one, it moves to the next quiet stretch
    assert bench.quiet_stop(rises, 5.5e-9) == pytest.approx(7.0e-9)
    assert bench.quiet_stop(rises, 6.2e-9) == pytest.approx(7.0e-9)
    with pytest.raises(Exception):
        bench.quiet_stop(rises, 9.5e-9)


class StandInParameters:
    def __init__(self):
        self.written = None

    def to_json(self, path):
        self.written = path
        Path(path).write_text("{}")


def test_model_comparison_with_stand_ins(tmp_path, monkeypatch):
    bench = load_bench()
    from montile import characterise, plant

    # Transistors whose loop gain is 0.8 times the model's
    edges = np.arange(30)
    result = lock.analyse(*decaying(120e-12, 5.0 / 0.8, cycles=30))
    calls = {}

    def measure_stand_in(inputs, folder, window_v, middles=None):
        calls["folder"] = folder
        calls["window"] = window_v
        calls["middles"] = middles
        Path(folder).mkdir(parents=True, exist_ok=True)
        return StandInParameters()

    def phase_step_stand_in(parameters, band, trim, divide, vctrl_v, start_error_s, frequency_error, cycles,
                            gain_scale=1.0):
        calls["step"] = (band, trim, divide, vctrl_v, start_error_s, frequency_error, cycles)
        return start_error_s * np.exp(-np.arange(cycles) * gain_scale / 5.0)

    monkeypatch.setattr(characterise, "measure", measure_stand_in)
    monkeypatch.setattr(plant, "phase_step", phase_step_stand_in)
    parameters = bench.block_parameters(None, tmp_path, (0.39, 0.56), ["band points"])
    assert calls["folder"] == tmp_path / "blocks"
    assert calls["window"] == (0.39, 0.56)
    assert calls["middles"] == ["band points"]
    assert parameters.written == tmp_path / "blocks" / "parameters.json"
    figures = bench.model_comparison(parameters, tmp_path, 6, 5, result, -27e-6)
    assert calls["step"] == (6, 5, 12, None, pytest.approx(120e-12), -27e-6, 30)

    # The model's gain is 1 / 0.8 times the fitted one, 25 % high
    assert figures["model_error_pct"] == pytest.approx(25.0, abs=0.01)
    assert figures["model_gain_ratio"] == pytest.approx(1.25, abs=1e-4)
    largest = np.max(np.abs(np.exp(-edges * 0.8 / 5) - np.exp(-edges / 5)))
    assert figures["model_largest_pct"] == pytest.approx(100 * largest, rel=1e-6)
    table = np.loadtxt(tmp_path / "model_errors.txt")
    assert table.shape == (30, 4)
    assert table[:, 3] == pytest.approx(table[:, 1], abs=1e-3)

    # A model that does not start from the measured error fails
    monkeypatch.setattr(plant, "phase_step", lambda *args, **keywords: result.errors_s + 5e-12)
    with pytest.raises(Exception):
        bench.model_comparison(parameters, tmp_path, 6, 5, result, -27e-6)


def stand_in_ring(runs):
    """Ring runs on a made-up curve of every band, 1.16 times per band and 14 GHz/V, logged in runs."""
    def frequency(band, vctrl):
        return 1.3e9 * 1.16 ** band + 14e9 * (vctrl - 0.49) * 1.16 ** (band - 6)

    def points_at(header, netlist, folder, vctrl, vdd, tag):
        runs.append(("middles", round(vctrl, 6)))
        return [{"frequency": frequency(band, vctrl)} for band in range(8)]

    def tuning(header, netlist, folder, band, vctrl_values, vdd, guess, expected=None):
        runs.append(("tuning", band, tuple(round(v, 6) for v in vctrl_values)))
        return [frequency(band, vctrl) for vctrl in vctrl_values]

    return points_at, tuning


def test_operating_point_from_the_middles_matches_the_oscillators(monkeypatch):
    print("loop bench: operating point from mid-window points already run")
    bench = load_bench()
    from montile import oscillator

    # The oscillator's own operating point on stand-in ring runs
    runs = []
    points_at, tuning = stand_in_ring(runs)
    monkeypatch.setattr(oscillator, "points_at", points_at)
    monkeypatch.setattr(oscillator, "tuning", tuning)
    inputs = type("Inputs", (), {"header": "", "netlist_path": Path("cells.spice"), "vdd": 0.7})()
    window = (0.385, 0.595)
    expected = oscillator.operating_point("", Path("cells.spice"), Path("folder"), bench.F_TARGET, 0.7, window)
    oscillator_runs = list(runs)

    # The bench's, from the same middles, runs no middle again and gives the same answer
    runs.clear()
    middles = points_at("", None, None, 0.49, 0.7, "search")
    got = bench.operating_point(inputs, Path("folder"), window, middles)
    assert got == pytest.approx(expected, rel=1e-12)
    assert runs == oscillator_runs
    assert expected[0] == 6 and expected[1] == pytest.approx(0.47805, abs=1e-5) and expected[2] == pytest.approx(14e9)

    # A band that tunes downwards fails
    def falling(header, netlist, folder, band, vctrl_values, vdd, guess, expected=None):
        return [3.1e9 - 1e9 * (vctrl - 0.49) for vctrl in vctrl_values]

    monkeypatch.setattr(oscillator, "tuning", falling)
    with pytest.raises(oscillator.TuningError):
        bench.operating_point(inputs, Path("folder"), window, middles)


def test_middle_points_run_at_once_and_leave_the_workers(monkeypatch):
    bench = load_bench()
    from montile import oscillator

    seen = {}

    def points_at(header, netlist, folder, vctrl, vdd, tag):
        seen["workers"], seen["vctrl"], seen["tag"] = oscillator.WORKERS, vctrl, tag
        return [{"frequency": 1e9}] * 8

    monkeypatch.setattr(oscillator, "points_at", points_at)
    monkeypatch.setattr(oscillator, "WORKERS", 4)
    inputs = type("Inputs", (), {"header": "", "netlist_path": Path("cells.spice"), "vdd": 0.7})()
    assert len(bench.middle_points(inputs, Path("folder"), (0.385, 0.595))) == 8
    assert seen == {"workers": bench.MIDDLE_WORKERS, "vctrl": pytest.approx(0.49), "tag": "search"}
    assert oscillator.WORKERS == 4

    # A failed run leaves the workers as they were too
    def failing(*arguments):
        raise oscillator.TuningError("no ring")

    monkeypatch.setattr(oscillator, "points_at", failing)
    with pytest.raises(oscillator.TuningError):
        bench.middle_points(inputs, Path("folder"), (0.385, 0.595))
    assert oscillator.WORKERS == 4


def pulse_train(rises, high_s, edge_s=20e-12, vdd=0.7):
    """Corner points of a clock that rises at each time in rises and stays high for high_s."""
    times = np.column_stack([rises - edge_s / 2, rises + edge_s / 2, rises + high_s - edge_s / 2,
                             rises + high_s + edge_s / 2]).ravel()
    levels = np.tile([0.0, vdd, vdd, 0.0], rises.size)
    return times, levels


def loop_table(path, start_error=118e-12, up_glitch=False, ck_per_cycle=12, c1_sign=1, cycles=32, vdd=0.7):
    """A loop.txt as the loop deck writes it: pairs of time and value for nine vectors."""
    ref = 1.4e-9 + np.arange(cycles) * PERIOD
    error = start_error * np.exp(-np.arange(cycles) / 2.5)
    fb = ref + error
    spans = np.diff(fb, append=fb[-1] + PERIOD) / ck_per_cycle
    ck = np.concatenate([fb[0] - np.arange(12, 0, -1) * CK_PERIOD,
                         np.concatenate([f + np.arange(ck_per_cycle) * spans[k] for k, f in enumerate(fb)])])
    signals = {
        "ref": pulse_train(ref, 2e-9),
        "fb": pulse_train(fb, 0.67e-9),
        "ck": pulse_train(ck, CK_PERIOD / 2),
        "up": pulse_train(np.array([0.5e-9 if up_glitch else 200e-9]), 0.1e-9),
    }
    end = ref[-1] + 2.5e-9
    grid = np.unique(np.concatenate([[0.0, end], np.linspace(0, end, 400)] + [times for times, _ in signals.values()]))
    grid = grid[(grid >= 0) & (grid <= end)]
    values = {name: np.interp(grid, times, levels, left=0.0, right=0.0) for name, (times, levels) in signals.items()}
    c1 = 0.48 + c1_sign * 0.1e-3 * (1 - np.exp(-grid / 20e-9))
    columns = [values["ref"], values["fb"], np.full_like(grid, 0.48), np.full_like(grid, -1.3e-3), values["ck"],
               values["up"], np.zeros_like(grid), np.full_like(grid, 0.48), c1]
    np.savetxt(path / "loop.txt", np.column_stack([column for value in columns for column in (grid, value)]))


def test_lock_figures_of_a_transistor_run(tmp_path):
    bench = load_bench()
    loop_table(tmp_path)
    result, figures = bench.lock_figures(tmp_path, 0.7)
    assert figures["step_start_error_ps"] == pytest.approx(118, abs=0.5)
    assert figures["step_settled"] == 1
    # 118 ps falls under 20 ps after 2.5 ln(5.9) = 4.4 edges
    assert figures["step_settle_ns"] == pytest.approx(5 * PERIOD * 1e9, abs=0.01)
    # The residual is edge 12's error, the first of the last 20 of 32
    assert figures["step_error_ps"] == pytest.approx(118 * np.exp(-12 / 2.5), abs=0.01)
    assert figures["count_errors"] == 0
    assert figures["correction_sign"] == 1
    assert figures["ck_ghz"] == pytest.approx(3.0, abs=0.002)
    assert figures["power_mw"] == pytest.approx(0.91, rel=1e-3)
    saved = np.loadtxt(tmp_path / "phase_errors.txt")
    assert saved[0, 2] == pytest.approx(118, abs=0.5) and saved[1, 2] > 0


def test_lock_figures_catch_a_wrong_count(tmp_path):
    # A loop locked with 13 ck rises in every fb cycle, as a wrong n_prog mapping would give
    bench = load_bench()
    loop_table(tmp_path, ck_per_cycle=13)
    _, figures = bench.lock_figures(tmp_path, 0.7)
    assert figures["step_error_ps"] < 20
    assert figures["count_errors"] == 31
    assert figures["ck_ghz"] == pytest.approx(3.25, abs=0.002)


def test_lock_figures_catch_a_correction_of_the_wrong_sign(tmp_path):
    bench = load_bench()
    loop_table(tmp_path, c1_sign=-1)
    _, figures = bench.lock_figures(tmp_path, 0.7)
    assert figures["correction_sign"] == -1


def test_lock_figures_need_the_whole_run(tmp_path):
    bench = load_bench()
    loop_table(tmp_path, cycles=30)
    with pytest.raises(Exception, match="reference edges"):
        bench.lock_figures(tmp_path, 0.7)


def test_lock_figures_need_an_idle_pfd(tmp_path):
    bench = load_bench()
    loop_table(tmp_path, up_glitch=True)
    with pytest.raises(Exception, match="not idle"):
        bench.lock_figures(tmp_path, 0.7)
