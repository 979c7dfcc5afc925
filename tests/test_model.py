import importlib.util
import math
import shutil

import numpy as np
import pytest

from tests.conftest import ROOT

SPEC = importlib.util.spec_from_file_location("model", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)

KNOWN = {"vbe_27": 0.59, "vg0": 1.15, "eta": 3.2, "ratio": 8.0, "ideality": 1.02, "ideality_tc": 1e-4,
         "r1": 130e3, "r1_tc1": -1.9e-3, "r1_tc2": 2e-6, "r2": 1.1e6, "r2_tc1": -2.1e-3, "r2_tc2": 3e-6,
         "r3": 600e3, "r3_tc1": -2.3e-3, "r3_tc2": 2e-6, "unit": 2e3, "unit_tc1": 1.2e-4, "unit_tc2": 2e-7,
         "half": 1e3, "half_tc1": 1.5e-4, "half_tc2": 0.0, "amplifier_offset": 1e-4, "offset": -2e-4}

# (0.6 / 1e6 + VT ln 8 / 1e5) times 529 kOhm at code 14 and 527 kOhm at code 13, at 27 C
SIMPLE = dict(KNOWN, vbe_27=0.6, vg0=1.2, eta=3.0, ideality=1.0, ideality_tc=0.0, amplifier_offset=0.0, offset=0.0,
              r1=100e3, r2=1e6, r3=500e3, unit=2e3, half=1e3,
              **{name: 0.0 for name in ("r1_tc1", "r1_tc2", "r2_tc1", "r2_tc2", "r3_tc1", "r3_tc2",
                                        "unit_tc1", "unit_tc2", "half_tc1", "half_tc2")})
SIMPLE_VREF_14 = 0.6019205
SIMPLE_VREF_13 = 0.5996448
# vbe falls to 0.4677003 V at 85 C, so VREF at code 13 falls to 0.5846949 V
SIMPLE_VREF_13_85 = 0.5846949


def resistor(parameters, name, celsius):
    delta = celsius - 27.0
    return parameters[name] * (1 + parameters[f"{name}_tc1"] * delta + parameters[f"{name}_tc2"] * delta ** 2)


def measured_from(parameters):
    """Block simulation results that a core with these parameters would give."""
    celsius = np.array(model.FIT_TEMPERATURES)
    kelvin = celsius + model.ZERO_CELSIUS
    vt = model.thermal_voltage(celsius)
    p = parameters
    va = p["vg0"] - (p["vg0"] - p["vbe_27"]) * kelvin / model.T0 - p["eta"] * vt * np.log(kelvin / model.T0)
    ideality = p["ideality"] * (1 + p["ideality_tc"] * (celsius - 27.0))
    ne = va - ideality * vt * math.log(p["ratio"])
    vb = va + p["amplifier_offset"]
    current = vb / resistor(p, "r2", celsius) + (vb - ne) / resistor(p, "r1", celsius)
    r3, unit, half = (resistor(p, name, celsius) for name in ("r3", "unit", "half"))
    centre = r3 + 14 * unit + half
    return {"ready": np.ones(3), "va": va, "vb": vb, "ne": ne, "vref": current * centre,
            "r2": resistor(p, "r2", celsius), "rout_0": r3 + half, "rout_31": r3 + 31 * unit + half,
            "rout_short": r3, "rout_centre": centre}


def log_of(values):
    return "\n".join(f"{name} = " + " ".join(f"{v:.9e}" for v in numbers) for name, numbers in values.items()) + "\n"


# fit

def test_fit_recovers_every_parameter():
    fitted = model.fit(measured_from(KNOWN), KNOWN["offset"], KNOWN["ratio"])
    for name in model.PARAMETERS:
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-6, abs=1e-12), name


def test_fit_sees_a_doubled_r1_and_a_reversed_offset():
    fitted = model.fit(measured_from(dict(KNOWN, r1=2 * KNOWN["r1"], amplifier_offset=-1e-4)), 0.0, 8.0)
    assert fitted["r1"] == pytest.approx(260e3, rel=1e-6)
    assert fitted["amplifier_offset"] == pytest.approx(-1e-4, rel=1e-6)


