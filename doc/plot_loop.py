#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_loop.py   loop gain and phase plot for the datasheet
# ---------------------------------------------------------------------------
"""Writes doc/figures/loop.png from the loop bench's run folders (make plots)."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jabot.measure import read_wrdata  # noqa: E402

CASES = (
    ("tt_cload_5p_gain_0_iload_0",    "5 pF, idle"),
    ("tt_cload_5p_gain_0_iload_25m",  "5 pF, 25 mA"),
    ("tt_cload_1n_gain_0_iload_8m",   "1 nF, 8 mA"),
    ("tt_cload_20n_gain_0_iload_0",   "20 nF, idle"),
    ("tt_cload_20n_gain_0_iload_25m", "20 nF, 25 mA"),
)


def main(runs, target):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for folder, label in CASES:
        freq, (loop,) = read_wrdata(Path(runs) / folder / "loop.dat", complex_values=True)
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
    magnitude.set_title("main loop, 0 dB range, tt")
    figure.text(0.99, 0.01, "extracted core, signoff sim loop --corner tt", ha="right", fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:3])
