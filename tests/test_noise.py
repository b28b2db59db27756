"""Phase noise model and jitter estimate tests"""

import dataclasses
import json
from types import SimpleNamespace

import numpy as np
import pytest

from montile import model, noise, oscillator, pump_noise, regulator_noise
from montile.noise import NoiseError
from montile.parameters import default_parameters
from montile.pump_noise import Density, DensityError
from montile.spice import SimulationError

BOLTZMANN = 1.380649e-23
CARRIER_HZ = 3.0e9
DIVIDE = 12
TRIM = 6

# Stand-in densities: a thermal ring, 4 nV/rtHz at vreg, 7 pA/rtHz from the pump
RING_SCALE = 1e4
REGULATOR_V2 = (4e-9) ** 2
PUMP_A2 = (7e-12) ** 2


class Ring:
    """A free-running ring of thermal noise only, S = c / f^2"""

    def __init__(self, scale=RING_SCALE, frequency_hz=None):
        self.scale = scale
        if frequency_hz is not None:
            self.frequency_hz = frequency_hz

    def phase_noise(self, f):
        return self.scale / np.asarray(f, dtype=float) ** 2


def near(value, rel):
    """pytest.approx with no absolute tolerance, which would swallow densities and jitters far below 1e-12."""
    return pytest.approx(value, rel=rel, abs=0)


def flat(value):
    return lambda f: np.full(np.shape(f), value)


@pytest.fixture(scope="module")
def parameters():
    return default_parameters()


@pytest.fixture(scope="module")
def band(parameters):
    return model.search_band(parameters, DIVIDE)


def spectra_at(parameters, band, f, ring=None):
    return noise.sources(parameters, band, TRIM, DIVIDE, ring or Ring(), flat(REGULATOR_V2), flat(PUMP_A2),
                         np.asarray(f, dtype=float))


# Integrated jitter

def closed_form_jitter(scale, low, high, carrier):
    """rms jitter of S = scale / f^2 from low to high."""
    return np.sqrt(scale * (1 / low - 1 / high)) / (2 * np.pi * carrier)


def test_jitter_of_a_one_over_f_squared_spectrum():
    print("noise: jitter of c / f^2 against its closed form")
    f = np.logspace(4, np.log10(125e6), 201)
    scale = 30.0
    expected = closed_form_jitter(scale, 10e3, 125e6, CARRIER_HZ)
    assert expected == near(2.9056e-12, rel=1e-4)
    assert noise.jitter_rms_s(f, scale / f ** 2, CARRIER_HZ) == near(expected, rel=2e-3)


def test_jitter_takes_only_the_band_from_a_wider_grid():
    print("noise: a grid wider than the band integrates the band alone")
    f = np.logspace(3, 9, 601)
    scale = 1e4
    expected = closed_form_jitter(scale, 10e3, 125e6, CARRIER_HZ)
    assert noise.jitter_rms_s(f, scale / f ** 2, CARRIER_HZ) == near(expected, rel=2e-3)

    # A band from 1 MHz up holds a hundredth of the variance
    narrow = closed_form_jitter(scale, 1e6, 125e6, CARRIER_HZ)
    assert noise.jitter_rms_s(f, scale / f ** 2, CARRIER_HZ, low_hz=1e6) == near(narrow, rel=2e-3)


def test_jitter_of_a_flat_spectrum():
    print("noise: jitter of a white floor against its closed form")
    f = np.logspace(4, np.log10(125e6), 101)
    level = 1e-13
    expected = np.sqrt(level * (125e6 - 10e3)) / (2 * np.pi * CARRIER_HZ)
    assert noise.jitter_rms_s(f, np.full_like(f, level), CARRIER_HZ) == near(expected, rel=2e-3)


@pytest.mark.parametrize("start, stop", [(20e3, 125e6), (10e3, 100e6)])
def test_jitter_refuses_a_grid_that_misses_the_band(start, stop):
    print(f"noise: grid {start:g} to {stop:g} Hz must be refused")
    f = np.logspace(np.log10(start), np.log10(stop), 101)
    with pytest.raises(NoiseError):
        noise.jitter_rms_s(f, 1 / f ** 2, CARRIER_HZ)


