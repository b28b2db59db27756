"""Time-domain plant tests"""

import dataclasses

import numpy as np
import pytest

from montile import model
from montile.parameters import ParameterError, Parameters, default_parameters
from montile.plant import Plant, PlantError, phase_step


@pytest.fixture(scope="module")
def parameters():
    return default_parameters()


def lock_point(parameters, divide=12):
    band = model.search_band(parameters, divide)
    return band, model.lock_vctrl(parameters, band, divide)


def run_until(plant, kind, count):
    """Events up to and including the count-th of a kind."""
    events = []
    seen = 0
    while seen < count:
        event = plant.advance()
        events.append(event)
        seen += event.kind == kind
    return events


def test_events_come_in_time_order(parameters):
    band, vctrl = lock_point(parameters)
    plant = Plant(parameters, band=band, trim=6, vctrl_v=vctrl, divide=12, phase_error_s=50e-12)
    events = run_until(plant, "ref", 50)
    times = [event.time_s for event in events]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    kinds = {event.kind for event in events}
    assert kinds == {"ref", "fb", "late"}
    refs = [event.time_s for event in events if event.kind == "ref"]
    assert np.allclose(np.diff(refs), 4e-9)


def test_start_error_is_the_first_fb_less_ref(parameters):
    band, vctrl = lock_point(parameters)
    for start in (120e-12, -80e-12):
        plant = Plant(parameters, band=band, trim=6, vctrl_v=vctrl, divide=12, phase_error_s=start)
        events = run_until(plant, "fb", 1)
        ref = [event.time_s for event in events if event.kind == "ref"]
        fb = events[-1].time_s
        first_ref = 4e-9
        assert fb - first_ref == pytest.approx(start, abs=2e-12)
        assert plant.phase_error_s == pytest.approx(start, abs=2e-12)
        assert ref == [first_ref] or start < 0


def test_phase_step_settles_to_the_mismatch_offset(parameters):
    band, vctrl = lock_point(parameters)
    errors = phase_step(parameters, band, 6, 12, None, 100e-12, 0.0, 600)
    assert errors[0] == pytest.approx(100e-12, abs=1e-12)
    assert abs(errors[20]) < 50e-12

    # Up current 0.7 % high over a 48.7 ps overlap: fb must lead by about 0.014 x 48.7 ps
    mismatch = (parameters.pump_up_a[6] - parameters.pump_down_a[6]) / parameters.pump_a(6)
    assert errors[-1] == pytest.approx(-mismatch * parameters.pfd_reset_s, rel=0.1)


def test_large_mismatch_offset_in_either_order(parameters):
    """The weaker side's longer pulse balances the stronger side's overlap charge."""
    band, _ = lock_point(parameters)
    weak = parameters.pump_down_a
    for up, down, sign in ((weak * 1.5, weak, -1), (weak, weak * 1.5, 1)):
        skewed = dataclasses.replace(parameters, pump_up_a=up, pump_down_a=down)
        errors = phase_step(skewed, band, 6, 12, None, 0.0, 0.0, 800)
        expected = sign * 0.5 * parameters.pfd_reset_s
        assert errors[-1] == pytest.approx(expected, rel=0.05)


def test_phase_step_sign_follows_the_start(parameters):
    band, vctrl = lock_point(parameters)
    late = phase_step(parameters, band, 6, 12, None, 100e-12, 0.0, 40)
    early = phase_step(parameters, band, 6, 12, None, -100e-12, 0.0, 40)
    assert late[3] > 0 and early[3] < 0
    assert late[3] == pytest.approx(-early[3], rel=0.05)


def test_phase_step_matches_the_linear_bandwidth(parameters):
    """A faster loop (higher code) corrects a step faster, by about the bandwidth ratio."""
    band, _ = lock_point(parameters)
    slow = phase_step(parameters, band, 0, 12, None, 100e-12, 0.0, 30)
    fast = phase_step(parameters, band, 15, 12, None, 100e-12, 0.0, 30)
    assert abs(fast[5]) < abs(slow[5])


def test_frequency_error_is_pulled_in(parameters):
    band, _ = lock_point(parameters)
    errors = phase_step(parameters, band, 6, 12, None, 0.0, 0.01, 1500)
    assert abs(errors[-1]) < 5e-12


def test_word_sets_the_interval_after_next(parameters):
    """A word loaded after fb edge k sets the interval from edge k+1 to edge k+2."""
    band, vctrl = lock_point(parameters)
    plant = Plant(parameters, band=band, trim=0, vctrl_v=vctrl, divide=12, phase_error_s=0.0)
    edge_k = run_until(plant, "fb", 20)[-1].time_s
    period = 1 / plant.frequency_hz
    plant.load_word(14)
    edges = [edge_k] + [event.time_s for event in run_until(plant, "fb", 1) if event.kind == "fb"]
    plant.load_word(12)
    edges += [event.time_s for event in run_until(plant, "fb", 2) if event.kind == "fb"]
    intervals = np.diff(edges) / period
    assert intervals[0] == pytest.approx(12, abs=0.05)
    assert intervals[1] == pytest.approx(14, abs=0.05)
    # The 14-cycle interval pumps up, so the next one runs a little short
    assert intervals[2] == pytest.approx(12, abs=0.3)


