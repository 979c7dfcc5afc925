import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"

ROWS = [
    {"name": "ladder_switch", "about": "resistance of a closed ladder switch", "figure": "ladder.switch_ohm",
     "max": 40, "unit": "Ohm"},
    {"name": "ladder_step_15_16", "about": "VREF step from code 15 to 16 during the search",
     "figure": "ladder.step_lsb", "min": 0.8, "max": 1.2, "unit": "LSB"},
    {"name": "psrr_1k", "about": "PSRR at 1 kHz", "figure": "psrr.psrr_1k_db", "min": 40, "unit": "dB"},
    {"name": "phase_margin", "about": "error amplifier loop phase margin", "figure": "loop.pm_deg", "min": 55,
     "unit": "deg"},
    {"name": "vref_trimmed", "about": "VREF after trim at 27 C", "figure": "trim.vref", "min": 0.597,
     "max": 0.603, "unit": "V"},
]


@pytest.fixture
def crossings(monkeypatch):
    spec = importlib.util.spec_from_file_location("crossings", ROOT / "doc" / "crossings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "RUNS", CASES)
    return module


def test_summary_reads_figures_and_place(crossings):
    where, figures, failure = crossings.summary((CASES / "ladder_cross_slow.log").read_text(), "ladder")

    assert where == ["cross_slow"]
    assert figures == {"switch_ohm": "28.191", "step_lsb": "1.0455", "lsb_mv": "2.3663"}
    assert failure == ""


def test_summary_keeps_a_crash_as_failure(crossings):
    _, figures, failure = crossings.summary((CASES / "comp_cross_fast.log").read_text(), "comp")

    assert figures == {}
    assert "Timestep too small" in failure


def test_summary_rejects_a_garbled_line(crossings):
    with pytest.raises(crossings.Garbled):
        crossings.summary((CASES / "trim_slow_cold.log").read_text(), "trim")


def test_summary_rejects_a_log_without_a_result(crossings):
    with pytest.raises(crossings.Garbled):
        crossings.summary((CASES / "startup_slow_cold.log").read_text(), "startup")


def test_verdicts_come_from_the_tables(crossings):
    found = crossings.verdicts(CASES / "ladder_cross_slow", ROWS, "ladder")

    assert [entry["status"] for entry in found["switch_ohm"]] == ["met on the schematic"]
    assert found["step_lsb"][0]["limit"] == "at least 0.8, at most 1.2"
    assert "lsb_mv" not in found


def test_verdicts_reject_a_table_without_status(crossings):
    with pytest.raises(crossings.Garbled):
        crossings.verdicts(CASES / "loop_cross_fast", ROWS, "loop")


def test_a_met_run_passes(crossings):
    outcome = crossings.read_back("ladder", "cross_slow", ROWS)

    assert outcome.failure == ""
    assert not crossings.failed(outcome)
    assert outcome.cpu_s == pytest.approx(2.2)


def test_a_missed_row_fails_and_is_marked(crossings):
    outcome = crossings.read_back("psrr", "fast_hot_low", ROWS)

    assert crossings.failed(outcome)
    assert "**missed on the schematic**" in crossings.page([outcome], corners())


@pytest.mark.parametrize("bench, case", [("comp", "cross_fast"), ("trim", "slow_cold"), ("loop", "cross_fast"),
                                         ("startup", "slow_cold"), ("tc", "cross_slow")])
def test_broken_runs_are_written_as_failures(crossings, bench, case):
    outcome = crossings.read_back(bench, case, ROWS)

    assert outcome.failure
    assert crossings.failed(outcome)
    assert f"| {bench} |" in crossings.page([outcome], corners())
    assert "**failed**" in crossings.page([outcome], corners())


def corners():
    return [
        {"name": "slow", "process": "ss", "vdd": 1.14, "temp": 0, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
        {"name": "fast", "process": "ff", "vdd": 1.32, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
        {"name": "cross_slow", "process": "ss", "vdd": 1.32, "temp": 27, "res": "bcs", "cap": "bcs",
         "hbt": "wcs"},
        {"name": "cross_fast", "process": "ff", "vdd": 1.14, "temp": 27, "res": "wcs", "cap": "wcs",
         "hbt": "bcs"},
    ]
