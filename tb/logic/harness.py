"""Logic bench harness"""

import json
import os
import time

import cocotb
from cocotb import simulator
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

from tb.logic import registers
from tb.logic.edges import REF_PERIOD_S, EdgeStream, FreeStream, to_femtoseconds

REF_PERIOD_FS = to_femtoseconds(REF_PERIOD_S)

# Write action of the simulator interface that deposits a value at once
DEPOSIT = 0

# Reference events without an edge after which the driver wakes, and how long after the edge
QUIET_REFERENCES = 8
WAKE_AFTER_FS = 1000

# The bench top's fb edge count runs from 1 to this and wraps, never to 0
COUNT_WRAP = (1 << 31) - 1

# Reference cycles for the release of rst_n to reach the registers, with a margin
RESET_SYNCHRONISER_CYCLES = 4

# Inner signals that white-box checks read, by their path below the top
PROBES = {
    "gate": ("logic_under_test", "gate"),
    "fb_total": ("logic_under_test", "fb_total"),
    "count_total": ("logic_under_test", "counter", "total"),
    "amplitude": ("logic_under_test", "amplitude"),
}


class LogicError(RuntimeError):
    """An output of the logic that is unknown or outside its range"""


def value_of(handle, name):
    """A signal's value as an unsigned integer, failing on any X or Z bit."""
    # Read the bits directly, which is several times faster than building a LogicArray
    return value_of_raw(handle._handle, name)


def value_of_raw(handle, name):
    """As value_of, from a raw simulator handle."""
    bits = handle.get_signal_val_binstr()
    try:
        return int(bits, 2)
    except ValueError:
        raise LogicError(f"{name} is {bits} at {get_sim_time('ns'):.3f} ns") from None


def read_count(handle):
    """The bench top's fb edge count, 0 while it is still unknown."""
    bits = handle.get_signal_val_binstr()
    return int(bits, 2) if set(bits) <= {"0", "1"} else 0


def now_fs():
    """Simulation time in femtoseconds, the bench's precision."""
    high, low = simulator.get_sim_time()
    return high << 32 | low


def probe(dut, name):
    """An inner signal of the logic, failing when the design has no such net."""
    handle = dut
    for part in PROBES[name]:
        try:
            handle = getattr(handle, part)
        except AttributeError:
            raise LogicError(f"the logic has no inner net {'.'.join(PROBES[name])} for the {name} probe") from None
    return handle


class Results:
    """Checks and figures of the cases, appended as JSON lines to one file."""

    def __init__(self, path=None):
        self.path = path or os.environ.get("MONTILE_LOGIC_RESULTS")
        if not self.path:
            raise LogicError("MONTILE_LOGIC_RESULTS names no results file, so no check would be recorded")

    def write(self, record):
        with open(self.path, "a") as file:
            file.write(json.dumps(record) + "\n")


class Case:
    """One case: its checks, its figures and its CPU time."""

    def __init__(self, dut, name, results=None):
        self.dut = dut
        self.name = name
        self.results = results or Results()
        self.checks = 0
        self.failures = 0
        self.started = time.process_time()
        self.results.write({"case": name, "event": "start"})
        dut._log.info("case %s", name)

    def check(self, what, ok, detail=""):
        self.checks += 1
        ok = bool(ok)
        if not ok:
            self.failures += 1
        self.results.write({"case": self.name, "check": what, "ok": ok, "detail": str(detail)})
        self.dut._log.info("  %s %s: %s", "pass" if ok else "MISS", what, detail)
        return ok

    def progress(self, text):
        self.results.write({"case": self.name, "progress": text})
        self.dut._log.info("  %s", text)

    def figure(self, name, value):
        self.results.write({"case": self.name, "figure": name, "value": value})
        self.dut._log.info("  %s = %s", name, value)

    def finish(self, error=None):
        if error is not None:
            self.check("runs to its end", False, f"{type(error).__name__}: {error}")
        seconds = time.process_time() - self.started
        self.results.write({"case": self.name, "event": "done", "checks": self.checks,
                            "failures": self.failures, "cpu_s": round(seconds, 2)})
        self.dut._log.info("case %s: %d checks, %d failed, %.1f s of CPU", self.name, self.checks,
                           self.failures, seconds)


