#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_heldstep.py   held-current step before and after the mend
# ---------------------------------------------------------------------------
"""Writes doc/figures/heldstep.png (make heldstep-plot).

The earlier driver is taken from the landed commit 9bdc8f7 into a work tree
under build/, and the heldstep bench of this tree runs on both at tt with
1 nF and 8 mA sunk. That top cell has no SUB port, so its copy of the bench
drops the substrate node."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jabot.measure import read_wrdata  # noqa: E402

BEFORE  = "9bdc8f7"
FOLDER  = "tt_cload_1n_gain_0.0_iload_8m"
AT      = ["--corner", "tt", "--at", "gain=0", "--at", "cload=1n", "--at", "iload=8m"]
TARGET  = ROOT / "doc" / "figures" / "heldstep.png"


def simulate(tree, out):
    subprocess.run(["make", "-s", "netlist"], cwd=tree, check=True)
    subprocess.run(["signoff", "sim", "signoff/jabot.toml", "heldstep", *AT, "--schematic",
                    "--out", str(out)], cwd=tree, check=True)
    return read_wrdata(out / "spec" / "heldstep" / FOLDER / "heldstep.dat")


def earlier_tree():
    tree = ROOT / "build" / "before"
    if tree.exists():
        subprocess.run(["git", "worktree", "remove", "--force", str(tree)], cwd=ROOT)
        shutil.rmtree(tree, ignore_errors=True)
    subprocess.run(["git", "worktree", "add", "--detach", str(tree), BEFORE], cwd=ROOT, check=True)

    # bench of this tree, registered in the earlier configuration
    bench = (ROOT / "benches" / "heldstep.sp").read_text()
    bench = re.sub(r"^(xdut  in out gain_pin) en (0 vdd vss) 0 vddd enr bgood biasen relg relo jabot$",
                   r"\1 \2 jabot", bench, flags=re.M)
    bench = bench.replace(".include sequenced.spice\n", "")
    (tree / "benches" / "heldstep.sp").write_text(bench)
    config = tree / "signoff" / "jabot.toml"
    config.write_text(config.read_text()
                      + '\n[[bench]]\nname       = "heldstep"\ndeck       = "benches/heldstep.sp"\n'
                      + 'as_printed = ["before_mv", "after_mv", "hold_error_mv"]\n')
    return tree


def main():
    tree = earlier_tree()
    runs = {
        f"before the mend (commit {BEFORE})": simulate(tree, ROOT / "build" / "heldstep_before"),
        "after the mend": simulate(ROOT, ROOT / "build" / "heldstep_after"),
    }
    subprocess.run(["git", "worktree", "remove", "--force", str(tree)], cwd=ROOT, check=True)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
    for axis, (label, (time, (vout,))) in zip(axes, runs.items()):
        axis.plot(time * 1e6, vout * 1e3, linewidth=0.6)
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("time (us)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("OUT (mV)")
    figure.suptitle("10 mV input step at 10 us, 8 mA held, 32 ohm || 1 nF, 0 dB, tt", fontsize=9)
    figure.text(0.99, 0.01, "schematic, signoff sim heldstep --corner tt", ha="right", fontsize=7)
    figure.tight_layout()
    figure.savefig(TARGET, dpi=80)


if __name__ == "__main__":
    main()
