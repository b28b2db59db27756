"""Logic bench measurement tests"""

import numpy as np
import pytest

from montile.measure import MeasurementError
from tb.logic.measure import least_spacing, paired_count, pairing_differences, time_high
from script_module import load_script

REF_PERIOD = 4e-9


def ref_falls(cycles=20):
    return np.arange(cycles) * REF_PERIOD + REF_PERIOD / 2


def test_spacing_known_answer():
    # fb edges 0.9 ns after every rising edge sit 1.1 ns before each fall
    fb = np.arange(1, 19) * REF_PERIOD + 0.9e-9
    assert least_spacing(fb, ref_falls()) == pytest.approx(1.1e-9, rel=1e-9)


def test_spacing_sees_either_side():
    fb = np.arange(1, 19) * REF_PERIOD + 0.9e-9
    fb[5] = 5 * REF_PERIOD + 2.3e-9
    assert least_spacing(fb, ref_falls()) == pytest.approx(0.3e-9, rel=1e-9)
    fb[5] = 5 * REF_PERIOD + 1.75e-9
    assert least_spacing(fb, ref_falls()) == pytest.approx(0.25e-9, rel=1e-9)


def test_spacing_picks_the_least_in_both_orders():
    fb = np.arange(1, 19) * REF_PERIOD + 0.9e-9
    fb[3] = 3 * REF_PERIOD + 2.4e-9
    fb[12] = 12 * REF_PERIOD + 1.7e-9
    assert least_spacing(fb, ref_falls()) == pytest.approx(0.3e-9, rel=1e-9)
    fb[3] = 3 * REF_PERIOD + 2.3e-9
    fb[12] = 12 * REF_PERIOD + 1.6e-9
    assert least_spacing(fb, ref_falls()) == pytest.approx(0.3e-9, rel=1e-9)
    fb[3] = 3 * REF_PERIOD + 2.5e-9
    assert least_spacing(fb, ref_falls()) == pytest.approx(0.4e-9, rel=1e-9)


def test_spacing_before_first_and_after_last_fall():
    assert least_spacing([0.5e-9], ref_falls()) == pytest.approx(1.5e-9)
    assert least_spacing([ref_falls()[-1] + 0.7e-9], ref_falls()) == pytest.approx(0.7e-9)


@pytest.mark.parametrize("fb, falls", [
    ([], ref_falls()),
    ([1e-9], []),
    ([3e-9, 1e-9], ref_falls()),
    ([1e-9, np.nan], ref_falls()),
    ([1e-9], [6e-9, 2e-9]),
])
def test_spacing_rejects_garbled_edges(fb, falls):
    with pytest.raises(MeasurementError):
        least_spacing(fb, falls)


def test_pairing_counts_only_the_stated_latency():
    gate = np.array([0, 1, 0, 0, 1, 1, 0, 1, 0, 0])
    late = np.array([1, 0, 1, 0, 1, 0, 1, 1, 1, 0])
    assert paired_count(gate, late) == 2
    assert paired_count(gate, late, shift=1) == 3
    assert paired_count(gate, late, shift=-1) == 3
    assert paired_count(late, gate, shift=1) == 3


def test_pairing_ignores_late_neighbours():
    gate = np.array([0, 1, 0, 1, 0, 1, 0, 0])
    late = np.array([1, 0, 1, 0, 1, 0, 1, 0])
    assert paired_count(gate, late) == 0
    assert paired_count(gate, late, shift=1) == 3
    assert paired_count(gate, late, shift=-1) == 3


def test_pairing_differences_count_edges_that_a_shift_would_change():
    # Equal totals, yet two gated edges change either way
    gate = np.array([0, 1, 0, 0, 1, 0, 0])
    late = np.array([1, 0, 0, 0, 1, 0, 0])
    assert paired_count(gate, late) == 1
    assert paired_count(gate, late, shift=-1) == 1
    assert pairing_differences(gate, late, shift=-1) == 2
    assert pairing_differences(gate, late, shift=1) == 1

    # Flat late flags give no difference at any shift
    assert pairing_differences(gate, np.ones(7, dtype=int), shift=1) == 0
    assert pairing_differences(gate, np.ones(7, dtype=int), shift=-1) == 0


