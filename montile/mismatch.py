"""Threshold mismatch for ASAP7 netlists"""

import math
import re

import numpy as np


class MismatchError(ValueError):
    """A netlist that can't take mismatch"""


# One FinFET instance: name, four nodes, model, then parameters
DEVICE = re.compile(r"^(N\S*)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+(\S+)\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


def _size(line, parameters, name):
    if name not in parameters:
        raise MismatchError(f"device line lacks {name}: {line.strip()}")
    try:
        value = int(parameters[name])
    except ValueError as error:
        raise MismatchError(f"{name} is not a whole number: {line.strip()}") from error
    if value < 1:
        raise MismatchError(f"{name} is below 1: {line.strip()}")
    return value


def apply(netlist_text, seed, sigma_mv=15.0):
    """Give every N device a delvtrand drawn with sigma_mv / sqrt(nfin x nf)."""
    if sigma_mv < 0 or not math.isfinite(sigma_mv):
        raise MismatchError(f"bad sigma {sigma_mv}")
    generator = np.random.default_rng(seed)
    lines = netlist_text.splitlines()
    devices = 0
    previous_device = False

    for index, line in enumerate(lines):
        stripped = line.strip()

        # A continuation would split a device's parameters
        if stripped.startswith("+"):
            if previous_device:
                raise MismatchError(f"device line continues on the next line: {lines[index - 1].strip()}")
            continue
        previous_device = False
        if not stripped or stripped[0] in "*.":
            continue
        if stripped[0] not in "Nn":
            continue

        # Read the device
        match = DEVICE.match(stripped)
        if not match:
            raise MismatchError(f"can't read device line: {stripped}")
        parameters = {key.lower(): value for key, value in PARAMETER.findall(match.group(4))}
        if "delvtrand" in parameters:
            raise MismatchError(f"device already has a delvtrand: {stripped}")
        fins = _size(stripped, parameters, "nfin") * _size(stripped, parameters, "nf")

        # Draw in volts
        sigma_v = sigma_mv / 1000.0 / math.sqrt(fins)
        offset = generator.normal(0.0, sigma_v)
        lines[index] = f"{line.rstrip()} delvtrand={offset:.6e}"
        devices += 1
        previous_device = True

    if devices == 0:
        raise MismatchError("netlist holds no device")
    return "\n".join(lines) + "\n"
