#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py  Stability margins from the loop-gain testbench
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jabot.measure import loop_margins, read_wrdata  # noqa: E402
from jabot.post import run, run_folder  # noqa: E402

DATA_FILE = "loop.dat"


def main():
    path = run_folder() / DATA_FILE
    freq, vectors = read_wrdata(path, complex_values=True)
    if len(vectors) != 1:
        raise ValueError(f"{path}: expected one complex vector T, found {len(vectors)}")
    margins = loop_margins(freq, vectors[0])

    # A gain margin without a phase crossing is only the value at the sweep end.
    if not margins.gm_in_range:
        print(f"loop: phase reaches no odd multiple of 180 deg above crossover, "
              f"gm_db is |T| at {margins.gm_hz:.4g} Hz", file=sys.stderr)
    print(f"pm_deg = {margins.pm_deg:.3f}")
    print(f"gm_db = {margins.gm_db:.3f}")
    print(f"crossover_hz = {margins.crossover_hz:.6g}")
    print(f"gm_in_range = {int(margins.gm_in_range)}")


if __name__ == "__main__":
    run("loop", main)
