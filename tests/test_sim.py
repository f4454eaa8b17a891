# ---------------------------------------------------------------------------
# test_sim.py  Parsing of signoff sim lines for the sweep documents
# ---------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jabot.sim import (describe_corner, exit_fault, load_config, paragraph,  # noqa: E402
                       parse_output, same_conditions, simple_table, spice_number)


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


PRINTED = [
    "heldstep tt cload=5p gain=0.0 iload=1m: before=3.0302e-12, after=1.0564e-08, "
    "before_mv=3.0302e-09, after_mv=1.0564e-05, hold_error_mv=0.15083",
    "heldstep tt cload=5p gain=0.0 iload=-1m: ngspice: exit code 1; see build/x/run.log",
    "heldstep tt cload=20n gain=0.0 iload=0.0: no line 'name = number' was printed",
    "heldstep tt cload=20n gain=0.0 iload=1m: before_mv=nan, after_mv=2",
    "row psrr_negative, missed on the schematic: 56.2509 dB (at least 60) at slow",
    "SIGNOFF ERROR: there is no corner bogus; there are tt, slow, fast",
    "Not a sign-off. Schematic of jabot_feedback; runs in build/x/spec",
]


# ===========================================================================
# SPICE numbers and conditions
# ===========================================================================

@pytest.mark.parametrize("text, value", [
    ("4.7n", 4.7e-9), ("0.5m", 0.5e-3), ("-1m", -1e-3), ("1meg", 1e6),
    ("0.0", 0.0), ("-1.8", -1.8), ("20n", 20e-9), ("1e-3", 1e-3),
])
def test_reads_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_refuses_a_word_as_a_number():
    with pytest.raises(ValueError):
        spice_number("bogus")


def test_compares_conditions_as_numbers():
    assert same_conditions({"gain": "0.0", "iload": "0.5m"}, {"gain": "0", "iload": "500u"})
    assert not same_conditions({"gain": "0.0"}, {"gain": "0", "iload": "0"})


# ===========================================================================
# Printed lines
# ===========================================================================

def test_sorts_printed_lines():
    output = parse_output(PRINTED, {"heldstep"})
    assert len(output.runs) == 4
    assert output.runs[0].figures["hold_error_mv"] == pytest.approx(0.15083)
    assert output.runs[0].conditions == {"cload": "5p", "gain": "0.0", "iload": "1m"}
    assert output.runs[1].message.startswith("ngspice: exit code 1")
    assert output.runs[2].message and not output.runs[2].figures
    assert output.runs[3].message and not output.runs[3].figures
    assert len(output.rows) == 1
    assert output.unparsed == [PRINTED[5]]
    assert output.closing.startswith("Not a sign-off.")


def test_exit_code_of_a_missed_row_is_a_result():
    output = parse_output(PRINTED, {"heldstep"})
    assert exit_fault(0, output, False) == ""
    assert exit_fault(1, output, True) == ""
    assert exit_fault(1, output, False)
    assert exit_fault(2, output, True)
    assert exit_fault(1, parse_output(PRINTED[:1], {"heldstep"}), True)


def test_stability_fails_each_run_without_its_figures():
    stability = load_script("stability")
    cases = [stability.Case("0", "tt", "5p", "1m"), stability.Case("0", "tt", "5p", "-1m"),
             stability.Case("0", "tt", "20n", "0"), stability.Case("0", "tt", "20n", "-1m")]
    lines = PRINTED[:3] + ["heldstep tt cload=20n gain=0.0 iload=-1m: before_mv=0.1, after_mv=2"]
    results, stray = stability.collect(cases, parse_output(lines, {"heldstep"}))
    assert not stray
    assert results[cases[0]].failure == ""
    assert results[cases[1]].failure.startswith("ngspice")
    assert results[cases[2]].failure
    assert results[cases[3]].failure == "no hold_error_mv"
    assert stability.cell(results[cases[1]]) == "failed"
    assert stability.cell(results[cases[0]]) == "1.06e-05"


def test_stability_fails_a_case_that_printed_nothing():
    stability = load_script("stability")
    case = stability.Case("0", "slow", "1n", "25m")
    results, _ = stability.collect([case], parse_output([], {"heldstep"}))
    assert results[case].failure


