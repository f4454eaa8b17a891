#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sequencer.py  Icarus benches of the power sequencer
# ---------------------------------------------------------------------------
"""Compile and run the sequencer's two Icarus benches and print their figures.

Works in $SIGNOFF_DIR when set, else in build/sequencer. Exits non-zero
when a bench cannot run: a missing tool, a compiler message, a crash, a
bench that stops before its end line or a figure that is missing or
unreadable. A bench that runs to its end with failures prints them and
exits 0, so that the row fails and not the script.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "jabot_sync.sv", ROOT / "rtl" / "jabot_seq.sv"]
TESTS = ROOT / "tests" / "rtl"

# bench top, its files before the RTL (they set the time scale)
BENCHES = {
    "jabot_seq_tb": [TESTS / "jabot_seq_check.sv", TESTS / "jabot_seq_tb.sv"],
    "jabot_seq_reset_tb": [TESTS / "jabot_seq_reset_tb.sv"],
}
MAIN_FIGURES = ("failures", "xz_outputs", "checks", "arcs_missed", "cycles")
RESET_FIGURES = ("failures", "xz_outputs", "checks")
FIGURE = re.compile(r"^([a-z_]+) = (-?\d+)$")


class BenchError(Exception):
    """A bench that could not run or whose output cannot be read."""


def read_figures(text, top, names):
    """Figures a bench printed as 'name = integer', each exactly once,
    from a log that holds the bench's end line."""
    if f"end of {top}" not in text.splitlines():
        raise BenchError(f"{top} stopped before its end")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), int(match.group(2))
        if name in found:
            raise BenchError(f"{top} printed {name} twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{top} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def combine(main, reset):
    """The bench's figures: failures, X or Z and checks of both benches."""
    return {
        "failures": main["failures"] + reset["failures"],
        "xz_outputs": main["xz_outputs"] + reset["xz_outputs"],
        "checks": main["checks"] + reset["checks"],
        "arcs_missed": main["arcs_missed"],
        "cycles": main["cycles"],
    }


def run_bench(top, files, folder):
    """Compile and run one bench; its log is left in the folder."""
    program = folder / f"{top}.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program),
         "-s", top, *map(str, files), *map(str, RTL)],
        cwd=folder, capture_output=True, text=True)
    messages = (compile_run.stdout + compile_run.stderr).strip()
    if compile_run.returncode != 0 or messages:
        # compiler warnings count as errors
        raise BenchError(f"iverilog on {top}:\n{messages}")
    simulation = subprocess.run(["vvp", "-n", str(program)], cwd=folder,
                                capture_output=True, text=True)
    log = simulation.stdout + simulation.stderr
    (folder / f"{top}.log").write_text(log)
    if simulation.returncode != 0:
        raise BenchError(f"vvp on {top} exited {simulation.returncode}:\n{log[-2000:]}")
    return log


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"missing tool: {tool}", file=sys.stderr)
            return 1
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        logs = {top: run_bench(top, files, folder) for top, files in BENCHES.items()}
        main_figures = read_figures(logs["jabot_seq_tb"], "jabot_seq_tb", MAIN_FIGURES)
        reset_figures = read_figures(logs["jabot_seq_reset_tb"], "jabot_seq_reset_tb",
                                     RESET_FIGURES)
    except BenchError as error:
        print(f"sequencer bench cannot run: {error}", file=sys.stderr)
        return 1
    # messages of the benches, then the figures
    for top, log in logs.items():
        for line in log.splitlines():
            if not (FIGURE.match(line.strip()) or "$finish called" in line
                    or line == f"end of {top}"):
                print(f"{top}: {line}")
    for name, value in combine(main_figures, reset_figures).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
