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


class Words:
    """The words that fb edges owe the caller, oldest first.

    After each fb edge the caller hands back the word that the logic holds just after it
    (load_word) before asking for the next edge, or defers it (defer_word). A deferred word
    must come back at the next fb edge, ahead of that edge's own word.
    """

    def __init__(self):
        self.owed = 0
        self.deferred = False

    def take_edge(self):
        if self.owed > self.deferred:
            raise MeasurementError("the word of the last fb edge was not loaded")

    def add_edge(self):
        self.owed += 1

    def load(self):
        if not self.owed:
            raise MeasurementError("a word was loaded without an fb edge before it")
        self.owed -= 1
        self.deferred = False

    def defer(self):
        if self.owed != 1 or self.deferred:
            raise MeasurementError("only the word of the last fb edge may be deferred, once")
        self.deferred = True

    @property
    def pending(self):
        """A word is owed, whether deferred or not."""
        return self.owed > 0


class EdgeStream:
    """The plant's ref, fb and late events in time order, as pin edges.

    ref_clk runs on the bench's own grid, so a ref event drives no pin. An fb edge
    carries its high time, fb_high_cycles ring cycles as the divider's pulse. The words
    that fb edges owe follow Words; the plant holds a deferred word's interval open.
    """

    def __init__(self, plant, fb_high_cycles):
        self.plant = plant
        self.fb_high_cycles = fb_high_cycles
        self.words = Words()
        self.last_fs = -1

    def load_word(self, word):
        self.words.load()
        self.plant.load_word(word)

    def defer_word(self):
        self.words.defer()
        self.plant.owe_word()

    def next(self):
        self.words.take_edge()
        event = self.plant.advance()
        time_fs = to_femtoseconds(event.time_s)
        if time_fs < self.last_fs:
            raise MeasurementError(f"{event.kind} at {time_fs} fs comes before {self.last_fs} fs")
        self.last_fs = time_fs
        if event.kind == "ref":
            return PinEdge(time_fs, "ref_clk", 1, "ref")
        if event.kind == "fb":
            self.words.add_edge()
            high_fs = to_femtoseconds(self.fb_high_cycles / self.plant.frequency_hz)
            return PinEdge(time_fs, "fb_edges", 1, "fb", high_fs)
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
        self.words = Words()
        self.loaded = []

    def load_word(self, word):
        self.words.load()
        self.loaded.append(word)

    def defer_word(self):
        self.words.defer()

    def next(self):
        self.words.take_edge()
        time_fs = self.next_fs
        self.next_fs += self.fb_period_fs
        self.words.add_edge()
        return PinEdge(time_fs, "fb_edges", 1, "fb", self.fb_period_fs // 2)