def edges_with_words(parameters, words, deferred):
    """Every event over 300 reference cycles, with words loaded after their fb edge or at the next one."""
    band, vctrl = lock_point(parameters)
    plant = Plant(parameters, band=band, trim=6, vctrl_v=vctrl, divide=12, phase_error_s=60e-12)
    events, count, owed = [], 0, None
    while sum(event[1] == "ref" for event in events) < 300:
        event = plant.advance()
        if event.kind == "fb":
            word = words[count % len(words)]
            count += 1
            if deferred:
                if owed is not None:
                    plant.load_word(owed)
                plant.owe_word()
                owed = word
            else:
                plant.load_word(word)
        events.append((event.time_s, event.kind, plant.vctrl_v))
    return events


def test_deferred_words_give_the_same_edges_bit_for_bit(parameters):
    words = [12, 13, 12, 11, 14, 12]
    immediate = edges_with_words(parameters, words, deferred=False)
    assert edges_with_words(parameters, words, deferred=True) == immediate
    assert immediate != edges_with_words(parameters, [12], deferred=False)


def test_deferred_word_must_come_in_time(parameters):
    band, vctrl = lock_point(parameters)
    plant = Plant(parameters, band=band, trim=6, vctrl_v=vctrl, divide=12)
    run_until(plant, "fb", 1)
    plant.owe_word()
    with pytest.raises(PlantError):
        plant.owe_word()

    # Some way past the next fb edge, a word shorter than the cycles run is refused
    edge = run_until(plant, "fb", 1)[-1].time_s
    while plant.time_s < edge + 2.5e-9:
        plant.advance()
    elapsed = (plant.time_s - edge) * plant.frequency_hz
    assert 6 < elapsed < 13
    with pytest.raises(PlantError):
        plant.load_word(int(elapsed))
    plant.load_word(int(elapsed) + 2)


def test_late_follows_the_threshold(parameters):
    band, vctrl = lock_point(parameters)
    beyond = Plant(parameters, band=band, trim=0, vctrl_v=vctrl, divide=12,
                   phase_error_s=parameters.tau_th_s + 30e-12)
    within = Plant(parameters, band=band, trim=0, vctrl_v=vctrl, divide=12,
                   phase_error_s=parameters.tau_th_s - 30e-12)
    for plant, expected in ((beyond, 1), (within, 0)):
        events = run_until(plant, "late", 1)
        late = events[-1]
        assert late.time_s == pytest.approx(4e-9 + parameters.tau_th_s + parameters.sampler_delay_s)
        assert plant.late == expected


def test_preset_pulls_vctrl_to_its_voltage(parameters):
    band, vctrl = lock_point(parameters)
    plant = Plant(parameters, band=band, trim=6, vctrl_v=vctrl, divide=12)
    plant.preset = 3
    run_until(plant, "ref", 400)
    assert plant.vctrl_v == pytest.approx(parameters.preset_v[3], abs=5e-3)
    plant.preset = 2
    run_until(plant, "ref", 400)
    assert plant.vctrl_v == pytest.approx(parameters.preset_v[2], abs=5e-3)


def test_drift_moves_the_locked_vctrl(parameters):
    band, vctrl = lock_point(parameters)
    plant = Plant(parameters, band=band, trim=6, vctrl_v=vctrl, divide=12)
    run_until(plant, "ref", 300)
    before = plant.vctrl_v
    plant.drift(0.99)
    run_until(plant, "ref", 1500)
    gain = parameters.gain_hz_per_v(band, before)
    assert plant.vctrl_v - before == pytest.approx(0.01 * 3e9 / gain, rel=0.15)
    assert plant.frequency_hz == pytest.approx(3e9, rel=1e-4)


def test_bad_inputs_fail(parameters):
    band, vctrl = lock_point(parameters)
    plant = Plant(parameters, band=band, trim=6, vctrl_v=vctrl, divide=12)
    with pytest.raises(PlantError):
        plant.load_word(3)
    with pytest.raises(PlantError):
        plant.load_word(16)
    with pytest.raises(PlantError):
        plant.drift(0)
    with pytest.raises(PlantError):
        plant.preset = 4
    with pytest.raises(PlantError):
        plant.band = 8
    with pytest.raises(PlantError):
        plant.trim = 16
    with pytest.raises(PlantError):
        Plant(parameters, band=band, divide=3)


def test_parameters_round_trip(tmp_path, parameters):
    path = tmp_path / "p.json"
    parameters.to_json(path)
    again = Parameters.from_json(path)
    assert again.preset_v == parameters.preset_v
    assert again.frequency_hz(5, 0.5) == pytest.approx(parameters.frequency_hz(5, 0.5))
    assert np.allclose(again.pump_up_a, parameters.pump_up_a)


