#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# seqsim.py  Power sequence with the sequencer's RTL
# ---------------------------------------------------------------------------
"""Command bench: the driver's transistors with the sequencer's RTL in d_cosim.

The run ramps the rails from 0 V with EN high, plays a full-scale 1 kHz tone,
returns the input to AGND, takes EN low and, once the sequencer is off, high
again. It prints the A-weighted clicks at OUT, the enable and disable times
and the largest voltages across the sg13_hv devices over the whole run.

Usage: seqsim.py [--rtl FOLDER] [--include FILE ...]
  --rtl      folder of the sequencer's SystemVerilog (default rtl)
  --include  extra netlist files for the deck, such as stand-ins for cells
             that are not drawn yet
"""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
from jabot.devices import KEYS, devices, logical_lines, parse, worst  # noqa: E402
from jabot.measure import a_weighted_peak, read_raw  # noqa: E402
from jabot.post import run  # noqa: E402
from jabot.sim import spice_number  # noqa: E402

TEMPLATE = ROOT / "benches" / "seqsim.sp"
WRAPPER  = ROOT / "benches" / "seqsim_top.sv"
DRIVER   = ROOT / "spice" / "jabot.spice"
TOP      = "jabot_seq_cosim"
DECK     = "seqsim.cir"
LOG      = "seqsim.log"
RAW      = "seqsim.raw"
VVP      = "seqsim.vvp"
REPORT   = "seqsim_report.txt"

# digital domain
VDDD_V        = 1.2
CLOCK_HZ      = 1e6
EDGE_S        = 150e-12     # standard cell's output edge
CELL_OHM      = 2e3         # standard cell's output resistance
CLOCK_TO_Q_S  = 0.3e-9
RESET_CYCLES  = 5
STOP_CYCLES   = 32          # sequencer's STOP state, OFF reached at its end

# schedule
RAMP_S        = 1e-6
TONE_ON_S     = 0.45e-3     # power-up must be done by then
TONE_PERIODS  = 1
TONE_HZ       = 1e3
QUIET_S       = 1e-3        # input at AGND before EN goes low
DOWN_S        = 0.33e-3     # EN low; the sequencer must be off by its end
UP_S          = 0.4e-3      # EN high again until the run ends
EN_EDGE_S     = 5e-9

# time steps: fine where the rails and EN move, for FINE_SPAN_S from each;
# the span holds the sequencer's first control edge after each (reset's end
# and two synchroniser cycles, then the state's registered output); with a
# 2 us span the fast_low run stopped with timestep too small at 2.782 ms, the
# end of the re-enable's window, where the sequencer's BIASEN edge comes due
FINE_S        = 2e-9
COARSE_S      = 20e-9
FINE_SPAN_S   = 10e-6

# nets the figures read, besides those of the devices
PROBES = ("out", "in", "en", "vdd", "vss", "enr", "bgood", "biasen", "relg", "relo", "ready")


# ===========================================================================
# Set-up
# ===========================================================================

class Schedule:
    """Times of the run, in seconds."""

    def __init__(self):
        self.tone_on = TONE_ON_S
        self.tone_off = TONE_ON_S + TONE_PERIODS / TONE_HZ
        self.en_low = self.tone_off + QUIET_S
        self.en_high = self.en_low + DOWN_S
        self.stop = self.en_high + UP_S
        self.fine = [(0.0, RAMP_S + FINE_SPAN_S),
                     (self.en_low - 0.1e-6, self.en_low + FINE_SPAN_S),
                     (self.en_high - 0.1e-6, self.en_high + FINE_SPAN_S)]