@pytest.mark.parametrize("gate, late, shift", [([0, 1], [1], 1), ([0, 1], [1, 1], 0), ([0, 2], [1, 1], 1), ([], [], 1)])
def test_pairing_differences_reject_garbled_sequences(gate, late, shift):
    with pytest.raises(MeasurementError):
        pairing_differences(gate, late, shift)


@pytest.mark.parametrize("gate, late, shift", [
    ([0, 1], [1], 0),
    ([], [], 0),
    ([0, 2], [1, 1], 0),
    ([0, 1], [1, 1], 2),
])
def test_pairing_rejects_garbled_sequences(gate, late, shift):
    with pytest.raises(MeasurementError):
        paired_count(gate, late, shift)



def test_time_high_known_answer():
    # High from 0 to 30 and from 50 to 70 inside a span of 0 to 70
    changes = [(30, 0), (50, 1)]
    assert time_high(changes, 1, 0, 70) == 50
    assert time_high(changes, 0, 0, 70) == 20
    assert time_high([], 1, 10, 40) == 30


def test_time_high_keeps_to_the_span():
    changes = [(5, 1), (30, 0), (50, 1), (90, 0)]
    assert time_high(changes, 1, 20, 60) == 20
    assert time_high(changes, 0, 40, 95) == 40
    assert time_high(changes, 1, 40, 40) == 0


@pytest.mark.parametrize("changes, level, start, end", [
    ([(10, 0)], 2, 0, 20),
    ([(10, 0)], 1, 20, 0),
    ([(10, 0), (5, 1)], 1, 0, 20),
    ([(10, 3)], 1, 0, 20),
    ([(10, None)], 1, 0, 20),
])
def test_time_high_rejects_garbled_changes(changes, level, start, end):
    with pytest.raises(MeasurementError):
        time_high(changes, level, start, end)

class Event:
    def __init__(self, time_s, kind):
        self.time_s = time_s
        self.kind = kind


class StubPlant:
    """Ideal divider at a fixed ring frequency, fb edges 100 ps after ref."""

    def __init__(self, frequency_hz=3e9, divide=12):
        self.frequency_hz = frequency_hz
        self.divide = divide
        self.words = []
        self.late = 0
        self.events = []
        for k in range(4):
            self.events += [Event(k * REF_PERIOD + 1e-9, "ref"),
                            Event(k * REF_PERIOD + 1.1e-9, "fb"),
                            Event(k * REF_PERIOD + 1.2e-9, "late")]

    def advance(self):
        event = self.events.pop(0)
        if event.kind == "late":
            self.late = 1 - self.late
        return event

    def load_word(self, word):
        self.words.append(word)


def take(stream, count):
    edges = []
    for _ in range(count):
        edge = stream.next()
        edges.append(edge)
        if edge.kind == "fb":
            stream.load_word(12)
    return edges


def test_stream_gives_pins_in_order():
    from tb.logic.edges import EdgeStream
    plant = StubPlant()
    edges = take(EdgeStream(plant, fb_high_cycles=2), 6)
    assert [edge.kind for edge in edges] == ["ref", "fb", "late", "ref", "fb", "late"]
    assert [edge.pin for edge in edges[:3]] == ["ref_clk", "fb_edges", "late"]
    assert [edge.time_fs for edge in edges[:3]] == [1_000_000, 1_100_000, 1_200_000]
    # fb high for two ring cycles at 3 GHz
    assert edges[1].high_fs == 666667
    assert [edge.value for edge in edges if edge.kind == "late"] == [1, 0]
    assert plant.words == [12, 12]