def test_jitter_refuses_garbled_spectra():
    print("noise: NaN, negative, mismatched and unsorted spectra must be refused")
    f = np.logspace(4, np.log10(125e6), 101)
    s = 1e4 / f ** 2
    with_nan = s.copy()
    with_nan[40] = np.nan
    negative = s.copy()
    negative[40] = -1e-12
    with pytest.raises(NoiseError):
        noise.jitter_rms_s(f, with_nan, CARRIER_HZ)
    with pytest.raises(NoiseError):
        noise.jitter_rms_s(f, negative, CARRIER_HZ)
    with pytest.raises(NoiseError):
        noise.jitter_rms_s(f, s[:-1], CARRIER_HZ)
    with pytest.raises(NoiseError):
        noise.jitter_rms_s(f[::-1], s[::-1], CARRIER_HZ)
    with pytest.raises(NoiseError):
        noise.jitter_rms_s(f, s, 0.0)


# Transfers by source

def loop_terms(parameters, band, f):
    """G, the ring's gain, the filter and the regulator pole at f, from the linear model."""
    operating = model.operating_loop(parameters, band, TRIM, DIVIDE)
    gain = model.open_loop(parameters, band, TRIM, DIVIDE, model.lock_vctrl(parameters, band, DIVIDE), f)
    return operating, gain


def test_ring_and_regulator_are_high_passed(parameters, band):
    print("noise: ring and regulator fall as 1/|G|^2 far below the bandwidth and pass far above")
    low, high = 1e3, 3e9
    f = np.array([low, high])
    operating, gain = loop_terms(parameters, band, f)
    spectra = spectra_at(parameters, band, f)
    ring = RING_SCALE / f ** 2
    regulator = (operating.gain_hz_per_v / f) ** 2 * REGULATOR_V2
    assert spectra["ring"][0] == near(ring[0] / abs(gain[0]) ** 2, rel=1e-3)
    assert spectra["ring"][1] == near(ring[1], rel=1e-3)
    assert spectra["regulator"][0] == near(regulator[0] / abs(gain[0]) ** 2, rel=1e-3)
    assert spectra["regulator"][1] == near(regulator[1], rel=1e-3)


def test_pump_and_reference_are_low_passed(parameters, band):
    print("noise: pump and reference pass N^2 far below the bandwidth and fall as |G|^2 far above")
    f = np.array([1e3, 3e9])
    operating, gain = loop_terms(parameters, band, f)
    spectra = spectra_at(parameters, band, f)
    on_share = parameters.pfd_reset_s * parameters.reference_hz
    pump = DIVIDE ** 2 * (2 * np.pi / parameters.pump_gain_a(TRIM)) ** 2 * on_share * PUMP_A2
    reference = DIVIDE ** 2 * 2e-15
    assert spectra["pump"][0] == near(pump, rel=1e-3)
    assert spectra["pump"][1] == near(pump * abs(gain[1]) ** 2, rel=1e-3)
    assert spectra["reference"][0] == near(reference, rel=1e-3)
    assert spectra["reference"][1] == near(reference * abs(gain[1]) ** 2, rel=1e-3)


def test_resistor_through_the_filter_and_the_ring(parameters, band):
    print("noise: filter resistor 4kTR to vctrl, the regulator pole and the ring's gain")
    f = np.array([1e3, 3e9])
    operating, gain = loop_terms(parameters, band, f)
    spectra = spectra_at(parameters, band, f)
    r, c1, c2 = parameters.filter_r_ohm, parameters.filter_c1_f, parameters.filter_c2_f
    thermal = 4 * BOLTZMANN * (parameters.temp_c + 273.15) * r
    s = 2j * np.pi * f
    to_vctrl = np.abs(c1 / (c1 + c2) / (1 + s * r * c1 * c2 / (c1 + c2))) ** 2
    pole = np.abs(1 / (1 + s / (2 * np.pi * parameters.regulator_pole_hz[0]))) ** 2
    open_loop = thermal * to_vctrl * pole * (operating.gain_hz_per_v / f) ** 2
    assert spectra["resistor"][0] == near(open_loop[0] / abs(gain[0]) ** 2, rel=1e-3)
    assert spectra["resistor"][1] == near(open_loop[1], rel=1e-3)

    # 125 C reads 1.335 times the variance of 25 C
    hot = dataclasses.replace(parameters, temp_c=125.0)
    ratio = spectra_at(hot, band, f)["resistor"] / spectra["resistor"]
    assert ratio == near((125 + 273.15) / (25 + 273.15), rel=1e-9)


