"""Register map read from the logic's user page"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from montile.measure import MeasurementError

USER_PAGE = Path(__file__).resolve().parents[2] / "doc" / "logic.md"

# Table rows of the register list and of the field tables
REGISTER_ROW = re.compile(r"^\|\s*(\d+)\s*\|\s*`(\w+)`\s*\|\s*([^|]*)\|\s*([^|]*)\|")
FIELD_ROW = re.compile(r"^\|\s*(\d+)(?:\s+to\s+(\d+))?\s*\|\s*`(\w+)`\s*\|")
STATE_ROW = re.compile(r"^\|\s*(\d+)\s*\|\s*([a-z][a-z ]*?)\s*\|")


@dataclass
class RegisterMap:
    addresses: dict = field(default_factory=dict)
    resets: dict = field(default_factory=dict)
    fields: dict = field(default_factory=dict)
    states: dict = field(default_factory=dict)

    def address(self, name):
        if name not in self.addresses:
            raise MeasurementError(f"no register {name} in the logic's register table")
        return self.addresses[name]

    def field(self, register, name):
        """Low bit and width of a field."""
        try:
            return self.fields[register][name]
        except KeyError:
            raise MeasurementError(f"no field {name} of {register} in the logic's register tables") from None

    def extract(self, register, name, word):
        low, width = self.field(register, name)
        return (word >> low) & ((1 << width) - 1)

    def place(self, register, values):
        """A register word from field values."""
        word = 0
        for name, value in values.items():
            low, width = self.field(register, name)
            if not 0 <= value < (1 << width):
                raise MeasurementError(f"{register}.{name} = {value} does not fit {width} bits")
            word |= value << low
        return word

    def state(self, name):
        if name not in self.states:
            raise MeasurementError(f"no sequencer state {name!r} in the logic's state table")
        return self.states[name]


def parse(text):
    """Registers, their fields and the sequencer states from the page's tables."""
    registers = RegisterMap()
    section = None
    for line in text.splitlines():
        heading = re.match(r"^(#+)\s+(.*?)\s*$", line)
        if heading:
            section = heading.group(2)
            continue
        if section == "Registers":
            match = REGISTER_ROW.match(line)
            if match:
                address, name, _, reset = match.groups()
                registers.addresses[name] = int(address)
                reset = reset.strip()
                registers.resets[name] = int(reset) if reset.isdigit() else None
        elif section in registers.addresses:
            match = FIELD_ROW.match(line)
            if match:
                high, low, name = match.groups()
                high = int(high)
                low = high if low is None else int(low)
                registers.fields.setdefault(section, {})[name] = (low, high - low + 1)
            elif section == "STATUS":
                match = STATE_ROW.match(line)
                if match and "state" in registers.fields.get(section, {}):
                    registers.states[match.group(2)] = int(match.group(1))

    # Refuse a page whose tables could not be read
    if len(registers.addresses) < 2:
        raise MeasurementError("the logic's user page has no register table")
    if len(set(registers.addresses.values())) != len(registers.addresses):
        raise MeasurementError("two registers share an address in the logic's user page")
    return registers


def load(path=USER_PAGE):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no logic user page at {path}")
    return parse(path.read_text())
