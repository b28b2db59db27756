"""Self-test driver tests"""

import dataclasses

import numpy as np
import pytest
from scipy.optimize import least_squares

from montile import driver, loop, model
from montile.parameters import default_parameters

TONES = np.array([2e6, 4e6, 7e6, 12e6, 20e6])
REFERENCE_HZ = 250e6


@pytest.fixture(scope="module")
def parameters():
    return default_parameters()


def readings_of(parameters, trim, divide, tones=TONES, tau_s=None):
    """Exact readings of the model's loop at a trim code, and its bandwidth."""
    band = model.search_band(parameters, divide)
    vctrl = model.lock_vctrl(parameters, band, divide)
    error = model.error_transfer(parameters, band, trim, divide, vctrl, tones)
    tau_over_tvco = (tau_s or parameters.tau_th_s) * (divide + 0.5) * REFERENCE_HZ
    amplitudes = driver.a_star(tau_over_tvco, tones, REFERENCE_HZ, error)
    return list(zip(tones, amplitudes)), model.bandwidth_hz(parameters, band, trim, divide, vctrl), tau_over_tvco


@pytest.mark.parametrize("trim, divide", [(0, 12), (6, 12), (15, 12), (3, 6), (10, 6)])
def test_known_loops_read_their_bandwidth(parameters, trim, divide):
    readings, bandwidth, tau_over_tvco = readings_of(parameters, trim, divide)
    result = driver.fit(readings, divide, parameters)
    assert result.bandwidth_hz == pytest.approx(bandwidth, rel=1e-3)
    assert result.tau_over_tvco == pytest.approx(tau_over_tvco, rel=1e-3)
    assert result.zero_hz == pytest.approx(1 / (2 * np.pi * parameters.filter_r_ohm * parameters.filter_c1_f), rel=0.02)
    assert abs(result.h(1e3)) == pytest.approx(1, abs=1e-3)


def test_bandwidths_apart_by_two_are_told_apart(parameters):
    slow, slow_bandwidth, _ = readings_of(parameters, 0, 12)
    fast, fast_bandwidth, _ = readings_of(parameters, 12, 12)
    assert fast_bandwidth > 2 * slow_bandwidth
    assert driver.fit(fast, 12, parameters).bandwidth_hz > 2 * driver.fit(slow, 12, parameters).bandwidth_hz


def test_tone_order_does_not_matter(parameters):
    readings, bandwidth, _ = readings_of(parameters, 6, 12, tones=np.array([3e6, 5e6, 9e6, 14e6, 19e6]))
    forward = driver.fit(readings, 12, parameters)
    backward = driver.fit(readings[::-1], 12, parameters)
    shuffled = driver.fit([readings[index] for index in (2, 0, 4, 1, 3)], 12, parameters)
    for result in (forward, backward, shuffled):
        assert result.bandwidth_hz == pytest.approx(bandwidth, rel=1e-3)


def test_a_star_follows_tau_th(parameters):
    short, _, short_ratio = readings_of(parameters, 6, 12, tau_s=60e-12)
    long, _, long_ratio = readings_of(parameters, 6, 12, tau_s=120e-12)
    assert driver.fit(long, 12, parameters).tau_over_tvco == pytest.approx(2 * driver.fit(short, 12, parameters).tau_over_tvco, rel=1e-3)


def second_order_bandwidth(readings):
    """A natural frequency and damping fitted to the same readings, as a second-order reading."""
    tones = np.array([tone for tone, _ in readings])
    amplitudes = np.array([amplitude for _, amplitude in readings])

    def error(x):
        natural, damping = np.exp(x)
        s = 2j * np.pi * tones
        wn = 2 * np.pi * natural
        return s ** 2 / (s ** 2 + 2 * damping * wn * s + wn ** 2)

    def residuals(x):
        values = np.log(amplitudes) - np.log(2 * np.sin(np.pi * tones / REFERENCE_HZ) / np.abs(error(x)))
        return values - values.mean()

    result = least_squares(residuals, np.log([4e6, 0.8]))
    natural, damping = np.exp(result.x)
    a = 1 + 2 * damping ** 2
    return natural * np.sqrt(a + np.sqrt(a ** 2 + 1))


