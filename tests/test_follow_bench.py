"""Bench log follower"""

import os
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import pytest

from script_module import ROOT, load_script

follow_bench = load_script("scripts/follow_bench.py", "follow_bench")

CORNER = "tt_0v70_25c"

LOOP_FIGURES = """\
step_start_error_ps = 117.295
step_error_ps = 5.12262
count_errors = 0
correction_sign = 1
power_mw = 1.2072
settle_start_error_ps = 163.76
settle_phase_error_ps = 3.27415
settled = 1
release_freq_error_pct = -3.42364
settle_time_ns = 920
model_error_pct = 7.47549
"""


def follower(tmp_path):
    lines = []
    return follow_bench.LogFollower(tmp_path / "loop", CORNER, write=lines.append), lines


def test_growing_log_prints_whole_lines_in_order(tmp_path):
    log = tmp_path / "loop" / CORNER / "command.log"
    log.parent.mkdir(parents=True)
    watcher, lines = follower(tmp_path)

    # Grow the log in three steps, the second ending inside a line
    log.write_text("[montile] first\n")
    watcher.poll()
    assert lines == ["[montile] first"]
    with open(log, "a") as handle:
        handle.write("[montile] second\n\n[montile] thi")
    watcher.poll()
    assert lines == ["[montile] first", "[montile] second"]
    with open(log, "a") as handle:
        handle.write("rd\nphase_error_ps = 3.3")
    watcher.poll()
    assert lines[-1] == "[montile] third"
    watcher.poll(final=True)
    print(lines)
    assert lines == ["[montile] first", "[montile] second", "[montile] third", "phase_error_ps = 3.3"]


def test_log_of_an_earlier_run_is_not_printed(tmp_path):
    log = tmp_path / "loop" / CORNER / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("[montile] old run\n")
    watcher, lines = follower(tmp_path)
    watcher.poll()
    assert lines == []

    # Replace it as signoff does when it empties its folder
    log.unlink()
    log.write_text("[montile] new run\n")
    os.utime(log, ns=(time.time_ns() + 10**9, time.time_ns() + 10**9))
    watcher.poll(final=True)
    assert lines == ["[montile] new run"]


def test_deck_logs_show_figures_and_errors_with_their_folder(tmp_path):
    other = tmp_path / "loop" / f"{CORNER}_temp_125"
    other.mkdir(parents=True)
    (other / "run.log").write_text("Circuit: * run\n\nWarning: Model issue\npump_ua = 9.99\n"
                                   "Error: no convergence\nmontile run complete\n")
    watcher, lines = follower(tmp_path)
    watcher.stale.clear()
    watcher.poll(final=True)
    print(lines)
    assert lines == [f"{CORNER}_temp_125: pump_ua = 9.99", f"{CORNER}_temp_125: Error: no convergence",
                     f"{CORNER}_temp_125: montile run complete"]


def test_loop_summary_names_each_run():
    lines = follow_bench.summary_lines("loop", "[montile] transistor run\n" + LOOP_FIGURES)
    for line in lines:
        print(line)
    assert lines[0].startswith("Settling run")
    assert "residual over the last 20 reference cycles 3.3 ps" in lines[0]
    assert "settled after 920 ns" in lines[0]
    assert "frequency error at release -3.42 %" in lines[0]
    assert lines[1].startswith("Transistor run")
    assert "phase step +117.3 ps" in lines[1] and "residual over the last 20 of 32 reference cycles 5.1 ps" in lines[1]
    assert "count errors 0" in lines[1] and "power at 3.0 GHz with the spine buffer 1.21 mW" in lines[1]
    assert "correction 1 (1 right, -1 wrong)" in lines[1]
    assert "model's loop gain against the fitted one 7.5 %" in lines[2]


def test_summary_takes_the_last_line_of_a_figure():
    lines = follow_bench.summary_lines("loop", LOOP_FIGURES + "settle_time_ns = 1448\n")
    assert "settled after 1448 ns" in lines[0]


@pytest.mark.parametrize("text, message", [
    (LOOP_FIGURES.replace("settle_time_ns = 920\n", ""), "settle_time_ns"),
    (LOOP_FIGURES.replace("step_error_ps = 5.12262", "step_error_ps = nan5"), "not a number"),
    ("", "settle_phase_error_ps"),
])
def test_missing_or_garbled_figure_fails(text, message):
    with pytest.raises(follow_bench.FollowError, match=message):
        follow_bench.summary_lines("loop", text)


def fake_signoff(folder, status, figures):
    """A stand-in for signoff sim that writes a loop log in two steps and exits with status."""
    script = folder / "signoff"
    script.write_text(textwrap.dedent(f"""\
        #!{sys.executable}
        import sys, time
        from pathlib import Path
        out = Path(sys.argv[sys.argv.index("--out") + 1])
        log = out / "spec" / "loop" / "{CORNER}" / "command.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        with open(log, "w") as handle:
            handle.write("[montile] settling run started\\n")
            handle.flush()
            time.sleep(2.0)
            handle.write({figures!r})
        sys.exit({status})
        """))
    script.chmod(0o755)


@pytest.mark.parametrize("status, figures, expected", [(0, LOOP_FIGURES, 0), (3, LOOP_FIGURES, 3),
                                                       (0, "settled = 1\n", 1)])
def test_follower_prints_while_the_bench_runs_and_keeps_its_status(tmp_path, status, figures, expected):
    fake_signoff(tmp_path, status, figures)
    environment = dict(os.environ, PATH=f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    command = [sys.executable, str(ROOT / "scripts" / "follow_bench.py"), "signoff/montile.toml", "loop",
               "--corner", CORNER, "--out", str(tmp_path / "out"), "--interval", "0.1"]
    started = time.monotonic()
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               env=environment)
    arrivals = [(time.monotonic() - started, line.rstrip()) for line in process.stdout]
    process.wait()
    for seconds, line in arrivals:
        print(f"{seconds:5.2f} s  {line}")

    # Expect the first progress line well before the stand-in ends
    first = next(seconds for seconds, line in arrivals if "settling run started" in line)
    last = arrivals[-1][0]
    assert last - first > 1.0
    assert process.returncode == expected
    if expected == 1:
        assert any("printed no" in line for _, line in arrivals)
    else:
        assert any("Settling run" in line and "settled after 920 ns" in line for _, line in arrivals)
