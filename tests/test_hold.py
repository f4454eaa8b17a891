# ---------------------------------------------------------------------------
# test_hold.py  A-weighted clicks of the hold bench's post script
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jabot.measure import a_weighted_peak  # noqa: E402

SCRIPT = ROOT / "benches" / "hold.py"

# the hold deck's schedule
SCHEDULE = {"t_en_on": 15e-6, "t_bias": 20e-6, "t_gate": 100e-6, "t_out": 228e-6,
            "t_en_off": 345e-6, "t_hold_out": 350e-6, "t_hold_gate": 478e-6,
            "t_stop": 606e-6, "t_end": 800e-6}
STEP = 10e-9


def write_run(folder, out, schedule=SCHEDULE, time=None):
    if time is None:
        time = np.arange(0, SCHEDULE["t_end"] + STEP / 2, STEP)
    (folder / "schedule.txt").write_text(
        "".join(f"{name} {value:.6E}\n" for name, value in schedule.items()))
    np.savetxt(folder / "click.dat", np.column_stack([time, out(time)]), fmt="%.12e")


def run_script(folder):
    result = subprocess.run([sys.executable, str(SCRIPT)],
                            env={**os.environ, "SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def pulse(start, width, height):
    return lambda t: np.where((t >= start) & (t < start + width), height, 0.0)


# known answers

def test_quiet_output_reads_zero(tmp_path):
    write_run(tmp_path, lambda t: np.full_like(t, -8e-6))
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert len(figures) == 8
    assert all(value < 1e-9 for value in figures.values())


def test_pulse_lands_in_its_step_only(tmp_path):
    out = pulse(110e-6, 3e-6, 0.1)
    write_run(tmp_path, out)
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    time = np.arange(0, SCHEDULE["t_end"] + STEP / 2, STEP)
    expected, _ = a_weighted_peak(time, out(time), 100e-6, 228e-6, restart=True)
    assert figures["click_gate_mv"] == pytest.approx(expected * 1e3, rel=1e-5)
    # a 100 mV pulse of 3 us weighs some 10 mV
    assert 8.0 < figures["click_gate_mv"] < 12.0
    assert figures["click_up_mv"] == figures["click_gate_mv"]
    assert figures["click_bias_mv"] < 1e-9
    # the tail after the pulse stays in its own window, so the next step reads zero
    assert figures["click_out_mv"] < 1e-9
    assert figures["click_down_mv"] < 1e-9


def test_power_down_steps_feed_click_down(tmp_path):
    write_run(tmp_path, pulse(480e-6, 2e-6, -0.05))
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["click_hold_gate_mv"] > 0.5
    assert figures["click_down_mv"] == figures["click_hold_gate_mv"]
    assert figures["click_up_mv"] < 1e-9


def test_step_counts_as_a_click(tmp_path):
    write_run(tmp_path, lambda t: np.where(t >= 240e-6, 1e-3, 0.0))
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["click_out_mv"] == pytest.approx(0.97, abs=0.02)


# garbled input

def test_missing_files_fail(tmp_path):
    result, figures = run_script(tmp_path)
    assert result.returncode != 0
    assert not figures


def test_schedule_out_of_order_fails(tmp_path):
    schedule = {**SCHEDULE, "t_out": 90e-6}
    write_run(tmp_path, lambda t: np.zeros_like(t), schedule=schedule)
    result, figures = run_script(tmp_path)
    assert result.returncode != 0
    assert "order" in result.stderr
    assert not figures


def test_schedule_missing_an_edge_fails(tmp_path):
    schedule = {name: value for name, value in SCHEDULE.items() if name != "t_stop"}
    write_run(tmp_path, lambda t: np.zeros_like(t), schedule=schedule)
    result, figures = run_script(tmp_path)
    assert result.returncode != 0
    assert "t_stop" in result.stderr


def test_coarse_time_steps_fail(tmp_path):
    time = np.arange(0, SCHEDULE["t_end"] + 50e-9, 100e-9)
    write_run(tmp_path, lambda t: np.zeros_like(t), time=time)
    result, figures = run_script(tmp_path)
    assert result.returncode != 0
    assert "time step" in result.stderr
    assert not figures
