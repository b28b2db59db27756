"""Block measurement tests"""

import numpy as np
import pytest

from montile import characterise as C

FILTER = """** sch_path: loopfilter.sch
**.subckt loopfilter vctrl vss
*.iopin vctrl
R1 vctrl zero {1.85k*res_spread} m=1
C1 zero vss {131p*cap_spread} m=1
C2 vctrl vss {1.31p*cap_spread} m=1
Cwire_zero zero vss {0.15f*cap_spread} m=1
**.ends
"""


def test_spice_values():
    names = {"res_spread": 1.15, "cap_spread": 0.85}
    assert C.spice_value("{1.85k*res_spread}", names) == pytest.approx(2127.5)
    assert C.spice_value("131p*cap_spread", names) == pytest.approx(111.35e-12)
    assert C.spice_value("2meg", names) == pytest.approx(2e6)
    assert C.spice_value("3m", names) == pytest.approx(3e-3)
    with pytest.raises(C.CharacteriseError):
        C.spice_value("{1.85k*spread}", names)
    with pytest.raises(C.CharacteriseError):
        C.spice_value("", names)


def test_filter_values_take_the_spreads():
    r, c1, c2 = C.filter_values(FILTER, 1.15, 0.85)
    assert r == pytest.approx(1.85e3 * 1.15)
    assert c1 == pytest.approx((131e-12 + 0.15e-15) * 0.85, rel=1e-6, abs=0)
    assert c2 == pytest.approx(1.31e-12 * 0.85, rel=1e-6, abs=0)

    # C1 and C2 swapped in the netlist swap in the answer
    swapped = FILTER.replace("C1 zero vss {131p", "C1 zero vss {1.31p").replace("C2 vctrl vss {1.31p", "C2 vctrl vss {131p")
    r, c1, c2 = C.filter_values(swapped, 1.0, 1.0)
    assert c1 == pytest.approx(1.31e-12 + 0.15e-15, rel=1e-6, abs=0)
    assert c2 == pytest.approx(131e-12, rel=1e-6, abs=0)


def test_missing_or_garbled_filter_fails():
    with pytest.raises(C.CharacteriseError):
        C.filter_values("* nothing here\n", 1.0, 1.0)
    with pytest.raises(C.CharacteriseError):
        C.filter_values(FILTER.replace("R1 vctrl zero", "R1 other zero"), 1.0, 1.0)
    with pytest.raises(C.CharacteriseError):
        C.filter_values(FILTER.replace("C2 vctrl vss", "C2 vctrl other"), 1.0, 1.0)


def pump_values(up, down, presets=(0.50, 0.43, 0.57), probed=(0.5025, 0.4325, 0.5725)):
    values = {f"up{code}": up[code] for code in range(16)}
    values.update({f"down{code}": down[code] for code in range(16)})
    for code, (open_v, probe_v) in enumerate(zip(presets, probed), start=1):
        values[f"preset{code}_open"] = open_v
        values[f"preset{code}_probe"] = probe_v
    return values


def test_pump_figures():
    nominal = (np.arange(16) + 4) * 2.5e-6
    up, down, presets, resistance = C.pump_figures(pump_values(nominal * 1.02, nominal), 0.5)
    assert up[6] == pytest.approx(25.5e-6)
    assert down[15] == pytest.approx(47.5e-6)
    assert presets == {1: 0.50, 2: 0.43, 3: 0.57}
    assert resistance == pytest.approx(0.0025 / 20e-6)

    # The worst preset is taken whichever it is
    _, _, _, worst = C.pump_figures(pump_values(nominal, nominal, probed=(0.5025, 0.4340, 0.5725)), 0.5)
    assert worst == pytest.approx(0.004 / 20e-6)
    _, _, _, worst = C.pump_figures(pump_values(nominal, nominal, probed=(0.5040, 0.4325, 0.5725)), 0.5)
    assert worst == pytest.approx(0.004 / 20e-6)


def test_bad_pump_figures_fail():
    nominal = (np.arange(16) + 4) * 2.5e-6
    with pytest.raises(C.CharacteriseError):
        C.pump_figures(pump_values(-nominal, nominal), 0.5)
    with pytest.raises(C.CharacteriseError):
        C.pump_figures(pump_values(nominal[::-1], nominal), 0.5)
    with pytest.raises(C.CharacteriseError):
        C.pump_figures(pump_values(nominal, nominal, probed=(0.49, 0.42, 0.56)), 0.5)


def test_printed_values():
    log = "Note: nothing\nup0 = 1.0e-05\ndown0 = 9.9e-06\n"
    assert C.printed(log, ["up0", "down0"]) == {"up0": 1e-5, "down0": 9.9e-6}
    with pytest.raises(C.CharacteriseError):
        C.printed(log, ["up0", "up1"])
    with pytest.raises(C.CharacteriseError):
        C.printed(log + "up0 = 2e-5\n", ["up0"])
    with pytest.raises(C.CharacteriseError):
        C.printed("up0 = oops\n", ["up0"])


