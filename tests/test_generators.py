import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_ladder_text_is_the_committed_netlist():
    ladder = load(ROOT / "netlist" / "sorva_ladder.py")

    assert ladder.ladder() == (ROOT / "netlist" / "sorva_ladder.spice").read_text()


def test_ladder_script_writes_the_committed_netlist(tmp_path):
    # the script writes beside itself, so a copy writes into the temporary folder
    script = tmp_path / "sorva_ladder.py"
    shutil.copy(ROOT / "netlist" / "sorva_ladder.py", script)

    subprocess.run([sys.executable, str(script)], cwd=tmp_path, check=True, timeout=60)

    assert (tmp_path / "sorva_ladder.spice").read_text() == (ROOT / "netlist" / "sorva_ladder.spice").read_text()


def test_leakage_script_writes_the_committed_netlist(tmp_path):
    # paths are taken from the script's own place, so a copied tree keeps the committed file untouched
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the leakage generator cannot run")
    for name in ("leakage.py", "sorva_trim.sv"):
        (tmp_path / "rtl").mkdir(exist_ok=True)
        shutil.copy(ROOT / "rtl" / name, tmp_path / "rtl" / name)
    (tmp_path / "netlist").mkdir()

    done = subprocess.run([sys.executable, str(tmp_path / "rtl" / "leakage.py")], cwd=tmp_path,
                          env=dict(os.environ, HOME=str(tmp_path)), capture_output=True, text=True, timeout=120)

    assert done.returncode == 0, done.stderr
    written = (tmp_path / "netlist" / "sorva_logic_leakage.spice").read_text()
    assert written == (ROOT / "netlist" / "sorva_logic_leakage.spice").read_text()


def test_pd_cycling_text_is_the_committed_deck():
    cycling = load(ROOT / "benches" / "pd_cycling.py")

    assert cycling.deck() == (ROOT / "benches" / "pd_cycling.spice").read_text()


def test_pd_cycling_pulses_cover_the_planned_times():
    cycling = load(ROOT / "benches" / "pd_cycling.py")
    pairs = cycling.pulses()
    off = [off for off, _ in pairs]
    on = [on for _, on in pairs[:-1]]

    assert len(pairs) == 10
    assert all(1000 <= time <= 5000000 for time in off)
    assert all(5000 <= time <= 200000 for time in on)
    assert sum(time >= 100000 for time in on) >= 3
    assert pairs[-1][1] >= 200000

    # the shortest and the longest pulse are each followed by a judged release
    assert dict(pairs[:-1]).get(1000, 0) >= 100000
    assert dict(pairs[:-1]).get(5000000, 0) >= 100000
