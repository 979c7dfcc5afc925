import subprocess
import sys

import klayout.db as db
import pytest

from tests.conftest import ROOT

ACTIV, CONT, NSD, PSD, NWELL = (1, 0), (6, 0), (7, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for spec, box in shapes:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), str(path)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures


def n_plus(x, y, implant=True):
    shapes = [(ACTIV, (x, y, x + 1, y + 1))]
    return shapes + [(NSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))] if implant else shapes


def tie(x, y, contact=True):
    shapes = [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]
    return shapes + [(CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))] if contact else shapes


# latch-up, LU.b

@pytest.mark.parametrize("gap, expected", [(18.9, 19.9), (19.1, 20.1)])
def test_lu_b_distance_from_far_side(tmp_path, gap, expected):
    code, figures = run(write(tmp_path / "a.gds", n_plus(0, 0) + tie(1 + gap, 0)))
    assert code == 0
    assert figures["lu_b_max_um"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("far_first", [True, False])
def test_lu_b_takes_the_worst_area(tmp_path, far_first):
    near = n_plus(0, 0) + tie(19.9, 0)
    far = n_plus(0, 50) + tie(20.1, 50)
    code, figures = run(write(tmp_path / "b.gds", far + near if far_first else near + far))
    assert code == 0
    assert figures["lu_b_max_um"] == pytest.approx(20.1, abs=0.01)


def test_lu_b_active_without_implant_is_n_plus(tmp_path):
    code, figures = run(write(tmp_path / "c.gds", n_plus(0, 0, implant=False) + tie(21, 0)))
    assert code == 0
    assert figures["lu_b_max_um"] == pytest.approx(21.0, abs=0.01)


def test_lu_b_ignores_active_in_a_well(tmp_path):
    shapes = n_plus(0, 0) + tie(2, 0) + n_plus(0, 40) + [(NWELL, (-1, 39, 2, 42))] + n_plus(100, 100)
    shapes = shapes[:-2] + [(PSD, (99, 99, 102, 102))] + [(ACTIV, (100, 100, 101, 101))]
    code, figures = run(write(tmp_path / "d.gds", shapes))
    assert code == 0
    assert figures["lu_b_max_um"] == pytest.approx(2.0, abs=0.01)


def test_lu_b_needs_contacts_in_the_tie(tmp_path):
    shapes = n_plus(0, 0) + tie(2, 0, contact=False) + tie(25, 0)
    code, figures = run(write(tmp_path / "e.gds", shapes))
    assert code == 0
    assert figures["lu_b_max_um"] == pytest.approx(25.0, abs=0.01)


def test_lu_b_without_any_tie_fails(tmp_path):
    code, _ = run(write(tmp_path / "f.gds", n_plus(0, 0)))
    assert code != 0


# wide-line spacing

def parallel(spec, width, space, run=5.0, neighbour=0.3):
    return [(spec, (0, 0, run, width)), (spec, (0, width + space, run, width + space + neighbour))]


@pytest.mark.parametrize("shapes, violations", [
    (parallel(METAL1, 0.31, 0.225), 0),
    (parallel(METAL1, 0.31, 0.215), 1),
    (parallel(METAL1, 0.30, 0.19), 0),
    (parallel(METAL1, 0.31, 0.19, run=0.9), 0),
    (parallel(METAL3, 0.40, 0.245), 0),
    (parallel(METAL3, 0.40, 0.235), 1),
    (parallel(METAL2, 10.5, 0.61, run=20), 0),
    (parallel(METAL2, 10.5, 0.59, run=20), 1),
    (parallel(METAL2, 10.5, 0.59, run=9.5), 0),
    (parallel(TOPMETAL2, 5.5, 5.05, run=60, neighbour=2), 0),
    (parallel(TOPMETAL2, 5.5, 4.95, run=60, neighbour=2), 1),
])
def test_wide_spacing(tmp_path, shapes, violations):
    code, figures = run(write(tmp_path / "w.gds", shapes + tie(-30, -30)))
    assert code == 0
    assert (figures["wide_space_violations"] > 0) == bool(violations)


# unreadable input

def test_missing_gds_fails(tmp_path):
    code, figures = run(tmp_path / "missing.gds")
    assert code != 0 and not figures


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    code, figures = run(path)
    assert code != 0 and not figures


def test_truncated_gds_fails(tmp_path):
    path = write(tmp_path / "whole.gds", n_plus(0, 0) + tie(5, 0))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:100])
    code, figures = run(cut)
    assert code != 0 and not figures


# the netlist of the same cell

def test_netlist_of_the_same_cell_passes(tmp_path):
    gds = write(tmp_path / "n.gds", n_plus(0, 0) + tie(5, 0))
    netlist = tmp_path / "top.spice"
    netlist.write_text(".subckt top a b\n.ends top\n")
    result = subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), str(gds), "--netlist", str(netlist)],
                            capture_output=True, text=True)
    assert result.returncode == 0 and "lu_b_max_um = " in result.stdout


@pytest.mark.parametrize("text", [".subckt other a b\n.ends other\n", None])
def test_netlist_of_another_cell_fails(tmp_path, text):
    gds = write(tmp_path / "n.gds", n_plus(0, 0) + tie(5, 0))
    netlist = tmp_path / "other.spice"
    if text is not None:
        netlist.write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), str(gds), "--netlist", str(netlist)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and " = " not in result.stdout


@pytest.mark.parametrize("space, violations", [(0.245, 0), (0.235, 1)])
def test_wide_spacing_with_the_narrow_line_below(tmp_path, space, violations):
    shapes = [(METAL2, (0, 0, 5, 0.3)), (METAL2, (0, 0.3 + space, 5, 0.3 + space + 0.4))]
    code, figures = run(write(tmp_path / "v.gds", shapes + tie(-30, -30)))
    assert code == 0
    assert (figures["wide_space_violations"] > 0) == bool(violations)
