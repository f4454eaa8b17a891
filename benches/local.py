#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# local.py  Margins of the two Miller branches' return ratios
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jabot.measure import loop_margins, read_wrdata  # noqa: E402
from jabot.post import run, run_folder  # noqa: E402

BRANCHES = {"cm1": "local_cm1.dat", "cm1a": "local_cm1a.dat", "cm2": "local_cm2.dat"}


def main():
    for branch, name in BRANCHES.items():
        path = run_folder() / name
        freq, vectors = read_wrdata(path, complex_values=True)
        if len(vectors) != 1:
            raise ValueError(f"{path}: expected one complex vector, found {len(vectors)}")
        ratio = vectors[0]
        peak = int(np.argmax(np.abs(ratio)))
        print(f"{branch}_peak_db = {20 * np.log10(abs(ratio[peak])):.3f}")
        print(f"{branch}_peak_hz = {freq[peak]:.6g}")

        # A branch whose return ratio stays below 1 has no margin to read.
        if np.max(np.abs(ratio)) < 1:
            continue
        margins = loop_margins(freq, ratio)
        print(f"{branch}_pm_deg = {margins.pm_deg:.3f}")
        print(f"{branch}_crossover_hz = {margins.crossover_hz:.6g}")
        print(f"{branch}_gm_db = {margins.gm_db:.3f}")


if __name__ == "__main__":
    run("local", main)
