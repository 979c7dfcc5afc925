import json
from pathlib import Path

from sizing.netlists import NETLIST, amplifier, differences, instances, main, mirror

ROOT = Path(__file__).resolve().parent.parent
RESULT_PATH = ROOT / "sizing" / "result.json"
RESULT = json.loads(RESULT_PATH.read_text())


def test_amplifier_carries_the_sizing_result():
    assert amplifier(RESULT) == []


def test_core_mirror_carries_the_sizing_result():
    assert RESULT["core_mirror"]["legs"] == 3
    assert mirror(RESULT) == []


def test_a_size_slip_is_seen(tmp_path):
    copy = tmp_path / "sorva_amp.spice"
    text = (NETLIST / "sorva_amp.spice").read_text()
    line = next(line for line in text.split("\n") if line.startswith("XM6 "))
    copy.write_text(text.replace(line, line.replace(" l=", " l=1").replace(" ng=1", " ng=2")))

    found = differences(instances(copy), RESULT["amplifier"])

    assert len(found) == 1 and found[0].startswith("XM6:")


def test_an_extra_degeneration_unit_is_seen(tmp_path):
    (tmp_path / "sorva_amp.spice").write_text((NETLIST / "sorva_amp.spice").read_text())
    text = (NETLIST / "sorva_core.spice").read_text()
    line = next(line for line in text.split("\n") if line.startswith("XRDB_01 "))
    (tmp_path / "sorva_core.spice").write_text(text.replace(line, line + "\n" + line.replace("XRDB_01", "XRDB_99")))

    assert mirror(RESULT, tmp_path) == ["XRDB_99 in the netlist only"]


def test_check_fails_on_a_result_that_draws_another_amplifier(tmp_path, capsys):
    result = json.loads(RESULT_PATH.read_text())
    result["amplifier"]["XM1"] = dict(result["amplifier"]["XM1"], w=result["amplifier"]["XM1"]["w"] + 0.05)
    path = tmp_path / "result.json"
    path.write_text(json.dumps(result))

    assert main([str(path)]) == 1
    assert "XM1:" in capsys.readouterr().err
    assert main([str(RESULT_PATH)]) == 0
