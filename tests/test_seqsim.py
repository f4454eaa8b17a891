# ---------------------------------------------------------------------------
# test_seqsim.py  Windows, steps and raw files of the sequence bench
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import seqsim  # noqa: E402
from jabot.measure import read_raw  # noqa: E402

SCHEDULE = seqsim.Schedule()
VDDD     = seqsim.VDDD_V


# ===========================================================================
# Raw files
# ===========================================================================

def write_raw(path, names, table, flags="real", points=None):
    header = ["Title: test", "Date: now", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}",
              f"No. Points: {table.shape[0] if points is None else points}", "Variables:"]
    header += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode()
                     + np.ascontiguousarray(table, dtype="<f8").tobytes())


def test_reads_binary_raw(tmp_path):
    table = np.column_stack(([0.0, 1e-9, 3e-9], [0.1, 0.2, 0.3], [-1.0, -2.0, -3.0]))
    write_raw(tmp_path / "a.raw", ["time", "v(out)", "V(XDUT.GP)"], table)
    vectors = read_raw(tmp_path / "a.raw")
    assert set(vectors) == {"time", "out", "xdut.gp"}
    assert np.array_equal(vectors["out"], [0.1, 0.2, 0.3])
    assert np.array_equal(vectors["xdut.gp"], [-1.0, -2.0, -3.0])


@pytest.mark.parametrize("change, message", [
    ({"points": 4},                         "bytes of data"),
    ({"flags": "complex"},                  "complex"),
    ({"nan": True},                         "not finite"),
    ({"backwards": True},                   "strictly rising"),
])
def test_bad_raw_fails(tmp_path, change, message):
    table = np.column_stack(([0.0, 1e-9, 3e-9], [0.1, 0.2, 0.3]))
    if change.get("nan"):
        table[1, 1] = np.nan
    if change.get("backwards"):
        table[:, 0] = [0.0, 3e-9, 1e-9]
    write_raw(tmp_path / "a.raw", ["time", "v(out)"], table, flags=change.get("flags", "real"),
              points=change.get("points"))
    with pytest.raises(ValueError, match=message):
        read_raw(tmp_path / "a.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n")
    with pytest.raises(ValueError, match="no binary"):
        read_raw(tmp_path / "text.raw")


# ===========================================================================
# Sequence windows from the digital outputs
# ===========================================================================

def logic(time, rises, falls):
    """A 0 / VDDD level with 150 ps edges at the given times."""
    level = np.zeros_like(time)
    for t in rises:
        level += VDDD * np.clip((time - t) / 150e-12 + 0.5, 0, 1)
    for t in falls:
        level -= VDDD * np.clip((time - t) / 150e-12 + 0.5, 0, 1)
    return level


def sequence_table(ready_up=(345e-6, None), bias_off=None, stop=None):
    s = SCHEDULE
    grid = np.arange(0, s.stop, 20e-9)
    bias_off = bias_off or s.en_low + 259e-6
    second_ready = ready_up[1] or s.en_high + 340e-6
    edges = [s.en_low + 2.5e-9, s.en_high + 2.5e-9, ready_up[0], bias_off, second_ready]
    fine = np.concatenate([e + np.arange(-1e-9, 1e-9, 10e-12) for e in edges])
    time = np.unique(np.concatenate((grid, fine[fine >= 0])))
    if stop:
        time = time[time <= stop]
    return {
        "time": time,
        "en": logic(time, [-1, s.en_high + 2.5e-9], [s.en_low + 2.5e-9]),
        "ready": logic(time, [ready_up[0], second_ready], [s.en_low + 3e-6]),
        "biasen": logic(time, [10e-6, s.en_high + 4e-6], [bias_off]),
    }


def test_windows_of_a_whole_sequence():
    s = SCHEDULE
    rail, up, down = seqsim.windows(sequence_table(), s)
    assert rail == pytest.approx((0.0, 345e-6), abs=1e-10)
    assert down[0] == pytest.approx(s.en_low + 2.5e-9, abs=1e-10)
    assert down[1] == pytest.approx(s.en_low + 259e-6 + 32e-6, abs=1e-10)
    assert up == pytest.approx((s.en_high + 2.5e-9, s.en_high + 340e-6), abs=1e-10)


@pytest.mark.parametrize("table, message", [
    (dict(ready_up=(0.47e-3, None)),                    "after the tone started"),
    (dict(bias_off=SCHEDULE.en_low + 0.31e-3),          "after EN rose again"),
    (dict(stop=SCHEDULE.en_high + 100e-6),              "no ready after EN rose"),
])
def test_missing_or_late_window_fails(table, message):
    with pytest.raises(ValueError, match=message):
        seqsim.windows(sequence_table(**table), SCHEDULE)


def test_no_power_up_fails():
    table = sequence_table()
    table["ready"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError, match="no ready after the rail ramp"):
        seqsim.windows(table, SCHEDULE)


# ===========================================================================
# Time steps
# ===========================================================================

def test_steps_within_bounds_pass():
    time = np.unique(np.concatenate([np.arange(a, b, 2e-9) for a, b in SCHEDULE.fine]
                                    + [np.arange(0, SCHEDULE.stop, 20e-9)]))
    seqsim.check_steps(time, SCHEDULE)


def test_coarse_step_in_a_fine_window_fails():
    start, stop = SCHEDULE.fine[1]
    time = np.unique(np.concatenate((np.arange(0, SCHEDULE.stop, 20e-9),
                                     np.arange(start, start + 1e-6, 2e-9))))
    with pytest.raises(ValueError, match="fine window"):
        seqsim.check_steps(time, SCHEDULE)


def test_step_above_the_coarse_limit_fails():
    time = np.arange(0, 1e-3, 40e-9)
    with pytest.raises(ValueError, match="exceeds"):
        seqsim.check_steps(time, SCHEDULE)


def test_step_limiter_has_a_corner_every_fine_step():
    text = seqsim.step_limiter(SCHEDULE)
    numbers = [float(word) for line in text.splitlines() if line.startswith("+")
               for word in line.lstrip("+").replace(")", "").split()]
    times = np.array(numbers[0::2])
    assert np.all(np.diff(times) > 0)
    for start, stop in SCHEDULE.fine:
        inside = times[(times >= max(start, 1e-15)) & (times <= stop)]
        assert np.max(np.diff(inside)) == pytest.approx(seqsim.FINE_S, rel=1e-6)
        assert inside[-1] == pytest.approx(stop, abs=seqsim.FINE_S)
