"""Self-test driver tests"""

from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import freqz

from montile import driver, loop, model
from montile.parameters import default_parameters
from montile.plant import Plant

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 250e6

# The campaign's tones, whole periods in a 256-cycle window
TONES = np.array([2, 4, 6, 11, 20]) * REFERENCE_HZ / 256


@pytest.fixture(scope="module")
def parameters():
    return default_parameters()


def loop_in_test(parameters, trim, divide):
    """The loop in a self-test as the driver's form sees it: gain, zero, band and vctrl."""
    band = model.search_band(parameters, divide)
    vctrl = parameters.vctrl_for(band, (divide + 0.5) * REFERENCE_HZ)
    operating = model.operating_loop(parameters, band, trim, divide, vctrl)
    gain = operating.pump_a * operating.gain_hz_per_v / ((divide + 0.5) * (operating.c1_f + operating.c2_f))
    zero = 1 / (2 * np.pi * operating.r_ohm * operating.c1_f)
    return band, vctrl, gain, zero


def sampled(parameters, gain, zero):
    return driver.SampledLoop(gain, zero, parameters.filter_c1_f / parameters.filter_c2_f, parameters.regulator_pole(),
                              parameters.pfd_delay_s + parameters.divider_delay_s, REFERENCE_HZ)


def predicted_readings(parameters, trim, divide, tones=TONES, tau_s=None):
    """Readings on the resolution grid that the threshold counter gives, and the loop's bandwidth."""
    return _predicted(trim, divide, tuple(tones), tau_s)


@lru_cache(maxsize=None)
def fitted(trim, divide, tau_s=None):
    readings, bandwidth, tau_over_tvco = _predicted(trim, divide, tuple(TONES), tau_s)
    return driver.fit(readings, divide, default_parameters()), bandwidth, tau_over_tvco


@lru_cache(maxsize=None)
def _predicted(trim, divide, tones, tau_s):
    parameters = default_parameters()
    _, _, gain, zero = loop_in_test(parameters, trim, divide)
    tau_over_tvco = (tau_s or parameters.tau_th_s) * (divide + 0.5) * REFERENCE_HZ
    procedure = driver.FIT_PROCEDURE
    readings = []
    for tone in tones:
        code = driver.predict_reading(sampled(parameters, gain, zero), driver.tone_step(tone, REFERENCE_HZ),
                                      procedure, tau_over_tvco)
        grid = procedure.resolution * np.ceil(code / procedure.resolution - 0.5)
        readings.append((float(tone), grid / driver.AMPLITUDE_SCALE))
    form = driver._loop(gain, zero, parameters.filter_c1_f / parameters.filter_c2_f, parameters.regulator_pole(),
                        model.loop_delay_s(parameters))
    return readings, loop.bandwidth(form), tau_over_tvco


def test_sampled_loop_follows_the_continuous_one_below_the_bandwidth(parameters):
    _, _, gain, zero = loop_in_test(parameters, 6, 12)
    form = driver._loop(gain, zero, parameters.filter_c1_f / parameters.filter_c2_f, parameters.regulator_pole(),
                        model.loop_delay_s(parameters))
    tones = np.array([1e5, 1e6, 3e6])
    _, discrete = freqz(sampled(parameters, gain, zero).b, sampled(parameters, gain, zero).a,
                        worN=2 * np.pi * tones / REFERENCE_HZ)
    continuous = 1 / (1 + loop.open_loop(form, tones))
    assert np.abs(discrete) == pytest.approx(np.abs(continuous), rel=0.05)

    # Twice the gain halves the error far below the bandwidth
    _, doubled = freqz(sampled(parameters, 2 * gain, zero).b, sampled(parameters, 2 * gain, zero).a,
                       worN=2 * np.pi * 1e5 / REFERENCE_HZ)
    assert abs(doubled[0]) == pytest.approx(abs(discrete[0]) / 2, rel=0.02)


def mash_by_cycle(step, code, offset, cycles, sweep=8):
    """The MASH 1-1 and sine table cycle by cycle, as the modulator's user page describes them.

    offset is the first accumulator's start in units of 2^-25, and sweep the tone's added input
    in units of 1/4096.
    """
    table = [round(4095 * np.sin(np.pi / 2 * (j + 0.5) / 64)) for j in range(64)]
    first, second, phase = offset, 0, 0
    words, errors = [], []
    for _ in range(cycles):
        index = (phase >> 8) & 63
        value = table[index if phase & 0x4000 else 63 - index]
        cosine = -value if ((phase >> 15) ^ (phase >> 14)) & 1 else value
        phase = (phase + step) % 65536
        first += min((1 << 24) + code * cosine + (sweep << 13), (1 << 25) - 1)
        first_carry, first = divmod(first, 1 << 25)
        second += first
        second_carry, second = divmod(second, 1 << 25)
        words.append((first_carry, second_carry))
        errors.append(first - second_carry * (1 << 25))
    return words, errors