@pytest.mark.parametrize("trim, least_miss", [(6, 0.03), (12, 0.05), (15, 0.3)])
def test_second_order_misreading_is_not_the_answer(parameters, trim, least_miss):
    """On the recorded typical loop a second-order fit reads 3.5 % low at code 6, 11 % high at code 12 and 51 % high at 15."""
    readings, bandwidth, _ = readings_of(parameters, trim, 12)
    misread = second_order_bandwidth(readings)
    assert abs(misread / bandwidth - 1) > least_miss
    assert driver.fit(readings, 12, parameters).bandwidth_hz == pytest.approx(bandwidth, rel=1e-3)


def test_regulator_pole_off_by_two_stays_close(parameters):
    readings, bandwidth, _ = readings_of(parameters, 6, 12)
    low, high = parameters.regulator_pole_hz
    wrong = dataclasses.replace(parameters, regulator_pole_hz=(low / 2, high / 2))
    assert driver.fit(readings, 12, wrong).bandwidth_hz == pytest.approx(bandwidth, rel=0.05)


def test_trim_target_is_the_reading_of_a_ten_megahertz_loop(parameters):
    readings, _, _ = readings_of(parameters, 2, 12)
    result = driver.fit(readings, 12, parameters)
    target = driver.trim_target(result, 5e6, 12)

    # The code whose loop lies at 10 MHz reads about the target
    band = model.search_band(parameters, 12)
    codes = {code: model.bandwidth_hz(parameters, band, code, 12) for code in range(16)}
    nearest = min(codes, key=lambda code: abs(codes[code] - 10e6))
    reading, _, _ = readings_of(parameters, nearest, 12, tones=np.array([5e6, 6e6, 7e6, 8e6]))
    assert reading[0][1] * 8192 == pytest.approx(target, rel=0.1)

    # A slower loop reads less at the same tone
    slow, _, _ = readings_of(parameters, 0, 12, tones=np.array([5e6, 6e6, 7e6, 8e6]))
    assert slow[0][1] * 8192 < target


def test_trim_target_scales_with_divide(parameters):
    readings, _, _ = readings_of(parameters, 6, 12)
    result = driver.fit(readings, 12, parameters)
    assert driver.trim_target(result, 5e6, 6) == pytest.approx(driver.trim_target(result, 5e6, 12) * 6.5 / 12.5, abs=1)


def test_garbled_readings_fail(parameters):
    readings, _, _ = readings_of(parameters, 6, 12)
    with pytest.raises(driver.FitError):
        driver.fit(readings[:3], 12, parameters)
    with pytest.raises(driver.FitError):
        driver.fit([(tone, float("nan")) for tone, _ in readings], 12, parameters)
    with pytest.raises(driver.FitError):
        driver.fit([(tone, -amplitude) for tone, amplitude in readings], 12, parameters)
    with pytest.raises(driver.FitError):
        driver.fit([("two", 0.1)] + readings[1:], 12, parameters)
    with pytest.raises(driver.FitError):
        driver.fit(readings[:1] * 5, 12, parameters)
    with pytest.raises(driver.FitError):
        driver.fit(readings, 3, parameters)

    # Readings at the amplitude floor carry no tone
    floor = [(tone, 1 / 8192 if index < 3 else amplitude) for index, (tone, amplitude) in enumerate(readings)]
    with pytest.raises(driver.FitError):
        driver.fit(floor, 12, parameters)

    # Amplitudes that no loop of this form gives
    zigzag = [(tone, 0.05 if index % 2 else 0.2) for index, (tone, _) in enumerate(readings)]
    with pytest.raises(driver.FitError):
        driver.fit(zigzag, 12, parameters)
    with pytest.raises(driver.FitError):
        driver.trim_target(driver.fit(readings, 12, parameters), 200e6, 12)


def test_readings_with_a_few_percent_spread_still_fit(parameters):
    readings, bandwidth, _ = readings_of(parameters, 6, 12)
    generator = np.random.default_rng(7)
    spread = [(tone, amplitude * (1 + generator.uniform(-0.04, 0.04))) for tone, amplitude in readings]
    result = driver.fit(spread, 12, parameters)
    assert result.misfit < driver.MISFIT_LIMIT
    assert result.bandwidth_hz == pytest.approx(bandwidth, rel=0.15)
