# ---------------------------------------------------------------------------
# test_crossings.py  Loop runs in both ranges at the crossings
# ---------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jabot.sim import load_config  # noqa: E402


def load_crossings():
    spec = importlib.util.spec_from_file_location("crossings", ROOT / "doc" / "crossings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crossings = load_crossings()
GROUPS    = {group.name: group for group in crossings.GROUPS}
SS_COLD   = crossings.CROSSINGS[0]
CLOSING   = "Not a sign-off. Extracted jabot_stage2 and jabot_sense; runs in build/x/spec"
FIGURES   = {"supply_ua": 300.0, "positive_db": 70.0, "negative_db": 65.0,
             "pm_deg": 55.0, "gm_db": 14.0, "gm_in_range": 1}


def loop_line(gain, rest="pm_deg=55.1, gm_db=14.2, crossover_hz=1.2e+06, gm_in_range=1"):
    return f"loop slow cload=20n gain={gain} iload=0.0 vdd=1.8 vneg=-1.8: {rest}"


def idle_line(level, rest="positive_a=-0.00026, negative_a=0.00026, supply_ua=266.7"):
    return f"idle slow gain_pin_v={level} vdd=1.8 vneg=-1.8: {rest}"


def run_printed(monkeypatch, tmp_path, group, printed, code=0):
    monkeypatch.setattr(crossings, "simulate", lambda command, log: (code, printed))
    problems = []
    command, outcomes = crossings.run_group(SS_COLD, GROUPS[group], tmp_path, problems)
    return command, outcomes, problems


def outcomes_of(loop_figures):
    return {"0 dB":  {bench: crossings.Outcome(FIGURES, "", "no")
                      for bench in crossings.BENCHES},
            "+6 dB": {"idle": crossings.Outcome(FIGURES, "", "no"),
                      "loop": crossings.Outcome(loop_figures, "", "no")}}


def judged(outcomes, rows):
    return [crossings.judge(crossing, rows[name], outcomes[range_name], range_name)
            for crossing in crossings.CROSSINGS
            for range_name, names in crossings.RANGE_ROWS.items() for name in names]


# ===========================================================================
# Commands
# ===========================================================================

def test_sweeps_the_gain_pin_in_one_command():
    loop = crossings.sim_command(SS_COLD, GROUPS["loop"], Path("build/x"))
    assert "gain=0,1" in loop
    assert "cload=20n" in loop and "iload=0" in loop
    idle = crossings.sim_command(SS_COLD, GROUPS["idle"], Path("build/x"))
    assert "gain_pin_v=0,1.2" in idle
    assert crossings.group_runs(GROUPS["loop"]) == [("0 dB", "loop"), ("+6 dB", "loop")]


def test_psrr_runs_in_the_low_range_only():
    command = crossings.sim_command(SS_COLD, GROUPS["psrr"], Path("build/x"))
    assert not any(item.startswith("gain") for item in command)
    assert crossings.group_runs(GROUPS["psrr"]) == [("0 dB", "psrr")]


def test_judges_every_row_in_each_range():
    assert set(crossings.RANGE_ROWS) == set(crossings.RANGES)
    assert crossings.RANGE_ROWS["0 dB"] == crossings.ROWS
    for name in ("phase_margin", "gain_margin"):
        assert all(name in names for names in crossings.RANGE_ROWS.values())


# ===========================================================================
# Printed runs
# ===========================================================================

def test_keeps_each_range_of_the_loop_apart(monkeypatch, tmp_path):
    printed = [loop_line("0.0"), loop_line("1.0", "pm_deg=47.5, gm_db=11.0, gm_in_range=1"),
               CLOSING]
    _, outcomes, problems = run_printed(monkeypatch, tmp_path, "loop", printed)
    assert not problems
    assert outcomes["0 dB", "loop"].figures["pm_deg"] == pytest.approx(55.1)
    assert outcomes["+6 dB", "loop"].figures["pm_deg"] == pytest.approx(47.5)


def test_keeps_each_level_of_the_idle_gain_pin_apart(monkeypatch, tmp_path):
    printed = [idle_line("0.0"), idle_line("1.2", "supply_ua=270.1"), CLOSING]
    _, outcomes, problems = run_printed(monkeypatch, tmp_path, "idle", printed)
    assert not problems
    assert outcomes["0 dB", "idle"].figures["supply_ua"] == pytest.approx(266.7)
    assert outcomes["+6 dB", "idle"].figures["supply_ua"] == pytest.approx(270.1)


def test_fails_a_range_that_printed_nothing(monkeypatch, tmp_path):
    _, outcomes, problems = run_printed(monkeypatch, tmp_path, "loop",
                                        [loop_line("0.0"), CLOSING], code=2)
    assert outcomes["0 dB", "loop"].failure == ""
    assert outcomes["+6 dB", "loop"].failure == "no line printed for this run"
    assert any("exited with code 2" in problem for problem in problems)


def test_fails_a_range_printed_twice(monkeypatch, tmp_path):
    printed = [loop_line("0.0"), loop_line("1.0"), loop_line("1"), CLOSING]
    _, outcomes, _ = run_printed(monkeypatch, tmp_path, "loop", printed)
    assert outcomes["+6 dB", "loop"].failure == "run printed twice"


def test_keeps_the_message_of_a_failed_range(monkeypatch, tmp_path):
    printed = [loop_line("0.0"), loop_line("1.0", "ngspice: exit code 1; see build/x/run.log"),
               CLOSING]
    _, outcomes, _ = run_printed(monkeypatch, tmp_path, "loop", printed, code=1)
    assert outcomes["+6 dB", "loop"].failure.startswith("ngspice: exit code 1")


def test_lists_stray_runs_and_unparsed_lines(monkeypatch, tmp_path):
    printed = [loop_line("0.0"), loop_line("1.0"), loop_line("2.0"),
               "psrr slow vdd=1.8 vneg=-1.8: positive_db=70, negative_db=65",
               "ngspice: note nobody asked for", CLOSING]
    _, _, problems = run_printed(monkeypatch, tmp_path, "loop", printed)
    assert sum("run not asked for" in problem for problem in problems) == 2
    assert any("line not understood: ngspice" in problem for problem in problems)


def test_needs_the_closing_line(monkeypatch, tmp_path):
    _, _, problems = run_printed(monkeypatch, tmp_path, "loop", [loop_line("0.0"),
                                                                 loop_line("1.0")])
    assert any("no closing line" in problem for problem in problems)


def test_reads_the_fallback_of_each_range(monkeypatch, tmp_path):
    out = tmp_path / f"{SS_COLD.name}_loop" / "spec" / "loop"
    for folder, text in (("slow_cload_20n_gain_0.0_iload_0.0_vdd_1.8_vneg_-1.8", "op done"),
                         ("slow_cload_20n_gain_1.0_iload_0.0_vdd_1.8_vneg_-1.8",
                          crossings.FALLBACK)):
        (out / folder).mkdir(parents=True)
        (out / folder / "run.log").write_text(text + "\n")
    printed = [loop_line("0.0"), loop_line("1.0"), CLOSING]
    _, outcomes, _ = run_printed(monkeypatch, tmp_path, "loop", printed)
    assert outcomes["0 dB", "loop"].fallback == "no"
    assert outcomes["+6 dB", "loop"].fallback == "yes"


def test_a_range_without_its_folder_has_no_log(tmp_path):
    folder = tmp_path / "spec" / "idle" / "ss_bcs_gain_pin_v_1.2"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("op done\n")
    assert crossings.fallback_state(tmp_path, "idle", "gain_pin_v", "1.2") == "no"
    assert crossings.fallback_state(tmp_path, "idle", "gain_pin_v", "0") == "no log"
    assert crossings.fallback_state(tmp_path, "psrr") == "no log"


def test_reads_conditions_from_folder_names():
    folder = "fast_low_cload_20n_gain_1.0_iload_-2.5m_vneg_-1.5"
    assert crossings.folder_value(folder, "gain") == 1.0
    assert crossings.folder_value(folder, "iload") == pytest.approx(-2.5e-3)
    assert crossings.folder_value(folder, "vneg") == -1.5
    assert crossings.folder_value("fast_gain_pin_v_1.2_vdd_1.5", "gain") is None
    assert crossings.folder_value("fast_gain_pin_v_1.2_vdd_1.5", "gain_pin_v") == 1.2
    assert crossings.folder_value("ss_bcs", "gain") is None


def test_names_runs_on_other_netlists():
    old, new = {"jabot_feedback.spice": "RCB 12.2u"}, {"jabot_feedback.spice": "RCB 12.0u"}
    assert crossings.netlist_fault({"ff_wcs idle": old, "ff_wcs loop": old}) == ""
    assert crossings.netlist_fault({"ff_wcs idle": old, "ss_bcs idle": {}}) == ""
    fault = crossings.netlist_fault({"ff_wcs idle": old, "ff_wcs loop": old,
                                     "ss_bcs loop": new})
    assert "ff_wcs idle and ff_wcs loop" in fault and "ss_bcs loop" in fault
    # a cell that only some benches use is no change
    clamp = {**old, "jabot_clamp.spice": "RS 7.5u"}
    assert crossings.netlist_fault({"ff_wcs idle": clamp, "ff_wcs loop": old}) == ""


def test_reads_the_netlists_of_a_run(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "jabot_bias.schematic.spice").write_text(".subckt jabot_bias\n")
    netlists = crossings.netlists_of(tmp_path)
    assert netlists == {"jabot_bias.schematic.spice": ".subckt jabot_bias\n"}
    assert crossings.netlists_of(tmp_path / "none") == {}


# ===========================================================================
# Verdicts and document
# ===========================================================================

def test_judges_each_range_on_its_own():
    _, rows = load_config(crossings.CONFIG)
    verdicts = judged(outcomes_of({**FIGURES, "pm_deg": 40.0}), rows)
    per_crossing = sum(len(names) for names in crossings.RANGE_ROWS.values())
    assert len(verdicts) == per_crossing * len(crossings.CROSSINGS)
    by_range = {(verdict.range, verdict.row): verdict for verdict in verdicts[:per_crossing]}
    assert by_range["0 dB", "phase_margin"].status == "met"
    assert by_range["+6 dB", "phase_margin"].status == "missed"
    assert by_range["+6 dB", "gain_margin"].status == "met"
    assert by_range["+6 dB", "quiescent_current_gain_high"].status == "met"
    assert ("+6 dB", "psrr_positive") not in by_range


def test_a_failed_range_is_never_met():
    _, rows = load_config(crossings.CONFIG)
    broken = {"loop": crossings.Outcome({}, "ngspice: exit code 1", "no")}
    verdict = crossings.judge(SS_COLD, rows["phase_margin"], broken, "+6 dB")
    assert verdict.status == "failed, ngspice: exit code 1"
    assert verdict.value == "failed" and verdict.range == "+6 dB"
    partial = {"loop": crossings.Outcome({"pm_deg": 60.0}, "", "no")}
    verdict = crossings.judge(SS_COLD, rows["gain_margin"], partial, "+6 dB")
    assert verdict.status == "failed, no gm_db"
    verdict = crossings.judge(SS_COLD, rows["quiescent_current_gain_high"], partial, "+6 dB")
    assert verdict.status == "failed, idle not run in this range"


def test_document_names_the_range_of_each_loop_figure():
    corners, rows = load_config(crossings.CONFIG)
    verdicts = judged(outcomes_of({**FIGURES, "pm_deg": 40.0}), rows)
    fallbacks = {crossing.name: {"idle 0 dB": "no", "idle +6 dB": "no", "psrr": "no",
                                 "loop 0 dB": "no", "loop +6 dB": "no"}
                 for crossing in crossings.CROSSINGS}
    fallbacks["ff_wcs"]["loop +6 dB"] = "yes"
    fallbacks["ss_bcs"]["loop 0 dB"] = "no log"
    text = crossings.document(corners, verdicts, fallbacks, ["ss_bcs in the +6 dB range"],
                              ["signoff sim ..."], [], crossings.origin())
    assert "Range" in text and "+6 dB  phase_margin" in text
    assert "loop 0 dB" in text and "loop +6 dB" in text
    words = " ".join(text.split())
    assert "missed by phase_margin in the +6 dB range at every crossing." in words
    assert "needed by ff_wcs loop +6 dB" in words
    assert "No log was left by ss_bcs loop 0 dB" in words
    assert "ss_bcs in the +6 dB range, so gain_margin" in words
    assert "in the 0 dB and in the +6 dB range" in words
