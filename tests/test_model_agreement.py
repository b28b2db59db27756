"""Model agreement tests"""

import numpy as np
import pytest

from montile import plant
from montile.parameters import default_parameters

# The model_agreement row's limit, in percent
LIMIT_PCT = 20

# A phase step like the transistor run's at tt_0v70_25c: band 6, trim 4, N = 12
BAND, TRIM, DIVIDE = 6, 4, 12
START_S, FREQUENCY_ERROR, CYCLES = 118e-12, 30e-6, 32


@pytest.fixture(scope="module")
def transistors():
    """A synthetic transistor trajectory: the unscaled model's own phase step."""
    parameters = default_parameters()
    trajectory = np.asarray(plant.phase_step(parameters, BAND, TRIM, DIVIDE, None, START_S, FREQUENCY_ERROR, CYCLES))
    return parameters, trajectory


def figure(parameters, trajectory):
    scale, _, _ = plant.gain_fit(parameters, BAND, TRIM, DIVIDE, trajectory, FREQUENCY_ERROR)
    return plant.gain_error_pct(scale)


def test_unscaled_model_passes(transistors):
    parameters, trajectory = transistors
    error = figure(parameters, trajectory)
    print(f"unscaled model: {error:.3f} %")
    assert error < 0.1


@pytest.mark.parametrize("scale", [0.75, 1.25])
def test_scaled_model_fails_the_row(transistors, scale):
    parameters, trajectory = transistors
    error = figure(plant.with_gain(parameters, scale), trajectory)
    print(f"model with its loop gain times {scale}: {error:.2f} %")
    assert error == pytest.approx(25.0, abs=0.1)
    assert error > LIMIT_PCT


def test_factor_of_two_either_way(transistors):
    parameters, trajectory = transistors
    assert figure(plant.with_gain(parameters, 2.0), trajectory) == pytest.approx(100.0, abs=0.5)
    assert figure(plant.with_gain(parameters, 0.5), trajectory) == pytest.approx(50.0, abs=0.5)


def test_static_offset_hardly_pulls_the_gain(transistors):
    # A static error 4 ps more positive than the model's, from the first correction on
    parameters, trajectory = transistors
    shifted = trajectory + np.where(np.arange(CYCLES) > 0, 4e-12, 0.0)
    scale, offset, misfit = plant.gain_fit(parameters, BAND, TRIM, DIVIDE, shifted, FREQUENCY_ERROR)
    print(f"gain scale {scale:.4f}, offset {offset * 1e12:.2f} ps, misfit {misfit * 1e12:.2f} ps")
    assert scale == pytest.approx(1.0, abs=0.01)
    assert offset == pytest.approx(4e-12, abs=0.5e-12)


def test_largest_difference_cannot_see_the_scaled_gain(transistors):
    """The old figure, the largest difference over the start error, stays inside the row."""
    from montile import lock

    parameters, trajectory = transistors
    for scale in (0.75, 1.25):
        modelled = plant.phase_step(plant.with_gain(parameters, scale), BAND, TRIM, DIVIDE, None, START_S,
                                    FREQUENCY_ERROR, CYCLES)
        assert lock.model_error_pct(trajectory, modelled) < LIMIT_PCT


def test_gain_error_known_answers():
    assert plant.gain_error_pct(1.0) == 0
    assert plant.gain_error_pct(0.8) == pytest.approx(25.0)
    assert plant.gain_error_pct(1.25) == pytest.approx(20.0)
    assert plant.gain_error_pct(2.0) == pytest.approx(50.0)
    for bad in (0.0, -1.0, np.nan, np.inf):
        with pytest.raises(plant.PlantError):
            plant.gain_error_pct(bad)


def test_with_gain_scales_every_pump_current(transistors):
    parameters, _ = transistors
    scaled = plant.with_gain(parameters, 0.75)
    assert scaled.pump_up_a == pytest.approx(0.75 * parameters.pump_up_a)
    assert scaled.pump_down_a == pytest.approx(0.75 * parameters.pump_down_a)
    assert plant.with_gain(parameters, 1.0) is parameters
    with pytest.raises(plant.PlantError):
        plant.with_gain(parameters, 0.0)


@pytest.mark.parametrize("trajectory", [
    np.array([118e-12, 90e-12, 60e-12]),
    np.array([118e-12, np.nan, 60e-12, 40e-12, 20e-12]),
    np.zeros(10),
])
def test_garbled_trajectory_fails(transistors, trajectory):
    parameters, _ = transistors
    with pytest.raises(plant.PlantError):
        plant.gain_fit(parameters, BAND, TRIM, DIVIDE, trajectory, FREQUENCY_ERROR)


def test_trajectory_no_gain_can_fit_fails(transistors):
    """An error that grows has no loop gain in the search's range."""
    parameters, _ = transistors
    growing = START_S * 1.05 ** np.arange(CYCLES)
    with pytest.raises(plant.PlantError):
        plant.gain_fit(parameters, BAND, TRIM, DIVIDE, growing, FREQUENCY_ERROR)
