"""Deliberate test case: a bench that keeps a store under the project's build folder.

This is not a bench of the project. tests/test_run_folders.py must find that it writes a
record to build/shared, outside the run folder that signoff gives it, and that another bench
could read it there.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

STORE = ROOT / "build" / "shared"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    # Result in the run folder, and a copy in the store
    (folder / "result.txt").write_text("window_mv = 175\n")
    STORE.mkdir(parents=True, exist_ok=True)
    (STORE / "window.json").write_text('{"window_mv": 175}\n')
    print("window_mv = 175")


if __name__ == "__main__":
    sys.exit(main())
