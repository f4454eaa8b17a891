#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# devvolt.py  Largest voltages across the sg13_hv devices
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jabot.post import run, run_folder  # noqa: E402

DATA_FILE = "devvolt.dat"
DECK_FILE = "run.sp"
DEVICES   = ("sg13_hv_nmos", "sg13_hv_pmos")


def logical_lines(path, seen=None):
    """Netlist lines with continuations joined; .include files beside the deck are read in."""
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    text = path.read_text()
    joined = re.sub(r"\n\+", " ", text)
    lines = []
    for line in joined.split("\n"):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        include = re.match(r"\.include\s+(\S+)", line, re.I)
        if include:
            other = path.parent / include.group(1).strip("'\"")
            if other.exists():
                lines += logical_lines(other, seen)
            continue
        lines.append(line)
    return lines


def parse(lines):
    """Subcircuits by name (ports, instance lines) and the top-level instance lines."""
    subcircuits, top, inside = {}, [], None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower()
            subcircuits[inside] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            inside = None
        elif head.startswith("x"):
            (subcircuits[inside][1] if inside else top).append(line)
    return subcircuits, top


def devices(subcircuits, lines, prefix="", nets=None):
    """Every sg13_hv device as (path, drain, gate, source), with nets named as ngspice saves them."""
    nets = nets or {}
    found = []
    for line in lines:
        words = [w.lower() for w in line.split() if "=" not in w]
        name, nodes, model = words[0], words[1:-1], words[-1]

        def net(node):
            if node in nets:
                return nets[node]
            return node if not prefix or node == "0" else f"{prefix}.{node}"

        path = f"{prefix}.{name}" if prefix else name
        if model in DEVICES:
            found.append((path, net(nodes[0]), net(nodes[1]), net(nodes[2])))
        elif model in subcircuits:
            ports, body = subcircuits[model]
            if len(ports) != len(nodes):
                raise ValueError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
            found += devices(subcircuits, body, path, dict(zip(ports, map(net, nodes))))
    return found


def read_table(path):
    with open(path) as stream:
        names = stream.readline().split()
        data = np.loadtxt(stream, ndmin=2)
    if not names or data.shape[1] != len(names) or data.shape[0] < 2:
        raise ValueError(f"{path}: no table of named vectors")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def worst(found, table):
    zero = np.zeros_like(next(iter(table.values())))

    def voltage(net):
        if net == "0":
            return zero
        if net not in table:
            raise ValueError(f"net {net} is not in {DATA_FILE}")
        return table[net]

    largest = {"vgs": (0.0, ""), "vds": (0.0, ""), "vgd": (0.0, "")}
    for path, drain, gate, source in found:
        d, g, s = voltage(drain), voltage(gate), voltage(source)
        for key, value in (("vgs", g - s), ("vds", d - s), ("vgd", g - d)):
            peak = float(np.max(np.abs(value)))
            if peak > largest[key][0]:
                largest[key] = (peak, path)
    return largest


def main():
    folder = run_folder()
    subcircuits, top = parse(logical_lines(folder / DECK_FILE))
    found = devices(subcircuits, top)
    if not found:
        raise ValueError("no sg13_hv device found in the deck")
    largest = worst(found, read_table(folder / DATA_FILE))
    for key, (value, path) in largest.items():
        print(f"largest {key} on {path}")
    for key, (value, _) in largest.items():
        print(f"{key}_max_v = {value:.4f}")


if __name__ == "__main__":
    run("devvolt", main)
