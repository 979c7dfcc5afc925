import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("tc", ROOT / "benches" / "tc.py")
tc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tc)

TEMPERATURES = list(range(0, 90, 5))
CURVATURE = 1e-6
NODES = {"va": 0.5683, "xbgr.vb": 0.5682, "pg": 0.4939, "vref": 0.5998}


def parabola(temperature):
    return 0.6 - CURVATURE * (temperature - 40) ** 2


def log(trials=(0.62, 0.59, 0.605, 0.598, 0.6), trimmed=0.5998, ready=1, sweep=None, temperatures=TEMPERATURES):
    """ngspice output as the bench deck prints it, trials given for bits 4 down to 0."""
    sweep = [f"{parabola(t):.6e}" for t in temperatures] if sweep is None else sweep
    lines = ["", "Circuit: Sorva temperature coefficient after a 27 C trim", "", "No. of Data Rows : 1"]
    for bit, volts in zip(range(4, -1, -1), trials):
        lines += [f"trial {bit} = {volts}", "No. of Data Rows : 1"]
    lines += [f"trimmed = {trimmed}", f"ready = {ready}"]
    lines += [f"node {node} = {volts}" for node, volts in NODES.items()]
    lines += [f"No. of Data Rows : {len(sweep)}",
              "                                  Sorva temperature coefficient after a 27 C trim",
              "                                  DC transfer characteristic  Fri Dec 25 10:09:16  2026",
              "-" * 80, "Index   temp-sweep      v(vref)         ", "-" * 80]
    lines += [f"{index}\t{float(t):.6e}\t{value}\t" for index, (t, value) in enumerate(zip(temperatures, sweep))]
    lines += ["Note: Simulation executed from .control section "]
    return "\n".join(lines) + "\n"


# box tc

def test_box_tc_of_a_parabola():
    volts = [parabola(t) for t in TEMPERATURES]
    at_27 = parabola(27)
    # highest at 40 C, lowest at 85 C, 45 C from the top
    expected = CURVATURE * 45 ** 2 / (at_27 * 85) * 1e6

    assert expected == pytest.approx(39.717, abs=1e-3)
    assert tc.box_tc(volts, at_27) == pytest.approx(expected, rel=1e-12)


def test_box_tc_scales_with_vref_at_27():
    volts = [parabola(t) for t in TEMPERATURES]
    assert tc.box_tc(volts, 1.2) == pytest.approx(tc.box_tc(volts, 0.6) / 2, rel=1e-12)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_box_tc_takes_the_spread_in_either_order(order):
    volts = [0.6 + 20e-6 * t for t in TEMPERATURES]
    if order == "falling":
        volts.reverse()
    assert tc.box_tc(volts, 0.6) == pytest.approx(20e-6 * 85 / (0.6 * 85) * 1e6, rel=1e-12)


@pytest.mark.parametrize("where", [0, 8, 17])
def test_box_tc_finds_a_lone_extreme_anywhere(where):
    for step in (+3e-3, -3e-3):
        volts = [0.6] * len(TEMPERATURES)
        volts[where] += step
        assert tc.box_tc(volts, 0.6) == pytest.approx(3e-3 / (0.6 * 85) * 1e6, rel=1e-12)


# parse

def test_parse_reads_code_vref_and_sweep():
    code, trimmed, ready, sweep = tc.parse(log())

    # bits whose trial stayed at or below 600 mV are kept: 3, 1 and 0
    assert code == 0b01011
    assert trimmed == 0.5998
    assert ready is True
    assert sweep == pytest.approx([parabola(t) for t in TEMPERATURES], abs=1e-9)


def test_parse_keeps_a_bit_in_both_orders():
    below_first, *_ = tc.parse(log(trials=(0.59, 0.61, 0.59, 0.61, 0.59)))
    above_first, *_ = tc.parse(log(trials=(0.61, 0.59, 0.61, 0.59, 0.61)))

    assert below_first == 0b10101
    assert above_first == 0b01010


def test_parse_sees_a_dead_start():
    _, _, ready, _ = tc.parse(log(ready=0))
    assert ready is False


def garbled_logs():
    good = log()
    sweep = [f"{parabola(t):.6e}" for t in TEMPERATURES]
    yield "missing sweep line", good.replace(f"\n8\t{40:.6e}\t{sweep[8]}\t", "")
    yield "missing trial", good.replace("trial 2 = 0.605\n", "")
    yield "missing trimmed", good.replace("trimmed = 0.5998\n", "")
    yield "missing ready", good.replace("ready = 1\n", "")
    yield "word in the sweep", log(sweep=sweep[:5] + ["abc"] + sweep[6:])
    yield "nan in the sweep", log(sweep=sweep[:5] + ["nan"] + sweep[6:])
    yield "inf in the sweep", log(sweep=sweep[:5] + ["inf"] + sweep[6:])
    yield "nan in a trial", log(trials=(0.62, "nan", 0.605, 0.598, 0.6))
    yield "nan vref", log(trimmed="nan")
    yield "word vref", log(trimmed="abc")
    yield "one temperature short", log(temperatures=TEMPERATURES[:-1])
    yield "one temperature more", log(temperatures=TEMPERATURES + [90])
    yield "no output", ""


@pytest.mark.parametrize("case", [name for name, _ in garbled_logs()])
def test_parse_fails_on_garbled_output(case):
    text = dict(garbled_logs())[case]
    with pytest.raises(ValueError):
        tc.parse(text)