def test_stream_insists_on_the_word():
    from tb.logic.edges import EdgeStream
    stream = EdgeStream(StubPlant(), fb_high_cycles=2)
    stream.next()
    assert stream.next().kind == "fb"
    with pytest.raises(MeasurementError):
        stream.next()


def test_stream_rejects_unknown_events():
    from tb.logic.edges import EdgeStream
    plant = StubPlant()
    plant.events[0] = Event(1e-9, "ck")
    with pytest.raises(MeasurementError):
        EdgeStream(plant, fb_high_cycles=2).next()


def test_free_stream_runs_fb():
    from tb.logic.edges import FreeStream
    stream = FreeStream(fb_period_fs=10_000_000, fb_phase_fs=1_000_000)
    edges = []
    for _ in range(3):
        edges.append(stream.next())
        stream.load_word(9)
    # 100 MHz fb from 1 ns after the first reference edge at 4 ns
    assert [edge.time_fs for edge in edges] == [5_000_000, 15_000_000, 25_000_000]
    assert {edge.high_fs for edge in edges} == {5_000_000}
    assert stream.loaded == [9, 9, 9]
    stream.next()
    with pytest.raises(MeasurementError):
        stream.next()


def test_stream_takes_a_deferred_word_at_the_next_fb_edge():
    from tb.logic.edges import EdgeStream
    plant = StubPlant()
    plant.owe_word = lambda: plant.words.append("owed")
    stream = EdgeStream(plant, fb_high_cycles=2)
    assert stream.next().kind == "ref"
    assert stream.next().kind == "fb"
    stream.defer_word()
    assert [stream.next().kind for _ in range(3)] == ["late", "ref", "fb"]

    # The deferred word comes first, then this edge's own; a second deferral waits for it
    with pytest.raises(MeasurementError):
        stream.defer_word()
    with pytest.raises(MeasurementError):
        stream.next()
    stream.load_word(11)
    stream.load_word(13)
    assert plant.words == ["owed", 11, 13]
    with pytest.raises(MeasurementError):
        stream.load_word(12)


def test_free_stream_defers_one_word_at_a_time():
    from tb.logic.edges import FreeStream
    stream = FreeStream(fb_period_fs=10_000_000)
    stream.next()
    stream.defer_word()
    stream.next()
    with pytest.raises(MeasurementError):
        stream.next()
    stream.load_word(7)
    stream.defer_word()
    stream.next()
    stream.load_word(8)
    stream.load_word(9)
    assert stream.loaded == [7, 8, 9]


def test_walk_takes_every_pair_once():
    from tb.logic.plan import euler_walk
    steps = euler_walk(range(6, 13))
    assert len(steps) == 42
    assert len(set(steps)) == 42
    assert all(a != b for a, b in steps)
    assert steps[0][0] == 6 and steps[-1][1] == 6
    assert all(steps[k][1] == steps[k + 1][0] for k in range(41))


def test_walk_rejects_repeats():
    from tb.logic.plan import euler_walk
    with pytest.raises(MeasurementError):
        euler_walk([6, 6, 7])


def test_expected_band_is_nearest_count():
    from montile.parameters import default_parameters
    from tb.logic.plan import expected_bands, search_counts
    parameters = default_parameters()
    counts = search_counts(parameters, 12)
    # The count rises with the band, and the ring runs slower at N = 12 than the goal in band 0
    assert np.all(np.diff(counts) > 0) and counts[0] < 64
    best = int(np.argmin(np.abs(counts - 64)))
    assert best in expected_bands(parameters, 12, slack=0.0)
    assert expected_bands(parameters, 12, slack=0.0) == {best}
    # A ring twice as fast halves the band it needs
    assert max(expected_bands(parameters, 12, drift=2.0)) < best


