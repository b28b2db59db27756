"""Self-test curve script"""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import selftest_curves  # noqa: E402
from montile import driver, loop  # noqa: E402
from montile.parameters import default_parameters  # noqa: E402

# Bands that the logic kept at typical in the CI runs
BANDS = {6: 1, 12: 5}
TRIM = 6
TONES_HZ = (1953125.0, 3906250.0, 5859375.0, 10742187.5, 19531250.0)


def campaign_with_fit(parameters, gain_factor=1.0):
    """A campaign whose stored fit is the model's own loop, its gain scaled by gain_factor."""
    campaign = {"band": {}, "readings_trim": {}, "readings": {}, "fits": {}, "trim": {},
                "fit_registers": dict(driver.FIT_REGISTERS), "complete": True, "corner": parameters.corner}
    for divide, band in BANDS.items():
        model_loop = selftest_curves.tested_loop(parameters, band, TRIM, divide)
        gain = model_loop.pump_a * model_loop.gain_hz_per_v / (model_loop.divide * (model_loop.c1_f + model_loop.c2_f))
        zero = 1 / (2 * np.pi * model_loop.r_ohm * model_loop.c1_f)
        fit = selftest_curves.as_fit(parameters, divide, gain * gain_factor, zero, 0.2, driver.FIT_REGISTERS)
        campaign["band"][str(divide)] = band
        campaign["readings_trim"][str(divide)] = TRIM
        campaign["readings"][str(divide)] = [[tone, 0.05 + 0.01 * index] for index, tone in enumerate(TONES_HZ)]
        campaign["fits"][str(divide)] = {"loop_gain": gain * gain_factor, "zero_hz": zero, "tau_over_tvco": 0.2,
                                         "bandwidth_hz": fit.bandwidth_hz, "misfit": 0.01}
    return campaign


def test_model_in_driver_form_has_the_model_h():
    print("comparing the model's loop with its driver form")
    parameters = default_parameters()
    curves = selftest_curves.corner_curves(parameters, campaign_with_fit(parameters), 12)
    f = np.geomspace(1e6, 50e6, 30)
    assert np.allclose(curves.model_as_fit.h(f), loop.closed_loop(curves.model_loop, f), rtol=1e-9)
    assert curves.model_as_fit.tau_over_tvco == pytest.approx(parameters.tau_th_s * 12.5 * 250e6)


def test_error_of_an_exact_fit_is_zero():
    parameters = default_parameters()
    for divide in BANDS:
        curves = selftest_curves.corner_curves(parameters, campaign_with_fit(parameters), divide)
        print(f"N0 = {divide}: fitted {curves.fitted_bandwidth_hz / 1e6:.2f} MHz, "
              f"model {curves.model_bandwidth_hz / 1e6:.2f} MHz")
        assert abs(curves.error) < 1e-3
        assert 5e6 < curves.model_bandwidth_hz < 20e6


def test_error_follows_the_fitted_gain_in_sign_and_size():
    parameters = default_parameters()
    high = selftest_curves.corner_curves(parameters, campaign_with_fit(parameters, 2.0), 12)
    low = selftest_curves.corner_curves(parameters, campaign_with_fit(parameters, 0.5), 12)
    print(f"gain x2: {100 * high.error:+.1f} %, gain x0.5: {100 * low.error:+.1f} %")
    assert high.error > 0.3
    assert low.error < -0.25


def test_stored_bandwidth_that_disagrees_fails():
    parameters = default_parameters()
    campaign = campaign_with_fit(parameters)
    campaign["fits"]["12"]["bandwidth_hz"] *= 1.02
    with pytest.raises(selftest_curves.CurveError, match="stores"):
        selftest_curves.corner_curves(parameters, campaign, 12)


def test_missing_entries_fail():
    parameters = default_parameters()
    for key in ("band", "readings_trim", "readings", "fits"):
        campaign = campaign_with_fit(parameters)
        del campaign[key]["6"]
        with pytest.raises(selftest_curves.CurveError):
            selftest_curves.corner_curves(parameters, campaign, 6)


def test_garbled_entries_fail():
    parameters = default_parameters()
    campaign = campaign_with_fit(parameters)
    campaign["readings"]["6"][2] = ["5 MHz", 0.05]
    with pytest.raises(selftest_curves.CurveError, match="garbled readings"):
        selftest_curves.corner_curves(parameters, campaign, 6)
    campaign = campaign_with_fit(parameters)
    campaign["band"]["6"] = 9
    with pytest.raises(selftest_curves.CurveError, match="band"):
        selftest_curves.corner_curves(parameters, campaign, 6)
    campaign = campaign_with_fit(parameters)
    campaign["fits"]["6"]["loop_gain"] = -1.0
    with pytest.raises(selftest_curves.CurveError, match="not positive"):
        selftest_curves.corner_curves(parameters, campaign, 6)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(selftest_curves.CurveError, match="no parameter file"):
        selftest_curves.read_corner(tmp_path)
    default_parameters().to_json(tmp_path / "parameters.json")
    with pytest.raises(selftest_curves.CurveError, match="no file"):
        selftest_curves.read_corner(tmp_path)
    (tmp_path / "campaign.json").write_text('{"trim": {"6": 5')
    with pytest.raises(selftest_curves.CurveError, match="garbled"):
        selftest_curves.read_corner(tmp_path)
    (tmp_path / "campaign.json").write_text(json.dumps({"trim": {}, "complete": False}))
    with pytest.raises(selftest_curves.CurveError, match="complete"):
        selftest_curves.read_corner(tmp_path)
