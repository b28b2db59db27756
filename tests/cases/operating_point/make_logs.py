"""Operating point logs for the noise decks' check

Writes the good and the bad log of each case from an ngspice log of the deck. The good log keeps
the deck's title, every point line and the completion line of the run. The bad log is a
deliberate test case: the same lines with one bias point's band decoder node any10_p1, and the
splitter's copy3 where the deck prints it, moved by 0.63 V, as the other DC solution found with
noopiter had them.

The source logs came from runs of this project's decks by hand: the regulator's cycle noise deck
(regulator_noise.cycle_noise) on the reg bench's inputs at ff_0v735_m40c and -40 C, band 0 at
0.390 V with the bias splitter in the regulator, and the ring's noise deck (ring_noise.noise_deck)
at the 20 bias points that the model bench's ring noise run took at tt_0v70_25c, band 5, in the
whole CI run of commit d4da10d.

    python3 tests/cases/operating_point/make_logs.py regulator REGULATOR_LOG
    python3 tests/cases/operating_point/make_logs.py ring RING_LOG
"""

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# Bias point whose solution the bad log moves, and by how much
MOVED_POINT = 3
SHIFT_V = 0.63
MOVED = ("any10_p1", "splitter_copy3")


def kept_lines(log):
    """Title, point lines and the completion line of an ngspice log."""
    lines = []
    for line in log.splitlines():
        if line.startswith("Circuit:") or re.match(r"point\d{2}_\w+ = ", line) or line == "montile run complete":
            lines.append(line)
    if not any(line.startswith("point") for line in lines):
        raise SystemExit("the log holds no point lines")
    return lines


def moved(lines):
    """The lines with the moved point's nodes shifted, down where they sit high and up where low."""
    result = []
    count = 0
    for line in lines:
        match = re.match(rf"(point{MOVED_POINT:02d}_({'|'.join(MOVED)})) = (\S+)$", line)
        if match:
            value = float(match.group(3))
            value = value - SHIFT_V if value > SHIFT_V else value + SHIFT_V
            line = f"{match.group(1)} = {value:.10e}"
            count += 1
        result.append(line)
    if count == 0:
        raise SystemExit(f"point {MOVED_POINT} prints none of {', '.join(MOVED)}")
    return result


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("regulator", "ring"):
        raise SystemExit(__doc__)
    case, source = sys.argv[1], Path(sys.argv[2])
    lines = kept_lines(source.read_text())
    title = f"* Written by make_logs.py from an ngspice log of the {case} noise deck"
    good = HERE / f"{case}_intended.log"
    bad = HERE / f"{case}_other_solution.log"
    good.write_text("\n".join([title] + lines) + "\n")
    bad.write_text("\n".join([f"{title}, a deliberate test case with point {MOVED_POINT} on another DC solution"]
                             + moved(lines)) + "\n")
    print(f"wrote {good} and {bad}")


if __name__ == "__main__":
    main()
