#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sequencer_synth.py  Yosys synthesis of the power sequencer
# ---------------------------------------------------------------------------
"""Synthesise rtl/ with yosys (read_slang) and print the netlist's figures.

latches counts latch cells, unregistered_outputs the output bits not driven
straight from a flip-flop's Q, check_problems what yosys's check pass
reports. Works in $SIGNOFF_DIR when set, else in build/sequencer_synth, and
exits non-zero when yosys is missing, fails or writes no netlist.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "jabot_sync.sv", ROOT / "rtl" / "jabot_seq.sv"]
TOP = "jabot_seq"
PROBLEMS = re.compile(r"Found and reported (\d+) problems")


class SynthError(Exception):
    """A synthesis that could not run or left nothing to read."""


def netlist_figures(netlist, top):
    """Latches, output bits not driven by a flip-flop, flip-flops and cells."""
    module = netlist["modules"].get(top)
    if module is None:
        raise SynthError(f"no module {top} in the netlist")
    cells = module["cells"].values()
    drivers = {}
    for cell in cells:
        for port, bits in cell["connections"].items():
            if cell["port_directions"].get(port) == "output":
                for bit in bits:
                    drivers[bit] = (cell["type"], port)
    flop = re.compile(r"^\$_(S?DFFC?E?|DFFSRE?|ALDFFE?)_")
    latch = re.compile(r"^\$_(DLATCH|SR)")
    outputs = [bit for port in module["ports"].values()
               if port["direction"] == "output" for bit in port["bits"]]
    unregistered = 0
    for bit in outputs:
        kind, port = drivers.get(bit, ("", ""))
        if not (flop.match(kind) and port == "Q"):
            unregistered += 1
    return {
        "latches": sum(1 for cell in cells if latch.match(cell["type"])),
        "unregistered_outputs": unregistered,
        "flops": sum(1 for cell in cells if flop.match(cell["type"])),
        "cells": len(module["cells"]),
    }


def main():
    if shutil.which("yosys") is None:
        print("missing tool: yosys", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer_synth")
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / f"{TOP}.json"
    netlist_path.unlink(missing_ok=True)
    script = (f"read_slang {' '.join(map(str, RTL))}; synth -top {TOP}; check; "
              f"write_json {netlist_path}")
    run = subprocess.run(["yosys", "-p", script], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "yosys.log").write_text(log)
    try:
        if run.returncode != 0:
            raise SynthError(f"yosys exited {run.returncode}:\n{log[-2000:]}")
        problems = PROBLEMS.findall(log)
        if not problems:
            raise SynthError("no report from yosys's check pass")
        if not netlist_path.is_file():
            raise SynthError("yosys wrote no netlist")
        figures = netlist_figures(json.loads(netlist_path.read_text()), TOP)
    except SynthError as error:
        print(f"sequencer synthesis cannot run: {error}", file=sys.stderr)
        return 1
    # the last check runs on the mapped netlist
    figures["check_problems"] = int(problems[-1])
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
