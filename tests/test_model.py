"""Linear loop model tests"""

import dataclasses

import numpy as np
import pytest

from montile import loop, model
from montile.parameters import ParameterError, default_parameters
from test_driver import fitted, predicted_readings
from script_module import load_script


@pytest.fixture(scope="module")
def parameters():
    return default_parameters()


def straight(parameters, slopes_hz_per_v, middles_hz):
    """Parameters whose bands are straight lines of known slope through known mid-window frequencies."""
    low, high = parameters.window_v
    middle = 0.5 * (low + high)
    vctrl = [np.array([low, middle, high]) for _ in range(8)]
    frequency = [np.array([f - k * (middle - low), f, f + k * (high - middle)])
                 for k, f in zip(slopes_hz_per_v, middles_hz)]
    return dataclasses.replace(parameters, band_vctrl_v=vctrl, band_frequency_hz=frequency)


def test_loop_gain_reads_like_its_equation(parameters):
    band, trim, divide = 5, 6, 12
    vctrl = model.lock_vctrl(parameters, band, divide)
    f = 7e6
    s = 2j * np.pi * f
    r, c1, c2 = parameters.filter_r_ohm, parameters.filter_c1_f, parameters.filter_c2_f
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    regulator = 1 / (1 + s / (2 * np.pi * parameters.regulator_pole_hz[0]))
    delay = np.exp(-s * (2e-9 + parameters.pfd_delay_s + parameters.divider_delay_s))
    expected = (parameters.pump_gain_a(trim) * impedance * parameters.gain_hz_per_v(band, vctrl) * regulator * delay
                / (divide * s))
    assert model.open_loop(parameters, band, trim, divide, vctrl, f) == pytest.approx(expected, rel=1e-9)
    total = (model.closed_loop(parameters, band, trim, divide, vctrl, f)
             + model.error_transfer(parameters, band, trim, divide, vctrl, f))
    assert total == pytest.approx(1, abs=1e-12)


def test_gain_is_the_slope_at_vctrl(parameters):
    slopes = [5e9, 6e9, 7e9, 8e9, 9e9, 10e9, 11e9, 12e9]
    middles = [1.3e9 * 1.16 ** band for band in range(8)]
    lines = straight(parameters, slopes, middles)
    for band in (2, 6):
        operating = model.operating_loop(lines, band, 6, 10, 0.5)
        assert operating.gain_hz_per_v == pytest.approx(slopes[band], rel=1e-6)


def test_bandwidth_doubles_with_gain(parameters):
    middles = [1.3e9 * 1.16 ** band for band in range(8)]
    slow = straight(parameters, [5e9] * 8, middles)
    fast = straight(parameters, [10e9] * 8, middles)
    ratio = model.bandwidth_hz(fast, 4, 6, 10, 0.5) / model.bandwidth_hz(slow, 4, 6, 10, 0.5)
    assert 1.8 < ratio < 2.4


def test_bandwidth_rises_with_code_and_falls_with_divide(parameters):
    middles = [1.3e9 * 1.16 ** band for band in range(8)]
    lines = straight(parameters, [8e9] * 8, middles)
    codes = [model.bandwidth_hz(lines, 4, code, 10, 0.5) for code in range(16)]
    assert np.all(np.diff(codes) > 0)
    assert model.bandwidth_hz(lines, 4, 6, 12, 0.5) < model.bandwidth_hz(lines, 4, 6, 6, 0.5) / 1.5


def test_typical_loop_spans_ten_megahertz(parameters):
    for divide in (6, 9, 12):
        band = model.search_band(parameters, divide)
        assert model.bandwidth_hz(parameters, band, 0, divide) < 10e6 < model.bandwidth_hz(parameters, band, 15, divide)
        assert model.phase_margin_deg(parameters, band, 15, divide) > 35
        assert model.peaking_db(parameters, band, 6, divide) < 1.5


def test_pump_gain_is_the_weaker_side_in_either_order(parameters):
    strong = parameters.pump_down_a * 2
    up_weak = dataclasses.replace(parameters, pump_down_a=strong)
    down_weak = dataclasses.replace(parameters, pump_up_a=strong, pump_down_a=parameters.pump_down_a)
    assert up_weak.pump_gain_a(6) == pytest.approx(parameters.pump_up_a[6])
    assert down_weak.pump_gain_a(6) == pytest.approx(parameters.pump_down_a[6])
    band = model.search_band(parameters, 12)
    matched = model.bandwidth_hz(parameters, band, 6, 12)
    assert model.bandwidth_hz(up_weak, band, 6, 12) == pytest.approx(matched, rel=0.01)
    assert model.bandwidth_hz(down_weak, band, 6, 12) == pytest.approx(matched, rel=0.01)


def test_loop_delay_holds_the_half_period(parameters):
    assert model.loop_delay_s(parameters) == pytest.approx(
        2e-9 + parameters.pfd_delay_s + parameters.divider_delay_s)


def at_middle_preset(parameters, vctrl):
    presets = dict(parameters.preset_v)
    presets[1] = vctrl
    return dataclasses.replace(parameters, preset_v=presets)


def test_search_band_is_the_nearest_in_either_order(parameters):
    middles = [1.3e9 * 1.16 ** band for band in range(8)]
    rising = at_middle_preset(straight(parameters, [8e9] * 8, middles), 0.5 * sum(parameters.window_v))
    for divide in range(6, 13):
        goal = (divide + 0.25) * 250e6
        expected = int(np.argmin(np.abs(np.array(middles) - goal)))
        assert model.search_band(rising, divide) == expected


