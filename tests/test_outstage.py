# ---------------------------------------------------------------------------
# test_outstage.py  Open-loop distortion from a DC transfer
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jabot.measure import transfer_thd_db  # noqa: E402


def cubic_transfer(coefficient, gain=-1000.0, points=801, span=2e-3):
    drive = np.linspace(-span, span, points)
    return drive, gain * (drive + coefficient * drive**3)


def cubic_third_harmonic_db(coefficient, amplitude):
    first = amplitude + 0.75 * coefficient * amplitude**3
    third = 0.25 * coefficient * amplitude**3
    return 20 * math.log10(third / first)


# known answers

def test_linear_transfer_has_no_distortion():
    drive, out = cubic_transfer(0.0)
    result = transfer_thd_db(drive, out, 0.8)
    assert result.db < -100
    assert result.fundamental_v == pytest.approx(0.8, rel=1e-3)


def test_cubic_transfer_third_harmonic():
    coefficient = 2e4
    drive, out = cubic_transfer(coefficient, points=4001)
    result = transfer_thd_db(drive, out, 0.8)
    # drive amplitude that reaches 0.8 V: solve 1000 (a + c a^3) = 0.8
    amplitude = np.roots([coefficient, 0, 1, -0.8e-3]).real.max()
    assert result.db == pytest.approx(cubic_third_harmonic_db(coefficient, amplitude), abs=0.05)


def test_stronger_nonlinearity_reads_worse_in_both_orders():
    mild = transfer_thd_db(*cubic_transfer(1e4), 0.8).db
    strong = transfer_thd_db(*cubic_transfer(4e4), 0.8).db
    assert strong > mild + 6
    drive, out = cubic_transfer(4e4)
    assert transfer_thd_db(drive[::-1], out[::-1], 0.8).db == pytest.approx(strong, abs=1e-9)


# garbled input

def test_transfer_that_misses_the_peak_fails():
    drive, out = cubic_transfer(0.0, span=0.5e-3)
    with pytest.raises(ValueError, match="does not reach"):
        transfer_thd_db(drive, out, 0.8)


def test_non_monotonic_transfer_fails():
    drive, out = cubic_transfer(0.0)
    out[10] = out[400]
    with pytest.raises(ValueError):
        transfer_thd_db(drive, out, 0.8)


def test_nan_fails():
    drive, out = cubic_transfer(0.0)
    out[5] = float("nan")
    with pytest.raises(ValueError, match="NaN"):
        transfer_thd_db(drive, out, 0.8)


def test_post_script_fails_without_its_files(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "outstage.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "thd_db" not in result.stdout
