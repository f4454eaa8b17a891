#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_sequence.py   power-sequence timing diagram for the datasheet
# ---------------------------------------------------------------------------
"""Writes doc/figures/sequence.png from the seqsim bench's raw file at tt (make sequence-plot)."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jabot.measure import a_weighted, read_raw  # noqa: E402

LOGIC = (("en", "EN"), ("bgood", "BGOOD"), ("biasen", "BIASEN"), ("relg", "RELG"),
         ("relo", "RELO"), ("ready", "ready"))


def main(raw, target, commit):
    vectors = read_raw(raw)
    time_ms = vectors["time"] * 1e3
    figure, axes = plt.subplots(3, 1, figsize=(8, 5.2), sharex=True,
                                gridspec_kw={"height_ratios": [1, 1.4, 1.2]})

    # rails and the tone
    axes[0].plot(time_ms, vectors["vdd"], label="VDD", linewidth=0.8)
    axes[0].plot(time_ms, vectors["vss"], label="VSS", linewidth=0.8)
    axes[0].plot(time_ms, vectors["out"], label="OUT", linewidth=0.6)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=7, ncol=3)

    # logic, stacked
    for row, (name, label) in enumerate(LOGIC):
        level = vectors[name] / 1.2
        offset = 1.5 * (len(LOGIC) - 1 - row)
        axes[1].plot(time_ms, offset + np.clip(level, -0.2, 1.2), linewidth=0.8)
        axes[1].text(-0.02, offset + 0.3, label, fontsize=7, ha="right",
                     transform=axes[1].get_yaxis_transform())
    axes[1].set_yticks([])

    # OUT and its A-weighted version before and after the tone, each filter
    # starting at rest, as the bench's click windows do
    tone = np.flatnonzero(np.abs(vectors["in"]) > 1e-3)
    for first, last in ((0, tone[0]), (tone[-1] + 1, len(time_ms))):
        span = slice(first, last)
        weighted = a_weighted(vectors["time"][span], vectors["out"][span])
        axes[2].plot(time_ms[span], vectors["out"][span] * 1e3, color="C0", linewidth=0.6,
                     label="OUT" if first == 0 else None)
        axes[2].plot(time_ms[span], weighted * 1e3, color="C1", linewidth=0.6,
                     label="OUT, A-weighted" if first == 0 else None)
    axes[2].set_ylabel("mV, input at AGND")
    axes[2].set_ylim(-5, 5)
    axes[2].set_xlabel("time (ms)")
    axes[2].legend(loc="upper right", fontsize=7)

    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].set_title("power sequence at tt, 0 dB range, 32 ohm || 1 nF", fontsize=9)
    figure.text(0.99, 0.005, f"schematic with extracted core, signoff sim seqsim --corner tt, "
                f"commit {commit}", ha="right", fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:4])