@pytest.mark.parametrize("code", [3277, 4095])
def test_modulator_runs_match_the_arithmetic_cycle_by_cycle(code):
    # Offset 3 of 4 starts the first accumulator at 3/8; code 4095 saturates the swept input
    words, errors = mash_by_cycle(1311, code, 3 << 22, 400)
    tone, phase_error, ramp = driver.modulator_runs(1311, code, cycles=400, offsets=4)
    assert list(phase_error[3]) == errors

    # Divider phase: the sum of y - 1/2 is the tone's phase and the ramp less the phase error, plus the offset
    y = [first + second - previous for (first, second), (_, previous) in zip(words, [(0, 0)] + words[:-1])]
    divider_phase = np.cumsum(np.array(y) - 0.5)
    expected = code * tone + ramp - phase_error[3] / driver.ACCUMULATOR + 3 / 8
    assert np.max(np.abs(divider_phase - expected)) < 1e-9


def test_sweep_ramps_the_divider_phase_by_one_in_512():
    _, _, ramp = driver.modulator_runs(1311, 1000, cycles=1024, offsets=1)
    assert ramp[-1] == pytest.approx(1024 / 512, abs=1e-12)
    _, _, unswept = driver.modulator_runs(1311, 1000, cycles=1024, offsets=1, sweep=0)
    assert np.all(unswept == 0)

    # Saturation takes a little off the ramp at the largest amplitude
    _, _, saturated = driver.modulator_runs(1311, 4095, cycles=1024, offsets=1)
    assert 0 < ramp[-1] - saturated[-1] < 0.05


def test_sweep_matches_the_logic():
    text = (ROOT / "rtl" / "montile_logic.sv").read_text()
    assert f"localparam logic [3:0] TONE_SWEEP = 4'd{driver.SWEEP};" in text


def test_plant_phase_error_follows_the_sampled_loop(parameters):
    """Phase errors of the time-domain plant under the modulator's words, against the driver's prediction."""
    divide, trim, code, step = 6, 6, 200, 1311
    band, vctrl, gain, zero = loop_in_test(parameters, trim, divide)
    cycles, warm = 2500, 2000
    tone, phase_error, ramp = driver.modulator_runs(step, code, cycles=cycles, offsets=1)
    carries, _ = mash_by_cycle(step, code, 0, cycles)
    words = [divide + first + second - previous for (first, second), (_, previous) in zip(carries, [(0, 0)] + carries[:-1])]
    plant = Plant(parameters, band=band, trim=trim, vctrl_v=vctrl, divide=divide)
    errors = []
    while len(errors) < warm + cycles:
        if plant.advance().kind == "fb":
            errors.append(plant.phase_error_s)
            k = len(errors) - warm
            plant.load_word(int(divide + len(errors) % 2 if k < 0 else words[min(k, cycles - 1)]))
    measured = np.array(errors[warm:])

    # The word loaded after edge k sets the interval that ends on edge k + 2
    divider_phase = np.concatenate([[0.0], code * tone + ramp - phase_error[0] / driver.ACCUMULATOR])[:cycles]
    predicted = sampled(parameters, gain, zero).error(divider_phase) / ((divide + 0.5) * REFERENCE_HZ)
    difference = (measured - predicted)[500:]
    assert np.std(measured[500:]) > 100e-12
    assert np.std(difference) < 4e-12

    # A loop of twice the gain predicts another error
    wrong = sampled(parameters, 2 * gain, zero).error(divider_phase) / ((divide + 0.5) * REFERENCE_HZ)
    assert np.std((measured - wrong)[500:]) > 3 * np.std(difference)


@pytest.mark.parametrize("trim, divide", [(2, 12), (12, 12), (6, 6)])
def test_fit_reads_the_bandwidth_of_predicted_readings(trim, divide):
    result, bandwidth, tau_over_tvco = fitted(trim, divide)
    assert result.bandwidth_hz == pytest.approx(bandwidth, rel=0.10)
    assert result.tau_over_tvco == pytest.approx(tau_over_tvco, rel=0.20)
    assert result.misfit < driver.MISFIT_LIMIT


