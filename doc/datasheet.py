#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py   JABOT datasheet from a sign-off run
# ---------------------------------------------------------------------------
"""Writes doc/datasheet.rst from the values of a whole sign-off run and the
model sweeps' records (make datasheet RUNDIR=... COMMIT=...)."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jabot.sim import ROOT, heading, load_config, paragraph, simple_table  # noqa: E402

CONFIGS = ("jabot", "jabot_stage2", "jabot_sense")
PINS = (
    ("IN", "input", "signal input, referred to AGND, driven through up to 100 ohm"),
    ("OUT", "output", "receiver output"),
    ("GAIN", "input", "range select referred to AGND: 0.3 V or below 0 dB, 1.0 V up to VDD "
              "+6 dB; trips between 0.55 V and 0.70 V, under 0.6 uA at any level"),
    ("AGND", "supply", "analog ground, 0 V"),
    ("VDD", "supply", "positive rail, 1.5 V to 1.8 V"),
    ("VSS", "supply", "negative rail, -1.5 V to -1.8 V"),
    ("SUB", "supply", "the chip's p-substrate, at the DSP's ground; junction leakage only"),
    ("EN", "input", "enable referred to AGND: low below 0.3 V, high from 1.0 V up to VDD; "
            "no crowbar current at either level; must stay low until VDD and VSS are up"),
    ("VDDD", "supply", "the chip's 1.2 V digital supply, for the EN receiver and BGOOD; "
              "while it is up, EN must stay low until VDD and VSS are up"),
    ("ENR", "output", "EN received, VDDD level, to the sequencer"),
    ("BGOOD", "output", "bias good, VDDD level, to the sequencer"),
    ("BIASEN", "input", "from the sequencer, VDDD level: high turns the bias on"),
    ("RELG", "input", "from the sequencer, VDDD level: high releases the output devices' gates"),
    ("RELO", "input", "from the sequencer, VDDD level: high releases OUT from its hold at AGND"),
)
SEQUENCE = (
    "The sequencer (rtl/jabot_seq.sv) runs in the chip's 1.2 V digital domain from a 1 MHz "
    "clock and drives BIASEN, RELG and RELO through the driver's sg13_hv level shifters. "
    "EN high starts the bias with the output devices' gates and OUT held; 64 cycles after "
    "bias-good the gates are released, and 128 cycles later OUT, and ready rises 128 cycles "
    "after that. EN low holds OUT, then the gates, 128 cycles each, and then cuts the bias. "
    "With EN low the driver draws the power-down current of the table above from its rails. "
    "EN must stay low until VDD and VSS are up. With VDDD and EN high while the rails ramp "
    "over 1 ms, the sequence starts on the rising rails and the power-up click fails its "
    "1 mV row. "
    "The figure below is the mixed-signal run at tt: the sequencer's RTL in Icarus with the "
    "transistor driver in ngspice, rails from 0 V in 1 us with EN high, a 1 kHz tone, EN low "
    "and EN high again. Its rails are up before the sequencer's reset ends, so the sequence "
    "never starts on rails that are still rising, and the pop_up row holds for that order "
    "only. doc/sequence.rst gives the states, the waits and the benches. "
    "The pop and click rows run on nominal devices. The loop's own offset is not hidden by "
    "the sequence: once the gates let go, the loop takes OUT to its offset, so the click at "
    "the gate release follows each part's offset (0.10 mV to 2.00 mV over the release_step "
    "row's ten mismatch samples at tt in the sign-off run of commit 134f6d4); the offset "
    "calibration of the specification's next release, not built yet, is the part that "
    "brings it down.")
CONDITIONS = (
    ("Rails", "+-1.5 V to +-1.8 V (VDD and VSS about AGND)"),
    ("Temperature", "-20 C to 85 C"),
    ("Load", "32 ohm receiver shunted by 5 pF to 20 nF (16 ohm in the sweeps)"),
    ("Ranges", "0 dB (Rf = Rin = 20 kohm) and +6 dB (Rf = 40 kohm), inverting"),
    ("Rated output", "0.8 V peak, 25 mA peak, 10 mW into 32 ohm at 1 kHz"),
    ("Devices", "sg13_hv MOS, rppd resistors and cmim capacitors of IHP SG13G2"),
)
CORNERS = (
    "tt is tt transistors, +-1.65 V, 27 C and typical passives; slow is ss, "
    "+-1.5 V, -20 C, wcs rppd and cmim; fast is ff, +-1.8 V, 85 C, bcs rppd "
    "and cmim; fast_low is ff, +-1.5 V, 85 C, bcs rppd and cmim.")
FIGURES = (
    ("tran", "1 kHz transient at 0.8 V peak into 32 ohm || 1 nF in both ranges, tt "
             "(make demo)", "extracted core", "plots"),
    ("loop", "main loop gain and phase in the +6 dB range at 5 pF, 1 nF and 20 nF, idle "
             "and with 25 mA sunk, tt (make plots)", "extracted core", "plots"),
    ("afactor", "adjustment factor A against output current, and p2 and GBW of the "
                "technique's equations with gm2 scaled by A (make sweeps)", "model",
     "sweeps"),
    ("thdn_level", "THD+N against output level at 32 ohm and 16 ohm with 1 nF, model, with "
                   "the transistor driver's THD at five levels (make sweeps)",
     "model and extracted core", "sweeps"),
    ("thdn_load", "THD+N against output level for 16 ohm and 32 ohm with 5 pF, 1 nF and "
                  "20 nF (make sweeps)", "model", "sweeps"),
    ("psrr_noise", "supply rejection from either rail (model) and output noise density "
                   "(.noise) against frequency (make sweeps)", "model and extracted core",
     "sweeps"),
    ("layout", "the drawn second stage and current sensor (make layout-plot)",
     "layout", "plots"),
    ("sequence", "power sequence at tt: rails, the sequencer's signals, OUT and its A-weighted "
                 "click with the input at AGND (make sequence-plot)", "extracted core", "plots"),
)


def sweeps_commit():
    """The commit that the model sweeps' records name in their first lines."""
    head = (ROOT / "doc/sweeps/thd_transistor.csv").read_text().splitlines()[:2]
    for line in head:
        if line.startswith("# commit "):
            return line.split()[2].rstrip(",")
    raise SystemExit("datasheet: doc/sweeps/thd_transistor.csv names no commit")