def test_ring_noise_follows_the_carrier(parameters, band):
    print("noise: a ring run at 2.9 GHz is scaled to 3.0 GHz, one at 2.5 GHz is refused")
    f = np.array([1e6])
    plain = spectra_at(parameters, band, f)["ring"]
    scaled = spectra_at(parameters, band, f, Ring(frequency_hz=2.9e9))["ring"]
    assert scaled / plain == near((3.0 / 2.9) ** 2, rel=1e-9)
    with pytest.raises(NoiseError):
        spectra_at(parameters, band, f, Ring(frequency_hz=2.5e9))


def test_sources_add_up_to_the_total(parameters, band):
    print("noise: the sources' variances add up to the total's")
    f = noise.FREQUENCIES_HZ
    spectra = spectra_at(parameters, band, f)
    assert set(spectra) == set(noise.SOURCES)
    each = {name: noise.jitter_rms_s(f, values, CARRIER_HZ) for name, values in spectra.items()}
    total = noise.jitter_rms_s(f, np.sum(list(spectra.values()), axis=0), CARRIER_HZ)
    assert total ** 2 == near(sum(value ** 2 for value in each.values()), rel=1e-9)
    assert total > max(each.values())


def test_sources_refuse_missing_and_garbled_inputs(parameters, band):
    print("noise: a missing ring, regulator or pump, and a garbled density, must be refused")
    f = np.logspace(4, 8, 41)
    ring, regulator, pump = Ring(), flat(REGULATOR_V2), flat(PUMP_A2)
    cases = [
        (None, regulator, pump),
        (object(), regulator, pump),
        (ring, None, pump),
        (ring, regulator, None),
        (ring, regulator, lambda f: np.full(np.shape(f), np.nan)),
        (ring, regulator, lambda f: np.full(np.shape(f), -PUMP_A2)),
        (ring, lambda f: np.full(3, REGULATOR_V2), pump),
    ]
    for ring_case, regulator_case, pump_case in cases:
        with pytest.raises(NoiseError):
            noise.sources(parameters, band, TRIM, DIVIDE, ring_case, regulator_case, pump_case, f)
    with pytest.raises(NoiseError):
        noise.sources(parameters, band, TRIM, DIVIDE, ring, regulator, pump, f[::-1])


# Densities from .noise sweeps

def test_density_interpolates_a_power_law_exactly():
    print("noise: a 1/f density read between and below its sweep points")
    frequency = np.logspace(4, 9, 51)
    density = Density(frequency, 1e-20 * 1e4 / frequency, "A^2/Hz")
    for f in (1.234e4, 3.3e6, 7.77e8):
        assert density(f) == near(1e-16 / f, rel=1e-9)

    # 1/f below the sweep, flat above it
    assert density(1e3) == near(1e-19, rel=1e-9)
    assert density(1e10) == near(1e-16 / 1e9, rel=1e-9)


def test_density_refuses_a_garbled_sweep():
    print("noise: unsorted, negative, NaN and mismatched sweeps must be refused")
    frequency = np.logspace(4, 9, 11)
    density = np.full(11, 1e-20)
    for bad_frequency, bad_density in [(frequency[::-1], density), (frequency, -density),
                                       (frequency, np.where(frequency > 1e6, np.nan, density)),
                                       (frequency, density[:-1])]:
        with pytest.raises(DensityError):
            Density(bad_frequency, bad_density, "A^2/Hz")


# Decks

def test_pump_deck_holds_vctrl_and_senses_its_current():
    print("noise: pump deck with both sources on, vctrl held, current sensed without noise")
    deck = pump_noise.deck("* header", "cells.spice", 7, 0.489, 0.665)
    assert "xpump_both high low high low vss vdd vdd vdd vss vss vctrl_both" in deck
    assert "vhold vctrl_both 0 dc 0.489000 ac 1" in deck
    assert "hsense sense 0 vhold 1" in deck
    assert f"noise v(sense) vhold {pump_noise.SWEEP}" in deck
    assert "klu" not in deck.lower()
    with pytest.raises(SimulationError):
        pump_noise.deck("* header\n.option klu", "cells.spice", 7, 0.489, 0.665)


