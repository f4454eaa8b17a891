#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py   shortest benches at the crossings of the ranges
# ---------------------------------------------------------------------------
"""Runs idle, psrr and loop at the crossings of the specification's ranges,
and writes doc/crossings.rst (make crossings)."""

import argparse
import re
import shlex
import sys
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jabot.sim import (FALLBACK, ROOT, describe_corner, exit_fault, heading,  # noqa: E402
                       load_config, origin, paragraph, parse_output, run_log_holds, run_section,
                       same_conditions, simple_table, simulate, spice_number)

CONFIG  = "crossings/jabot_crossings.toml"
BENCHES = ("idle", "psrr", "loop")


class Crossing(NamedTuple):
    name: str
    corner: str
    conditions: dict


class Group(NamedTuple):
    name: str
    benches: tuple
    conditions: dict
    pin: str = ""
    levels: tuple = ()


CROSSINGS = (
    Crossing("ss_cold_1v8", "slow",   {"vdd": "1.8", "vneg": "-1.8"}),
    Crossing("ff_hot_1v5",  "fast",   {"vdd": "1.5", "vneg": "-1.5"}),
    Crossing("ss_hot_1v5",  "slow",   {"temp": "85"}),
    Crossing("ff_wcs",      "ff_wcs", {}),
    Crossing("ss_bcs",      "ss_bcs", {}),
)

RANGES = ("0 dB", "+6 dB")

# signoff refuses a condition that a deck does not use, so each bench runs
# alone. The GAIN pin is set by gain_pin_v in volts in idle and by gain in
# units of VDD in loop, one level a range. psrr holds it low in its deck.
GROUPS = (
    Group("idle", ("idle",), {},                              "gain_pin_v", ("0", "1.2")),
    Group("psrr", ("psrr",), {}),
    Group("loop", ("loop",), {"cload": "20n", "iload": "0"}, "gain",       ("0", "1")),
)

# rows judged in each range
ROWS       = ("quiescent_current", "psrr_positive", "psrr_negative", "phase_margin", "gain_margin")
HIGH_ROWS  = ("quiescent_current_gain_high", "phase_margin", "gain_margin")
RANGE_ROWS = {"0 dB": ROWS, "+6 dB": HIGH_ROWS}


class Outcome(NamedTuple):
    figures: dict
    failure: str
    fallback: str


# ===========================================================================
# Runs
# ===========================================================================

def group_ranges(group):
    """The level of the group's pin in each range it runs in, None where it has no pin."""
    return dict(zip(RANGES, group.levels)) if group.pin else {RANGES[0]: None}


def group_runs(group):
    return [(range_name, bench) for range_name in group_ranges(group) for bench in group.benches]


def run_label(group, range_name, bench):
    return f"{bench} {range_name}" if group.pin else bench


def sim_command(crossing, group, out):
    command = ["signoff", "sim", CONFIG, *group.benches,
               "--samples", "0", "--corner", crossing.corner]
    for name, value in {**crossing.conditions, **group.conditions}.items():
        command += ["--at", f"{name}={value}"]
    if group.pin:
        command += ["--at", f"{group.pin}=" + ",".join(group.levels)]
    return command + ["--out", str(out)]


def folder_value(folder, name):
    """The value of a condition in a run folder's name, or None where it names none."""
    match = re.search(rf"(?:^|_){re.escape(name)}_([+-]?[0-9.]+(?:e[+-]?\d+)?[a-z]*)(?=_|$)",
                      folder)
    try:
        return spice_number(match.group(1)) if match else None
    except ValueError:
        return None


def fallback_state(out, bench, pin="", level=None):
    logs = sorted((ROOT / out / "spec" / bench).glob("*/run.log"))
    if pin:
        logs = [log for log in logs
                if folder_value(log.parent.name, pin) == spice_number(level)]
    if len(logs) != 1:
        return "no log"
    return "yes" if run_log_holds(logs[0], FALLBACK) else "no"


