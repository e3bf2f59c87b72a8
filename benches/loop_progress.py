"""Progress of a running transistor loop, for the main job (`make loop`): every POLL_S seconds
it prints the reference cycle that the co-simulated logic has reached in each loop run under
a run folder, read from the file cosim_cycle.txt that the d_cosim wrapper
(benches/cosim/asrota_cosim.sv) rewrites every eighth cycle beside the run's deck.

    python3 benches/loop_progress.py RUN_FOLDER [CYCLES]

CYCLES is the run's cap (benches/loop.py CYCLES_MAX): the run stops sooner, 34 cycles after
the lock flag rose.

It only reads; it ends when its parent process (make's shell) is gone, or after MAX_POLLS
polls (a count, not a time limit on the loop).  Lines start with "loop progress:".
"""
from __future__ import annotations

import os
import sys
import time
from pathlib import Path

POLL_S = 60
MAX_POLLS = 600


def reached(folder: Path) -> dict[str, int]:
    """The cycle each loop run under folder has reached: {run folder: cycle}.  A file that
    holds no whole number is left out (the wrapper may be rewriting it)."""
    out = {}
    for f in sorted(folder.rglob("cosim_cycle.txt")):
        text = f.read_text().strip()
        if text.isdigit():
            out[str(f.parent.relative_to(folder))] = int(text)
    return out


def line(folder: Path, cycles: int, minutes: float) -> str:
    runs = reached(folder)
    if not runs:
        return f"loop progress: {minutes:.0f} min, the transistor loop has not started (block runs)"
    return f"loop progress: {minutes:.0f} min, " + ", ".join(
        f"{name} cycle {c} of at most {cycles}" for name, c in runs.items())


def main(argv: list[str]) -> int:
    if not argv:
        print(__doc__)
        return 2
    folder = Path(argv[0])
    cycles = int(argv[1]) if len(argv) > 1 else 0
    parent = os.getppid()
    start = time.monotonic()
    for _ in range(MAX_POLLS):
        time.sleep(POLL_S)
        if os.getppid() != parent:
            return 0
        if folder.is_dir():
            print(line(folder, cycles, (time.monotonic() - start) / 60), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