def test_pump_check_needs_both_sides_on():
    print("noise: a two-sided pump that nets up alone, or down alone, must be refused")
    pump_noise.check_currents(0.15e-6, 27.8e-6, 27.65e-6)
    with pytest.raises(SimulationError):
        pump_noise.check_currents(27.8e-6, 27.8e-6, 27.65e-6)
    with pytest.raises(SimulationError):
        pump_noise.check_currents(-27.65e-6, 27.8e-6, 27.65e-6)
    with pytest.raises(SimulationError):
        pump_noise.check_currents(0.0, 0.0, 27.65e-6)


def test_regulator_deck_reaches_the_band_bottom():
    print("noise: the regulator's cycle deck sweeps from 10 kHz and holds 1 and 10 MHz")
    bias = [(0.5, [0.1, 0.2, 0.3, 0.4, 0.5]), (0.5, [0.5, 0.4, 0.3, 0.2, 0.1])]
    deck = regulator_noise.noise_deck("* nokit header", "cells.spice", 5, 0.489, bias, "regulator_noise",
                                      sweep=noise.REGULATOR_SWEEP)
    assert deck.count(f"noise v(vreg) vset {noise.REGULATOR_SWEEP}") == 2
    _, per_decade, low, high = noise.REGULATOR_SWEEP.split()
    grid = float(low) * 10 ** (np.arange(int(per_decade) * 5 + 1) / int(per_decade))
    assert float(low) == 1e4 and float(high) == 1e9
    assert oscillator.noise_at(grid, np.ones_like(grid)) == [1.0, 1.0]


def cycle_of(tables):
    """What regulator_noise.cycle_noise returns for these per-point tables, its averaging run for real."""
    frequency, spectrum = regulator_noise.spectra_average(tables)
    at = [oscillator.noise_at(frequency, spectrum)[k] for k in range(2)]
    return {"frequency_hz": frequency, "spectrum": spectrum, "average": at, "every_other": at,
            "vreg": (0.4981, 0.4995)}


def test_regulator_density_is_the_cycle_average_of_power(tmp_path, monkeypatch):
    print("noise: points at 1 and 7 nV/rtHz give the estimate 25e-18 V^2/Hz, not 16e-18 or 50e-18")
    f = np.logspace(4, 9, 51)
    tables = [np.column_stack([f, np.full_like(f, 1e-9)]), np.column_stack([f, np.full_like(f, 7e-9)])]
    calls = []

    def fake_cycle(header, netlist, folder, band_code, vctrl, vdd, frequency_hz, name, sweep):
        calls.append((band_code, vctrl, vdd, frequency_hz, sweep))
        return cycle_of(tables)

    monkeypatch.setattr(regulator_noise, "cycle_noise", fake_cycle)
    density = noise.regulator_spectrum("* nokit header", "cells.spice", tmp_path, 5, 0.489, 0.7, 3.0e9)
    assert calls == [(5, 0.489, 0.7, 3.0e9, noise.REGULATOR_SWEEP)]
    assert density.unit == "V^2/Hz"
    assert density(np.array([1e4, 1e6, 1e9])) == near(np.full(3, 25e-18), rel=1e-12)

    # Swap the points: the average must not depend on their order
    tables.reverse()
    assert noise.regulator_spectrum("* nokit header", "cells.spice", tmp_path, 5, 0.489, 0.7, 3.0e9)(1e6) == near(
        25e-18, rel=1e-12)


