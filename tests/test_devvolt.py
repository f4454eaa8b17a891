# ---------------------------------------------------------------------------
# test_devvolt.py  Device voltages from a flattened netlist
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import devvolt  # noqa: E402

DECK = """* two-level test deck
.include cells.spice
.subckt pair a b
xm1 a b c c sg13_hv_nmos w=1u l=1u
xinner c a leaf
xr a c 0 rppd w=1u l=10u
.ends pair
xtop n1 n2 pair
vsub sub 0 0
.control
tran 1n 1u
wrdata devvolt_up.dat all
.endc
.end
"""

CELLS = """* leaf
.subckt leaf d g
xm2 d g 0 0 sg13_hv_pmos
+ w=2u l=1u
.ends leaf
"""

NAMES   = ("time", "n1", "n2", "xtop.c")
QUIET   = [(0, 0, 0, 0), (1e-3, 0, 0, 0)]
LOG     = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
UP_FILE = devvolt.RUNS["up"]


def table_text(rows, names, current=None):
    """A wrdata table with the substrate current appended, zero unless given."""
    current = current or [0.0] * len(rows)
    lines = [" ".join(names + (devvolt.SUB_CURRENT,))]
    lines += [" ".join(f"{value:g}" for value in row + (amps,)) for row, amps in zip(rows, current)]
    return "\n".join(lines) + "\n"


def write_case(folder, rows, names=NAMES, clip=QUIET, up_current=None, clip_current=None):
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.log").write_text(LOG)
    (folder / devvolt.RUNS["up"]).write_text(table_text(rows, names, up_current))
    clip_names = names if len(clip[0]) == len(names) else NAMES
    (folder / devvolt.RUNS["clip"]).write_text(table_text(clip, clip_names, clip_current))


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "devvolt.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def report(folder):
    """Report rows by figure: (value, run, time in us, device)."""
    rows = {}
    for line in (folder / devvolt.REPORT_FILE).read_text().splitlines():
        words = line.split()
        if len(words) == 6 and words[4] == "us":
            rows[words[0]] = (float(words[1]), words[2], float(words[3]), words[5])
    return rows


def test_flattening_names_nets_as_ngspice_saves_them(tmp_path):
    write_case(tmp_path, [(0, 0, 0, 0), (1, 1, 1, 1)])
    subcircuits, top = devvolt.parse(devvolt.logical_lines(tmp_path / "run.sp"))
    assert devvolt.devices(subcircuits, top) == [
        ("xtop.xm1", "n1", "n2", "xtop.c"),
        ("xtop.xinner.xm2", "xtop.c", "n1", "0"),
    ]


def test_known_worst_values(tmp_path):
    # n1 = 3.0 and c = -0.5 at the second point: xm1 vds = 3.5, xm2 vgs = 3.0 - 0 = 3.0, xm2 vgd = 3.0 + 0.5
    write_case(tmp_path, [(0, 0.1, 0.2, 0.0), (1e-6, 3.0, 1.0, -0.5)])
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["vds_max_v"] == pytest.approx(3.5)
    assert values["vgs_max_v"] == pytest.approx(3.0)
    assert values["vgd_max_v"] == pytest.approx(3.5)


def test_worst_is_kept_in_either_order(tmp_path):
    rows = [(0, 0.1, 0.2, 0.0), (1e-6, 3.0, 1.0, -0.5), (2e-6, -1.0, 2.5, 0.0)]
    write_case(tmp_path, rows)
    first = figures(run(tmp_path).stdout)
    write_case(tmp_path, [(time,) + row[1:] for (time, *_), row in zip(rows, reversed(rows))])
    assert figures(run(tmp_path).stdout) == first
    assert first["vds_max_v"] == pytest.approx(3.5)
    assert first["vgs_max_v"] == pytest.approx(3.0)


def test_peak_between_grid_points_is_found(tmp_path):
    # a 40 ns spike of n1 to 3.4 V between two points of a 1 us grid
    rows = [(0, 0, 0, 0), (1e-6, 1.0, 0, 0), (1.38e-6, 1.2, 0, 0), (1.4e-6, 3.4, 0, 0),
            (1.42e-6, 1.2, 0, 0), (2e-6, 1.0, 0, 0)]
    write_case(tmp_path, rows)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["vds_up_v"] == pytest.approx(3.4)
    assert values["vgs_up_v"] == pytest.approx(3.4)
    worst = report(tmp_path)["vds_up_v"]
    assert worst[2] == pytest.approx(1.4)
    assert worst[3] == "xtop.xm1"


def test_power_up_and_overload_peaks_land_in_their_own_figures(tmp_path):
    # power-up: xm1 vds 3.4 V; overload: xm2 vgs 3.2 V, vds 2.0 V and vgd 1.2 V
    up = [(0, 0, 0, 0), (1e-6, 3.4, 0, 0), (2e-6, 0, 0, 0)]
    clip = [(0, 0, 0, 0), (5e-4, 3.2, 3.2, 2.0), (1e-3, 0, 0, 0)]
    write_case(tmp_path, up, clip=clip)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["vds_up_v"] == pytest.approx(3.4)
    assert values["vds_clip_v"] == pytest.approx(2.0)
    assert values["vds_max_v"] == pytest.approx(3.4)
    assert values["vgs_up_v"] == pytest.approx(3.4)
    assert values["vgs_clip_v"] == pytest.approx(3.2)
    assert values["vgd_clip_v"] == pytest.approx(1.2)
    rows = report(tmp_path)
    assert rows["vds_max_v"][1:] == ("power-up", pytest.approx(1.0), "xtop.xm1")
    assert rows["vgs_clip_v"][1:] == ("overload", pytest.approx(500.0), "xtop.xinner.xm2")