def model_thd_bound(runs):
    """The largest model_thd of the run, rounded up to the next 0.05 dB."""
    values = [float(entry["value"]) for entry in read_values(Path(runs) / "jabot/spec/values.csv")
              if entry["row"] == "model_thd"]
    if not values:
        raise SystemExit("datasheet: no value for jabot: model_thd")
    return f"{math.ceil(max(values) / 0.05 - 1e-9) * 0.05:.2f}"


def read_values(path):
    with open(path) as stream:
        return list(csv.DictReader(stream))


def number(text):
    value = float(text)
    return f"{value:.4g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.3g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return ", ".join(parts)


def worst_of(row, entries):
    """The entry that sits closest to failing the row."""
    if "min" in row and "max" not in row:
        return min(entries, key=lambda entry: float(entry["value"]))
    if "max" in row and "min" not in row:
        return max(entries, key=lambda entry: float(entry["value"]))
    middle = (row["min"] + row["max"]) / 2
    return max(entries, key=lambda entry: abs(float(entry["value"]) - middle))


def meets(row, value):
    return (("min" not in row or value >= row["min"])
            and ("max" not in row or value <= row["max"]))


def source_of(config, row):
    if config != "jabot":
        return "extracted layout"
    if row["name"] in ("model_thd", "model_psrr_error", "model_pm_error"):
        return "model against extracted core"
    if row["figure"].startswith("model."):
        return "model"
    if row["figure"].startswith("clamp."):
        return "schematic clamp and bias"
    if row["figure"].startswith("sequencer"):
        return "sequencer RTL"
    return "extracted core"