def test_parameters_without_the_sampler(tmp_path, parameters):
    linear = dataclasses.replace(parameters, tau_th_s=None, sampler_delay_s=None)
    path = tmp_path / "linear.json"
    linear.to_json(path)
    again = Parameters.from_json(path)
    assert again.tau_th_s is None and not again.has_sampler and parameters.has_sampler
    assert again.pump_gain_a(6) == parameters.pump_gain_a(6)

    # The plant needs the sampler, and one figure alone is garbled
    with pytest.raises(PlantError):
        Plant(again, band=4)
    with pytest.raises(ParameterError):
        dataclasses.replace(parameters, tau_th_s=None)
    with pytest.raises(ParameterError):
        dataclasses.replace(parameters, filter_r_ohm=None)


def test_garbled_parameters_fail(tmp_path, parameters):
    path = tmp_path / "p.json"
    path.write_text("{ not json")
    with pytest.raises(ParameterError):
        Parameters.from_json(path)
    with pytest.raises(ParameterError):
        Parameters.from_json(tmp_path / "missing.json")
    falling = [np.array(values[::-1]) for values in parameters.band_frequency_hz]
    with pytest.raises(ParameterError):
        dataclasses.replace(parameters, band_frequency_hz=falling)
    with pytest.raises(ParameterError):
        dataclasses.replace(parameters, pump_up_a=parameters.pump_up_a[:15])
    with pytest.raises(ParameterError):
        dataclasses.replace(parameters, preset_v={1: 0.5, 2: 0.4})
    with pytest.raises(ParameterError):
        default_parameters("nokit_corner")


def test_phase_step_from_a_given_vctrl_starts_at_the_start_error():
    parameters = default_parameters()
    band = 6
    vctrl = 0.5 * (parameters.window_v[0] + parameters.window_v[1])
    print("phase step from the middle of the window, 117.7 ps late")
    errors = phase_step(parameters, band, 6, 12, vctrl, 117.7e-12, 0.0, 4)
    assert errors[0] == pytest.approx(117.7e-12, abs=1e-12)
    errors = phase_step(parameters, band, 6, 12, vctrl, -80e-12, 0.0, 4)
    assert errors[0] == pytest.approx(-80e-12, abs=1e-12)


def fb_count(plant, refs):
    return sum(event.kind == "fb" for event in run_until(plant, "ref", refs))


def test_divider_limit_drops_pulses_above_it(parameters):
    band, vctrl = lock_point(parameters)

    # A limit above the ring's 3.0 GHz passes every pulse, one below drops them all
    plant = Plant(parameters, band=band, trim=6, vctrl_v=vctrl, divide=12)
    plant.divider_limit_hz = 3.1e9
    assert abs(fb_count(plant, 40) - 40) <= 1
    assert plant.dropped_pulses == 0
    plant = Plant(parameters, band=band, trim=6, vctrl_v=vctrl, divide=12)
    plant.divider_limit_hz = 2.9e9
    assert fb_count(plant, 40) == 0
    assert plant.dropped_pulses >= 38


def test_divider_pulses_return_below_the_limit(parameters):
    band, vctrl = lock_point(parameters)
    plant = Plant(parameters, band=band, trim=6, vctrl_v=vctrl, divide=12)
    plant.divider_limit_hz = 2.9e9
    assert fb_count(plant, 10) == 0

    # With no pulses the pump drives the ring up, to about 3.6 GHz after ten cycles. Slowing
    # every band to 0.7 brings it to about 2.4 GHz, below the limit, and a pulse comes every 12
    # ring cycles again, about 0.8 a reference cycle.
    assert plant.frequency_hz > 3.4e9
    plant.drift(0.7)
    dropped = plant.dropped_pulses
    assert 12 <= fb_count(plant, 20) <= 19
    assert plant.dropped_pulses == dropped


def test_divider_limit_refuses_bad_values(parameters):
    plant = Plant(parameters, band=4, trim=6, divide=12)
    for value in (0, -1e9, float("nan"), float("inf"), "3e9"):
        with pytest.raises(PlantError):
            plant.divider_limit_hz = value
    plant.divider_limit_hz = 3e9
    plant.divider_limit_hz = None
    assert plant.divider_limit_hz is None


def test_divider_drop_with_an_owed_word_fails(parameters):
    band, vctrl = lock_point(parameters)
    plant = Plant(parameters, band=band, trim=6, vctrl_v=vctrl, divide=12)
    run_until(plant, "fb", 1)
    plant.owe_word()
    plant.divider_limit_hz = 2.9e9
    with pytest.raises(PlantError):
        run_until(plant, "ref", 4)


def test_leak_drives_vctrl_to_its_rail(parameters):
    band, vctrl = lock_point(parameters)
    ends = {}
    for leak in (50e-6, 0.0, -50e-6):
        plant = Plant(parameters, band=band, trim=6, vctrl_v=vctrl, divide=12)
        plant.leak_a = leak
        plant.divider_limit_hz = 3.5e9
        run_until(plant, "ref", 200)
        ends[leak] = plant.vctrl_v

    # A leak of twice the pump's current takes vctrl out of the window, upwards to the pump's
    # compliance, where the divider drops its pulses, or downwards; with no leak the loop stays locked
    assert ends[50e-6] > parameters.vdd_v - 0.06
    assert ends[-50e-6] < parameters.window_v[0]
    assert abs(ends[0.0] - vctrl) < 0.01
