# ---------------------------------------------------------------------------
# sim.py  Sweeps through signoff sim and their printed figures
# ---------------------------------------------------------------------------

import datetime
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]


# ===========================================================================
# SPICE numbers
# ===========================================================================

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                    re.IGNORECASE)


def spice_number(text):
    """The value of a SPICE number such as 4.7n, 0.5m or -1.8."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# ===========================================================================
# Configurations and their included files
# ===========================================================================

def load_config(path):
    """The corners and rows of a configuration and of every file it includes.

    Each entry is returned as a dictionary with the key "file" added, the path
    of the file that holds it.
    """
    corners, rows = {}, {}
    files = [Path(path)]
    while files:
        file = files.pop()
        with open(ROOT / file, "rb") as stream:
            data = tomllib.load(stream)
        include = data.get("include", [])
        files.extend(Path(name) for name in ([include] if isinstance(include, str) else include))
        for corner in data.get("corner", []):
            corners[corner["name"]] = dict(corner, file=str(file))
        for row in data.get("spec", []):
            rows[row["name"]] = dict(row, file=str(file))
    return corners, rows


def describe_corner(corner, conditions=None):
    """Process, rails, temperature and passives of a corner, as words."""
    settings = dict(corner)
    settings.update(corner.get("params", {}))
    for name, value in (conditions or {}).items():
        settings[name] = spice_number(value)
    vdd = float(settings["vdd"])
    vneg = float(settings["vneg"])
    rails = f"+-{vdd:g} V" if vdd == -vneg else f"+{vdd:g} V and {vneg:g} V"
    words = f"{settings['process']}, {rails}, {float(settings['temp']):g} C"
    passives = {settings.get(name, "typical") for name in ("res", "cap", "hbt")}
    if passives != {"typical"}:
        if len(passives) == 1:
            words += f", rppd, cmim and HBT at {passives.pop()}"
        else:
            words += (f", rppd at {settings.get('res', 'typical')}, cmim at "
                      f"{settings.get('cap', 'typical')}, HBT at {settings.get('hbt', 'typical')}")
    return words


# ===========================================================================
# Printed lines of signoff sim
# ===========================================================================

class Run(NamedTuple):
    bench: str
    corner: str
    conditions: dict
    figures: dict
    message: str


def run_folder_name(run):
    """The folder that signoff sim gives a run: the corner, then each condition."""
    return run.corner + "".join(f"_{name}_{value}" for name, value in run.conditions.items())


class Output(NamedTuple):
    runs: list
    rows: list
    unparsed: list
    closing: str


RUN_LINE = re.compile(r"(?P<bench>\w+) (?P<corner>\w+)(?P<conditions>(?: \w+=\S+)*): (?P<rest>.*)")
FIGURE   = re.compile(r"(\w+)=(\S+)")


def parse_run(match):
    conditions = dict(item.split("=", 1) for item in match.group("conditions").split())
    rest = match.group("rest").strip()
    figures = {}
    for item in rest.split(", "):
        figure = FIGURE.fullmatch(item)
        try:
            value = float(figure.group(2))
        except (AttributeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            return Run(match.group("bench"), match.group("corner"), conditions, {}, rest)
        figures[figure.group(1)] = value
    return Run(match.group("bench"), match.group("corner"), conditions, figures, "")


def parse_output(lines, benches):
    """Sort the printed lines into runs, row verdicts and lines not understood.

    A run line starts with one of the benches. One that holds anything but
    name=number pairs is a failed run, with the line's text as its message.
    """
    runs, rows, unparsed, closing = [], [], [], ""
    for line in lines:
        line = line.rstrip()
        if not line.strip():
            continue
        if line.startswith("Not a sign-off."):
            closing = line
        elif line.startswith("row "):
            rows.append(line)
        elif (match := RUN_LINE.fullmatch(line)) and match.group("bench") in benches:
            runs.append(parse_run(match))
        else:
            unparsed.append(line)
    return Output(runs, rows, unparsed, closing)


def exit_fault(code, output, runs_complete):
    """What an exit code says beyond the printed runs, or "" for nothing.

    signoff sim exits 1 when a row that it judges is missed. Where every run
    printed its figures and a row line explains the code, it is a result.
    """
    if code == 0:
        return ""
    missed = [row for row in output.rows if ", missed" in row]
    if code == 1 and runs_complete and missed:
        return ""
    return f"signoff sim exited with code {code}"


def same_conditions(printed, wanted):
    """True when the printed conditions hold the wanted values, as numbers."""
    try:
        return all(name in printed and spice_number(printed[name]) == spice_number(value)
                   for name, value in wanted.items())
    except ValueError:
        return False


# ===========================================================================
# Running signoff sim
# ===========================================================================

def simulate(command, log):
    """Run a command from the project's root, echo and log its lines.

    Returns the exit code and the lines, stdout and stderr together.
    """
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    print("+ " + " ".join(command), flush=True)
    lines = []
    with open(log, "w") as record:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            message = f"{command[0]}: {error.strerror or error}"
            record.write(message + "\n")
            return 127, [message]
        for line in process.stdout:
            sys.stdout.write(line)
            sys.stdout.flush()
            record.write(line)
            lines.append(line.rstrip("\n"))
        code = process.wait()
    return code, lines


class Origin(NamedTuple):
    commit: str
    clean: bool
    date: str


def origin():
    """The commit of the project's tree, whether it was clean, and the date."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True,
                                text=True, check=True)
        return result.stdout.strip()

    try:
        commit = git("rev-parse", "--short", "HEAD")
        clean = git("status", "--porcelain") == ""
    except (OSError, subprocess.CalledProcessError):
        commit, clean = "unknown", False
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return Origin(commit, clean, date)


# ngspice's note when a failed operating point fell back to a transient
FALLBACK = "Transient op started"


def run_log_holds(run_log, text):
    """True when the run's log holds the text; a missing log raises OSError."""
    return text in Path(run_log).read_text(errors="replace")


# ===========================================================================
# reStructuredText
# ===========================================================================

def simple_table(header, rows, right=()):
    """A simple table with its columns aligned; columns in right align right."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        text = [str(cell).rjust(width) if index in right else str(cell).ljust(width)
                for index, (cell, width) in enumerate(zip(cells, widths))]
        return "  ".join(text).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule]


UNIT_SPACE = re.compile(r"(\d) (?=(?:[munpk]?(?:V|A|F|s|C)|ohm|dB|deg|[kM]?Hz)\b)")


def paragraph(text):
    """Lines of a paragraph that never part a number from its unit."""
    text = UNIT_SPACE.sub("\\1\u00a0", text)
    lines = textwrap.wrap(text, width=76, break_on_hyphens=False, break_long_words=False)
    return [line.replace("\u00a0", " ") for line in lines]


def heading(title, mark, over=False):
    rule = mark * len(title)
    return [rule, title, rule] if over else [title, rule]


def run_section(script, commands, record):
    """The document's Run section: source of the figures, commands, commit and date."""
    lines = heading("Run", "=")
    lines += [""] + paragraph(
        "The figures come from the extracted netlists of the drawn cells, jabot_stage2 "
        "and jabot_sense, and from the schematic netlists with estimated wire loads of "
        "the other cells. This "
        f"document is generated by {script}, which ran the "
        + ("simulation" if len(commands) == 1 else "simulations") + " below.")
    lines += ["", "::", ""] + ["    " + command for command in commands] + [""]
    lines += paragraph(
        f"The tree was at commit {record.commit} and "
        + ("clean" if record.clean else "held uncommitted changes")
        + f", and the run started on {record.date}.") + [""]
    return lines

