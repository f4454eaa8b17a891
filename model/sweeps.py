#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sweeps.py  Model sweeps for the datasheet, with transistor THD
# ---------------------------------------------------------------------------

import csv
import dataclasses
import math
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import jabot_model  # noqa: E402
from jabot.measure import loop_margins  # noqa: E402

RESISTIVE   = (16.0, 32.0)
CAPACITIVE  = (5e-12, 1e-9, 20e-9)
RANGES      = (0, 1)
LEVELS_DBV  = np.concatenate([np.arange(-60.0, -10.0, 2.0), np.arange(-10.0, 6.01, 0.5)])
TRANSISTOR_PEAKS_V = (0.1, 0.2, 0.4, 0.8, 1.0)
LOOP_LOADS  = (5e-12, 1e-9, 20e-9)
LOOP_CURRENTS = (0.0, 25e-3)
WORKERS     = 4


def range_name(gain):
    return "+6 dB" if gain else "0 dB"


def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


# ===========================================================================
# THD+N against level, one load and range a worker
# ===========================================================================

def level_curve(job):
    model_blocks, load_ohm, load_f, gain, noise_rms = job
    driver = jabot_model.Driver(model_blocks, load_ohm, load_f)
    gain_vv = abs(driver.closed_loop_gain(1e3)[0])
    rows, start, last = [], None, None
    for level in LEVELS_DBV:
        peak_out = math.sqrt(2) * 10 ** (level / 20)
        guess = None if start is None else start * peak_out / last
        try:
            out = driver.harmonics(peak_out / gain_vv, start=guess)
        except ValueError as error:
            rows.append((range_name(gain), load_ohm, load_f, level, peak_out, "", "",
                         " ".join(str(error).split())))
            if "clips" in str(error) or "leaves" in str(error):
                break
            continue
        start, last = driver.solution, peak_out
        rows.append((range_name(gain), load_ohm, load_f, level, peak_out,
                     f"{jabot_model.thd_db(out):.3f}",
                     f"{jabot_model.thd_n_db(out, noise_rms):.3f}", "ok"))
    return rows