def run_group(crossing, group, out_root, problems):
    """Run one group of benches at one crossing; one outcome per range and bench."""
    out = Path(out_root) / f"{crossing.name}_{group.name}"
    command = sim_command(crossing, group, out)
    code, printed = simulate(command, ROOT / f"{out}.log")
    output = parse_output(printed, set(BENCHES))
    common = {**crossing.conditions, **group.conditions}
    levels = group_ranges(group)
    wanted = {range_name: {**common, group.pin: level} if group.pin else common
              for range_name, level in levels.items()}

    # one printed run for each bench in each range
    outcomes = {}
    for range_name, bench in group_runs(group):
        runs = [run for run in output.runs
                if run.bench == bench and run.corner == crossing.corner
                and same_conditions(run.conditions, wanted[range_name])]
        fallback = fallback_state(out, bench, group.pin, levels[range_name])
        if len(runs) == 1:
            outcomes[range_name, bench] = Outcome(runs[0].figures, runs[0].message, fallback)
        else:
            failure = "run printed twice" if runs else "no line printed for this run"
            outcomes[range_name, bench] = Outcome({}, failure, fallback)

    # faults of the whole command
    where = f"{crossing.name}, {' and '.join(group.benches)}"
    problems += [f"{where}: line not understood: {line}" for line in output.unparsed]
    asked = [run for run in output.runs
             if run.bench in group.benches and run.corner == crossing.corner
             and any(same_conditions(run.conditions, conditions)
                     for conditions in wanted.values())]
    problems += [f"{where}: run not asked for: {run.bench} {run.corner} {run.conditions}"
                 for run in output.runs if run not in asked]
    complete = not any(outcome.failure for outcome in outcomes.values())
    if fault := exit_fault(code, output, complete):
        problems.append(f"{where}: {fault}")
    if not output.closing:
        problems.append(f"{where}: signoff sim printed no closing line")
    return shlex.join(command), outcomes


def netlists_of(out):
    """The text of every netlist that signoff sim wrote for a run, by file name."""
    folder = ROOT / out / "netlists"
    return {path.name: path.read_text(errors="replace") for path in sorted(folder.glob("*"))}


def netlist_fault(netlists):
    """A fault where two runs simulated different texts of one netlist, or "".

    Benches use different cells (the loop bench leaves out the clamp), so each
    netlist is compared only among the runs that used it."""
    faults = []
    names = sorted({name for texts in netlists.values() for name in texts})
    for name in names:
        versions = {}
        for run, texts in netlists.items():
            if name in texts:
                versions.setdefault(texts[name], []).append(run)
        if len(versions) > 1:
            faults.append(f"{name} changed during the runs: "
                          + " differ from those of ".join(in_words(runs)
                                                          for runs in versions.values()))
    return "; ".join(faults)


# ===========================================================================
# Judgement
# ===========================================================================

class Verdict(NamedTuple):
    crossing: str
    range: str
    row: str
    figure: str
    limit: str
    value: str
    source: str
    status: str


def judge(crossing, row, outcomes, range_name=RANGES[0]):
    """Judge a row on the outcomes, by bench, of one range at one crossing."""
    bench, figure = row["figure"].split(".")
    outcome = outcomes.get(bench, Outcome({}, f"{bench} not run in this range", "no log"))
    unit = row.get("unit", "")
    bounds = []
    if "min" in row:
        bounds.append(f">= {row['min']:g} {unit}".strip())
    if "max" in row:
        bounds.append(f"<= {row['max']:g} {unit}".strip())
    source = "specification" if row["file"].endswith(".limits.toml") else "project"
    if outcome.failure or figure not in outcome.figures:
        reason = outcome.failure or f"no {figure}"
        return Verdict(crossing.name, range_name, row["name"], row["figure"],
                       " and ".join(bounds), "failed", source, "failed, " + reason)
    value = outcome.figures[figure]
    met = row.get("min", value) <= value <= row.get("max", value)
    text = f"{value:.4g} {unit}".strip()
    return Verdict(crossing.name, range_name, row["name"], row["figure"],
                   " and ".join(bounds), text, source, "met" if met else "missed")


