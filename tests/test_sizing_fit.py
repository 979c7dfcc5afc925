import math
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import betabinom

from sizing import flow
from sizing.fit import INPUTS, Monomial, fit_device, fit_monomial, holdout_mask, select
from sizing.sweep import as_arrays, read_table

CASE = Path(__file__).parent / "cases" / "sizing_nmos_tt.csv"
COEFFICIENT = 3.2
EXPONENTS = (0.7, -0.4, 0.9)
LEVELS = sorted(set(flow.COVERAGE_STEPS) | set(flow.REPORT_LEVELS))
KINDS = ("gm", "gds", "vdsat", "cgg", "vgs")

# two-sided 3 sigma acceptance for the held-out miss count
ACCEPT = 0.0027


def grid():
    widths = np.geomspace(0.5, 32, 7)
    lengths = np.geomspace(0.5, 16, 6)
    currents = np.geomspace(0.03, 2.0, 5)
    w, l, current = (axis.ravel() for axis in np.meshgrid(widths, lengths, currents, indexing="ij"))
    return np.column_stack([w, l, current])


def known(inputs):
    return COEFFICIENT * np.prod(inputs ** np.array(EXPONENTS), axis=1)


# known monomial

def test_known_monomial_is_recovered():
    inputs = grid()
    model = fit_monomial(inputs, known(inputs))

    assert math.exp(model.logc) == pytest.approx(COEFFICIENT, rel=1e-6)
    assert np.allclose(model.exponents, EXPONENTS, rtol=0, atol=1e-6)
    assert np.abs(model.residuals).max() < 1e-9
    assert model(2.0, 0.5, 0.1) == pytest.approx(COEFFICIENT * 2.0 ** 0.7 * 0.5 ** -0.4 * 0.1 ** 0.9, rel=1e-9)


def test_known_monomial_keeps_its_exponent_names():
    inputs = grid()
    values = known(inputs)
    arrays = {"w": inputs[:, 0], "l": inputs[:, 1], "id": inputs[:, 2],
              "vds": np.full(len(values), 0.4), "vgs": np.full(len(values), 0.5)}
    for kind in ("gm", "gds", "vdsat", "cgg"):
        arrays[kind] = values
    box = {"w": (0.5, 32), "l": (0.5, 16), "id": (0.03, 2.0), "vds": (0.15, 0.7)}

    report = fit_device(arrays, box)["gm"].statistics([0.5])

    assert report["coefficient"] == pytest.approx(COEFFICIENT, rel=1e-6)
    for name, exponent in zip(("w", "l", "id"), EXPONENTS):
        assert report["exponents"][name] == pytest.approx(exponent, abs=1e-6)


def test_rejects_data_that_is_not_positive():
    inputs = grid()
    values = known(inputs)
    values[3] = 0.0
    with pytest.raises(ValueError):
        fit_monomial(inputs, values)


# uncertainty sets

def test_set_is_the_stated_quantile_of_the_fit_errors():
    model = Monomial(0.0, (0.0, 0.0, 0.0), np.linspace(-1.0, 1.0, 201), ())

    assert model.quantile(0.5) == pytest.approx(0.5)
    assert model.quantile(0.9) == pytest.approx(0.9)
    for level in LEVELS:
        assert model.coverage(model.quantile(level), heldout=False) >= level
        assert model.coverage(0.5 * model.quantile(level), heldout=False) < level - 0.2


@pytest.fixture(scope="module")
def case():
    assert CASE.read_text().startswith("# written by python3 -m sizing --case-out")
    arrays = as_arrays(read_table(CASE))
    keep = select(arrays, flow.GLOBAL_BOX) & (arrays["vgs"] > 0.02)
    assert keep.sum() > 250
    inputs = np.column_stack([arrays[name][keep] for name in INPUTS])
    return arrays, keep, inputs


@pytest.mark.parametrize("kind", KINDS)
def test_sets_cover_their_fraction_of_held_out_points(case, kind):
    # A random split makes the errors exchangeable, so the count of m held-out points outside the
    # set at rank r of n fitted errors is beta-binomial(m, n + 1 - r, r), wider than binomial(m).
    arrays, keep, inputs = case
    mask = holdout_mask(int(keep.sum()), fraction=0.5)
    model = fit_monomial(inputs, arrays[kind][keep], mask)
    fitted, heldout = model.residuals.size, model.heldout.size
    assert fitted > 120 and heldout > 120

    # errors recomputed from the model, not taken from it
    predicted = np.array([model(*row) for row in inputs[~mask]])
    errors = np.abs(np.log(arrays[kind][keep][~mask] / predicted))
    assert np.allclose(errors, np.abs(model.heldout), atol=1e-9)

    for level in LEVELS:
        k = model.quantile(level)
        rank = math.ceil(level * (fitted - 1)) + 1
        spread = betabinom(heldout, fitted + 1 - rank, rank)
        low, high = spread.ppf(ACCEPT / 2), spread.ppf(1 - ACCEPT / 2)
        missed = int(np.sum(errors > k))
        assert low <= missed <= high, (
            f"{kind} set at {level}: {missed} of {heldout} held-out points outside, "
            f"expected {low:.0f} to {high:.0f}")
        assert model.coverage(k) == pytest.approx(1 - missed / heldout)


def test_report_matches_the_held_out_count(case):
    arrays, keep, _ = case
    models = fit_device(arrays, flow.GLOBAL_BOX)
    for kind, model in models.items():
        report = model.statistics(flow.REPORT_LEVELS)
        assert report["points_fit"] + report["points_heldout"] == keep.sum()
        for entry in report["sets"]:
            inside = np.mean(np.abs(model.heldout) <= entry["k"])
            assert entry["covered_heldout"] == pytest.approx(inside), kind
            assert entry["covered_fit"] >= entry["stated"], kind