class Driver:
    """Drives fb_clk and late from a stream of edges and feeds the logic's outputs back.

    ref_clk runs in the bench top on a fixed grid, so the plant's reference events only
    mark time. Each fb edge steps the bench top's fb_edges count, which raises fb_clk for
    the edge's high time. The logic's n_prog after an fb edge is read at the next fb edge,
    before it is driven, since n_prog changes only on fb_clk and reset; with an on_fb hook
    it is read one femtosecond after the edge, as the hook wants the logic's state there.
    After each reference event the driver copies band, trim and preset into the plant,
    when there is one, at the next edge. Where QUIET_REFERENCES reference events pass without
    an edge, as when the divider drops its pulses, the driver wakes just after the reference
    edge to copy them, so that the plant still follows the logic. Stream times count from the driver's origin, which
    lies on the reference grid one period before the stream's first reference edge.

    The driver runs on the simulator's own timed callbacks rather than on cocotb triggers,
    which would cost several times as much for each edge.
    """

    def __init__(self, dut, stream, origin_fs, plant=None):
        self.dut = dut
        self.stream = stream
        self.origin_fs = int(origin_fs)
        self.plant = plant
        self.running = False
        self.finished = False
        self.error = None
        self.ref_events = 0
        self.last_ref_fs = origin_fs
        self.late = None
        self.record_edges = False
        self.fb_rises_fs = []
        self.on_fb = []
        self.on_ref = []
        self.outputs = None
        self.output_changes = []

        # Raw handles of the pins, read and written on every edge
        self.pins = {name: getattr(dut, name)._handle for name in
                     ("late", "fb_edges", "fb_high_fs", "n_prog", "band", "trim", "preset")}
        self.edge_count = read_count(self.pins["fb_edges"])
        self.outputs_due = True
        self.quiet_references = 0
        self.pending = None
        self.pending_end_fs = None

    def start(self):
        self.running = True
        self._guard(self._arm)
        return self

    async def stop(self):
        """Stop after the current edge and wait until the driver has driven it."""
        self.running = False
        while not self.finished:
            wait = max(1, self.pending_end_fs + 1 - now_fs())
            await Timer(wait, "fs")
        if self.error is not None:
            raise self.error

    def flush_word(self):
        """Hand a deferred word to the stream now, as n_prog still holds it."""
        if self.stream.words.deferred:
            self.stream.load_word(self.read("n_prog"))

    def read(self, name):
        return value_of_raw(self.pins[name], name)

    def read_outputs(self):
        outputs = (self.read("band"), self.read("trim"), self.read("preset"))
        if outputs != self.outputs:
            self.output_changes.append((self.last_ref_fs, outputs))
            self.outputs = outputs
            if self.plant is not None:
                self.plant.band, self.plant.trim, self.plant.preset = outputs

    def _guard(self, step, *arguments):
        """Run a step of the chain, ending the chain on any error."""
        try:
            step(*arguments)
        except Exception as error:
            self.error = error
            self.running = False
            self.finished = True

    def _arm(self):
        """Take edges up to the next one that drives a pin, and call back at its time."""
        while self.running:
            edge = self.stream.next()
            target = self.origin_fs + edge.time_fs

            # Mark reference events without a pin
            if edge.kind == "ref":
                self.ref_events += 1
                self.last_ref_fs = target
                self.outputs_due = True
                for hook in self.on_ref:
                    hook(self)

                # Wake after a long quiet stretch, and then every cycle, to copy the outputs into the plant
                self.quiet_references += 1
                if self.quiet_references >= QUIET_REFERENCES:
                    wake = target + WAKE_AFTER_FS
                    self.pending = (edge, wake)
                    self.pending_end_fs = wake
                    simulator.register_timed_callback(max(1, int(wake - now_fs())), self._guard, self._wake)
                    return
                continue

            # Skip a late flag that does not change the pin
            if edge.kind == "late" and edge.value == self.late:
                continue
            self.quiet_references = 0

            delay = int(target - now_fs())
            self.pending = (edge, target)
            self.pending_end_fs = target + (edge.kind == "fb")
            if delay > 0:
                simulator.register_timed_callback(delay, self._guard, self._fire)
                return
            if self._drive(edge, target):
                return
        self.finished = True

    def _wake(self):
        self.read_outputs()
        self.outputs_due = False
        self._arm()

    def _fire(self):
        edge, target = self.pending
        if not self._drive(edge, target):
            self._arm()

    def _drive(self, edge, target):
        """Drive one edge; True when the chain goes on from a callback of its own."""
        pins = self.pins
        if self.outputs_due:
            self.read_outputs()
            self.outputs_due = False
        if edge.kind == "late":
            pins["late"].set_signal_val_int(DEPOSIT, edge.value)
            self.late = edge.value
            return False

        # Hand over the word of the fb edge before, then raise fb_clk
        words = self.stream.words
        if words.deferred:
            self.stream.load_word(self.read("n_prog"))
        pins["fb_high_fs"].set_signal_val_int(DEPOSIT, edge.high_fs)
        self.edge_count = self.edge_count % COUNT_WRAP + 1
        pins["fb_edges"].set_signal_val_int(DEPOSIT, self.edge_count)
        if self.record_edges:
            self.fb_rises_fs.append(target)

        # Read this edge's word now only for a hook or the last edge, else at the next edge
        if self.on_fb or not self.running:
            simulator.register_timed_callback(1, self._guard, self._after_fb, target)
            return True
        self.stream.defer_word()
        return False

    def _after_fb(self, target):
        word = self.read("n_prog")
        self.stream.load_word(word)
        for hook in self.on_fb:
            hook(self, target, word)
        if self.running:
            self._arm()
        else:
            self.finished = True


