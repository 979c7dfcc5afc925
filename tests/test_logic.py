import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

FSM = logic.BENCHES["fsm"]
RESET = logic.BENCHES["fsm_reset"]

FSM_LOG = """case code_00: pass, inside high gave 0, outside high gave 1
case code_01: fail, inside low: code 0, expected 1 (2 misses); inside low gave 0, outside low gave 0
case ready_falls: pass, low from 10 us after edge 5 for two periods gave 18
failures = 1
/work/benches/fsm_tb.sv:399: $finish called at 71790000 (1ns)
"""

RESET_LOG = """order pd_low_then_ready_low: 0 unknown bits over 599 samples from 30 us, TRIM_DONE rose, code 13
order ready_low_then_pd_low: 2 unknown bits over 599 samples from 30 us (shift comp_en), TRIM_DONE rose, code 13
order pd_low_with_ready_low: 1 unknown bits over 620 samples from 10 us (trim_done), TRIM_DONE never rose
unknowns = 3
"""


# parameters

def test_plusargs_of_the_test_input():
    arguments = logic.plusargs(logic.PARAMETERS.read_text())
    assert len(arguments) == 23
    assert "+vbe_27=0.62" in arguments and "+offset=0" in arguments


def test_plusargs_skip_comments_and_blank_lines():
    assert logic.plusargs("# test input\n\n+r1=125e3  # ohm\n+unit=2e3\n") == ["+r1=125e3", "+unit=2e3"]


@pytest.mark.parametrize("text", ["+r1 = 125e3\n", "r1=125e3\n", "+r1=abc\n", "+r1=1\n+r1=2\n", "# none\n", ""])
def test_plusargs_refuse_a_garbled_file(text):
    with pytest.raises(ValueError):
        logic.plusargs(text)


# parse

def test_parse_counts_the_failed_cases():
    lines, value = logic.parse(FSM_LOG, FSM)
    assert value == 1
    assert len(lines) == 3 and lines[1].startswith("case code_01: fail")


def test_parse_sums_the_unknown_bits():
    lines, value = logic.parse(RESET_LOG, RESET)
    assert value == 3
    assert len(lines) == 3


def garbled_logs():
    yield "no failures line", FSM, FSM_LOG.replace("failures = 1\n", "")
    yield "failures twice", FSM, FSM_LOG + "failures = 1\n"
    yield "failures not a count", FSM, FSM_LOG.replace("failures = 1", "failures = x")
    yield "failures against the cases", FSM, FSM_LOG.replace("failures = 1", "failures = 0")
    yield "a case twice", FSM, FSM_LOG.replace("case ready_falls", "case code_00")
    yield "no case lines", FSM, "failures = 0\n"
    yield "no unknowns line", RESET, RESET_LOG.replace("unknowns = 3\n", "")
    yield "unknowns against the orders", RESET, RESET_LOG.replace("unknowns = 3", "unknowns = 0")
    yield "order count garbled", RESET, RESET_LOG.replace(": 2 unknown", ": x unknown")
    yield "no output", FSM, ""


@pytest.mark.parametrize("case", [name for name, _, _ in garbled_logs()])
def test_parse_fails_on_garbled_output(case):
    bench, text = {name: (bench, text) for name, bench, text in garbled_logs()}[case]
    with pytest.raises(ValueError):
        logic.parse(text, bench)


# the whole command with stand-ins for iverilog and vvp

@pytest.fixture
def command(tmp_path, monkeypatch, capsys):
    def run(name, output, compiled=0, simulated=0):
        def simulate(arguments, **options):
            if arguments[0] == "iverilog":
                return subprocess.CompletedProcess(arguments, compiled, stdout="", stderr="syntax error\n" * compiled)
            assert arguments[:2] == ["vvp", "-n"] and "+vbe_27=0.62" in arguments
            return subprocess.CompletedProcess(arguments, simulated, stdout=output, stderr="")

        monkeypatch.setattr(logic.subprocess, "run", simulate)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        logic.main(["logic.py", name])
        return capsys.readouterr().out

    return run, capsys


def figures(text):
    return dict(line.split(" = ") for line in text.split("\n") if " = " in line)


def test_command_prints_the_cases_and_the_figure(command):
    run, _ = command
    printed = run("fsm", FSM_LOG)
    assert figures(printed) == {"failures": "1"}
    assert printed.count("case ") == 3 and "$finish" not in printed


def test_command_prints_the_unknowns(command):
    run, _ = command
    assert figures(run("fsm_reset", RESET_LOG)) == {"unknowns": "3"}


def test_command_fails_when_compilation_fails(command):
    run, capsys = command
    with pytest.raises(SystemExit) as stop:
        run("fsm", FSM_LOG, compiled=1)
    assert stop.value.code not in (0, None)
    assert "failures" not in capsys.readouterr().out


@pytest.mark.parametrize("output, status", [(FSM_LOG, 1), ("FATAL: sorva_model: no +vbe_27\n" + FSM_LOG, 0)])
def test_command_fails_when_the_simulation_fails(command, output, status):
    run, capsys = command
    with pytest.raises(SystemExit) as stop:
        run("fsm", output, simulated=status)
    assert stop.value.code not in (0, None)
    assert "failures" not in capsys.readouterr().out


def test_command_fails_on_a_missing_figure(command):
    run, capsys = command
    with pytest.raises(ValueError):
        run("fsm", FSM_LOG.replace("failures = 1\n", ""))
    assert "failures" not in capsys.readouterr().out


def test_command_refuses_an_unknown_bench():
    with pytest.raises(SystemExit) as stop:
        logic.main(["logic.py", "fsm_gates"])
    assert stop.value.code not in (0, None)


# iverilog itself on a broken testbench

def test_a_real_compilation_failure_fails(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "fsm_tb.sv"
    broken.write_text("module fsm_tb;\n    initial $display(\"failures = 0\")\nendmodule\n")
    monkeypatch.setitem(logic.BENCHES, "fsm", logic.Bench("fsm_tb", broken, "failures", FSM.item))
    with pytest.raises(SystemExit) as stop:
        logic.run("fsm", tmp_path / "out")
    assert stop.value.code not in (0, None)
    assert "failures" not in capsys.readouterr().out
    assert (tmp_path / "out" / "fsm.compile.log").read_text()
