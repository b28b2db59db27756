"""Readings-against-code plot script"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import readings_by_code  # noqa: E402
import selftest_curves  # noqa: E402
from montile import driver, model  # noqa: E402
from montile.parameters import default_parameters  # noqa: E402

TONES_HZ = (1953125.0, 3906250.0, 5859375.0, 10742187.5, 19531250.0)


def campaign(parameters, divide):
    return {"band": {str(divide): model.search_band(parameters, divide)}, "readings_trim": {str(divide): 6},
            "readings": {str(divide): [[tone, 0.05 + 0.01 * index] for index, tone in enumerate(TONES_HZ)]},
            "fit_registers": dict(driver.FIT_REGISTERS), "complete": True, "corner": parameters.corner}


def test_readings_rise_with_the_code_and_match_the_driver():
    parameters = default_parameters()
    print("predicting the readings of every code at N0 = 12")
    band, tones, table = readings_by_code.readings_by_code(parameters, campaign(parameters, 12), 12)
    assert band == model.search_band(parameters, 12)
    assert table.shape == (5, 16)
    assert np.all(np.diff(table[:3, :13], axis=1) > 0)

    # Code 15 reads well above code 0 at the lowest tone, and both lie inside the modulator's range
    assert table[0, 15] > 2 * table[0, 0]
    assert 0 < table.min() and table.max() < driver.AMPLITUDE_LIMIT


def test_missing_or_garbled_campaign_fails():
    parameters = default_parameters()
    broken = campaign(parameters, 12)
    del broken["band"]
    with pytest.raises(selftest_curves.CurveError):
        readings_by_code.readings_by_code(parameters, broken, 12)
    broken = campaign(parameters, 12)
    broken["band"]["12"] = 9
    with pytest.raises(selftest_curves.CurveError):
        readings_by_code.readings_by_code(parameters, broken, 12)
    broken = campaign(parameters, 12)
    del broken["fit_registers"]
    with pytest.raises(selftest_curves.CurveError):
        readings_by_code.readings_by_code(parameters, broken, 12)
