#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# outstage.py  Open-loop distortion of the output stage
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jabot.measure import read_wrdata, transfer_thd_db  # noqa: E402
from jabot.post import print_distortion, run, run_folder  # noqa: E402

DATA_FILES = ("outstage_up.dat", "outstage_down.dat")
PEAK_V     = 0.8


def main():
    folder = run_folder()
    drive, out = [], []
    for name in DATA_FILES:
        _, vectors = read_wrdata(folder / name)
        if len(vectors) != 2:
            raise ValueError(f"{name}: expected two vectors (v(out1), v(out)), found {len(vectors)}")
        drive.append(vectors[0])
        out.append(vectors[1])
    drive = np.concatenate(drive)
    out = np.concatenate(out)
    keep = np.concatenate(([True], np.diff(np.sort(out)) > 0))
    order = np.argsort(out)
    result = transfer_thd_db(drive[order][keep], out[order][keep], PEAK_V)
    print_distortion(result)


if __name__ == "__main__":
    run("outstage", main)