# the whole command with a stand-in for ngspice

@pytest.fixture
def bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))

    def run(output, status=0):
        def simulate(command, **options):
            assert command[:2] == ["ngspice", "-b"]
            return subprocess.CompletedProcess(command, status, stdout=output, stderr="")

        monkeypatch.setattr(tc.subprocess, "run", simulate)
        return tc.main

    return run, capsys, tmp_path


def figures(text):
    return dict(line.split(" = ") for line in text.split("\n") if " = " in line)


def test_command_prints_the_figures(bench):
    run, capsys, folder = bench
    run(log())()

    printed = figures(capsys.readouterr().out)
    assert float(printed["tc_ppm"]) == pytest.approx(CURVATURE * 45 ** 2 / (0.5998 * 85) * 1e6, rel=1e-6)
    assert float(printed["vref_27"]) == 0.5998
    assert printed["code"] == "11"
    assert "Sorva temperature coefficient" in (folder / "search.sp").read_text()
    assert ".nodeset v(va)=0.5683 v(xbgr.vb)=0.5682 v(pg)=0.4939 v(vref)=0.5998" in (folder / "sweep.sp").read_text()


def test_sweep_deck_starts_both_halves_at_25():
    text = tc.deck("header.spice", "netlist.spice", 11, NODES)
    assert "dc temp 25 85 5" in text and "dc temp 25 0 -5" in text
    assert "alterparam b3=1" in text and "alterparam b2=1" not in text
    assert "optran 1 1 1 1u 400u 0\nreset\ndc temp 25 85 5" in text


def test_parse_reads_a_sweep_in_two_halves():
    upper = [t for t in TEMPERATURES if t >= 25]
    lower = [t for t in reversed(TEMPERATURES) if t <= 25]
    text = log(temperatures=upper, sweep=[f"{parabola(t):.6e}" for t in upper])
    text += log(temperatures=lower, sweep=[f"{parabola(t):.6e}" for t in lower])
    _, _, _, sweep = tc.parse(text)
    assert sweep == pytest.approx([parabola(t) for t in TEMPERATURES], abs=1e-9)


def test_parse_fails_where_the_halves_disagree():
    upper = [t for t in TEMPERATURES if t >= 25]
    lower = [t for t in reversed(TEMPERATURES) if t <= 25]
    text = log(temperatures=upper, sweep=[f"{parabola(t):.6e}" for t in upper])
    text += log(temperatures=lower, sweep=[f"{parabola(t) - 1e-3:.6e}" for t in lower])
    with pytest.raises(ValueError):
        tc.parse(text)


@pytest.mark.parametrize("case", ["nan in the sweep", "missing sweep line", "one temperature more", "no output"])
def test_command_fails_on_garbled_output(bench, case):
    run, capsys, _ = bench
    with pytest.raises(ValueError):
        run(dict(garbled_logs())[case])()
    assert "tc_ppm" not in capsys.readouterr().out


def test_command_fails_when_ngspice_fails(bench):
    run, capsys, _ = bench
    with pytest.raises(SystemExit) as stop:
        run(log(), status=1)()
    assert stop.value.code not in (0, None)
    assert "tc_ppm" not in capsys.readouterr().out


def test_command_fails_on_an_ngspice_error_line(bench):
    run, capsys, _ = bench
    with pytest.raises(SystemExit) as stop:
        run("Error: no such vector vref\n" + log())()
    assert stop.value.code not in (0, None)
    assert "tc_ppm" not in capsys.readouterr().out


@pytest.mark.parametrize("trimmed, ready", [(0.3, 1), (0.7, 1), (0.5998, 0)])
def test_command_prints_no_figure_for_a_dead_circuit(bench, trimmed, ready):
    run, capsys, _ = bench
    run(log(trimmed=trimmed, ready=ready))()
    printed = figures(capsys.readouterr().out)
    assert "tc_ppm" not in printed and "vref_27" not in printed


def test_command_fails_on_a_sweep_off_the_operating_point(bench):
    # the sweep of the first cross_slow run: 7.5 mV below the search's VREF at 27 C
    run, capsys, _ = bench
    sweep = [f"{parabola(t) - 7.5e-3:.6e}" for t in TEMPERATURES]
    with pytest.raises(SystemExit) as stop:
        run(log(trimmed=0.5998, sweep=sweep))()
    assert stop.value.code not in (0, None)
    assert "tc_ppm" not in capsys.readouterr().out


@pytest.mark.parametrize("offset, held", [(0.0, True), (0.15e-3, True), (-0.25e-3, False)])
def test_on_branch_reads_the_sweep_at_27(offset, held):
    sweep = [parabola(t) for t in TEMPERATURES]
    assert tc.on_branch(sweep, parabola(27) + offset)[0] is held


def test_command_sweeps_whole_where_the_halves_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))

    def simulate(command, **options):
        status = 1 if command[2].endswith("/sweep.sp") else 0
        return subprocess.CompletedProcess(command, status, stdout=log(), stderr="")

    monkeypatch.setattr(tc.subprocess, "run", simulate)
    tc.main()
    assert "tc_ppm" in figures(capsys.readouterr().out)
    assert "dc temp 0 85 5" in (tmp_path / "sweep_whole.sp").read_text()