def test_bandwidths_apart_by_two_are_told_apart():
    slow, slow_bandwidth, _ = fitted(2, 12)
    fast, fast_bandwidth, _ = fitted(12, 12)
    assert fast_bandwidth > 2 * slow_bandwidth
    assert fast.bandwidth_hz > 1.8 * slow.bandwidth_hz


def test_tone_order_does_not_matter(parameters):
    readings, _, _ = predicted_readings(parameters, 2, 12)
    forward, _, _ = fitted(2, 12)
    backward = driver.fit(readings[::-1], 12, parameters)
    assert backward.bandwidth_hz == pytest.approx(forward.bandwidth_hz, rel=1e-6)


def test_readings_follow_tau_th(parameters):
    short, _, _ = predicted_readings(parameters, 6, 12, tau_s=60e-12)
    long, _, _ = predicted_readings(parameters, 6, 12, tau_s=120e-12)
    assert all(b > 1.5 * a for (_, a), (_, b) in zip(short, long))

    # The fit at 120 ps against the one at the parameters' own 85.7 ps, which other tests share
    ratio = fitted(6, 12, 120e-12)[0].tau_over_tvco / fitted(6, 12)[0].tau_over_tvco
    assert ratio == pytest.approx(120e-12 / parameters.tau_th_s, rel=0.08)


def test_textbook_readings_misread_the_loop(parameters):
    """The textbook formula, which ignores the quantisation left in gated cycles, reads other amplitudes."""
    readings, _, tau_over_tvco = predicted_readings(parameters, 6, 6)
    _, _, gain, zero = loop_in_test(parameters, 6, 6)
    form = driver._loop(gain, zero, parameters.filter_c1_f / parameters.filter_c2_f, parameters.regulator_pole(),
                        model.loop_delay_s(parameters))
    textbook = driver.a_star(tau_over_tvco, TONES, REFERENCE_HZ, 1 / (1 + loop.open_loop(form, TONES)))
    measured = np.array([amplitude for _, amplitude in readings])
    assert np.max(np.abs(np.log(measured / textbook))) > 0.05


def trimmed_code(parameters, divide, target, tone):
    """The code whose predicted trim reading lies nearest the target, as the trim's search ends."""
    band = model.search_band(parameters, divide)
    step = driver.tone_step(tone, REFERENCE_HZ)
    tau_over_tvco = parameters.tau_th_s * (divide + 0.5) * REFERENCE_HZ
    readings = []
    for code in range(16):
        _, _, gain, zero = loop_in_test(parameters, code, divide)
        readings.append(driver.predict_reading(sampled(parameters, gain, zero), step, driver.TRIM_PROCEDURE, tau_over_tvco))
    return int(np.argmin(np.abs(np.log(np.array(readings) / target)))), readings


@pytest.mark.parametrize("divide", [6, 12])
def test_trim_aims_at_ten_megahertz_in_normal_operation(parameters, divide):
    """Known loops trimmed at N = 6 and 12 land within a code step of 10 MHz at N0 and its lock vctrl."""
    result, _, _ = fitted(6, divide)
    band = model.search_band(parameters, divide)
    target = driver.trim_target(result, TONES[0], divide, parameters, band)
    code, _ = trimmed_code(parameters, divide, target, TONES[0])
    bandwidths = [model.bandwidth_hz(parameters, band, value, divide) for value in range(16)]
    step = max(bandwidths[code] / bandwidths[code - 1], bandwidths[code + 1] / bandwidths[code])
    assert abs(np.log(bandwidths[code] / 10e6)) <= 0.5 * np.log(step) + 0.02


def test_operating_ratio_is_the_normal_loop_over_the_test_loop(parameters):
    for divide in (6, 12):
        band = model.search_band(parameters, divide)
        normal = model.operating_loop(parameters, band, 6, divide)
        _, _, test_gain, _ = loop_in_test(parameters, 6, divide)
        normal_gain = normal.pump_a * normal.gain_hz_per_v / (divide * (normal.c1_f + normal.c2_f))
        assert driver.operating_ratio(parameters, band, divide) == pytest.approx(normal_gain / test_gain, rel=1e-6)

    # The test's half cycle of divide weighs more at N = 6 than at 12
    six = driver.operating_ratio(parameters, model.search_band(parameters, 6), 6)
    twelve = driver.operating_ratio(parameters, model.search_band(parameters, 12), 12)
    assert six > twelve > 1.0