def pending_reasons():
    """The open items of signoff/pending, by key (config:spec:row for sign-off rows)."""
    reasons = {}
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            reasons[key] = reason.strip()
    return reasons


def verdicts(runs):
    """The last verdict of each configuration's sign-off run."""
    rows = []
    for config in CONFIGS:
        report = Path(runs) / config / "report.json"
        verdict = json.loads(report.read_text())["verdict"]
        meaning = {"PASS": "signed off",
                   "OPEN": "not signed off: every failure stands in signoff/pending"}
        rows.append((config, f"SIGNOFF {verdict}", meaning.get(verdict, "not signed off")))
    return rows


def sample_statistics(entries):
    """Mean, sigma and count of a row's mismatch samples."""
    values = [float(entry["value"]) for entry in entries]
    mean = sum(values) / len(values)
    sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5 \
        if len(values) > 1 else 0.0
    return f"mean {number(mean)}, sigma {number(sigma)}, {len(values)} runs"


def figure_table(runs, commit):
    lines = []
    missing = []
    pending = pending_reasons()
    open_rows = []
    for config in CONFIGS:
        _, rows = load_config(f"signoff/{config}.toml")
        values = read_values(Path(runs) / config / "spec/values.csv")
        ordered = sorted(rows.values(), key=lambda row: not row["file"].endswith(".limits.toml"))
        table = []
        for row in ordered:
            entries = [entry for entry in values if entry["row"] == row["name"]]
            if not entries and f"{config}:spec:{row['name']}" in pending:
                table.append((row["name"], f"{limit_text(row)} {row.get('unit', '')}".strip(),
                              "", "not measured in every run",
                              source_of(config, row), "open, in signoff/pending"))
                open_rows.append((row["name"], pending[f"{config}:spec:{row['name']}"]))
                continue
            if not entries and row.get("stretch") and f"stretch_{row['name']}" in pending:
                # a stretch row that lost runs has no value in values.csv; its
                # best figure over the measured runs stands in signoff/pending
                table.append((row["name"], f"{limit_text(row)} {row.get('unit', '')}".strip(),
                              "", "not measured in every run",
                              source_of(config, row), "missed, stretch, in signoff/pending"))
                open_rows.append((row["name"], pending[f"stretch_{row['name']}"]))
                continue
            if not entries:
                missing.append(f"{config}: {row['name']}")
                table.append((row["name"], limit_text(row), "", "not measured", "",
                              source_of(config, row), "missing"))
                continue
            typical = [entry for entry in entries if entry["where"].split()[0] == "tt"]
            worst = worst_of(row, entries)
            value = float(worst["value"])
            status = "met" if meets(row, value) else "missed"
            key = f"{config}:spec:{row['name']}"
            if key in pending:
                status = "open, in signoff/pending"
                open_rows.append((row["name"], pending[key]))
            if row.get("stretch"):
                status += ", stretch"
            own = "" if row["file"].endswith(".limits.toml") else " (own)"
            table.append((row["name"] + own, f"{limit_text(row)} {row.get('unit', '')}".strip(),
                          sample_statistics(entries) if row.get("samples")
                          else number(worst_of(row, typical)["value"]) if typical else "",
                          f"{number(worst['value'])} ({worst['where']})",
                          source_of(config, row), status))
        lines += heading(f"Configuration {config}", "-") + [""]
        lines += simple_table(("Row", "Limit", "Typical", "Worst (where)", "Source", "Status"),
                              table) + [""]
        if open_rows:
            lines += paragraph(f"Open rows of {config}, with the reason and best figure that "
                               "signoff/pending gives for each:") + [""]
            for name, reason in open_rows:
                wrapped = paragraph(f"{name}: {reason}")
                lines += ["* " + wrapped[0]] + ["  " + line for line in wrapped[1:]] + [""]
        open_rows = []
    if missing:
        raise SystemExit("datasheet: no value for " + ", ".join(missing))
    return lines


