import subprocess
import sys

import pytest

from tests.conftest import ROOT

SCRIPT = ROOT / "layout" / "extracted.py"
CASE = ROOT / "tests" / "cases" / "extracted" / "couplings.spice"


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)


def farads(text):
    return float(text[:-1]) * 1e-15 if text.endswith("f") else float(text)


def capacitors(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "cC":
            found[fields[0]] = (fields[1], fields[2], farads(fields[3]))
    return found


def totals(found):
    total = {}
    for first, second, value in found.values():
        for net in (first, second):
            total[net] = total.get(net, 0.0) + value
    return total


@pytest.fixture
def lumped(tmp_path):
    target = tmp_path / "out.spice"
    result = run(CASE, target)
    assert result.returncode == 0, result.stderr
    return capacitors(target)


def test_every_net_keeps_its_total_capacitance(lumped):
    before, after = totals(capacitors(CASE)), totals(lumped)
    for net in before.keys() - {"vss"}:
        assert after[net] == pytest.approx(before[net], rel=1e-6)


def test_small_couplings_between_signal_nets_go_to_vss(lumped):
    couplings = [(first, second) for first, second, _ in lumped.values() if "vss" not in (first, second)]
    assert sorted(couplings) == [("va", "ne"), ("va", "vdd"), ("vb", "pg")]


def test_couplings_to_vdd_and_from_1_ff_up_are_kept_as_they_are(lumped):
    source = capacitors(CASE)
    for name in ("Cw1", "Cw2", "Cw5", "Cw6"):
        assert lumped[name] == source[name]


def test_a_small_coupling_without_a_vss_port_fails(tmp_path):
    source = tmp_path / "portless.spice"
    source.write_text(CASE.read_text().replace("vdd vss va vb ne pg", "vdd gnd va vb ne pg"))
    assert run(source, tmp_path / "out.spice").returncode != 0


def test_an_unreadable_capacitance_fails(tmp_path):
    source = tmp_path / "unreadable.spice"
    source.write_text(CASE.read_text().replace("4.2e-16", "{cpar}"))
    assert run(source, tmp_path / "out.spice").returncode != 0


def test_a_subcircuit_without_ends_fails(tmp_path):
    source = tmp_path / "open.spice"
    source.write_text(CASE.read_text().replace(".ends sorva_bgr\n", ""))
    assert run(source, tmp_path / "out.spice").returncode != 0