def square(t, rises, width, vdd=0.7, edge=10e-12):
    """A waveform high from each rise for width, with linear edges."""
    v = np.zeros_like(t)
    for rise in rises:
        v += vdd * np.clip((t - rise) / edge + 0.5, 0, 1) * np.clip((rise + width - t) / edge + 0.5, 0, 1)
    return v


def test_pfd_overlap_and_delay():
    t = np.arange(0, 13e-9, 1e-12)
    ref_rises = [1e-9, 5e-9, 9e-9]
    fb_rises = ref_rises
    for up_delay, down_delay in ((30e-12, 20e-12), (20e-12, 30e-12)):
        up = square(t, [r + up_delay for r in ref_rises], 50e-12 + 30e-12 - up_delay)
        down = square(t, [r + down_delay for r in fb_rises], 50e-12 + 30e-12 - down_delay)
        ref = square(t, ref_rises, 2e-9)
        fb = square(t, fb_rises, 2e-9)
        overlap, delay = C.pfd_figures(t, ref, fb, up, down, 0.7)
        assert overlap == pytest.approx(50e-12, abs=1e-12)
        assert delay == pytest.approx(25e-12, abs=1e-12)


def test_pfd_without_reset_fails():
    t = np.arange(0, 13e-9, 1e-12)
    ref = square(t, [1e-9, 5e-9, 9e-9], 2e-9)
    with pytest.raises(Exception):
        C.pfd_figures(t, ref, ref, np.zeros_like(t), np.zeros_like(t), 0.7)


def test_divider_delay_and_width():
    t = np.arange(0, 25e-9, 1e-12)
    period = 1 / 3e9
    ck_rises = [0.3e-9 + k * period for k in range(70)]
    ck = square(t, ck_rises, period / 2)
    starts = ck_rises[2::12]
    fb = square(t, [start + 70e-12 for start in starts], 2 * period)
    delay, width = C.divider_figures(t, ck, fb, 0.7, word=12)
    assert delay == pytest.approx(70e-12, abs=1e-12)
    assert width == pytest.approx(2.0, abs=0.01)

    # A cycle of the wrong length fails
    wrong = square(t, [start + 70e-12 for start in starts[:3]] + [starts[3] + period + 70e-12], 2 * period)
    with pytest.raises(C.CharacteriseError):
        C.divider_figures(t, ck, wrong, 0.7, word=12, skip=0)


def test_sampler_outcomes():
    t = np.arange(0, 17e-9, 1e-12)
    period = 4e-9
    ref_rises = [1e-9 + k * period for k in range(4)]
    ref = square(t, ref_rises, 2e-9)
    offsets = [-300e-12, 120e-12, 1e-9, 120e-12]
    fb = square(t, [r + o for r, o in zip(ref_rises, offsets)], 1e-9)
    clock = square(t, [r + 90e-12 for r in ref_rises], 2e-9)

    # late: low after the early cycle, high from the test on, high through the late cycle
    late = square(t, [ref_rises[1] + 150e-12], 20e-9)
    results = C.sampler_outcomes(t, ref, fb, late, clock, 0.7)
    assert [outcome for _, outcome, _, _ in results] == [1, 1]
    assert results[0][0] == pytest.approx(120e-12, abs=1e-12)
    assert results[0][2] == pytest.approx(60e-12, abs=1e-12)
    assert results[0][3] == pytest.approx(90e-12, abs=1e-12)
    assert results[1][2] is None

    # late left between the rails fails
    with pytest.raises(C.CharacteriseError):
        C.sampler_outcomes(t, ref, fb, np.full_like(t, 0.35), clock, 0.7)


def test_regulator_poles_keep_the_order_of_their_points(monkeypatch, tmp_path):
    """Each point's pole comes from its own AC run, in the order the points are given."""
    runs = []

    def fake_runs(jobs):
        runs.extend(job[1][3:5] for job in jobs)
        return [(2e8, 60.0, 4.19e8 if job[1][3] == 0 else 7.21e8) for job in jobs]

    monkeypatch.setattr(C.oscillator, "run_points", fake_runs)
    inputs = type("Inputs", (), {"header": "", "netlist_path": tmp_path / "cells.spice"})()
    assert C.regulator_poles(inputs, tmp_path, [(0, 0.385), (7, 0.595)]) == [4.19e8, 7.21e8]
    assert C.regulator_poles(inputs, tmp_path, [(7, 0.595), (0, 0.385)]) == [7.21e8, 4.19e8]
    assert runs[:2] == [(0, 0.385), (7, 0.595)]


def test_regulator_pole_without_a_corner_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(C.oscillator, "run_points", lambda jobs: [(2e8, 60.0, float("nan")) for _ in jobs])
    inputs = type("Inputs", (), {"header": "", "netlist_path": tmp_path / "cells.spice"})()
    with pytest.raises(C.CharacteriseError):
        C.regulator_poles(inputs, tmp_path, [(0, 0.385)])