MODEL_FIGURES = (
    ("thd_db", "1 kHz THD, model, +6 dB, 0.8 V peak (dB)"),
    ("thd_transistor_db", "1 kHz THD, transistors, same run (dB)"),
    ("thd_amplifier_db", "1 kHz THD, model with linear feedback network (dB)"),
    ("noise_uv", "output noise 20 Hz to 20 kHz, 0 dB (uVrms)"),
    ("noise_a_uv", "output noise A-weighted, 0 dB (uVrms)"),
    ("dr_a_db", "A-weighted dynamic range at 0.8 V peak, 0 dB (dB)"),
    ("psrr_positive_1k_db", "PSRR from VDD at 1 kHz, 0 dB (dB)"),
    ("psrr_negative_1k_db", "PSRR from VSS at 1 kHz, 0 dB (dB)"),
    ("psrr_20k_db", "worse rail's PSRR at 20 kHz, 0 dB (dB)"),
    ("pm_idle_deg", "phase margin, +6 dB, 1 nF, idle (deg)"),
    ("pm_25m_deg", "phase margin, +6 dB, 1 nF, 25 mA sourced (deg)"),
    ("gbw_idle_hz", "GBW of equation 6 (Hz)"),
    ("p2_idle_hz", "p2 at idle, equation 4 (Hz)"),
    ("adjustment_25m", "A at 25 mA sourced, 1 MHz"),
)


def model_corners(runs):
    """The model bench's printed figures at each corner of the run."""
    figures = {}
    for corner in ("tt", "slow", "fast", "fast_low"):
        log = Path(runs) / "jabot/spec/model" / corner / "command.log"
        printed = {}
        for line in log.read_text().splitlines():
            name, _, value = line.partition(" = ")
            if value:
                printed[name.strip()] = value.strip()
        figures[corner] = printed
    rows = []
    for name, words in MODEL_FIGURES:
        if any(name not in figures[corner] for corner in figures):
            raise SystemExit(f"datasheet: the model bench printed no {name}")
        rows.append((words, *(number(figures[corner][name]) for corner in figures)))
    return simple_table(("Figure", "tt", "slow", "fast", "fast_low"), rows, right=(1, 2, 3, 4))


def operating_notes():
    """A note for each device-stress row that stands open in signoff/pending."""
    stress = [(key.split(":")[-1], reason) for key, reason in pending_reasons().items()
              if key.startswith("jabot:spec:device_")]
    if not stress:
        return []
    lines = heading("Operating notes", "=") + [""]
    lines += paragraph(
        "The sg13_hv devices are rated 3.3 V, and the driver does not yet hold every device "
        "within that rating in every state. Each open stress row follows, with its figure "
        "and the state in which it occurs.") + [""]
    for name, reason in stress:
        wrapped = paragraph(f"{name}: {reason}")
        lines += ["* " + wrapped[0]] + ["  " + line for line in wrapped[1:]] + [""]
    return lines


