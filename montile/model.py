"""Linear loop model from block parameters"""

import numpy as np

from montile import loop
from montile.parameters import BANDS, PRESET_MIDDLE, ParameterError

# Band search counts at N0 + 1/4
SEARCH_OFFSET = 0.25


def loop_delay_s(parameters):
    """Delay around the loop: the PFD's half period, its own delay and the divider's."""
    return 0.5 / parameters.reference_hz + parameters.pfd_delay_s + parameters.divider_delay_s


def search_band(parameters, divide):
    """Band whose frequency at the middle preset lies nearest (N + 1/4) fref, as the band search picks.

    The search counts with vctrl held at the pump's middle preset, which lies some millivolts
    off the window's middle, so the preset and not the window decides a close pair of bands.
    """
    preset = parameters.preset_v[PRESET_MIDDLE]
    goal = (divide + SEARCH_OFFSET) * parameters.reference_hz
    frequencies = [parameters.frequency_hz(band, preset) for band in range(BANDS)]
    return int(np.argmin(np.abs(np.array(frequencies) - goal)))


def lock_vctrl(parameters, band, divide):
    """vctrl at which a band runs at N fref."""
    return parameters.vctrl_for(band, divide * parameters.reference_hz)


def operating_loop(parameters, band, trim, divide, vctrl_v=None, pole_hz=None):
    """The loop at one operating point.

    The gain is the slope of the band's tuning curve at vctrl (the lock point when vctrl_v is
    None), the pump current the smaller of up and down at the trim code, and the regulator pole the
    lowest over band loads unless pole_hz is given.
    """
    if vctrl_v is None:
        vctrl_v = lock_vctrl(parameters, band, divide)
    gain = parameters.gain_hz_per_v(band, vctrl_v)
    if not gain > 0:
        raise ParameterError(f"band {band} has no positive gain at {vctrl_v:.3f} V")
    return loop.Loop(
        pump_a=parameters.pump_gain_a(trim),
        gain_hz_per_v=gain,
        divide=divide,
        r_ohm=parameters.filter_r_ohm,
        c1_f=parameters.filter_c1_f,
        c2_f=parameters.filter_c2_f,
        regulator_pole_hz=parameters.regulator_pole() if pole_hz is None else pole_hz,
        delay_s=loop_delay_s(parameters),
    )


def open_loop(parameters, band, trim, divide, vctrl_v, f):
    """Loop gain G(f) = Icp Z(s) Kvco / (N s) with the regulator pole and the loop delay."""
    return loop.open_loop(operating_loop(parameters, band, trim, divide, vctrl_v), f)


def closed_loop(parameters, band, trim, divide, vctrl_v, f):
    """Jitter transfer H = G / (1 + G)."""
    return loop.closed_loop(operating_loop(parameters, band, trim, divide, vctrl_v), f)


def error_transfer(parameters, band, trim, divide, vctrl_v, f):
    """Phase error transfer 1 - H = 1 / (1 + G)."""
    gain = open_loop(parameters, band, trim, divide, vctrl_v, f)
    return 1 / (1 + gain)


def bandwidth_hz(parameters, band, trim, divide, vctrl_v=None):
    return loop.bandwidth(operating_loop(parameters, band, trim, divide, vctrl_v))


def peaking_db(parameters, band, trim, divide, vctrl_v=None):
    return loop.peaking_db(operating_loop(parameters, band, trim, divide, vctrl_v))


def phase_margin_deg(parameters, band, trim, divide, vctrl_v=None):
    return loop.phase_margin_deg(operating_loop(parameters, band, trim, divide, vctrl_v))


def nearest_code(parameters, band, divide, target_hz=10e6, vctrl_v=None):
    """Trim code whose bandwidth lies nearest target_hz on a log scale."""
    errors = [abs(np.log(bandwidth_hz(parameters, band, code, divide, vctrl_v) / target_hz)) for code in range(16)]
    return int(np.argmin(errors))
