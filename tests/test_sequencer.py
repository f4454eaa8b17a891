# ---------------------------------------------------------------------------
# test_sequencer.py  Reading the sequencer benches' logs and netlist
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sequencer  # noqa: E402
import sequencer_synth  # noqa: E402

NAMES = ("failures", "xz_outputs", "checks")


def log(*lines, end="end of tb"):
    return "\n".join([*lines, end] if end else lines) + "\n"


# ===========================================================================
# bench logs
# ===========================================================================

def test_reads_each_figure():
    text = log("mismatch main at 81000 ns", "failures = 3", "xz_outputs = 0",
               "checks = 120", "tb.sv:9: $finish called at 5 (1ps)")
    assert sequencer.read_figures(text, "tb", NAMES) == {
        "failures": 3, "xz_outputs": 0, "checks": 120}


def test_figures_read_with_surrounding_spaces():
    text = log("  failures = 0  ", "xz_outputs = 0", "checks = 8")
    assert sequencer.read_figures(text, "tb", NAMES)["checks"] == 8


def test_log_without_end_fails():
    text = log("failures = 0", "xz_outputs = 0", "checks = 8", end=None)
    with pytest.raises(sequencer.BenchError, match="before its end"):
        sequencer.read_figures(text, "tb", NAMES)


def test_end_line_of_another_bench_fails():
    text = log("failures = 0", "xz_outputs = 0", "checks = 8", end="end of other_tb")
    with pytest.raises(sequencer.BenchError, match="before its end"):
        sequencer.read_figures(text, "tb", NAMES)


def test_missing_figure_fails():
    text = log("failures = 0", "checks = 8")
    with pytest.raises(sequencer.BenchError, match="xz_outputs"):
        sequencer.read_figures(text, "tb", NAMES)


def test_figure_printed_twice_fails():
    text = log("failures = 0", "failures = 2", "xz_outputs = 0", "checks = 8")
    with pytest.raises(sequencer.BenchError, match="twice"):
        sequencer.read_figures(text, "tb", NAMES)


def test_unreadable_value_is_not_a_figure():
    text = log("failures = x", "xz_outputs = 0", "checks = 8")
    with pytest.raises(sequencer.BenchError, match="failures"):
        sequencer.read_figures(text, "tb", NAMES)


def test_both_benches_add_up():
    main = {"failures": 2, "xz_outputs": 1, "checks": 100, "arcs_missed": 3, "cycles": 50}
    reset = {"failures": 5, "xz_outputs": 4, "checks": 10}
    assert sequencer.combine(main, reset) == {
        "failures": 7, "xz_outputs": 5, "checks": 110, "arcs_missed": 3, "cycles": 50}


def test_missing_simulator_fails(monkeypatch, capsys):
    monkeypatch.setattr(sequencer.shutil, "which", lambda tool: None)
    assert sequencer.main() == 1
    assert "missing tool: iverilog" in capsys.readouterr().err


# ===========================================================================
# synthesised netlist
# ===========================================================================

def cell(kind, **ports):
    """A yosys JSON cell; ports named Q or Y are outputs."""
    return {"type": kind,
            "port_directions": {p: "output" if p in ("Q", "Y") else "input" for p in ports},
            "connections": ports}


def netlist(cells, outputs):
    ports = {"clk": {"direction": "input", "bits": [2]},
             "d": {"direction": "input", "bits": [3]}}
    for number, bit in enumerate(outputs):
        ports[f"out{number}"] = {"direction": "output", "bits": [bit]}
    return {"modules": {"top": {"ports": ports, "cells": dict(enumerate(cells))}}}


def test_outputs_from_flops_are_registered():
    flops = [cell("$_DFF_PN0_", C=[2], D=[3], R=[3], Q=[10]),
             cell("$_DFFE_PN0P_", C=[2], D=[3], E=[3], R=[3], Q=[11])]
    figures = sequencer_synth.netlist_figures(netlist(flops, [10, 11]), "top")
    assert figures == {"latches": 0, "unregistered_outputs": 0, "flops": 2, "cells": 2}


def test_gate_after_flop_is_unregistered():
    cells = [cell("$_DFF_PN0_", C=[2], D=[3], R=[3], Q=[10]),
             cell("$_AND_", A=[10], B=[3], Y=[11])]
    figures = sequencer_synth.netlist_figures(netlist(cells, [10, 11]), "top")
    assert figures["unregistered_outputs"] == 1


def test_output_tied_or_fed_from_input_is_unregistered():
    figures = sequencer_synth.netlist_figures(netlist([], ["0", 3]), "top")
    assert figures["unregistered_outputs"] == 2


def test_flop_input_pin_does_not_register_an_output():
    cells = [cell("$_DFF_PN0_", C=[2], D=[10], R=[3], Q=[11]),
             cell("$_NOT_", A=[3], Y=[10])]
    figures = sequencer_synth.netlist_figures(netlist(cells, [10]), "top")
    assert figures["unregistered_outputs"] == 1


def test_latches_counted():
    cells = [cell("$_DLATCH_P_", E=[2], D=[3], Q=[10]),
             cell("$_SR_NN_", S=[2], R=[3], Q=[11]),
             cell("$_DLATCH_PN0_", E=[2], D=[3], R=[3], Q=[12])]
    figures = sequencer_synth.netlist_figures(netlist(cells, [10]), "top")
    assert figures["latches"] == 3
    assert figures["flops"] == 0
    assert figures["unregistered_outputs"] == 1


def test_missing_top_fails():
    with pytest.raises(sequencer_synth.SynthError, match="no module"):
        sequencer_synth.netlist_figures(netlist([], []), "jabot_seq")
