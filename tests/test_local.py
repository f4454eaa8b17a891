# ---------------------------------------------------------------------------
# test_local.py  Margins of the Miller branches' return ratios
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
FILES = ("local_cm1.dat", "local_cm1a.dat", "local_cm2.dat")


def write_ratio(path, freq, ratio):
    rows = np.column_stack([freq, ratio.real, ratio.imag])
    np.savetxt(path, rows)


def run_post(folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "local.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def two_pole(freq, gain, first, second):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


# known answers

def test_two_pole_ratio_gives_its_margin(tmp_path):
    freq = np.logspace(3, 9, 601)
    # 40 dB with poles at 10 kHz and 1 MHz, crossing near 1 MHz
    ratio = two_pole(freq, 100.0, 1e4, 1e6)
    for name in FILES:
        write_ratio(tmp_path / name, freq, ratio)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["cm1_peak_db"] == pytest.approx(40.0, abs=0.05)
    magnitude = np.abs(ratio)
    expected_hz = np.interp(0, -20 * np.log10(magnitude), freq)
    assert figures["cm2_crossover_hz"] == pytest.approx(expected_hz, rel=0.02)
    phase = np.degrees(np.angle(two_pole(np.array([expected_hz]), 100.0, 1e4, 1e6)))[0]
    assert figures["cm1a_pm_deg"] == pytest.approx(180 + phase, abs=0.5)


def test_ratio_below_one_reports_its_peak_only(tmp_path):
    freq = np.logspace(3, 9, 601)
    small = two_pole(freq, 0.25, 1e6, 1e7)
    large = two_pole(freq, 100.0, 1e4, 1e6)
    write_ratio(tmp_path / "local_cm1.dat", freq, small)
    write_ratio(tmp_path / "local_cm1a.dat", freq, large)
    write_ratio(tmp_path / "local_cm2.dat", freq, small)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["cm1_peak_db"] == pytest.approx(20 * np.log10(0.25), abs=0.01)
    assert "cm1_pm_deg" not in figures and "cm2_pm_deg" not in figures
    assert "cm1a_pm_deg" in figures


# garbled input

def test_missing_file_fails(tmp_path):
    freq = np.logspace(3, 9, 61)
    write_ratio(tmp_path / "local_cm1.dat", freq, two_pole(freq, 100.0, 1e4, 1e6))
    code, _ = run_post(tmp_path)
    assert code != 0


def test_garbled_file_fails(tmp_path):
    freq = np.logspace(3, 9, 61)
    for name in FILES:
        write_ratio(tmp_path / name, freq, two_pole(freq, 100.0, 1e4, 1e6))
    (tmp_path / "local_cm2.dat").write_text("1e3 0.5 nan\n2e3 0.4 0.1\n")
    code, _ = run_post(tmp_path)
    assert code != 0
