"""Pump trim codes in the block benches"""

import math

# Codes that the benches run: both ends of the search's sweep and the middle preset's code
CODES = (0, 6, 15)


class TrimCodeError(ValueError):
    """A figure table keyed by trim code that can't be read"""


def largest(figures):
    """Code and figure of the greatest value of a table keyed by trim code."""
    if not figures:
        raise TrimCodeError("no figures")
    values = {}
    for code, value in figures.items():
        if not isinstance(code, int) or not 0 <= code <= 15:
            raise TrimCodeError(f"trim code {code!r} is outside 0 to 15")
        value = float(value)
        if not math.isfinite(value):
            raise TrimCodeError(f"figure at code {code} is not finite")
        values[code] = value
    code = max(values, key=values.get)
    return code, values[code]
