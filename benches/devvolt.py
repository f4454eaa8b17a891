#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# devvolt.py  Largest voltages across the sg13_hv devices
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jabot.devices import (KEYS, Peak, devices, logical_lines, parse,  # noqa: E402,F401
                           read_table, worst)
from jabot.post import run, run_folder  # noqa: E402

RUNS        = {"up": "devvolt_up.dat", "clip": "devvolt_clip.dat"}
RUN_NAMES   = {"up": "power-up", "clip": "overload"}
DECK_FILE   = "run.sp"
LOG_FILE    = "run.log"
REPORT_FILE = "devvolt_report.txt"
SUB_CURRENT = "vsub#branch"
RAMP_END_S  = 5e-6


# ===========================================================================
# Data
# ===========================================================================

def check_log(path):
    """The overload run must start from a converged operating point."""
    if "transient op started" in Path(path).read_text().lower():
        raise ValueError(f"{path}: an operating point needed ngspice's transient fallback")


# ===========================================================================
# Figures
# ===========================================================================

def substrate(tables):
    """Largest current out of SUB during the ramp, and from RAMP_END_S through the overload."""
    for name, table in tables.items():
        if SUB_CURRENT not in table:
            raise ValueError(f"{RUNS[name]}: no {SUB_CURRENT} vector")
    up, clip = tables["up"], tables["clip"]
    ramp = up["time"] <= RAMP_END_S
    if not np.any(ramp):
        raise ValueError(f"{RUNS['up']}: no point in the rail ramp")
    ramp_peak, later = Peak(), Peak()
    ramp_peak.take(up[SUB_CURRENT][ramp], up["time"][ramp], "up")
    if not np.all(ramp):
        later.take(up[SUB_CURRENT][~ramp], up["time"][~ramp], "up")
    later.take(clip[SUB_CURRENT], clip["time"], "clip")
    return ramp_peak, later


def report(folder, peaks, ramp, later):
    lines = ["Largest device voltages of the sg13_hv devices (rating 3.3 V)",
             "",
             "The power-up run starts as the rails ramp from 0 V; the overload run starts",
             "from its operating point with the rails up and the input sine from 10 us.",
             "",
             f"{'figure':<12} {'value':>8}  {'run':<9} {'time':>11}  device"]
    for figure, (value, run_name, time, device) in peaks.items():
        lines.append(f"{figure:<12} {value:8.4f}  {RUN_NAMES[run_name]:<9} "
                     f"{time * 1e6:8.4f} us  {device}")
    for figure, peak in (("sub_ramp_ua", ramp), ("sub_ua", later)):
        lines.append(f"{figure:<12} {peak.value * 1e6:8.4f}  {RUN_NAMES[peak.where]:<9} "
                     f"{peak.time * 1e6:8.4f} us  SUB")
    (folder / REPORT_FILE).write_text("\n".join(lines) + "\n")


def main():
    folder = run_folder()
    subcircuits, top = parse(logical_lines(folder / DECK_FILE))
    found = devices(subcircuits, top)
    if not found:
        raise ValueError("no sg13_hv device found in the deck")
    check_log(folder / LOG_FILE)
    tables = {name: read_table(folder / file) for name, file in RUNS.items()}
    largest = {name: worst(found, table, RUNS[name]) for name, table in tables.items()}
    ramp, later = substrate(tables)

    # each run's figure, and the larger of the two over the whole bench
    peaks = {}
    for key in KEYS:
        for name in RUNS:
            peak = largest[name][key]
            peaks[f"{key}_{name}_v"] = (peak.value, name, peak.time, peak.where)
        up, clip = peaks[f"{key}_up_v"], peaks[f"{key}_clip_v"]
        peaks[f"{key}_max_v"] = clip if clip[0] > up[0] else up
    report(folder, peaks, ramp, later)

    for figure, (value, run_name, time, device) in peaks.items():
        print(f"largest {figure} on {device} at {time * 1e6:.4f} us of the {RUN_NAMES[run_name]} run")
    for figure, (value, _, _, _) in peaks.items():
        print(f"{figure} = {value:.4f}")
    print(f"sub_ua = {later.value * 1e6:.6g}")
    print(f"sub_ramp_ua = {ramp.value * 1e6:.6g}")


if __name__ == "__main__":
    run("devvolt", main)
