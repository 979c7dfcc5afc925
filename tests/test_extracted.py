import subprocess
import sys

from tests.conftest import ROOT

SCRIPT = ROOT / "layout" / "extracted.py"
CASE = ROOT / "tests" / "cases" / "extracted" / "core.spice"


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)


def test_every_npn_gets_selft_off_and_nothing_else_changes(tmp_path):
    target = tmp_path / "out.spice"
    assert run(CASE, target).returncode == 0
    before, after = CASE.read_text().splitlines(), target.read_text().splitlines()
    assert len(before) == len(after)
    for old, new in zip(before, after):
        if " npn13g2 " in old:
            assert new == old + " selft=0"
        else:
            assert new == old


def test_missing_extraction_fails(tmp_path):
    result = run(tmp_path / "none.spice", tmp_path / "out.spice")
    assert result.returncode != 0 and not (tmp_path / "out.spice").exists()


def test_extraction_without_npn_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt sorva_bgr vdd vss\n.ends sorva_bgr\n")
    assert run(source, tmp_path / "out.spice").returncode != 0


def test_selft_already_set_fails(tmp_path):
    source = tmp_path / "twice.spice"
    source.write_text(CASE.read_text().replace("X0 va va vss vss npn13g2 nx=1", "X0 va va vss vss npn13g2 nx=1 selft=0"))
    assert run(source, tmp_path / "out.spice").returncode != 0