def test_trim_target_aims_below_the_test_loop_at_ten_megahertz(parameters):
    """The target is the reading of a test loop slower than 10 MHz, by the operating ratio."""
    result, _, _ = fitted(6, 6)
    band = model.search_band(parameters, 6)
    target = driver.trim_target(result, TONES[0], 6, parameters, band)
    code, readings = trimmed_code(parameters, 6, target, TONES[0])
    test_bandwidths = [loop.bandwidth(driver._loop(loop_in_test(parameters, value, 6)[2], driver.design_zero_hz(),
                                                   driver.DESIGN_C1_F / driver.DESIGN_C2_F, parameters.regulator_pole(),
                                                   model.loop_delay_s(parameters))) for value in (code - 1, code, code + 1)]
    assert test_bandwidths[0] < 10e6 / driver.operating_ratio(parameters, band, 6) * 1.12
    assert test_bandwidths[2] > 10e6 / driver.operating_ratio(parameters, band, 6) / 1.12
    assert test_bandwidths[1] < 10e6


def test_trim_target_rises_with_divide(parameters):
    result, _, _ = fitted(2, 12)
    low = driver.trim_target(result, TONES[0], 6, parameters, model.search_band(parameters, 6))
    high = driver.trim_target(result, TONES[0], 12, parameters, model.search_band(parameters, 12))
    assert low < 0.8 * high


@pytest.mark.parametrize("divide", [6, 12])
def test_readings_rise_steadily_with_the_loop_gain(parameters, divide):
    """Predicted readings at the tones that fit the gain and at the trim's tone rise with every code."""
    band = model.search_band(parameters, divide)
    tau_over_tvco = parameters.tau_th_s * (divide + 0.5) * REFERENCE_HZ
    for tone in TONES[:-driver.TAU_TONES]:
        step = driver.tone_step(tone, REFERENCE_HZ)
        readings = []
        for code in range(0, 13):
            _, _, gain, zero = loop_in_test(parameters, code, divide)
            readings.append(driver.predict_reading(sampled(parameters, gain, zero), step, driver.FIT_PROCEDURE,
                                                   tau_over_tvco))
        print(f"N = {divide}, {tone / 1e6:.2f} MHz: {np.round(readings, 1)}")
        assert np.all(np.diff(readings) > 0), f"{tone / 1e6:.2f} MHz"


def test_fit_holds_the_design_zero(parameters):
    result, _, _ = fitted(6, 12)
    assert result.zero_hz == pytest.approx(1 / (2 * np.pi * 1850 * 131e-12), rel=1e-9)
    assert result.cap_ratio == pytest.approx(100, rel=1e-9)


def test_design_filter_matches_the_netlist():
    netlist = ROOT / "build" / "netlist" / "loopfilter.spice"
    if not netlist.is_file():
        pytest.fail(f"no {netlist}; run make netlists")
    from montile import characterise
    r, c1, c2 = characterise.filter_values(netlist.read_text(), 1.0, 1.0)
    assert (r, c1, c2) == pytest.approx((driver.DESIGN_R_OHM, driver.DESIGN_C1_F, driver.DESIGN_C2_F), rel=1e-3)


def test_settings_come_from_the_registers():
    procedure = driver.Procedure.from_registers({"WINDOW": 96, "COUNT_THRESHOLD": 5, "AMPLITUDE_BITS": 9 | 1 << 4})
    assert (procedure.resolution, procedure.first_trial, procedure.gate_limit) == (8, 16, 1 << 20)
    reset = driver.Procedure.from_registers({"WINDOW": 0, "COUNT_THRESHOLD": 0, "AMPLITUDE_BITS": 0})
    assert (reset.window, reset.resolution, reset.gate_limit) == (1, 1, 1 << 21)
    with pytest.raises(driver.FitError):
        driver.Procedure.from_registers({"WINDOW": 96, "AMPLITUDE_BITS": 9})
    with pytest.raises(driver.FitError):
        driver.Procedure.from_registers({"WINDOW": "wide", "COUNT_THRESHOLD": 5, "AMPLITUDE_BITS": 9})


def test_garbled_readings_fail(parameters):
    readings, _, _ = predicted_readings(parameters, 2, 12)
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
        driver.trim_target(fitted(2, 12)[0], 200e6, 12, parameters, model.search_band(parameters, 12))
    with pytest.raises(driver.FitError):
        driver.trim_target(fitted(2, 12)[0], TONES[0], 3, parameters, model.search_band(parameters, 12))