def test_regulator_density_refuses_klu_and_garbled_tables(tmp_path, monkeypatch):
    print("noise: a KLU header, mismatched sweeps or a missing point must fail")
    f = np.logspace(4, 9, 51)
    good = np.column_stack([f, np.full_like(f, 2e-9)])
    monkeypatch.setattr(regulator_noise, "cycle_noise", lambda *args, **kwargs: cycle_of([good, good]))
    with pytest.raises(SimulationError):
        noise.regulator_spectrum("* nokit header\n.option klu", "cells.spice", tmp_path, 5, 0.489, 0.7, 3.0e9)
    shifted = np.column_stack([f * 1.01, np.full_like(f, 2e-9)])
    with pytest.raises(regulator_noise.RegulatorNoiseError):
        regulator_noise.spectra_average([good, shifted])
    with pytest.raises(regulator_noise.RegulatorNoiseError):
        regulator_noise.spectra_average([good])
    with pytest.raises(regulator_noise.RegulatorNoiseError):
        regulator_noise.spectra_average([good, np.column_stack([f, np.full_like(f, -2e-9)])])


# Plot and estimate

def test_plot_is_small(parameters, band, tmp_path):
    print("noise: plot by source under 60 kB, refused for a garbled spectrum")
    f = noise.FREQUENCIES_HZ
    spectra = spectra_at(parameters, band, f)
    path = noise.plot_sources(f, spectra, tmp_path / "sources.png", "stand-in sources")
    assert 0 < path.stat().st_size < 60e3
    with pytest.raises(NoiseError):
        noise.plot_sources(f, {"ring": spectra["ring"][:-1]}, tmp_path / "bad.png", "garbled")
    with pytest.raises(NoiseError):
        noise.plot_sources(f, spectra, tmp_path / "bad.png", "no rms", rms_s={"ring": 1e-12})


def test_estimate_runs_the_sources_it_is_given(parameters, band, tmp_path, monkeypatch):
    print("noise: estimate with stand-in pump and regulator runs")
    f = np.logspace(4, 9, 51)
    current = parameters.pump_gain_a(TRIM)
    pump = Density(f, np.full_like(f, PUMP_A2), "A^2/Hz", {"up_a": current, "down_a": current})
    regulator = Density(f, np.full_like(f, REGULATOR_V2), "V^2/Hz", {"vreg_v": 0.5})
    calls = []

    def fake_pump(header, netlist, folder, code, vctrl, vdd):
        calls.append(("pump", code, round(vctrl, 6)))
        return pump

    def fake_regulator(header, netlist, folder, band_code, vctrl, vdd, frequency_hz):
        calls.append(("regulator", band_code, round(vctrl, 6), vdd, frequency_hz))
        return regulator

    monkeypatch.setattr(pump_noise, "measure", fake_pump)
    monkeypatch.setattr(noise, "regulator_spectrum", fake_regulator)
    inputs = SimpleNamespace(header="* header", netlist_path="cells.spice", vdd=0.7, corner=parameters.corner)
    result = noise.estimate(inputs, tmp_path, parameters, band, TRIM, DIVIDE, Ring())

    vctrl = round(model.lock_vctrl(parameters, band, DIVIDE), 6)
    assert sorted(calls) == [("pump", TRIM, vctrl), ("regulator", band, vctrl, 0.7, CARRIER_HZ)]
    expected = spectra_at(parameters, band, noise.FREQUENCIES_HZ)
    for name in noise.SOURCES:
        assert result.source_rms_s[name] == near(
            noise.jitter_rms_s(noise.FREQUENCIES_HZ, expected[name], CARRIER_HZ), rel=1e-9)
    assert result.jitter_rms_s ** 2 == near(sum(v ** 2 for v in result.source_rms_s.values()), rel=1e-9)
    saved = json.loads((tmp_path / "noise.json").read_text())
    assert saved["jitter_rms_s"] == near(result.jitter_rms_s, rel=1e-12)
    assert (tmp_path / "phase_noise_sources.png").is_file()

    # A pump run far from the model's current, or another corner's parameters, must be refused
    monkeypatch.setattr(pump_noise, "measure", lambda *args: Density(f, np.full_like(f, PUMP_A2), "A^2/Hz",
                                                                     {"up_a": 2 * current, "down_a": 2 * current}))
    with pytest.raises(NoiseError):
        noise.estimate(inputs, tmp_path, parameters, band, TRIM, DIVIDE, Ring())
    with pytest.raises(NoiseError):
        noise.estimate(SimpleNamespace(**{**vars(inputs), "corner": "ss_0v665_125c"}), tmp_path, parameters, band, TRIM,
                       DIVIDE, Ring())
