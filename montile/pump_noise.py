"""Charge pump output noise"""

from pathlib import Path

import numpy as np

from montile import window
from montile.characterise import DRIVER, printed
from montile.spice import SimulationError, progress, read_table, run_ngspice

# Sweep of the pump's .noise run, 10 points a decade
SWEEP = "dec 10 1e4 1e9"

# Largest share of the weaker side by which the two-sided pump's net current may miss up less down
NET_TOLERANCE = 0.05


class DensityError(ValueError):
    """A noise density that is missing, garbled or negative"""


class Density:
    """Noise density of a .noise sweep as a function of frequency.

    Between sweep points the density is interpolated linearly on log f and log density, so a
    power law between two points is kept exactly. Below the sweep it rises as 1/f from the lowest
    point, which errs high where flicker does not yet dominate. Above the sweep it stays at the
    highest point's value.
    """

    def __init__(self, frequency_hz, density, unit, operating=None):
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        density = np.asarray(density, dtype=float)
        if frequency_hz.ndim != 1 or frequency_hz.shape != density.shape or frequency_hz.size < 2:
            raise DensityError("need matching one-dimensional frequency and density arrays of two or more points")
        if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(density))):
            raise DensityError("the sweep holds a value that is not finite")
        if frequency_hz[0] <= 0 or np.any(np.diff(frequency_hz) <= 0):
            raise DensityError("frequency must be positive and rise through the sweep")
        if np.any(density <= 0):
            raise DensityError("a .noise density must be positive")
        self.frequency_hz = frequency_hz
        self.density = density
        self.unit = unit
        self.operating = dict(operating or {})

    def __call__(self, f):
        f = np.asarray(f, dtype=float)
        if not (np.all(np.isfinite(f)) and np.all(f > 0)):
            raise DensityError("frequency must be positive and finite")
        log_f = np.log(f)
        inside = np.exp(np.interp(log_f, np.log(self.frequency_hz), np.log(self.density)))

        # Extend as 1/f below the sweep, flat above it
        below = self.density[0] * self.frequency_hz[0] / f
        return np.where(f < self.frequency_hz[0], below, inside)

    def to_dict(self):
        return {"frequency_hz": self.frequency_hz.tolist(), "density": self.density.tolist(), "unit": self.unit,
                "operating": self.operating}


def check_solver(deck):
    """Refuse a deck that selects KLU, which breaks .noise in ngspice."""
    for line in deck.lower().splitlines():
        if line.lstrip().startswith((".option", ".options")) and "klu" in line:
            raise SimulationError("KLU gives wrong .noise results: keep the default sparse solver")
    return deck


def deck(header_text, netlist_path, code, vctrl_v, vdd):
    """DC and .noise deck: a pump with up and dn on together, vctrl held by a voltage source.

    The held node's current goes out as a voltage through a current-controlled voltage source,
    so that neither the holding source nor the sense adds noise. Two more pumps, up alone and dn
    alone, are held at the same vctrl by their own sources and give the DC check; their noise
    cannot reach the sensed current.
    """
    levels = window.trim_levels(code)
    text = f"""* montile pump noise at code {code}, vctrl {vctrl_v:.4f} V
{header_text}
.include {Path(netlist_path).resolve()}

vdd vdd 0 {vdd:.6g}
vss vss 0 0
{DRIVER}
* Steering levels through drivers, as the PFD drives them
xhigh vdd high vdd bench_driver
xlow vss low vdd bench_driver

* Pump under test, both sources on as during the reset overlap
ibias_both vdd ibias_both 10u
vhold vctrl_both 0 dc {vctrl_v:.6f} ac 1
hsense sense 0 vhold 1
xpump_both high low high low {levels} vss vss vctrl_both ibias_both vdd vss chargepump

* Check pumps, up alone and dn alone
ibias_up vdd ibias_up 10u
vhold_up vctrl_up 0 dc {vctrl_v:.6f}
xpump_up high low low high {levels} vss vss vctrl_up ibias_up vdd vss chargepump
ibias_down vdd ibias_down 10u
vhold_down vctrl_down 0 dc {vctrl_v:.6f}
xpump_down low high high low {levels} vss vss vctrl_down ibias_down vdd vss chargepump

.control
op
* Read up as the current into its held node and dn as the current out of it
let net_current = i(vhold)
let up_current = i(vhold_up)
let down_current = -i(vhold_down)
echo "net = $&net_current"
echo "up = $&up_current"
echo "down = $&down_current"
noise v(sense) vhold {SWEEP}
setplot noise1
wrdata pump_noise.txt onoise_spectrum
echo montile run complete
.endc
.end
"""
    return check_solver(text)


def check_currents(net, up, down):
    """Raise unless both sides conduct and the two-sided pump nets up less down."""
    if not (up > 0 and down > 0):
        raise SimulationError(f"pump currents up {up:.3e} A and down {down:.3e} A are not both positive")
    if abs(net - (up - down)) > NET_TOLERANCE * min(up, down):
        raise SimulationError(f"the two-sided pump nets {net:.3e} A, not up less down {up - down:.3e} A, "
                              "so a side is not on")


def measure(header_text, netlist_path, folder, code, vctrl_v, vdd):
    """Output current noise density of the pump with both sources on, in A^2/Hz.

    Returns a Density over 10 kHz to 1 GHz. The kit's model cards set no noise parameters, so
    BSIM-CMG's default noise parameters stand. The 10 uA bias comes from an ideal current
    source, so the tile's reference generator adds no noise here.
    """
    folder = Path(folder)
    progress(f"pump noise at code {code}, vctrl {vctrl_v:.3f} V, both sources on, "
             "with BSIM-CMG's default noise parameters since the kit's cards set none")
    log = run_ngspice(deck(header_text, netlist_path, code, vctrl_v, vdd), folder, "pump_noise")
    values = printed(log, ["net", "up", "down"])
    check_currents(values["net"], values["up"], values["down"])

    # The sense's output is the held node's current, one volt an ampere
    table = read_table(folder / "pump_noise.txt", columns=2)
    operating = {"vctrl_v": vctrl_v, "code": code, "up_a": values["up"], "down_a": values["down"],
                 "net_a": values["net"]}
    density = Density(table[:, 0], table[:, 1] ** 2, "A^2/Hz", operating)
    progress(f"pump noise {1e12 * np.sqrt(density(1e6)):.2f} pA/rtHz at 1 MHz, "
             f"up {1e6 * values['up']:.2f} uA, down {1e6 * values['down']:.2f} uA")
    return density