def fake_blocks(monkeypatch, ran):
    """Block measurements that record their names and give the default parameters' figures."""
    from montile.parameters import default_parameters
    typical = default_parameters()

    def block(name, value):
        def run(*arguments, **keywords):
            ran.append(name)
            return value
        return run

    monkeypatch.setattr(C, "tuning_curves", block("tuning", (typical.band_vctrl_v, typical.band_frequency_hz)))
    monkeypatch.setattr(C, "pump", block("pump", (typical.pump_up_a, typical.pump_down_a, typical.preset_v,
                                                  typical.preset_ohm)))
    monkeypatch.setattr(C, "pfd", block("pfd", (typical.pfd_reset_s, typical.pfd_delay_s)))
    monkeypatch.setattr(C, "divider", block("divider", (typical.divider_delay_s, typical.fb_high_cycles)))
    monkeypatch.setattr(C, "measure_sampler", block("sampler", (typical.tau_th_s, 30e-12, 100e-12)))
    monkeypatch.setattr(C, "regulator_poles", block("poles", list(typical.regulator_pole_hz)))
    monkeypatch.setattr(C, "filter_values", lambda *arguments: (typical.filter_r_ohm, typical.filter_c1_f,
                                                                typical.filter_c2_f))
    return typical


def test_blocks_without_the_sampler_leave_its_figures_unmeasured(monkeypatch, tmp_path):
    print("characterise: blocks with and without the sampler")
    ran = []
    typical = fake_blocks(monkeypatch, ran)
    inputs = type("Inputs", (), {"corner": "tt_0v70_25c", "vdd": 0.7, "temp": 25.0, "res_spread": 1.0,
                                 "cap_spread": 1.0, "netlist": ""})()
    window = typical.window_v
    full = C.measure_blocks(inputs, tmp_path, window)
    assert "sampler" in ran and full.has_sampler
    assert full.tau_th_s == typical.tau_th_s
    assert full.sampler_delay_s == pytest.approx(100e-12 + 30e-12 - typical.tau_th_s)

    ran.clear()
    linear = C.measure_blocks(inputs, tmp_path, window, sampler=False)
    assert "sampler" not in ran and sorted(ran) == ["divider", "pfd", "poles", "pump", "tuning"]
    assert linear.tau_th_s is None and linear.sampler_delay_s is None and not linear.has_sampler
    assert linear.sources["not measured"] == "sampler"
    assert linear.pump_up_a.tolist() == full.pump_up_a.tolist()


def test_tuning_curves_take_the_benchs_own_middles(monkeypatch, tmp_path):
    print("characterise: tuning curves on mid-window points that the bench already ran")
    runs = []

    def fake_run_point(header, netlist, folder, band, vctrl, vdd, guess, name, **keywords):
        runs.append(name)
        return {"frequency": (2.0 if vctrl > 0.5 else 0.5) * 1e9 * 1.16 ** band}

    def no_middles(*arguments):
        raise AssertionError("the middles ran again")

    monkeypatch.setattr(C.oscillator, "run_point", fake_run_point)
    monkeypatch.setattr(C.oscillator, "points_at", no_middles)
    inputs = type("Inputs", (), {"header": "", "netlist_path": tmp_path / "cells.spice", "vdd": 0.7,
                                 "corner": "tt_0v70_25c"})()
    middles = [{"frequency": 1e9 * 1.16 ** band} for band in range(8)]
    vctrl, frequency = C.tuning_curves(inputs, tmp_path, (0.385, 0.595), middles)

    # Only the window's edges ran, and each band holds its own middle
    assert sorted(runs) == sorted([f"{edge}_band{band}" for band in range(8) for edge in ("low", "high")])
    assert vctrl[3].tolist() == pytest.approx([0.385, 0.49, 0.595])
    assert frequency[3].tolist() == pytest.approx([0.5e9 * 1.16 ** 3, 1e9 * 1.16 ** 3, 2e9 * 1.16 ** 3])
    assert frequency[0][1] < frequency[7][1]

    # Too few middles, a garbled one, or middles without their window fail
    with pytest.raises(C.CharacteriseError):
        C.tuning_curves(inputs, tmp_path, (0.385, 0.595), middles[:7])
    with pytest.raises(C.CharacteriseError):
        C.tuning_curves(inputs, tmp_path, (0.385, 0.595), middles[:7] + [{"frequency": float("nan")}])
    with pytest.raises(C.CharacteriseError):
        C.measure(inputs, tmp_path, None, middles=middles)


def test_blocks_hand_the_middles_to_the_tuning(monkeypatch, tmp_path):
    ran = []
    typical = fake_blocks(monkeypatch, ran)
    handed = {}

    def tuning(inputs, folder, window_v, middles=None):
        handed["middles"] = middles
        return typical.band_vctrl_v, typical.band_frequency_hz

    monkeypatch.setattr(C, "tuning_curves", tuning)
    inputs = type("Inputs", (), {"corner": "tt_0v70_25c", "vdd": 0.7, "temp": 25.0, "res_spread": 1.0,
                                 "cap_spread": 1.0, "netlist": ""})()
    C.measure(inputs, tmp_path, typical.window_v, middles=["points"])
    assert handed["middles"] == ["points"]
    C.measure_blocks(inputs, tmp_path, typical.window_v)
    assert handed["middles"] is None
