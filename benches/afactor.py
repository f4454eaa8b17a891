#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# afactor.py  Attenuation factor over load current
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jabot.measure import read_wrdata  # noqa: E402
from jabot.post import run, run_folder  # noqa: E402

DATA_FILE      = "afactor.dat"
FULL_LOAD_A    = 25e-3
PICK_TOLERANCE = 0.01 * FULL_LOAD_A   # nearest point must lie within 1 % of full load
RISE_TOLERANCE = 0.02                 # allowed rise of A with |iload|

POINTS = (
    ("a_idle",  0.0),
    ("a_pos25", FULL_LOAD_A),
    ("a_neg25", -FULL_LOAD_A),
)


def pick(iload, factor, target):
    nearest = int(np.argmin(np.abs(iload - target)))
    if abs(iload[nearest] - target) > PICK_TOLERANCE:
        raise ValueError(f"no point within {PICK_TOLERANCE * 1e3:g} mA of {target * 1e3:g} mA")
    return factor[nearest]


def monotonic(iload, factor):
    for side in (iload >= 0, iload <= 0):
        order = np.argsort(np.abs(iload[side]), kind="stable")
        values = factor[side][order]
        if values.size and np.any(values > np.minimum.accumulate(values) + RISE_TOLERANCE):
            return False
    return True


def main():
    path = run_folder() / DATA_FILE
    iload, vectors = read_wrdata(path)
    if len(vectors) != 1:
        raise ValueError(f"{path}: expected two columns (iload, A), found {2 * len(vectors)}")
    factor = vectors[0]
    figures = [(name, f"{pick(iload, factor, target):.6g}") for name, target in POINTS]
    figures.append(("a_monotonic", str(int(monotonic(iload, factor)))))
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    run("afactor", main)