def step_limiter(schedule):
    """A source with a corner every FINE_S through each fine window.

    ngspice lands a time point on every corner, so no step there exceeds
    FINE_S; the source drives only its own resistor.
    """
    corners = []
    for start, stop in schedule.fine:
        count = int(round((stop - start) / FINE_S))
        corners += [start + FINE_S * i for i in range(count + 1)]
    corners = sorted(set(round(t, 15) for t in corners if t > 0))
    pairs = [f"{t:.12g} {i % 2}" for i, t in enumerate(corners)]
    lines = ["vstep  step_limit 0  pwl(0 0"]
    lines += ["+ " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    lines[-1] += ")"
    lines.append("rstep  step_limit 0  1k")
    return "\n".join(lines)


def condition(name, default):
    """A row's condition as signoff hands it (SIGNOFF_<NAME>), or the default."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    return spice_number(text) if text else default


def compile_rtl(folder, rtl):
    """Compile the wrapper and the sequencer's sources for ngspice's Icarus shim."""
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise ValueError(f"no SystemVerilog sources in {rtl}")
    output = folder / VVP
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(output), str(WRAPPER)]
    result = subprocess.run(command + [str(path) for path in sources],
                            capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.is_file():
        raise ValueError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return output


def seconds(value):
    return f"{value:.12g}"


def render(corner, schedule, vvp, extra, gain, cload, device_nets):
    """The deck's text, and the nets it saves."""
    nets = list(PROBES) + sorted(set(device_nets) - set(PROBES) - {"0"})
    saves = ["save " + " ".join(f"v({net})" for net in nets[i:i + 8])
             for i in range(0, len(nets), 8)]
    # rising clock edges fall on whole microseconds; reset ends a quarter
    # period after one
    period = 1 / CLOCK_HZ
    reset_end = (RESET_CYCLES + 0.25) * period
    fields = dict(
        header=corner.header, netlist=corner.netlist, driver=DRIVER,
        extra="".join(f".include {path}\n" for path in extra),
        gain=f"{gain:g}", cload=f"{cload:.6g}", ramp=seconds(RAMP_S), vddd=f"{VDDD_V:g}",
        tone_on=seconds(schedule.tone_on), tone_off=seconds(schedule.tone_off),
        en_low=seconds(schedule.en_low), en_low_end=seconds(schedule.en_low + EN_EDGE_S),
        en_high=seconds(schedule.en_high), en_high_end=seconds(schedule.en_high + EN_EDGE_S),
        reset_cycles=RESET_CYCLES, reset_end=seconds(reset_end),
        reset_end_edge=seconds(reset_end + EDGE_S),
        clock_hz=f"{CLOCK_HZ:g}", edge=seconds(EDGE_S),
        threshold=f"{VDDD_V / 2:g}", vvp=vvp, clock_to_output=seconds(CLOCK_TO_Q_S),
        cell_ohm=f"{CELL_OHM:g}", saves="\n".join(saves), tstep=seconds(FINE_S),
        stop=seconds(schedule.stop), tmax=seconds(COARSE_S), raw=RAW,
        step_limiter=step_limiter(schedule))
    return Template(TEMPLATE.read_text()).substitute(fields)


def scan(deck, header):
    """Every sg13_hv device of the deck, its kit models left out."""
    subcircuits, top = parse(logical_lines(deck, seen={Path(header)}))
    found = devices(subcircuits, top)
    if not found:
        raise ValueError("no sg13_hv device found in the deck")
    return found


def simulate(folder):
    """Run the deck; any ngspice error, a non-zero exit or a missing output voids it."""
    blocks.spiceinit(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / LOG, "w") as stream:
        status = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / LOG).read_text(errors="replace")
    fault = blocks.FAILURES.search(text)
    if status != 0 or fault:
        reason = fault.group(0).strip() if fault else f"exit status {status}"
        raise ValueError(f"{DECK}: ngspice failed ({reason}); see {folder / LOG}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# ===========================================================================
# Figures
# ===========================================================================

def edges(time_s, v, threshold):
    """Rising and falling crossings of a threshold, interpolated, as two arrays."""
    above = v > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    t0, t1, v0, v1 = time_s[index], time_s[index + 1], v[index], v[index + 1]
    when = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    rising = above[index + 1]
    return when[rising], when[~rising]


def first_after(times, start, what):
    later = times[times > start]
    if later.size == 0:
        raise ValueError(f"no {what} after {start * 1e6:.3f} us")
    return float(later[0])


def windows(table, schedule):
    """Start and end of each sequence, read from the digital outputs.

    A power-up ends when ready rises; a power-down when the sequencer
    reaches OFF, STOP_CYCLES clock cycles after bias_en falls.
    """
    t = table["time"]
    threshold = VDDD_V / 2
    ready_up, ready_down = edges(t, table["ready"], threshold)
    bias_up, bias_down = edges(t, table["biasen"], threshold)
    en_up, en_down = edges(t, table["en"], threshold)

    # ngspice saves its first point one step after the start
    rail = (float(t[0]), first_after(ready_up, 0.0, "ready after the rail ramp"))
    if rail[1] >= schedule.tone_on:
        raise ValueError(f"ready rose at {rail[1] * 1e6:.1f} us, after the tone started")
    if ready_down.size and ready_down[0] < schedule.en_low:
        raise ValueError(f"ready fell at {ready_down[0] * 1e6:.1f} us, before EN went low")

    en_fall = first_after(en_down, schedule.en_low - EN_EDGE_S, "EN falling edge")
    bias_off = first_after(bias_down, en_fall, "bias_en falling edge after EN low")
    off = bias_off + STOP_CYCLES / CLOCK_HZ
    if first_after(ready_down, rail[1], "ready falling edge") < en_fall:
        raise ValueError("ready fell before EN went low")
    if off >= schedule.en_high:
        raise ValueError(f"the sequencer reached OFF at {off * 1e6:.1f} us, "
                         "after EN rose again")
    if np.any((bias_up > en_fall) & (bias_up < schedule.en_high)):
        raise ValueError("bias_en rose while EN was low")
    down = (en_fall, off)

    en_rise = first_after(en_up, schedule.en_high - EN_EDGE_S, "EN rising edge")
    up = (en_rise, first_after(ready_up, en_rise, "ready after EN rose"))
    if up[1] >= t[-1]:
        raise ValueError("the run ended before ready rose again")
    return rail, up, down


def check_steps(time_s, schedule):
    """No step above FINE_S inside a fine window, nor above COARSE_S anywhere."""
    step = np.diff(time_s)
    slack = 1 + 1e-6
    if np.max(step) > COARSE_S * slack:
        raise ValueError(f"a time step of {np.max(step) * 1e9:.3f} ns exceeds "
                         f"{COARSE_S * 1e9:g} ns")
    for start, stop in schedule.fine:
        inside = (time_s[:-1] >= start) & (time_s[1:] <= stop)
        if np.any(inside) and np.max(step[inside]) > FINE_S * slack:
            raise ValueError(f"a time step of {np.max(step[inside]) * 1e9:.3f} ns in the "
                             f"fine window from {start * 1e6:.3f} us")


def device_peaks(found, table):
    """Largest |VGS|, |VDS|, |VGD| over the devices through the whole run."""
    return worst(found, table, RAW)


def evaluate(table, found, schedule):
    """Windows, clicks and device voltages of a run."""
    check_steps(table["time"], schedule)
    rail, up, down = windows(table, schedule)
    t, out = table["time"], table["out"]
    # each window's filter starts at rest at the window's start, so the tone's
    # A-weighted tail (some 4 mV a millisecond after it) is not counted as a click
    pops = {name: a_weighted_peak(t, out, start, stop, restart=True)
            for name, (start, stop) in (("rail", rail), ("en", up), ("down", down))}
    return (rail, up, down), pops, device_peaks(found, table)


def report_lines(corner, gain, cload, table, cpu_s, sequences, pops, largest):
    t = table["time"]
    rail, up, down = sequences
    lines = [f"Power sequence at {corner}, gain {gain:g}, 32 ohm || {cload:.3g} F",
             f"{t.size} time points, {cpu_s:.1f} s of CPU for {t[-1] * 1e3:.3f} ms",
             f"power-up from the rail ramp   {rail[0] * 1e6:10.3f} to {rail[1] * 1e6:10.3f} us",
             f"power-down from EN low        {down[0] * 1e6:10.3f} to {down[1] * 1e6:10.3f} us",
             f"power-up from EN high         {up[0] * 1e6:10.3f} to {up[1] * 1e6:10.3f} us"]
    for name, (value, when) in pops.items():
        lines.append(f"A-weighted peak {name:<5} {value * 1e3:10.4f} mV at {when * 1e6:10.3f} us")
    for key in KEYS:
        peak = largest[key]
        lines.append(f"largest {key} {peak.value:.4f} V on {peak.where} at {peak.time * 1e6:.3f} us")
    return lines


def figures(sequences, pops, largest, cpu_s, stop_s):
    rail, up, down = sequences
    values = {
        "pop_up_mv": max(pops["rail"][0], pops["en"][0]) * 1e3,
        "pop_up_rail_mv": pops["rail"][0] * 1e3,
        "pop_up_en_mv": pops["en"][0] * 1e3,
        "pop_down_mv": pops["down"][0] * 1e3,
        "enable_us": (up[1] - up[0]) * 1e6,
        "enable_rail_us": (rail[1] - rail[0]) * 1e6,
        "disable_us": (down[1] - down[0]) * 1e6,
    }
    for key in KEYS:
        values[f"{key}_max_v"] = largest[key].value
    values["cpu_s_per_ms"] = cpu_s / (stop_s * 1e3)
    return values


def report(folder, lines):
    (folder / REPORT).write_text("\n".join(lines) + "\n")


def main():
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("--rtl", default=str(ROOT / "rtl"))
    arguments.add_argument("--include", action="append", default=[])
    options = arguments.parse_args()

    corner = blocks.Corner.from_environment()
    folder = corner.folder.resolve()
    gain = condition("gain", 0.0)
    cload = condition("cload", 1e-9)
    schedule = Schedule()
    extra = [Path(path).resolve() for path in options.include]
    for path in extra:
        if not path.is_file():
            raise ValueError(f"{path}: no such file")

    vvp = compile_rtl(folder, options.rtl)

    # the devices, scanned from the deck before it saves their nets
    (folder / DECK).write_text(render(corner, schedule, vvp, extra, gain, cload, []))
    found = scan(folder / DECK, corner.header)
    nets = {net for _, drain, gate, source in found for net in (drain, gate, source)}
    (folder / DECK).write_text(render(corner, schedule, vvp, extra, gain, cload, nets))

    cpu_s = simulate(folder)
    table = read_raw(folder / RAW)
    missing = [net for net in PROBES if net not in table]
    if missing:
        raise ValueError(f"{RAW}: no vector for {', '.join(missing)}")

    sequences, pops, largest = evaluate(table, found, schedule)
    lines = report_lines(corner.name, gain, cload, table, cpu_s, sequences, pops, largest)
    report(folder, lines)
    for line in lines:
        print(line)
    for name, value in figures(sequences, pops, largest, cpu_s, table["time"][-1]).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run("seqsim", main)
