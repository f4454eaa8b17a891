#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# receiver.py  GAIN receiver levels and device voltages over the sweep
# ---------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from jabot.post import run, run_folder  # noqa: E402

DATA_FILE = "receiver.dat"
DECK_FILE = "run.sp"
CELL      = "xfeedback."
NETS      = ("gbu", "gu", "gv", "gl", "gbl", "sel6", "sel6b")
LEVELS_V  = (0.0, 0.3, 0.6, 1.0, 1.2)


def load_devvolt():
    spec = importlib.util.spec_from_file_location("devvolt", HERE / "devvolt.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    devvolt = load_devvolt()
    folder = run_folder()
    subcircuits, top = devvolt.parse(devvolt.logical_lines(folder / DECK_FILE))
    found = [device for device in devvolt.devices(subcircuits, top) if device[0].startswith(CELL)]
    if not found:
        raise ValueError("no sg13_hv device found in the feedback cell")
    table = devvolt.read_table(folder / DATA_FILE)
    gain = table["v-sweep"]
    supply = -table["vddr#branch"]

    # node levels at the GAIN pin's levels and at VDD
    levels = [level for level in LEVELS_V if level < gain[-1]] + [gain[-1]]
    print("GAIN V  " + "  ".join(f"{net:>6}" for net in NETS) + "  VDD uA")
    for level in levels:
        index = int(np.argmin(np.abs(gain - level)))
        volts = "  ".join(f"{table[CELL + net][index]:6.3f}" for net in NETS)
        print(f"{gain[index]:6.3f}  {volts}  {supply[index] * 1e6:6.3f}")

    largest = devvolt.worst(found, table)
    for key, (value, path) in largest.items():
        print(f"largest {key} on {path}")
    for key, (value, _) in largest.items():
        print(f"{key}_max_v = {value:.4f}")


if __name__ == "__main__":
    run("receiver", main)
