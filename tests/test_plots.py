import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"


@pytest.fixture(scope="module")
def plots():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_printed_reads_the_echoed_figure(plots):
    log = (CASES / "line_tt.log").read_text()

    assert plots.printed(log, "slope_mv_v") == pytest.approx(1.14722, rel=1e-9)
    assert plots.printed(log, "line_mv") == pytest.approx(0.2065, rel=1e-9)


def test_printed_keeps_the_sign(plots):
    assert plots.printed("slope_mv_v = -3.35\n", "slope_mv_v") == pytest.approx(-3.35, rel=1e-12)


def test_printed_skips_the_measure_lines(plots):
    # meas pads its own lines, which carry no alive check
    with pytest.raises(ValueError):
        plots.printed((CASES / "line_tt.log").read_text(), "vref_low")


def test_printed_fails_on_a_dead_circuit(plots):
    with pytest.raises(ValueError):
        plots.printed((CASES / "line_dead.log").read_text(), "slope_mv_v")


@pytest.mark.parametrize("text", ["slope_mv_v = nan\n", "slope_mv_v = inf\n", "slope_mv_v = 1.1.4\n",
                                  "slope_mv_v = \n", "slope_mv_v = 1.1\nslope_mv_v = 1.2\n", ""])
def test_printed_fails_on_garbled_output(plots, text):
    with pytest.raises(ValueError):
        plots.printed(text, "slope_mv_v")


def test_printed_takes_no_longer_name(plots):
    with pytest.raises(ValueError):
        plots.printed("psrr_1k_db_fast = 50\n", "psrr_1k_db")
