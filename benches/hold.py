#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# hold.py  A-weighted clicks of each step of the hold bench
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jabot.measure import a_weighted_peak, read_wrdata  # noqa: E402
from jabot.post import run, run_folder  # noqa: E402

DATA_FILE     = "click.dat"
SCHEDULE_FILE = "schedule.txt"

# the deck's schedule, as it writes it
EDGES = ("t_en_on", "t_bias", "t_gate", "t_out", "t_en_off", "t_hold_out",
         "t_hold_gate", "t_stop", "t_end")

# each step's click: from its edge to the next step's edge; bias on counts
# from EN high, the wait before HOLD_OUT from EN low
STEPS = (
    ("click_bias_mv",      "t_en_on",     "t_gate"),
    ("click_gate_mv",      "t_gate",      "t_out"),
    ("click_out_mv",       "t_out",       "t_en_off"),
    ("click_hold_out_mv",  "t_en_off",    "t_hold_gate"),
    ("click_hold_gate_mv", "t_hold_gate", "t_stop"),
    ("click_stop_mv",      "t_stop",      "t_end"),
)
UP   = ("click_bias_mv", "click_gate_mv", "click_out_mv")
DOWN = ("click_hold_out_mv", "click_hold_gate_mv", "click_stop_mv")

# finest step the deck allows (tran's tmax), with slack for rounding
MAX_STEP_S = 20.5e-9


def read_schedule(path):
    times = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in EDGES:
            raise ValueError(f"{path}:{number}: unexpected line {line.strip()!r}")
        if words[0] in times:
            raise ValueError(f"{path}:{number}: {words[0]} given twice")
        times[words[0]] = float(words[1])
    missing = [name for name in EDGES if name not in times]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    order = [times[name] for name in EDGES]
    if any(later <= earlier for earlier, later in zip(order, order[1:])):
        raise ValueError(f"{path}: the edges are not in the order {', '.join(EDGES)}")
    return times


def main():
    folder = run_folder()
    times = read_schedule(folder / SCHEDULE_FILE)
    time, vectors = read_wrdata(folder / DATA_FILE)
    if len(vectors) != 1:
        raise ValueError(f"{DATA_FILE}: expected one vector (time, v(out)), found {len(vectors)}")
    out = vectors[0]
    after = time >= times["t_en_on"]
    if np.max(np.diff(time[after])) > MAX_STEP_S:
        raise ValueError(f"{DATA_FILE}: a time step above {MAX_STEP_S * 1e9:.1f} ns after EN rises")
    clicks = {}
    for name, start, stop in STEPS:
        peak, _ = a_weighted_peak(time, out, times[start], times[stop], restart=True)
        clicks[name] = peak * 1e3
    clicks["click_up_mv"] = max(clicks[name] for name in UP)
    clicks["click_down_mv"] = max(clicks[name] for name in DOWN)
    for name, value in clicks.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run("hold", main)