def main():
    corner = blocks.Corner.from_environment()
    records = corner.folder / "records"
    records.mkdir(exist_ok=True)

    def at(name):
        folder = corner.folder / name
        folder.mkdir(exist_ok=True)
        return dataclasses.replace(corner, folder=folder)

    # block runs: two resistive loads, two ranges, noise in each range; the
    # static transfer runs as near the rails as its DC sweep converges
    measured, spans = {}, []
    for load in RESISTIVE:
        for margin in (0.01, 0.1, 0.2):
            span = min(corner.vdd, -corner.vneg) - margin
            try:
                measured[load] = blocks.measure(at(f"load_{load:g}_{margin:g}"), load, span)
                break
            except ValueError as error:
                spans.append((load, f"{span:.2f}", "", "", f"failed: {error}"))
        else:
            raise ValueError(f"no static transfer into {load:g} ohm converged")
        out = measured[load].transfer.out
        ended = "OUT stopped following" if min(-out[0], out[-1]) < span - 0.05 else "sweep span"
        spans.append((load, f"{span:.2f}", f"{out[0]:.3f}", f"{out[-1]:.3f}", ended))
    write_csv(records / "static.csv", ("load_ohm", "span_v", "out_low_v", "out_high_v",
                                       "ended_by"), spans)
    networks = {gain: blocks.feedback(at(f"range_{gain}"), gain) for gain in RANGES}
    noise = {gain: blocks.output_noise(at(f"noise_{gain}"), gain) for gain in RANGES}
    model = {(load, gain): blocks.model_blocks(measured[load], networks[gain])
             for load in RESISTIVE for gain in RANGES}

    # transistor THD at five levels, 32 ohm || 1 nF, both ranges
    def transistor(job):
        gain, peak = job
        try:
            return gain, peak, blocks.transistor_thd(at(f"thd_{gain}_{peak:g}"), gain,
                                                     blocks.source_peak(gain, peak),
                                                     32.0, 1e-9).db, "ok"
        except ValueError as error:
            return gain, peak, None, str(error)

    with ThreadPoolExecutor(WORKERS) as pool:
        transistor_runs = list(pool.map(transistor, [(gain, peak) for gain in RANGES
                                                      for peak in TRANSISTOR_PEAKS_V]))

    # model curves
    band = {gain: jabot_model.integrated_noise(*noise[gain]) for gain in RANGES}
    jobs = [(model[(load, gain)], load, cap, gain, band[gain])
            for gain in RANGES for load in RESISTIVE for cap in CAPACITIVE]
    with ProcessPoolExecutor(WORKERS) as pool:
        curves = list(pool.map(level_curve, jobs))
    write_csv(records / "thdn_level.csv",
              ("range", "load_ohm", "load_f", "level_dbv", "peak_v", "thd_db", "thdn_db",
               "status"), [row for curve in curves for row in curve])

    rows = []
    for gain, peak, measured_db, status in transistor_runs:
        driver = jabot_model.Driver(model[(32.0, gain)], 32.0, 1e-9)
        try:
            modelled = f"{driver.thd_db(blocks.source_peak(gain, peak)):.3f}"
        except ValueError as error:
            modelled, status = "", f"{status}; model: {error}"
        rows.append((range_name(gain), peak, f"{20 * math.log10(peak / math.sqrt(2)):.2f}",
                     "" if measured_db is None else f"{measured_db:.3f}", modelled, status))
    write_csv(records / "thd_transistor.csv",
              ("range", "peak_v", "level_dbv", "thd_transistor_db", "thd_model_db", "status"),
              rows)

    # adjustment factor, poles and loop against output current, +6 dB range
    driver = jabot_model.Driver(model[(32.0, 1)], 32.0, 1e-9)
    rows = []
    for current in measured[32.0].driver.current:
        poles = driver.poles(current)
        rows.append((f"{current * 1e3:g}", f"{driver.paper_parameters(current)['a']:.4f}",
                     *(f"{poles[key]:.5g}" for key in ("a0_db", "p1_hz", "gbw_hz", "p2_hz",
                                                       "p3_hz"))))
    write_csv(records / "poles.csv", ("current_ma", "adjustment", "a0_db", "p1_hz", "gbw_hz",
                                      "p2_hz", "p3_hz"), rows)

    sweep = np.geomspace(10, 1e8, 281)
    rows = []
    for gain in RANGES:
        for cap in LOOP_LOADS:
            loop_driver = jabot_model.Driver(model[(32.0, gain)], 32.0, cap)
            for current in LOOP_CURRENTS:
                margins = loop_margins(sweep, loop_driver.loop_gain(sweep, current))
                rows.append((range_name(gain), cap, f"{current * 1e3:g}",
                             f"{margins.pm_deg:.2f}", f"{margins.crossover_hz:.5g}",
                             f"{margins.gm_db:.2f}"))
    write_csv(records / "loop.csv", ("range", "load_f", "current_ma", "pm_deg",
                                     "crossover_hz", "gm_db"), rows)

    # supply rejection and noise density against frequency
    freq = np.geomspace(20, 1e6, 121)
    driver = jabot_model.Driver(model[(32.0, 0)], 32.0, 1e-9)
    positive = driver.supply_rejection_db(freq, "vdd")
    negative = driver.supply_rejection_db(freq, "vss")
    write_csv(records / "psrr.csv", ("freq_hz", "positive_db", "negative_db"),
              [(f"{f:.5g}", f"{p:.3f}", f"{n:.3f}") for f, p, n in zip(freq, positive, negative)])
    write_csv(records / "noise.csv", ("freq_hz", "density_0db", "density_6db"),
              [(f"{f:.5g}", f"{a:.5g}", f"{b:.5g}")
               for f, a, b in zip(noise[0][0], noise[0][1], noise[1][1])])

    # figures for the run's log
    for curve in curves:
        done = [row for row in curve if row[-1] == "ok"]
        capacitance = {5e-12: "5p", 1e-9: "1n", 20e-9: "20n"}[curve[0][2]]
        label = f"{'6db' if curve[0][0] == '+6 dB' else '0db'}_{curve[0][1]:g}r_{capacitance}"
        print(f"top_level_{label}_dbv = {done[-1][3]:.1f}")
    errors = [abs(float(row[3]) - float(row[4])) for row in
              (r for r in csv.reader(open(records / "thd_transistor.csv")) if r[0] != "range")
              if row[3] and row[4]]
    print(f"largest_thd_error_db = {max(errors):.3f}")
    print(f"transistor_runs_failed = {sum(1 for run in transistor_runs if run[3] != 'ok')}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, np.linalg.LinAlgError) as error:
        sys.exit(f"sweeps: {error}")