def test_fit_refuses_a_negative_resistor():
    measured = measured_from(KNOWN)
    measured["rout_31"] = measured["rout_0"] - 1.0
    with pytest.raises(ValueError, match="unit"):
        model.fit(measured, 0.0, 8.0)


# block simulation output

def test_parse_blocks_reads_each_vector():
    measured = measured_from(KNOWN)
    parsed = model.parse_blocks(log_of(measured), model.CORE_MEASURED)
    assert parsed["va"] == pytest.approx(measured["va"], rel=1e-9)


@pytest.mark.parametrize("damage", ["missing", "short", "garbled", "nan", "twice"])
def test_parse_blocks_fails_on_a_damaged_log(damage):
    text = log_of(measured_from(KNOWN))
    line = next(line for line in text.splitlines() if line.startswith("ne = "))
    damaged = {"missing": text.replace(line + "\n", ""),
               "short": text.replace(line, line.rsplit(" ", 1)[0]),
               "garbled": text.replace(line, "ne = 0.5 0.4 volts"),
               "nan": text.replace(line, "ne = 0.5 nan 0.4"),
               "twice": text + line + "\n"}[damage]
    with pytest.raises(ValueError):
        model.parse_blocks(damaged, model.CORE_MEASURED)


def test_parse_offset():
    assert model.parse_offset("step 8\noffset_mv = -0.25\n") == pytest.approx(-0.25e-3)
    with pytest.raises(ValueError):
        model.parse_offset("no offset: every decision went one way\n")


# netlist

def test_emitter_ratio_counts_diodes_on_each_node():
    netlist = "\n".join(["XQ1_1 va va vss vss npn13G2 Nx=1"] * 2 + ["X9 xcore_ne xcore_ne vss vss npn13g2 nx=1"] * 16
                        + ["XQD col va vss vss npn13G2 Nx=1", "X3 d d vss vss npn13g2 nx=1"])
    assert model.emitter_ratio(netlist) == 8.0
    with pytest.raises(ValueError):
        model.emitter_ratio("XQ1_1 va va vss vss npn13G2 Nx=1\n")


# model run in icarus

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is installed by CI")


@needs_icarus
def test_model_gives_the_hand_computed_vref(tmp_path):
    code, trimmed, sweep = model.run_model(SIMPLE, tmp_path)

    # code 14 is 1.92 mV above the target and code 13 0.36 mV below, so the trim rounds to 13
    assert code == 13
    assert trimmed == pytest.approx(SIMPLE_VREF_13, abs=2e-7)
    assert sweep[-1] == pytest.approx(SIMPLE_VREF_13_85, abs=2e-7)


@needs_icarus
def test_model_stops_without_a_parameter(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "PARAMETERS", tuple(name for name in model.PARAMETERS if name != "offset"))
    with pytest.raises(RuntimeError, match="no \\+offset"):
        model.run_model(SIMPLE, tmp_path)


def test_plusargs_need_every_parameter():
    with pytest.raises(KeyError):
        model.plusargs({name: value for name, value in SIMPLE.items() if name != "r1"})


def test_parse_model_fails_on_a_short_sweep():
    text = "code = 14\ntrimmed = 0.6\n" + "".join(f"vref {t} = 0.6\n" for t in range(0, 85, 5))
    with pytest.raises(ValueError):
        model.parse_model(text)
    assert model.parse_model(text + "vref 85 = 0.601\n")[2][-1] == 0.601


# comparison

@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_in_either_direction(order):
    transistor = [0.600, 0.601, 0.602]
    model_sweep = [0.600, 0.601 + order * 0.0015, 0.6021]
    assert model.largest_difference(model_sweep, transistor) == pytest.approx(0.0015)
    assert model.largest_difference(transistor, model_sweep) == pytest.approx(0.0015)


def test_largest_difference_needs_equal_sweeps():
    with pytest.raises(ValueError):
        model.largest_difference([0.6], [0.6, 0.6])
