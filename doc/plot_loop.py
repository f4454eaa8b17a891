#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_loop.py   loop gain and phase plot for the datasheet
# ---------------------------------------------------------------------------
"""Writes doc/figures/loop.png from the loop bench's run folders (make plots)."""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jabot.measure import read_wrdata  # noqa: E402

CASES = (
    ("5p",  "0",   "5 pF, idle"),
    ("5p",  "25m", "5 pF, 25 mA sunk"),
    ("1n",  "0",   "1 nF, idle"),
    ("1n",  "25m", "1 nF, 25 mA sunk"),
    ("20n", "0",   "20 nF, idle"),
    ("20n", "25m", "20 nF, 25 mA sunk"),
)


def run_of(runs, cload, iload):
    """The loop run folder of a load and current, whatever the number format."""
    pattern = re.compile(rf"tt_cload_{cload}_gain_1(\.0)?_iload_{iload}(\.0)?$")
    found = [folder for folder in Path(runs).iterdir() if pattern.match(folder.name)]
    if len(found) != 1:
        raise SystemExit(f"plot_loop: no single run for {cload} and {iload} in {runs}")
    return found[0]


def main(runs, target):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for cload, iload, label in CASES:
        freq, (loop,) = read_wrdata(run_of(runs, cload, iload) / "loop.dat",
                                    complex_values=True)
        magnitude.semilogx(freq, 20 * np.log10(np.abs(loop)), label=label)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(loop))), label=label)
    magnitude.axhline(0, color="k", linewidth=0.5)
    phase.axhline(-180, color="k", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_ylim(-60, 120)
    phase.set_ylim(-360, 30)
    magnitude.legend(fontsize=7)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.set_title("main loop, +6 dB range, tt")
    figure.text(0.99, 0.01, "extracted core, signoff sim loop --corner tt", ha="right", fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:3])
