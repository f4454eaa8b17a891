# ---------------------------------------------------------------------------
# devices.py  sg13_hv devices of a netlist and their largest voltages
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

KEYS    = ("vgs", "vds", "vgd")
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")

# kit cells without a gate, judged by no row here
PASSIVES = ("rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim", "cparasitic", "rparasitic",
            "isolbox", "ntap1", "ptap1", "dantenna", "dpantenna")

# element letters (a for XSPICE code models) and dot commands that hold no
# sg13_hv device
ELEMENTS = set("rclkvifghbdea")
COMMANDS = {".param", ".params", ".option", ".options", ".temp", ".lib", ".model", ".global",
            ".save", ".ic", ".nodeset", ".meas", ".measure", ".tran", ".op", ".ac", ".dc",
            ".noise", ".print", ".plot", ".func", ".csparam", ".title"}


# ===========================================================================
# Netlist
# ===========================================================================

def logical_lines(path, seen=None):
    """Netlist lines with continuations joined, .include files read in, control blocks left out."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise ValueError(f"netlist {path} is missing")
    joined = re.sub(r"\n\s*\+", " ", path.read_text())
    lines, control = [], False
    for line in joined.split("\n"):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        head = line.split()[0].lower()
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif control:
            continue
        elif head == ".end":
            break
        elif head == ".include":
            lines += logical_lines(path.parent / line.split(None, 1)[1].strip().strip("'\""), seen)
        else:
            lines.append(line)
    if control:
        raise ValueError(f"{path}: .control without .endc")
    return lines


def parse(lines):
    """Subcircuits by name (ports, instance lines) and the top-level instance lines."""
    subcircuits, top, inside = {}, [], None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise ValueError(f"nested .subckt: {line}")
            inside = words[1].lower()
            ports = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
            subcircuits[inside] = (ports, [])
        elif head == ".ends":
            if not inside:
                raise ValueError(f".ends outside a subcircuit: {line}")
            inside = None
        elif head.startswith("x"):
            (subcircuits[inside][1] if inside else top).append(line)
        elif head in COMMANDS or head[0] in ELEMENTS:
            continue
        else:
            raise ValueError(f"netlist line not understood: {line}")
    if inside:
        raise ValueError(f"subcircuit {inside} has no .ends")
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
            if len(nodes) != 4:
                raise ValueError(f"{path}: {len(nodes)} nodes on an {model}, not 4")
            found.append((path, net(nodes[0]), net(nodes[1]), net(nodes[2])))
        elif model in subcircuits:
            ports, body = subcircuits[model]
            if len(ports) != len(nodes):
                raise ValueError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
            found += devices(subcircuits, body, path, dict(zip(ports, map(net, nodes))))
        elif model not in PASSIVES:
            raise ValueError(f"{path}: no rating known for {model}")
    return found


# ===========================================================================
# Data
# ===========================================================================

def read_table(path):
    """Vectors by name from a wrdata file with one scale and vector names."""
    path = Path(path)
    with open(path) as stream:
        names = [name.lower() for name in stream.readline().split()]
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
    if not names or data.shape[0] < 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: no table of named vectors")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    table = {}
    for column, name in enumerate(names):
        if name in table and not np.array_equal(table[name], data[:, column]):
            raise ValueError(f"{path}: two different vectors named {name}")
        table[name] = data[:, column]
    if "time" not in table:
        raise ValueError(f"{path}: no time vector")
    if np.any(np.diff(table["time"]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return table


# ===========================================================================
# Figures
# ===========================================================================

class Peak:
    """Largest magnitude seen so far, where (a device or a run) and when."""

    def __init__(self):
        self.value, self.where, self.time = 0.0, None, math.nan

    def take(self, values, times, where):
        index = int(np.argmax(np.abs(values)))
        value = float(abs(values[index]))
        if self.where is None or value > self.value:
            self.value, self.where, self.time = value, where, float(times[index])


def worst(found, table, file_name):
    """Largest |VGS|, |VDS| and |VGD| over the devices, on the raw time points."""
    times = table["time"]
    zero = np.zeros_like(times)

    def voltage(net):
        if net == "0":
            return zero
        if net not in table:
            raise ValueError(f"net {net} is not in {file_name}")
        return table[net]

    largest = {key: Peak() for key in KEYS}
    for path, drain, gate, source in found:
        d, g, s = voltage(drain), voltage(gate), voltage(source)
        for key, value in (("vgs", g - s), ("vds", d - s), ("vgd", g - d)):
            largest[key].take(value, times, path)
    return largest
