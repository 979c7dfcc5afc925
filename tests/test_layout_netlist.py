import shutil
import subprocess
import sys

import pytest

from tests.conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
from netlist import Device, Netlist, NetlistError, length, parallel, series, size

CASE = ROOT / "tests" / "cases" / "layout_netlist" / "top.spice"


def case():
    return Netlist(CASE, "top", prefixes={"Xload": "l_"})


def unit(name, first, second, model="rppd", w=1.0, l=7.5):
    return Device(name, (first, second, "vss"), model, w, l)


# reader

def test_lengths_are_read_in_um():
    assert length("2.85u") == 2.85
    assert length("130n") == pytest.approx(0.13)
    assert length("2um") == 2.0
    with pytest.raises(NetlistError):
        length("w")


def test_sizes_nodes_and_models_are_read():
    devices = case().devices

    assert devices["XM1"].nodes == ("mid", "in", "vss", "vss")
    assert devices["XM1"].model == "sg13_lv_nmos"
    assert (devices["XM1"].w, devices["XM1"].l, devices["XM1"].ng) == (2.5, 0.13, 2)
    assert devices["XR_2"].l == 7.5
    assert (devices["XC1"].model, devices["XC1"].w, devices["XC1"].l) == ("cap_cmim", 5.0, 5.0)


def test_ports_are_mapped_and_inner_nets_prefixed():
    netlist = case()

    assert netlist.ports == ["vdd", "vss", "in", "out"]
    assert netlist.devices["XM2"].nodes == ("out", "mid", "l_x", "vdd")
    assert netlist.devices["XR_1"].nodes == ("in", "a", "vss")


def test_an_element_that_is_not_a_subcircuit_call_is_kept():
    assert case().devices["R9"].nodes == ("l_x", "vdd")


def test_a_device_name_twice_stops(tmp_path):
    (tmp_path / "twice.spice").write_text(".subckt top a b\nXM1 a b a a sg13_lv_nmos w=1u l=1u\n"
                                          "XM1 b a b b sg13_lv_nmos w=1u l=1u\n.ends top\n")
    with pytest.raises(NetlistError, match="XM1"):
        Netlist(tmp_path / "twice.spice", "top")


# unit strings

def test_units_come_in_number_order_and_run_in_series():
    units = case().units("XR")

    assert [unit.name for unit in units] == ["XR_1", "XR_2", "XR_10"]
    assert series(units) == ("in", "mid")


def test_a_break_in_a_string_stops():
    with pytest.raises(NetlistError, match="XR_2"):
        series([unit("XR_1", "top", "a"), unit("XR_2", "b", "bottom")])


def test_parallel_units_share_their_ends():
    assert parallel(case().units("XH")) == ("mid", "vss")
    with pytest.raises(NetlistError):
        parallel([unit("XH_1", "a", "vss"), unit("XH_2", "b", "vss")])


def test_units_of_one_model_share_one_size():
    units = [unit("XR_1", "a", "b"), unit("XR_2", "b", "c", model="rhigh", w=2.0, l=35.0)]

    assert size(units, "rppd") == (1.0, 7.5)
    with pytest.raises(NetlistError, match="rppd"):
        size(units + [unit("XR_3", "c", "d", l=8.0)], "rppd")


# placement against the netlists, both ways

def place_all(netlist):
    netlist.units("XR")
    netlist.units("XH")
    for name in ("XM1", "XM2", "XC1", "R9"):
        netlist.device(name)


def test_every_device_placed_passes():
    netlist = case()
    place_all(netlist)

    netlist.check()


def test_a_device_left_unplaced_stops():
    netlist = case()
    netlist.units("XR")
    for name in ("XM1", "XM2", "XC1", "R9"):
        netlist.device(name)

    with pytest.raises(NetlistError, match="not placed: XH_1, XH_2"):
        netlist.check()


def test_a_placed_name_missing_from_the_netlists_stops():
    netlist = case()

    with pytest.raises(NetlistError, match="XM3"):
        netlist.device("XM3")
    with pytest.raises(NetlistError, match="XQ1"):
        netlist.units("XQ1")


def test_schematic_of_the_core_reads_as_drawn():
    netlist = Netlist(ROOT / "netlist" / "sorva_bgr.spice", "sorva_bgr", prefixes={"Xamp": "a_"})
    devices = netlist.devices

    assert netlist.ports[:4] == ["vdd", "vss", "ea_out", "pg"]
    assert devices["XM1"].nodes == ("a_x", "vb", "a_tail", "vss")
    assert devices["XC1"].nodes == ("a_cz", "ea_out")
    assert series(netlist.units("XR2A")) == ("va", "vss")
    assert len(netlist.units("XQ1")) == 16
    assert parallel(netlist.units("XRH")) == ("nh", "vss")


# the drawing script, run on a copy of the tree with one netlist changed

def run_layout(tmp_path, edit):
    for folder, pattern in (("layout", "*.py"), ("netlist", "*.spice")):
        (tmp_path / folder).mkdir()
        for path in (ROOT / folder).glob(pattern):
            shutil.copy(path, tmp_path / folder / path.name)
    amplifier = tmp_path / "netlist" / "sorva_amp.spice"
    amplifier.write_text(edit(amplifier.read_text()))
    if not shutil.which("klayout"):
        pytest.fail("klayout is not installed, so the drawing script cannot run")
    return subprocess.run(["klayout", "-zz", "-r", "layout/sorva_bgr.py"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)


def test_a_new_amplifier_device_stops_the_drawing(tmp_path):
    extra = "XMSPARE x nb vss vss sg13_lv_nmos w=1u l=1u ng=1\n.ends sorva_amp"
    result = run_layout(tmp_path, lambda text: text.replace(".ends sorva_amp", extra))

    assert result.returncode != 0
    assert "not placed: XMSPARE" in result.stdout + result.stderr
    assert not (tmp_path / "build").exists()


def test_an_amplifier_device_dropped_from_the_netlist_stops_the_drawing(tmp_path):
    result = run_layout(tmp_path, lambda text: text.replace("XM20 pdb pd vss", "* XM20 pdb pd vss"))

    assert result.returncode != 0
    assert "XM20 is placed, but the netlists have no such device" in result.stdout + result.stderr