def test_tone_step_rounds_and_refuses_range():
    from tb.logic.plan import tone_step
    assert tone_step(5e6, 250e6) == (1311, pytest.approx(1311 * 250e6 / 65536))
    with pytest.raises(MeasurementError):
        tone_step(130e6, 250e6)
    with pytest.raises(MeasurementError):
        tone_step(1e3, 250e6)


def test_grid_falls_surround_the_span():
    from tb.logic.plan import grid_falls
    falls = grid_falls(10_000_000, 21_000_000, 4_000_000)
    assert falls[0] <= 10_000_000 and falls[-1] >= 21_000_000
    assert np.all(falls % 4_000_000 == 2_000_000)


PAGE = """
## Registers

| Address | Name | Access | Reset | Function |
|---|---|---|---|---|
| 0 | `TARGET` | read, write | 12 | N |
| 2 | `STATUS` | read | 0 | Status |
| 14 | `TABLE_DATA` | read, write | | Entry |

### STATUS

| Bit | Name | Function |
|---|---|---|
| 0 | `locked` | Locked |
| 11 to 8 | `state` | State |

| `state` | Name | Meaning |
|---|---|---|
| 0 | idle | Stopped |
| 10 | failed | Stopped with cal_fail |
"""


def test_register_page_known_answers():
    from tb.logic.registers import parse
    registers = parse(PAGE)
    assert registers.address("TARGET") == 0 and registers.address("TABLE_DATA") == 14
    assert registers.resets["TARGET"] == 12 and registers.resets["TABLE_DATA"] is None
    assert registers.field("STATUS", "state") == (8, 4)
    assert registers.extract("STATUS", "state", 0x0A01) == 10
    assert registers.extract("STATUS", "locked", 0x0A01) == 1
    assert registers.place("STATUS", {"state": 10, "locked": 1}) == 0x0A01
    assert registers.state("failed") == 10


def test_register_page_refuses_unknown_names_and_garbled_tables(tmp_path):
    from tb.logic.registers import load, parse
    registers = parse(PAGE)
    with pytest.raises(MeasurementError):
        registers.address("TRIM_TARGET")
    with pytest.raises(MeasurementError):
        registers.place("STATUS", {"state": 16})
    with pytest.raises(MeasurementError):
        parse("# Logic\n\nNo tables here.\n")
    with pytest.raises(MeasurementError):
        parse(PAGE.replace("| 2 | `STATUS`", "| 0 | `STATUS`"))
    with pytest.raises(MeasurementError):
        load(tmp_path / "logic.md")


def test_logic_page_has_the_bench_registers():
    from tb.logic.registers import load
    registers = load()
    for name in ("TARGET", "COMMAND", "STATUS", "TONE_STEP", "TRIM_TARGET", "RESULT", "WINDOW", "SETTLE",
                 "TEST_SETTLE", "COUNT_THRESHOLD", "AMPLITUDE_BITS", "LOCK_TIMEOUT", "TABLE_SELECT", "TABLE_DATA",
                 "LAST_COUNT"):
        registers.address(name)
    for name in ("locked", "cal_fail", "busy", "error", "runaway", "lost", "timeout", "state", "n"):
        registers.field("STATUS", name)
    for name in ("search", "measure", "trim", "clear"):
        registers.field("COMMAND", name)
    for name in ("idle", "measure", "failed"):
        registers.state(name)


def campaign_results():
    divides = [str(n) for n in range(6, 13)]
    from tb.logic.plan import euler_walk
    return {"complete": True, "trim": dict.fromkeys(divides, 6), "band": dict.fromkeys(divides, 4),
            "targets": dict.fromkeys(divides, 300), "readings": {"6": [[2e6, 0.02]], "12": [[2e6, 0.05]]},
            "readings_trim": {"6": 6, "12": 6}, "fits": {"6": {}, "12": {}},
            "relock_us": [[a, b, 1.5] for a, b in euler_walk(range(6, 13))]}


