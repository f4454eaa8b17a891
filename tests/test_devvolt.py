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
.ends pair
xtop n1 n2 pair
"""

CELLS = """* leaf
.subckt leaf d g
xm2 d g 0 0 sg13_hv_pmos
+ w=2u l=1u
.ends leaf
"""


def write_case(folder, rows, names=("time", "n1", "n2", "xtop.c")):
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(CELLS)
    lines = [" ".join(names)] + [" ".join(f"{value:g}" for value in row) for row in rows]
    (folder / "devvolt.dat").write_text("\n".join(lines) + "\n")


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "devvolt.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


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
    write_case(tmp_path, [(row[0],) + row[1:] for row in reversed(rows)])
    assert figures(run(tmp_path).stdout) == first
    assert first["vds_max_v"] == pytest.approx(3.5)
    assert first["vgs_max_v"] == pytest.approx(3.0)


def test_missing_net_fails(tmp_path):
    write_case(tmp_path, [(0, 0, 0), (1, 1, 1)], names=("time", "n1", "n2"))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "xtop.c" in result.stderr


def test_garbled_table_fails(tmp_path):
    write_case(tmp_path, [(0, 0, 0, 0), (1, 1, 1, 1)])
    (tmp_path / "devvolt.dat").write_text("time n1 n2 xtop.c\n0 0 zero 0\n")
    assert run(tmp_path).returncode != 0


def test_missing_table_fails(tmp_path):
    write_case(tmp_path, [(0, 0, 0, 0), (1, 1, 1, 1)])
    (tmp_path / "devvolt.dat").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "_max_v" not in result.stdout