def test_search_band_counts_at_the_middle_preset(parameters):
    # Bands 5 and 6 at N = 12, 2.80 and 3.26 GHz mid-window against a goal of 3.0625 GHz
    middles = [1.3e9 * 1.16 ** band for band in range(8)]
    middles[5], middles[6] = 2.80e9, 3.26e9
    lines = straight(parameters, [4e9] * 8, middles)
    middle = 0.5 * sum(parameters.window_v)
    assert model.search_band(at_middle_preset(lines, middle), 12) == 6
    assert model.search_band(at_middle_preset(lines, middle + 0.02), 12) == 5
    assert model.search_band(at_middle_preset(lines, middle - 0.02), 12) == 6


def test_lock_vctrl_gives_n_fref(parameters):
    band = model.search_band(parameters, 9)
    vctrl = model.lock_vctrl(parameters, band, 9)
    assert parameters.frequency_hz(band, vctrl) == pytest.approx(2.25e9, rel=1e-9)


def test_bad_operating_points_fail(parameters):
    with pytest.raises(ParameterError):
        model.bandwidth_hz(parameters, 8, 6, 12, 0.5)
    with pytest.raises(ParameterError):
        model.bandwidth_hz(parameters, 3, 16, 12, 0.5)
    with pytest.raises(ParameterError):
        model.lock_vctrl(parameters, 0, 30)


def test_loop_module_names_still_work():
    drawn = loop.Loop(loop.pump_current(6), 11.8e9, 12, loop.FILTER_R_OHM, loop.FILTER_C1_F, loop.FILTER_C2_F)
    assert 8e6 < loop.bandwidth(drawn) < 13e6


def bench():
    """The model bench's script as a module."""
    return load_script("benches/model.py", "model_bench")


def relock_pairs(slowest):
    pairs = [[start, stop, 1.0 + 0.01 * (start + stop)] for start in range(6, 13) for stop in range(6, 13) if start != stop]
    pairs[7][2] = slowest
    return pairs


def test_relock_takes_the_slowest_pair_in_either_order():
    module = bench()
    pairs = relock_pairs(2.75)
    assert max(module.relock_times({"relock_us": pairs})) == pytest.approx(2.75)
    assert max(module.relock_times({"relock_us": pairs[::-1]})) == pytest.approx(2.75)


def test_garbled_campaign_results_fail():
    module = bench()
    with pytest.raises(module.CampaignError):
        module.relock_times({"relock_us": relock_pairs(2.0)[:41]})
    with pytest.raises(module.CampaignError):
        module.relock_times({})
    repeated = relock_pairs(2.0)
    repeated[1] = repeated[0]
    with pytest.raises(module.CampaignError):
        module.relock_times({"relock_us": repeated})
    broken = relock_pairs(2.0)
    broken[3] = [6, 6, 1.0]
    with pytest.raises(module.CampaignError):
        module.relock_times({"relock_us": broken})
    with pytest.raises(module.CampaignError):
        module.per_divide({"trim": {"6": 3}}, "trim", range(6, 13))
    with pytest.raises(module.CampaignError):
        module.per_divide({"trim": {str(n): "x" for n in range(6, 13)}}, "trim", range(6, 13))
    assert module.per_divide({"trim": {str(n): n - 2 for n in range(6, 13)}}, "trim", range(6, 13))[12] == 10


def test_selftest_error_against_the_tested_loop(parameters, monkeypatch):
    """Readings predicted for the tested loop give a small error; readings of another code give a large one."""
    from montile import driver

    module = bench()
    bands = {divide: model.search_band(parameters, divide) for divide in (6, 12)}

    # Readings that the driver predicts for the tested loop at code 6, as the driver's tests make them
    readings = {str(divide): [list(pair) for pair in predicted_readings(parameters, 6, divide)[0]]
                for divide in (6, 12)}

    # Take the driver tests' fits of these readings, which a run of the whole suite has already made
    fit = driver.fit
    predicted = {divide: [list(pair) for pair in pairs] for divide, pairs in readings.items()}

    def shared_fit(given, divide, parameters_, registers=None):
        if given == predicted[str(divide)] and registers == driver.FIT_REGISTERS:
            return fitted(6, divide)[0]
        return fit(given, divide, parameters_, registers=registers)

    monkeypatch.setattr(driver, "fit", shared_fit)
    results = {"readings": readings, "readings_trim": {"6": 6, "12": 6}, "fit_registers": driver.FIT_REGISTERS}
    error, reason = module.selftest_rows(parameters, results, bands)
    assert error < 0.05 and reason is None
    assert module.top_amplitude(results) == pytest.approx(max(a for _, a in readings["12"]))
    results["readings_trim"] = {"6": 12, "12": 6}
    error, _ = module.selftest_rows(parameters, results, bands)
    assert error > 0.3

    # Settings that the readings were taken with must be known
    del results["fit_registers"]
    with pytest.raises(module.CampaignError):
        module.selftest_rows(parameters, results, bands)
    results["fit_registers"] = driver.FIT_REGISTERS

    # Readings at the amplitude floor give no figure and say why
    results["readings"]["6"] = [[f, 1 / 8192] for f, _ in readings["6"]]
    error, reason = module.selftest_rows(parameters, results, bands)
    assert error is None and "N = 6" in reason