def test_campaign_results_complete():
    from tb.logic.campaign import complete
    assert complete(campaign_results())["trim"]["9"] == 6


@pytest.mark.parametrize("damage", ["trim", "relock", "error", "unfinished"])
def test_campaign_refuses_incomplete_results(damage):
    from tb.logic.campaign import CampaignError, complete
    results = campaign_results()
    if damage == "trim":
        del results["trim"]["9"]
    elif damage == "relock":
        results["relock_us"] = results["relock_us"][:-1]
    elif damage == "error":
        results["error"] = "no lock at 9"
    else:
        del results["complete"]
    with pytest.raises(CampaignError):
        complete(results)


@pytest.mark.parametrize("text", [None, "{ garbled", "[1, 2]"])
def test_campaign_fails_on_a_bad_parameter_file(tmp_path, text):
    import subprocess
    import sys
    path = tmp_path / "parameters.json"
    if text is not None:
        path.write_text(text)
    result = subprocess.run([sys.executable, "tb/logic/campaign.py", "--parameters", str(path), "--out",
                             str(tmp_path / "out.json"), "--folder", str(tmp_path / "run")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "campaign failed" in result.stdout
    assert not (tmp_path / "out.json").exists()


@pytest.mark.parametrize("settings", [
    {"fit_registers": {"WINDOW": 512}, "tones_hz": [2e6, 4e6, 8e6, 16e6], "trim_tone_hz": 8e6},
    {},
])
def test_campaign_settings_accepted(tmp_path, settings):
    import json
    from tb.logic.campaign import check_settings
    path = tmp_path / "settings.json"
    path.write_text(json.dumps(settings))
    assert check_settings(path, 250e6) == settings


@pytest.mark.parametrize("settings", [
    {"fit_registers": {"WINDOWS": 512}},
    {"trim_registers": {"WINDOW": 70000}},
    {"tones_hz": [2e6, 4e6, 8e6]},
    {"tones_hz": [2e6, 4e6, 8e6, 130e6]},
    {"trim_tone_hz": -1},
    {"tone": 5e6},
    [1, 2],
])
def test_campaign_settings_refused(tmp_path, settings):
    import json
    from tb.logic.campaign import CampaignError, check_settings
    path = tmp_path / "settings.json"
    path.write_text(json.dumps(settings))
    with pytest.raises(CampaignError):
        check_settings(path, 250e6)
    with pytest.raises(CampaignError):
        check_settings(tmp_path / "missing.json", 250e6)


def test_trim_groups_cover_every_n_once():
    from tb.logic.campaign import trim_groups
    groups = trim_groups([str(n) for n in range(6, 13)], parts=4)
    assert groups == [["6", "10"], ["7", "11"], ["8", "12"], ["9"]]
    assert trim_groups(["6", "7"], parts=7) == [["6"], ["7"]]


def test_nearer_fit_takes_the_lower_n_on_a_tie_in_either_order():
    from tb.logic.campaign import nearer_fit
    assert nearer_fit({"6": "six", "12": "twelve"}, "9") == "six"
    assert nearer_fit({"12": "twelve", "6": "six"}, "9") == "six"
    assert nearer_fit({"6": "six", "12": "twelve"}, "10") == "twelve"
    assert nearer_fit({"12": "twelve"}, "6") == "twelve"


class FakeParts:
    """Canned part results in place of the simulations."""

    def __init__(self, second_bands=None):
        self.runs = []
        self.second_bands = second_bands

    def part(self, name, steps):
        self.runs.append((name, steps))
        divides = [str(n) for n in range(6, 13)]
        result = {"band": {}, "readings": {}, "readings_trim": {}, "trim": {}, "trim_band": {}, "relock_us": [],
                  "cal_fail": {"search": {}, "trim": {}}, "lock_dropped": [], "complete": True}
        if "self_test" in steps:
            result["band"] = dict(self.second_bands) if name == "test12" and self.second_bands else \
                {n: 4 for n in divides}
            for n in steps["self_test"]:
                result["readings"][str(n)] = [[2e6, 0.05]]
                result["readings_trim"][str(n)] = 6
        for n in steps.get("trims", {}):
            result["trim"][n] = int(n) % 16
            result["trim_band"][n] = 4
        if "relock" in steps:
            result["relock_us"] = [[a, b, 1.5] for a, b in steps["relock"]]
        return result

    def run(self, name, steps):
        return self.part(name, steps)

    def run_all(self, named_steps):
        return {name: self.part(name, steps) for name, steps in named_steps.items()}


@pytest.fixture
def fake_driver(monkeypatch):
    from types import SimpleNamespace

    from montile import driver
    fit = SimpleNamespace(bandwidth_hz=10e6, peaking_db=0.6, tau_over_tvco=0.2, loop_gain=1.0, zero_hz=1e6, misfit=0.01)
    monkeypatch.setattr(driver, "fit", lambda readings, n, parameters, registers=None: fit)
    monkeypatch.setattr(driver, "trim_target", lambda fit, tone, n, parameters, band, registers=None: 40 * n)


def test_campaign_merges_its_parts(fake_driver):
    from montile.parameters import default_parameters
    from tb.logic.campaign import campaign, complete, settings
    parts = FakeParts()
    results = complete(campaign(parts, default_parameters(), settings(), log=lambda text: None))
    assert results["targets"]["9"] == 360 and results["trim"]["12"] == 12
    assert len(results["relock_us"]) == 42
    names = [name for name, _ in parts.runs]
    assert names[:2] == ["test6", "test12"] and names[-1] == "relock"
    relock_table = parts.runs[-1][1]["table"]
    assert relock_table["11"] == {"band": 4, "trim": 11}


def test_campaign_refuses_searches_that_differ(fake_driver):
    from montile.parameters import default_parameters
    from tb.logic.campaign import CampaignError, campaign, settings
    bands = {str(n): 4 for n in range(6, 13)}
    bands["9"] = 5
    with pytest.raises(CampaignError):
        campaign(FakeParts(second_bands=bands), default_parameters(), settings(), log=lambda text: None)


def logic_bench():
    return load_script("benches/logic.py", "logic_bench")


def test_logic_bench_groups_run_every_case_once():
    bench = logic_bench()
    names = bench.case_names()
    plan = bench.groups(names)
    flat = [name for group in plan for name in group]
    assert sorted(flat + [bench.SUMMARY]) == sorted(names)
    assert len(plan) <= bench.PROCESSES
    assert plan[0] == ["selftest_trim_n6"] and plan[-1][0] == "cold_start_n6"

    # The rest keeps the cases module's order
    rest = [name for name in names if name in plan[-1]]
    assert plan[-1] == rest

    # No case name ends another, since the simulator's filter matches names at their end
    assert not [(a, b) for a in names for b in names if a != b and b.endswith(a)]


def test_logic_bench_refuses_groups_of_unknown_cases(monkeypatch):
    bench = logic_bench()
    names = bench.case_names()
    monkeypatch.setattr(bench, "GROUPS", (("selftest_trim_n7",),))
    with pytest.raises(bench.simulate.SimulationError):
        bench.groups(names)
    monkeypatch.setattr(bench, "GROUPS", ())
    with pytest.raises(bench.simulate.SimulationError):
        bench.groups([name for name in names if name != bench.SUMMARY])


def test_logic_bench_and_cases_name_the_same_spacing_variable():
    import re
    bench = logic_bench()
    text = bench.CASES.read_text()
    assert bench.simulate.SPACING_FROM == "MONTILE_SPACING_FROM"
    assert re.search(r"^from tb\.logic\.simulate import SPACING_FROM$", text, re.MULTILINE)
    assert not re.search(r"^SPACING_FROM = ", text, re.MULTILINE)