class Bench:
    """The logic's pins, its registers by name, and the loop around it."""

    def __init__(self, dut, parameters=None):
        self.dut = dut
        self.parameters = parameters
        self.map = registers.load()
        self.driver = None
        self.plant = None

    # Pins
    def idle_pins(self):
        dut = self.dut
        dut.ref_enable.value = 1
        dut.fb_edges.value = 0
        dut.fb_high_fs.value = 0
        dut.late.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0

    def origin_fs(self):
        """The reference edge at or before now, one period before the stream's first edge."""
        return (self.now_fs() // REF_PERIOD_FS) * REF_PERIOD_FS

    async def run(self, stream, plant=None):
        """Stop whatever drives fb and start the given stream on the reference grid."""
        await self.halt()
        self.plant = plant
        self.driver = Driver(self.dut, stream, self.origin_fs(), plant).start()
        return self.driver

    async def free(self, fb_period_fs=None, fb_phase_fs=0, late=0):
        """A free-running fb clock of the given period, or fb stopped, with late held."""
        await self.halt()
        self.dut.late.value = late
        if fb_period_fs is None:
            return None
        return await self.run(FreeStream(fb_period_fs, fb_phase_fs))

    async def close_loop(self, plant):
        """Run the logic around the plant from the next reference edge on."""
        if abs(plant.parameters.reference_hz * REF_PERIOD_S - 1) > 1e-12:
            raise LogicError(f"the bench's reference runs at 250 MHz, the parameters at {plant.parameters.reference_hz} Hz")
        return await self.run(EdgeStream(plant, plant.parameters.fb_high_cycles), plant)

    async def halt(self):
        if self.driver is not None:
            driver = self.driver
            self.driver = None
            await driver.stop()

    def now_fs(self):
        return get_sim_time("fs")

    async def cycles(self, count):
        """Wait count reference periods."""
        await Timer(count * REF_PERIOD_FS, "fs")
        self.raise_driver_error()

    def raise_driver_error(self):
        if self.driver is not None and self.driver.error is not None:
            raise self.driver.error

    # Reset
    async def assert_reset(self):
        # Take a deferred word first, since reset clears n_prog
        if self.driver is not None:
            self.driver.flush_word()
        self.dut.rst_n.value = 0
        await Timer(1, "fs")

    async def release_reset(self, wait=True):
        """Release rst_n a quarter period after a falling reference edge, away from both edges.

        With wait, return once the release has passed the reference clock's synchroniser,
        so that the registers take writes.
        """
        if self.dut.ref_enable.value == 1:
            await FallingEdge(self.dut.ref_clk)
            await Timer(REF_PERIOD_FS // 4, "fs")
        self.dut.rst_n.value = 1
        if wait and self.dut.ref_enable.value == 1:
            await self.cycles(RESET_SYNCHRONISER_CYCLES)

    async def reset(self, cycles=4):
        await self.assert_reset()
        await self.cycles(cycles)
        await self.release_reset()

    # Registers
    async def write(self, name, value):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_address.value = self.map.address(name)
        dut.reg_write_data.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.ref_clk)
        dut.reg_write.value = 0
        self.raise_driver_error()

    async def read(self, name):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_address.value = self.map.address(name)
        await Timer(1, "fs")
        self.raise_driver_error()
        return value_of(dut.reg_read_data, f"reg_read_data of {name}")

    async def command(self, name):
        await self.write("COMMAND", self.map.place("COMMAND", {name: 1}))

    async def status(self):
        word = await self.read("STATUS")
        return {name: self.map.extract("STATUS", name, word) for name in self.map.fields["STATUS"]}

    async def clear_status(self):
        await self.write("STATUS", 0xFFFF)

    async def entry(self, n):
        await self.write("TABLE_SELECT", n)
        word = await self.read("TABLE_DATA")
        return {name: self.map.extract("TABLE_DATA", name, word) for name in self.map.fields["TABLE_DATA"]}

    def state_name(self, code):
        for name, value in self.map.states.items():
            if value == code:
                return name
        return f"unknown state {code}"

    # Waits on the logic's own outputs
    async def until(self, signal, level, limit_cycles):
        """Wait until an output reaches a level; the reference cycles taken, or None at the limit."""
        start = self.now_fs()
        handle = getattr(self.dut, signal)
        deadline = start + limit_cycles * REF_PERIOD_FS
        while True:
            if handle._handle.get_signal_val_binstr() == format(level, "b").zfill(len(handle)):
                self.raise_driver_error()
                return (self.now_fs() - start) / REF_PERIOD_FS
            remaining = deadline - self.now_fs()
            if remaining <= 0:
                self.raise_driver_error()
                return None
            await First(handle.value_change, Timer(remaining, "fs"))
            self.raise_driver_error()

    async def until_settled(self, limit_cycles):
        """Wait for lock or cal_fail; which came ("locked", "cal_fail" or "neither") and when, in fs."""
        deadline = self.now_fs() + limit_cycles * REF_PERIOD_FS
        while True:
            if self.dut.locked.value == 1:
                return "locked", self.now_fs()
            if self.dut.cal_fail.value == 1:
                return "cal_fail", self.now_fs()
            remaining = deadline - self.now_fs()
            if remaining <= 0:
                return "neither", self.now_fs()
            await First(RisingEdge(self.dut.locked), RisingEdge(self.dut.cal_fail), Timer(remaining, "fs"))
            self.raise_driver_error()

    async def held_lock(self, limit_cycles, hold_cycles):
        """Wait for a lock that stays up for hold_cycles.

        Returns the outcome ("locked", "cal_fail" or "neither"), the times in fs at which
        locked rose, and the time of the rise that held.
        """
        deadline = self.now_fs() + limit_cycles * REF_PERIOD_FS
        rises = []
        while True:
            remaining = max(0, (deadline - self.now_fs()) // REF_PERIOD_FS)
            outcome, when = await self.until_settled(remaining)
            if outcome != "locked":
                return outcome, rises, None
            if not rises or rises[-1] != when:
                rises.append(when)
            if await self.until("locked", 0, hold_cycles) is None:
                return "locked", rises, when