def test_stability_keeps_the_ranges_apart():
    stability = load_script("stability")
    low, high = stability.Case("0", "tt", "20n", "0"), stability.Case("1", "tt", "20n", "0")
    lines = ["heldstep tt cload=20n gain=1 iload=0.0: before_mv=0.2, after_mv=0.3, "
             "hold_error_mv=0.1"]
    results, stray = stability.collect([low, high], parse_output(lines, {"heldstep"}))
    assert not stray
    assert results[high].failure == ""
    assert results[low].failure
    command = stability.sim_command(["tt"], ["20n"], ["0"], "build/x")
    assert "gain=0,1" in command


# ===========================================================================
# Configurations and text
# ===========================================================================

def test_describes_the_corners():
    corners, rows = load_config("crossings/jabot_crossings.toml")
    assert describe_corner(corners["slow"]) == "ss, +-1.5 V, -20 C, rppd, cmim and HBT at wcs"
    assert describe_corner(corners["slow"], {"temp": "85"}).startswith("ss, +-1.5 V, 85 C")
    assert describe_corner(corners["ff_wcs"]) == "ff, +-1.65 V, 27 C, rppd, cmim and HBT at wcs"
    assert rows["psrr_negative"]["file"].endswith(".limits.toml")
    assert rows["gain_margin"]["file"] == "signoff/jabot.toml"


def test_aligns_table_columns():
    table = simple_table(["Load", "Value"], [["5 pF", "1.5"], ["20 nF", "12.25"]], right=[1])
    assert table[0] == "=====  ====="
    assert table[3] == "5 pF     1.5"
    assert table[4] == "20 nF  12.25"


def test_keeps_numbers_with_their_units():
    lines = paragraph("x" * 69 + " +-1.65 V")
    assert lines == ["x" * 69, "+-1.65 V"]


# ===========================================================================
# Documents
# ===========================================================================

def test_stability_document_lists_ringing_off_target_failed_and_fallback():
    stability = load_script("stability")
    Case, Result = stability.Case, stability.Result
    quiet = Result({"before_mv": 1e-6, "after_mv": 2e-6, "hold_error_mv": 0.1}, "", "a")
    ringing = Result({"before_mv": 0.2, "after_mv": 35.0, "hold_error_mv": 0.2}, "", "b")
    off_target = Result({"before_mv": 1e-6, "after_mv": 1e-6, "hold_error_mv": 120.0}, "", "c")
    failed = Result({}, "ngspice: exit code 1", "d")
    results = {Case("0", "tt", "5p", "0"): quiet, Case("0", "tt", "5p", "25m"): ringing,
               Case("0", "tt", "20n", "0"): off_target, Case("0", "tt", "20n", "25m"): failed}
    results.update({case._replace(gain="1"): quiet for case in list(results)})
    record = stability.origin()
    text = stability.document(["tt"], ["5p", "20n"], ["0", "25m"], results,
                              [Case("1", "tt", "5p", "0")], ["signoff sim exited with code 2"],
                              "signoff sim ...", record)
    assert "35 ringing" in text
    assert "failed" in text
    assert "120" in text
    assert "needed the fallback." in text and "No run" not in text
    assert "signoff sim exited with code 2" in text
    assert text.startswith(".. Generated by doc/stability.py")
    assert "+6 dB range, corner tt" in text and "0 dB range, corner tt" in text


def test_crossings_document_names_missed_and_failed_figures():
    crossings = load_script("crossings")
    corners, rows = load_config(crossings.CONFIG)
    full = {"supply_ua": 300.0, "positive_db": 99.0, "negative_db": 56.0,
            "pm_deg": 50.0, "gm_db": 12.0, "gm_in_range": 1}
    outcomes = {bench: crossings.Outcome(full, "", "no") for bench in crossings.BENCHES}
    verdicts, fallbacks = [], {}
    for crossing in crossings.CROSSINGS:
        for name in crossings.ROWS:
            verdicts.append(crossings.judge(crossing, rows[name], outcomes))
        fallbacks[crossing.name] = {bench: "no" for bench in crossings.BENCHES}
    broken = {**outcomes, "loop": crossings.Outcome({}, "no line printed for this run", "yes")}
    verdicts[-1] = crossings.judge(crossings.CROSSINGS[-1], rows["gain_margin"], broken)
    fallbacks["ss_bcs"]["loop"] = "yes"
    text = crossings.document(corners, verdicts, fallbacks, [], ["signoff sim ..."], [],
                              crossings.origin())
    assert "psrr_negative at every crossing" in text
    assert "failed, no line printed for this run" in text
    assert "ss_bcs loop" in text
    assert verdicts[0].status == "met" and verdicts[0].source == "specification"
    assert verdicts[4].source == "project"