def model_table():
    rows = []
    with open(ROOT / "doc/sweeps/thd_transistor.csv") as stream:
        records = [line for line in stream if not line.startswith("#")]
    for record in csv.DictReader(records):
        rows.append((record["range"], record["peak_v"], record["level_dbv"],
                     record["thd_transistor_db"] or "failed", record["thd_model_db"] or "failed"))
    return simple_table(("Range", "Peak (V)", "Level (dBV)", "Transistors (dB)", "Model (dB)"),
                        rows, right=(1, 2, 3, 4))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the sign-off runs, such as build/signoff")
    parser.add_argument("commit", help="the commit that the runs were made on")
    parser.add_argument("plots", help="the commit that the plots were made on")
    parser.add_argument("--run-name", default=".ci/run on a fresh clone",
                        help="how the runs were made")
    options = parser.parse_args()
    run = f"{options.run_name} of commit {options.commit}"

    lines = [".. Generated by doc/datasheet.py (make datasheet). Do not edit by hand.", ""]
    lines += heading("JABOT class-AB receiver driver", "=", over=True) + [""]
    lines += paragraph(
        "JABOT drives an earbud or hearing-aid receiver from an audio DAC on IHP SG13G2. "
        "It is an inverting three-stage amplifier with nested Miller compensation and "
        "dynamic transconductance compensation: a current sensor mirrors both output "
        "devices and, as their current grows, turns on a MOS resistor that lowers the "
        "second stage's transconductance at high frequency and leaves its DC gain. The "
        "output stage is class AB with a floating translinear control; every device is "
        "an sg13_hv device, and every NMOS sits in an isolated p-well at VSS.") + [""]

    lines += heading("Pins", "=") + [""]
    lines += simple_table(("Pin", "Direction", "Function"), PINS) + [""]
    lines += heading("Operating conditions", "=") + [""]
    lines += simple_table(("Condition", "Range"), CONDITIONS) + [""]

    lines += heading("Figures", "=") + [""]
    lines += paragraph(
        f"Every figure below comes from {run}: `signoff run` on each configuration, "
        "whose values the run keeps in build/signoff/NAME/spec/values.csv. Typical is "
        "the worst value at the tt corner, and Worst the worst over the tt, slow, fast "
        "and fast_low corners and every condition of the row. " + CORNERS + " Source names the "
        "netlist: extracted core is the whole transistor driver with the second stage "
        "and the sensor extracted from their layout (devices and wiring capacitance) and "
        "the other nine cells as schematics with estimated wire loads; extracted layout "
        "is a drawn cell alone; model is the Python model, built at each corner from "
        "block runs of the same netlists; sequencer RTL is the power sequencer's "
        "SystemVerilog, run in Icarus or synthesised by yosys, at no corner. Stretch "
        "rows gate nothing. A row in "
        "signoff/pending is open: its figure and reason stand there.") + [""]
    lines += heading("Verdict", "-") + [""]
    lines += paragraph(
        "The last line of each configuration's `signoff run` is its verdict; only SIGNOFF "
        "PASS is signed off.") + [""]
    lines += simple_table(("Configuration", "Verdict", "Meaning"), verdicts(options.runs)) + [""]
    lines += paragraph(
        "Rows with mismatch samples give the mean and sigma of their samples in the Typical "
        "column. In the Where column a positive iload is sunk by the NMOS output device and "
        "a negative one is sourced by the PMOS.") + [""]
    lines += figure_table(options.runs, options.commit)
    lines += operating_notes()

    lines += heading("Power sequence", "=") + [""]
    lines += paragraph(SEQUENCE) + [""]

    lines += heading("Model against transistors", "=") + [""]
    lines += paragraph(
        "The model (model/jabot_model.py) solves the nodal equations of the three-stage "
        "amplifier at each harmonic, with the output stage's static transfer, its gate "
        "charge and the feedback switches' curvature, by harmonic balance. Its 1 kHz THD "
        "at 0.8 V peak in the +6 dB range is within "
        f"{model_thd_bound(options.runs)} dB of the transistors' at every "
        "corner (model_thd above). The table below compares it over level at tt, from "
        "the sweeps of doc/sweeps.rst. The THD at this level is set by the CMOS range "
        "switches' second-order term; the amplifier's own distortion is near -112 dB "
        "(doc/failures.rst, note 28).") + [""]
    lines += model_table() + [""]
    lines += paragraph(
        f"The model bench's own figures at each corner, from the same {run}, follow. "
        "The transistor THD is the bench's own transient; the noise is its own .noise "
        "run of the driver, which the model integrates flat and A-weighted.") + [""]
    lines += model_corners(options.runs) + [""]

    lines += heading("Curves", "=") + [""]
    made = {"plots": options.plots, "sweeps": sweeps_commit()}
    for name, caption, source, run_by in FIGURES:
        lines += [f".. figure:: figures/{name}.png", ""]
        lines += ["   " + line for line in paragraph(
            f"{caption}; {source}; made on commit {made[run_by]}.")] + [""]
    (ROOT / "doc/datasheet.rst").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
