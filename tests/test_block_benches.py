"""Spine and trim code measurement tests"""

import numpy as np
import pytest

from montile import spine, trim_codes
from montile.measure import MeasurementError
from montile.trim_codes import TrimCodeError

from script_module import load_script

VDD = 0.7


def square(t, period, duty, delay=0.0, edge=10e-12):
    """A trapezoid clock of known duty, measured at half swing."""
    phase = np.mod(t - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((duty * period + edge - phase) / edge, 0, 1)
    return VDD * np.minimum(rising, falling)


def spine_table(duty_far, period=333e-12, stop=6e-9, power_a=1e-3, duty_ck=0.48):
    """A 16-column run table: ck, vreg, three meters, far end, buffer meter, near end."""
    t = np.arange(0, stop, 0.5e-12)
    columns = [square(t, period, duty_ck), np.full_like(t, 0.5), np.zeros_like(t), np.zeros_like(t),
               np.zeros_like(t), square(t, period, duty_far, 40e-12), np.full_like(t, power_a),
               square(t, period, duty_far, 20e-12)]
    table = np.empty((t.size, 16))
    for k, column in enumerate(columns):
        table[:, 2 * k] = t
        table[:, 2 * k + 1] = column
    return table


# Spine figures

def test_cycle_duties_known_answer():
    print("spine: a 45 % clock reads 45 % in every cycle")
    t = np.arange(0, 4e-9, 0.5e-12)
    duties = spine.cycle_duties(t, square(t, 500e-12, 0.45), VDD / 2, 0.6e-9)
    assert duties.size >= 5
    assert np.allclose(duties, 0.45, atol=2e-3)


def test_spine_figures_known_answer():
    print("spine: duty, frequency and power of a known table")
    figures = spine.spine_figures(spine_table(0.47, power_a=1e-3), VDD, 1e-9)
    assert figures["far_duty_min"] == pytest.approx(0.47, abs=2e-3)
    assert figures["far_duty_max"] == pytest.approx(0.47, abs=2e-3)
    assert figures["ck_duty"] == pytest.approx(0.48, abs=2e-3)
    assert figures["frequency"] == pytest.approx(1 / 333e-12, rel=1e-3)
    assert figures["power"] == pytest.approx(0.7e-3, rel=1e-6)
    assert figures["swing"] == pytest.approx(1.0, abs=1e-6)
    assert figures["ck_edge"] == pytest.approx(8e-12, rel=0.05)


def test_spine_figures_fail_on_a_short_or_garbled_table():
    print("spine: a table without three cycles or with the wrong columns fails")
    with pytest.raises(MeasurementError):
        spine.spine_figures(spine_table(0.47)[:, :12], VDD, 1e-9)
    with pytest.raises(MeasurementError):
        spine.spine_figures(spine_table(0.47, stop=1.5e-9), VDD, 1e-9)
    flat = spine_table(0.47)
    flat[:, 11] = 0.1
    with pytest.raises(MeasurementError):
        spine.spine_figures(flat, VDD, 1e-9)


# Worst over trim codes

def test_largest_picks_the_greatest_in_either_order():
    print("trim codes: the greatest figure wins in both orders")
    assert trim_codes.largest({0: 12.0, 6: 3.0, 15: -7.0}) == (0, 12.0)
    assert trim_codes.largest({0: -7.0, 6: 3.0, 15: 12.0}) == (15, 12.0)
    assert trim_codes.largest({0: -60.0, 6: -78.0, 15: -70.0}) == (0, -60.0)


def test_largest_fails_on_missing_or_garbled_figures():
    print("trim codes: no figure, a NaN or a bad code fails")
    with pytest.raises(TrimCodeError):
        trim_codes.largest({})
    with pytest.raises(TrimCodeError):
        trim_codes.largest({0: float("nan"), 6: 1.0})
    with pytest.raises(TrimCodeError):
        trim_codes.largest({16: 1.0})


# Pump bench's DC decks

def pump_bench():
    return load_script("benches/pump.py", "pump_bench")


def test_pump_dc_decks_start_from_source_stepping():
    print("pump bench: the preset and code decks carry the DC start options, or none when asked")
    pump = pump_bench()
    presets = pump.preset_deck("* header", "cells.spice", VDD)
    codes = pump.code_deck("* header", "cells.spice", VDD, 0.35)
    for deck in (presets, codes):
        assert deck.count(pump.DC_OPTIONS) == 1
        assert deck.index(".include cells.spice") < deck.index(pump.DC_OPTIONS) < deck.index(".control")
    assert "gminsteps" not in pump.code_deck("* header", "cells.spice", VDD, 0.35, "")


def test_pump_dc_run_falls_back_to_ngspice_start(monkeypatch, tmp_path):
    print("pump bench: a DC deck that fails from source stepping runs again without the options")
    pump = pump_bench()
    runs = []

    def fake_run(deck, folder, name):
        runs.append(deck)
        if "gminsteps=0" in deck:
            raise pump.SimulationError(f"{name}: ngspice said: Warning: source stepping failed")
        return "v_mid_open = 5.2691716852e-01\nsupply_off = 1.8768238078e-04\n"

    monkeypatch.setattr(pump, "run_ngspice", fake_run)
    values = pump.run_dc(lambda options: f"deck {options}", tmp_path, "presets", ["v_mid_open", "supply_off"])
    assert values == {"v_mid_open": pytest.approx(0.52691716852), "supply_off": pytest.approx(1.8768238078e-4)}
    assert runs == [f"deck {pump.DC_OPTIONS}", "deck "]


def test_pump_dc_run_falls_back_when_a_value_is_missing(monkeypatch, tmp_path):
    print("pump bench: a DC deck that prints no value for a code runs again without the options")
    pump = pump_bench()
    logs = iter(["up9 = 3.24164E-05\nup10 = \n", "up9 = 3.24164E-05\nup10 = 3.4918E-05\n"])
    monkeypatch.setattr(pump, "run_ngspice", lambda deck, folder, name: next(logs))
    values = pump.run_dc(lambda options: f"deck {options}", tmp_path, "codes", ["up9", "up10"])
    assert values["up10"] == pytest.approx(3.4918e-5)
    assert values["up9"] == pytest.approx(3.24164e-5)


def test_pump_dc_run_fails_when_both_starts_fail(monkeypatch, tmp_path):
    print("pump bench: a DC deck that fails both ways, or prints garbage, fails the bench")
    pump = pump_bench()

    def failing_run(deck, folder, name):
        raise pump.SimulationError(f"{name}: no convergence")

    monkeypatch.setattr(pump, "run_ngspice", failing_run)
    with pytest.raises(pump.SimulationError):
        pump.run_dc(lambda options: f"deck {options}", tmp_path, "codes", ["up0"])
    monkeypatch.setattr(pump, "run_ngspice", lambda deck, folder, name: "up0 = garbled\n")
    with pytest.raises(pump.SimulationError):
        pump.run_dc(lambda options: f"deck {options}", tmp_path, "codes", ["up0"])