@pytest.mark.parametrize("larger", ["up", "clip"])
def test_larger_run_sets_the_whole_figure(tmp_path, larger):
    high, low = [(0, 0, 0, 0), (1e-6, 3.3, 0, 0)], [(0, 0, 0, 0), (1e-6, 2.9, 0, 0)]
    up, clip = (high, low) if larger == "up" else (low, high)
    write_case(tmp_path, up, clip=clip)
    values = figures(run(tmp_path).stdout)
    assert values["vds_max_v"] == pytest.approx(3.3)
    assert values[f"vds_{larger}_v"] == pytest.approx(3.3)
    assert report(tmp_path)["vds_max_v"][1] == {"up": "power-up", "clip": "overload"}[larger]


@pytest.mark.parametrize("order", [(2.9, 3.1), (3.1, 2.9)])
def test_larger_device_is_picked_in_either_order(tmp_path, order):
    # xm1 vds = n1 - c, xm2 vds = c: the larger of the two names its device
    first, second = order
    write_case(tmp_path, [(0, 0, 0, 0), (1e-6, first + second, 0, second), (2e-6, 0, 0, 0)])
    values = figures(run(tmp_path).stdout)
    assert values["vds_max_v"] == pytest.approx(3.1)
    device = report(tmp_path)["vds_max_v"][3]
    assert device == ("xtop.xm1" if first > second else "xtop.xinner.xm2")


def test_substrate_current_ramp_and_later(tmp_path):
    # 3 uA while the rails ramp, 20 nA at 8 us and 50 nA in the overload
    up = [(0, 0, 0, 0), (1e-6, 0, 0, 0), (8e-6, 0, 0, 0), (2e-5, 0, 0, 0)]
    write_case(tmp_path, up, up_current=[0, -3e-6, 2e-8, 0], clip_current=[0, -5e-8])
    values = figures(run(tmp_path).stdout)
    assert values["sub_ramp_ua"] == pytest.approx(3.0)
    assert values["sub_ua"] == pytest.approx(0.05)
    write_case(tmp_path, up, up_current=[0, -3e-6, 9e-8, 0], clip_current=[0, -5e-8])
    assert figures(run(tmp_path).stdout)["sub_ua"] == pytest.approx(0.09)


def test_repeated_scale_column_is_read(tmp_path):
    # ngspice writes time again among the saved vectors
    write_case(tmp_path, [(0, 0, 0, 0, 0), (1e-6, 3.0, 1e-6, 0, 0)], names=("time", "n1", "time", "n2", "xtop.c"))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["vds_max_v"] == pytest.approx(3.0)


def test_missing_net_fails(tmp_path):
    write_case(tmp_path, [(0, 0, 0), (1, 1, 1)], names=("time", "n1", "n2"))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "xtop.c" in result.stderr


def test_garbled_table_fails(tmp_path):
    write_case(tmp_path, [(0, 0, 0, 0), (1, 1, 1, 1)])
    (tmp_path / UP_FILE).write_text("time n1 n2 xtop.c\n0 0 zero 0\n")
    assert run(tmp_path).returncode != 0


@pytest.mark.parametrize("name", [UP_FILE, devvolt.RUNS["clip"]])
def test_missing_table_fails(tmp_path, name):
    write_case(tmp_path, [(0, 0, 0, 0), (1e-6, 1, 1, 1)])
    (tmp_path / name).unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "_max_v" not in result.stdout


@pytest.mark.parametrize("text", [
    "",
    "time n1 n2 xtop.c vsub#branch\n",
    "time n1 n2 xtop.c vsub#branch\n0 0 0 0 0\n1e-6 1 1 nan 0\n",
    "time n1 n2 xtop.c vsub#branch\n0 0 0 0 0\n1e-6 1 1 0\n",
    "time n1 n2 xtop.c vsub#branch\n2e-6 0 0 0 0\n1e-6 1 1 1 0\n",
    "time n1 n2 xtop.c\n0 0 0 0\n1e-6 1 1 1\n",
])
def test_garbled_overload_table_fails(tmp_path, text):
    write_case(tmp_path, [(0, 0, 0, 0), (1e-6, 1, 1, 1)])
    (tmp_path / devvolt.RUNS["clip"]).write_text(text)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "_max_v" not in result.stdout
    assert "devvolt:" in result.stderr


@pytest.mark.parametrize("line", [
    "mbad n1 n2 0 0 nmos w=1u l=1u",
    "xbad n1 n2 0 0 sg13_lv_nmos w=1u l=1u",
    "xbad n1 n2 unknown_cell",
    ".include missing.spice",
    ".foo bar",
])
def test_unparsed_netlist_line_fails(tmp_path, line):
    write_case(tmp_path, [(0, 0, 0, 0), (1e-6, 1, 1, 1)])
    (tmp_path / "run.sp").write_text(DECK.replace("xtop n1 n2 pair", f"xtop n1 n2 pair\n{line}"))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "_max_v" not in result.stdout


def test_operating_point_fallback_fails(tmp_path):
    write_case(tmp_path, [(0, 0, 0, 0), (1e-6, 1, 1, 1)])
    (tmp_path / "run.log").write_text(LOG + "Note: Transient op started\nNote: Transient op finished successfully\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "transient fallback" in result.stderr


def test_missing_log_fails(tmp_path):
    write_case(tmp_path, [(0, 0, 0, 0), (1e-6, 1, 1, 1)])
    (tmp_path / "run.log").unlink()
    assert run(tmp_path).returncode != 0