# ===========================================================================
# Document
# ===========================================================================

def in_words(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def document(corners, verdicts, fallbacks, no_phase_crossing, commands, problems, record):
    # title and design
    lines = [".. Generated by doc/crossings.py (make crossings). Do not edit by hand.", ""]
    lines += heading("JABOT at the crossings of its ranges", "=", over=True)
    lines += [""] + paragraph(
        "JABOT's sign-off corners pair slow transistors with the low rails, the cold end "
        "and slow passives, and fast transistors with the high rails, the hot end and fast "
        "passives. The specification's ranges also allow the crossings between them, "
        "where a bias current, a pole or a resistor ratio can move the other way. This "
        "document holds the shortest benches at five such crossings, outside the "
        "sign-off run.") + [""]

    # crossings
    lines += heading("Crossings", "=")
    lines += [""] + paragraph(
        "The table below gives each crossing and the corner it starts from. The "
        "corners ff_wcs and ss_bcs are defined in crossings/jabot_crossings.toml, and "
        "the others come from the specification with other rails or another "
        "temperature.") + [""]
    rows = []
    for crossing in CROSSINGS:
        words = (describe_corner(corners[crossing.corner], crossing.conditions)
                 if crossing.corner in corners else "unknown corner")
        changes = " ".join(f"{name}={value}" for name, value in crossing.conditions.items())
        rows.append([crossing.name, words, f"{crossing.corner} {changes}".strip()])
    header = ["Crossing", "Transistors, rails, temperature, passives", "Set as"]
    lines += simple_table(header, rows)
    lines.append("")

    # benches
    lines += heading("Benches", "=")
    lines += [""] + paragraph(
        "The idle bench gives the supply current from a settled transient, with the "
        "GAIN pin at 0 V for the 0 dB range and at 1.2 V for the +6 dB range. The "
        "psrr bench gives the rejection of each rail at 1 kHz, and its deck holds "
        "the GAIN pin low, so it runs in the 0 dB range only. The loop bench gives "
        "the main loop's phase and gain margins with 32 ohm and 20 nF at idle, in "
        "the 0 dB and in the +6 dB range. Each crossing runs every range of a bench "
        "in one command, and each range is judged on its own.") + [""]

    # run
    lines += run_section("doc/crossings.py", commands, record)

    # figures against limits
    lines += heading("Results", "=")
    lines += [""] + paragraph(
        "The table below gives each figure at each crossing, with the range it was "
        "run in, beside the limit of its row in signoff/jabot.toml or the "
        "specification it includes. The specification binds quiescent_current at "
        "the typical corner only, as signoff/jabot.toml does "
        "quiescent_current_gain_high, and the crossings hold both to the same limit "
        "for information.") + [""]
    header = ["Crossing", "Range", "Row", "Figure", "Limit", "Value", "Source", "Status"]
    lines += simple_table(header, [list(verdict) for verdict in verdicts], right=[5])
    lines.append("")
    missed = []
    for row in dict.fromkeys(verdict.row for verdict in verdicts):
        ranges = [words for words in RANGES
                  if any(verdict.row == row and verdict.range == words for verdict in verdicts)]
        for words in ranges:
            places = [verdict.crossing for verdict in verdicts if verdict.row == row
                      and verdict.range == words and verdict.status == "missed"]
            if places:
                where = "every crossing" if len(places) == len(CROSSINGS) else in_words(places)
                name = f"{row} in the {words} range" if len(ranges) > 1 else row
                missed.append(f"{name} at {where}")
    lines += paragraph(f"The limit is missed by {in_words(missed)}." if missed
                       else "Every figure that was printed meets its limit.") + [""]
    if no_phase_crossing:
        lines += paragraph(
            "The loop phase reaches no odd multiple of 180 deg above the crossover at "
            + in_words(no_phase_crossing)
            + ", so gain_margin there is the loop gain at the end of the sweep.") + [""]

    # transient fallback
    lines += heading("Operating points", "=")
    lines += [""] + paragraph(
        "ngspice falls back to a transient when its operating point fails, and the "
        f"run's log then holds '{FALLBACK}'. The table below says for each run at "
        "each crossing whether that happened.") + [""]
    runs = list(dict.fromkeys(run for states in fallbacks.values() for run in states))
    cells = {(crossing.name, run): fallbacks.get(crossing.name, {}).get(run, "no log")
             for crossing in CROSSINGS for run in runs}
    rows = [[crossing.name] + [cells[crossing.name, run] for run in runs]
            for crossing in CROSSINGS]
    lines += simple_table(["Crossing", *runs], rows)
    lines.append("")
    used = [f"{name} {run}" for (name, run), state in cells.items() if state == "yes"]
    unread = [f"{name} {run}" for (name, run), state in cells.items() if state == "no log"]
    if used:
        lines += paragraph(f"The fallback was needed by {in_words(used)}. Such a state may "
                           "not be the driver's true operating point.")
    elif not unread:
        lines += paragraph("Every operating point converged without the fallback.")
    if unread:
        lines += paragraph(f"No log was left by {in_words(unread)}, so the fallback is not "
                           "known there.")
    lines.append("")

    # failed runs and faults
    failed = [verdict for verdict in verdicts if verdict.status.startswith("failed")]
    lines += heading("Failed runs", "=")
    lines.append("")
    if failed:
        lines += paragraph(f"{len(failed)} of {len(verdicts)} figures are missing, and the "
                           "Results table gives the reason for each.")
    else:
        lines += paragraph(f"Each of the {len(verdicts)} figures was printed.")
    lines.append("")
    if problems:
        lines += paragraph("The runs as a whole met the faults below.") + [""]
        lines += simple_table(["Fault of the runs"], [[problem] for problem in problems])
        lines.append("")
    return "\n".join(lines)


# ===========================================================================
# Main
# ===========================================================================

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    arguments = parser.parse_args()

    corners, config_rows = load_config(CONFIG)
    # runs and verdicts
    record = origin()
    problems, commands, verdicts, fallbacks, no_phase_crossing = [], [], [], {}, []
    netlists = {}
    for crossing in CROSSINGS:
        outcomes, states = {}, {}
        for group in GROUPS:
            # a fault in one group still leaves a document with the others
            try:
                command, group_outcomes = run_group(crossing, group, arguments.out, problems)
            except Exception as error:
                problems.append(f"{crossing.name}, {group.name}: {type(error).__name__}: {error}")
                command = f"{crossing.name} {group.name}: not run"
                group_outcomes = {run: Outcome({}, "script fault", "no log")
                                  for run in group_runs(group)}
            commands.append(command)
            netlists[f"{crossing.name} {group.name}"] = netlists_of(
                Path(arguments.out) / f"{crossing.name}_{group.name}")
            for (range_name, bench), outcome in group_outcomes.items():
                outcomes.setdefault(range_name, {})[bench] = outcome
                states[run_label(group, range_name, bench)] = outcome.fallback
        fallbacks[crossing.name] = states

        # rows of each range
        for range_name, names in RANGE_ROWS.items():
            in_range = outcomes.get(range_name, {})
            if "loop" in in_range and in_range["loop"].figures.get("gm_in_range") == 0:
                no_phase_crossing.append(f"{crossing.name} in the {range_name} range")
            for name in names:
                verdicts.append(judge(crossing, config_rows[name], in_range, range_name))

    # every run on the same netlists, since the schematics may change meanwhile
    if fault := netlist_fault(netlists):
        problems.append(fault)

    # document
    target = ROOT / arguments.doc
    target.write_text(document(corners, verdicts, fallbacks, no_phase_crossing, commands,
                               problems, record))
    failed = [verdict for verdict in verdicts if verdict.status.startswith("failed")]
    missed = [verdict for verdict in verdicts if verdict.status == "missed"]
    print(f"wrote {arguments.doc}: {len(verdicts)} figures, {len(missed)} missed, "
          f"{len(failed)} failed, {len(problems)} other problems")
    return 1 if failed or problems else 0


if __name__ == "__main__":
    sys.exit(main())
