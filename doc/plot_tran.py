#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_tran.py   1 kHz transient plot for the datasheet
# ---------------------------------------------------------------------------
"""Writes doc/figures/tran.png from the tran bench's run folders (make demo)."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jabot.measure import read_wrdata  # noqa: E402

RANGES = (("tt_gain_0", "0 dB"), ("tt_gain_1", "+6 dB"))


def main(runs, target):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
    for axis, (folder, label) in zip(axes, RANGES):
        time, (vin, vout) = read_wrdata(Path(runs) / folder / "tran.dat")
        axis.plot(time * 1e3, vin, label="IN")
        axis.plot(time * 1e3, vout, label="OUT")
        axis.set_title(f"{label}, 32 ohm || 1 nF, tt")
        axis.set_xlabel("time (ms)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("voltage (V)")
    axes[0].legend(loc="lower left")
    figure.text(0.99, 0.01, "extracted core, signoff sim tran --corner tt", ha="right", fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:3])
