"""Pin edges from the plant's events"""

from typing import NamedTuple

from montile.measure import MeasurementError

# Reference clock, 250 MHz
REF_PERIOD_S = 4e-9
FEMTOSECOND = 1e-15


class PinEdge(NamedTuple):
    time_fs: int
    pin: str
    value: int
    kind: str
    high_fs: int = 0


def to_femtoseconds(time_s):
    return int(round(time_s / FEMTOSECOND))


class EdgeStream:
    """The plant's ref, fb and late events in time order, as pin edges.

    ref_clk runs on the bench's own grid, so a ref event drives no pin. An fb edge
    carries its high time, fb_high_cycles ring cycles as the divider's pulse. After
    every fb edge the caller must hand back the word that the logic holds just after
    it (load_word) before asking for the next edge.
    """

    def __init__(self, plant, fb_high_cycles):
        self.plant = plant
        self.fb_high_cycles = fb_high_cycles
        self.word_owed = False
        self.last_fs = -1

    def load_word(self, word):
        if not self.word_owed:
            raise MeasurementError("a word was loaded without an fb edge before it")
        self.plant.load_word(word)
        self.word_owed = False

    def next(self):
        if self.word_owed:
            raise MeasurementError("the word of the last fb edge was not loaded")
        event = self.plant.advance()
        time_fs = to_femtoseconds(event.time_s)
        if time_fs < self.last_fs:
            raise MeasurementError(f"{event.kind} at {time_fs} fs comes before {self.last_fs} fs")
        self.last_fs = time_fs
        if event.kind == "ref":
            return PinEdge(time_fs, "ref_clk", 1, "ref")
        if event.kind == "fb":
            self.word_owed = True
            high_fs = to_femtoseconds(self.fb_high_cycles / self.plant.frequency_hz)
            return PinEdge(time_fs, "fb_pulse", 1, "fb", high_fs)
        if event.kind == "late":
            return PinEdge(time_fs, "late", int(self.plant.late), "late")
        raise MeasurementError(f"the plant gave an event of unknown kind {event.kind!r}")


class FreeStream:
    """A free-running fb clock of a given period, high for half of it, and no other edges."""

    def __init__(self, fb_period_fs, fb_phase_fs=0):
        if fb_period_fs < 2:
            raise MeasurementError(f"fb period of {fb_period_fs} fs is too short")
        self.fb_period_fs = fb_period_fs
        self.next_fs = to_femtoseconds(REF_PERIOD_S) + fb_phase_fs
        self.word_owed = False
        self.words = []

    def load_word(self, word):
        if not self.word_owed:
            raise MeasurementError("a word was loaded without an fb edge before it")
        self.words.append(word)
        self.word_owed = False

    def next(self):
        if self.word_owed:
            raise MeasurementError("the word of the last fb edge was not loaded")
        time_fs = self.next_fs
        self.next_fs += self.fb_period_fs
        self.word_owed = True
        return PinEdge(time_fs, "fb_pulse", 1, "fb", self.fb_period_fs // 2)
