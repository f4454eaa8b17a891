#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# local.py  Margins of the two Miller branches' return ratios
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jabot.measure import loop_margins, read_wrdata  # noqa: E402
from jabot.post import run, run_folder  # noqa: E402

BRANCHES = {"cm1": "local_cm1.dat", "cm2": "local_cm2.dat"}


def main():
    for branch, name in BRANCHES.items():
        path = run_folder() / name
        freq, vectors = read_wrdata(path, complex_values=True)
        if len(vectors) != 1:
            raise ValueError(f"{path}: expected one complex vector, found {len(vectors)}")
        margins = loop_margins(freq, vectors[0])
        print(f"{branch}_pm_deg = {margins.pm_deg:.3f}")
        print(f"{branch}_crossover_hz = {margins.crossover_hz:.6g}")
        print(f"{branch}_gm_db = {margins.gm_db:.3f}")


if __name__ == "__main__":
    run("local", main)
