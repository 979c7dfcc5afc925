import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# timing

def test_timing_of_a_met_corner():
    assert flow.parse_timing(case("sta_slow.log")) == (998.975, 0.293)


def test_timing_keeps_the_sign_of_a_missed_hold():
    setup, hold = flow.parse_timing(case("sta_fast.log"))

    assert setup == 999.559
    assert hold == -0.042


def garbled_timing():
    good = case("sta_slow.log")
    yield "no setup line", good.replace("worst slack max 998.975\n", "")
    yield "no hold line", good.replace("worst slack min 0.293\n", "")
    yield "infinite slack", good.replace("worst slack max 998.975", "worst slack max INF")
    yield "nan slack", good.replace("worst slack min 0.293", "worst slack min nan")
    yield "word for slack", good.replace("worst slack min 0.293", "worst slack min none")
    yield "two setup lines", good.replace("worst slack max 998.975\n", "worst slack max 998.975\n" * 2)
    yield "no output", ""


@pytest.mark.parametrize("name", [name for name, _ in garbled_timing()])
def test_timing_fails_on_a_garbled_session(name):
    with pytest.raises(ValueError):
        flow.parse_timing(dict(garbled_timing())[name])


# layout

def test_layout_figures():
    assert flow.parse_layout(case("sta_slow.log")) == {
        "antenna": 0, "cells": 74, "area": 1157.59, "width": 97.02, "height": 97.02}


def test_layout_counts_antenna_nets_not_pins():
    assert flow.parse_layout(case("sta_fast.log"))["antenna"] == 2


@pytest.mark.parametrize("line", ["[INFO ANT-0002] Found 0 net violations.\n", "cells 74\n",
                                  "cell area 1157.59 um2\n", "die 97.02 by 97.02 um\n"])
def test_layout_fails_on_a_missing_line(line):
    text = case("sta_slow.log")
    assert line in text
    with pytest.raises(ValueError):
        flow.parse_layout(text.replace(line, ""))


def test_layout_fails_on_an_empty_design():
    with pytest.raises(ValueError):
        flow.parse_layout(case("sta_slow.log").replace("cells 74", "cells 0"))


# routing

def test_route_takes_the_last_count():
    assert flow.parse_route(case("route_clean.log"), "") == 0


def test_route_counts_what_its_report_lists():
    assert flow.parse_route(case("route_seven.log"), case("drc_seven.rpt")) == 7


def test_route_fails_when_the_report_disagrees():
    with pytest.raises(ValueError):
        flow.parse_route(case("route_seven.log"), "")
    with pytest.raises(ValueError):
        flow.parse_route(case("route_clean.log"), case("drc_seven.rpt"))


def test_route_fails_without_a_count():
    with pytest.raises(ValueError):
        flow.parse_route("[INFO DRT-0198] Complete detail routing.\n", "")


# settings

def test_settings_of_the_flow():
    settings = flow.parse_settings(case("settings.log"))

    assert settings["SLOW_LIB_FILES"].endswith("sg13g2_stdcell_slow_1p08V_125C.lib")
    assert settings["FAST_LIB_FILES"].endswith("sg13g2_stdcell_fast_1p32V_m40C.lib")
    assert settings["LOG_DIR"] == "/work/build/flow/logs/ihp-sg13g2/sorva_trim/base"


@pytest.mark.parametrize("name", flow.SETTINGS)
def test_settings_fail_on_a_missing_or_empty_variable(name):
    lines = case("settings.log").splitlines(keepends=True)
    missing = "".join(line for line in lines if not line.startswith(f"{name}:"))
    empty = "".join(f"{name}: \n" if line.startswith(f"{name}:") else line for line in lines)
    for text in (missing, empty):
        with pytest.raises(ValueError):
            flow.parse_settings(text)


# the whole script with stand-ins for make and openroad

@pytest.fixture
def script(tmp_path, monkeypatch, capsys):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text("")
    work = tmp_path / "work"
    folders = {name: tmp_path / name for name in ("results", "reports", "logs")}
    settings = case("settings.log")
    for name, folder in (("RESULTS_DIR", "results"), ("REPORTS_DIR", "reports"), ("LOG_DIR", "logs")):
        settings = settings.replace(f"/work/build/flow/{folder}/ihp-sg13g2/sorva_trim/base", str(folders[folder]))
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setattr(flow.sys, "argv", ["run.py", str(work)])
    monkeypatch.setattr(flow.shutil, "which", lambda tool: f"/usr/bin/{tool}")

    def start(sessions, route="route_clean.log", report="", status=0):
        def stand_in(command, stdout, **options):
            code = 0
            if command[0] == "make" and any(word.startswith("print-") for word in command):
                stdout.write(settings)
            elif command[0] == "make":
                code = status
                for folder in folders.values():
                    folder.mkdir(exist_ok=True)
                (folders["logs"] / "5_2_route.log").write_text(case(route))
                if report is not None:
                    (folders["reports"] / "5_route_drc.rpt").write_text(report)
            else:
                corner = "slow" if "slow" in options["env"]["FLOW_LIBERTY"] else "fast"
                stdout.write(sessions[corner])
            stdout.flush()
            return subprocess.CompletedProcess(command, code)

        monkeypatch.setattr(flow.subprocess, "run", stand_in)
        flow.main()
        return figures(capsys.readouterr().out)

    return start


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_script_prints_the_worst_of_both_corners(script):
    printed = script({"slow": case("sta_slow.log"), "fast": case("sta_fast.log")})

    assert printed["setup_slack_ns"] == "998.975"
    assert printed["hold_slack_ns"] == "-0.042"
    assert printed["hold_slack_slow_ns"] == "0.293"
    assert printed["violations"] == "0"
    assert printed["area_um2"] == "1157.59"
    assert printed["cells"] == "74"


def test_script_adds_routing_and_antenna_violations(script):
    printed = script({"slow": case("sta_fast.log"), "fast": case("sta_slow.log")},
                     route="route_seven.log", report=case("drc_seven.rpt"))

    assert printed["drc_violations"] == "7"
    assert printed["antenna_violations"] == "2"
    assert printed["violations"] == "9"


def test_script_fails_when_the_flow_fails(script, capsys):
    with pytest.raises(SystemExit) as stop:
        script({"slow": case("sta_slow.log"), "fast": case("sta_slow.log")}, status=2)
    assert stop.value.code not in (0, None)
    assert " = " not in capsys.readouterr().out


def test_script_fails_without_the_drc_report(script, capsys):
    with pytest.raises(SystemExit) as stop:
        script({"slow": case("sta_slow.log"), "fast": case("sta_slow.log")}, report=None)
    assert stop.value.code not in (0, None)
    assert " = " not in capsys.readouterr().out


def test_script_fails_on_a_garbled_corner(script, capsys):
    garbled = case("sta_slow.log").replace("worst slack min 0.293\n", "")
    with pytest.raises(ValueError):
        script({"slow": case("sta_slow.log"), "fast": garbled})
    assert " = " not in capsys.readouterr().out
