#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# thd.py  Distortion figures from the THD testbench
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jabot.measure import read_wrdata, thd_db  # noqa: E402
from jabot.post import print_distortion, run, run_folder  # noqa: E402

DATA_FILE  = "thd.dat"
DEFAULT_F0 = 1e3


def fundamental_frequency():
    text = os.environ.get("SIGNOFF_F0")
    if text is None:
        return DEFAULT_F0
    try:
        f0 = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_F0 = {text!r} is not a number") from None
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError(f"SIGNOFF_F0 = {text!r} is not a positive frequency")
    return f0


def main():
    path = run_folder() / DATA_FILE
    time, vectors = read_wrdata(path)
    if len(vectors) != 1:
        raise ValueError(f"{path}: expected one vector (time, v(out)), found {len(vectors)}")
    result = thd_db(time, vectors[0], fundamental_frequency())
    print_distortion(result)


if __name__ == "__main__":
    run("thd", main)
