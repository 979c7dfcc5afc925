import numpy as np

INPUTS = ("w", "l", "id")
KINDS = ("gm", "gds", "vgs", "vdsat", "cgg")
HOLDOUT = 0.25
SEED = 1


class Monomial:
    """Fitted monomial y = exp(logc) * w^a * l^b * id^c with its log-space residuals."""

    def __init__(self, logc, exponents, residuals, heldout):
        self.logc = float(logc)
        self.exponents = np.asarray(exponents, dtype=float)
        self.residuals = np.asarray(residuals, dtype=float)
        self.heldout = np.asarray(heldout, dtype=float)

    def __call__(self, w, l, current):
        x = np.log(np.array([w, l, current], dtype=float))
        return float(np.exp(self.logc + self.exponents @ x))

    def quantile(self, coverage):
        """Half-width k of the log-error interval [-k, k] that holds `coverage` of the fit points."""
        if coverage <= 0:
            return 0.0
        return float(np.quantile(np.abs(self.residuals), min(coverage, 1.0), method="higher"))

    def coverage(self, k, heldout=True):
        errors = self.heldout if heldout else self.residuals
        return float(np.mean(np.abs(errors) <= k + 1e-15))

    def statistics(self, levels):
        fitted = np.abs(self.residuals)
        report = {
            "coefficient": float(np.exp(self.logc)),
            "exponents": dict(zip(("w", "l", "id"), map(float, self.exponents))),
            "points_fit": int(fitted.size),
            "points_heldout": int(self.heldout.size),
            "rms_log_error": float(np.sqrt(np.mean(self.residuals ** 2))),
            "max_log_error": float(fitted.max()),
            "bias_log_error": float(np.mean(self.residuals)),
            "sets": [],
        }
        for level in levels:
            k = self.quantile(level)
            report["sets"].append({
                "stated": level, "k": k,
                "covered_fit": self.coverage(k, heldout=False),
                "covered_heldout": self.coverage(k)})
        return report


def fit_monomial(inputs, values, fit_mask=None):
    """Least-squares fit of log(values) on the logs of the columns of `inputs`."""
    inputs = np.asarray(inputs, dtype=float)
    values = np.asarray(values, dtype=float)
    if inputs.ndim != 2 or inputs.shape[0] != values.size:
        raise ValueError("inputs and values do not line up")
    if np.any(inputs <= 0) or np.any(values <= 0):
        raise ValueError("monomial fit needs positive data")
    if fit_mask is None:
        fit_mask = np.ones(values.size, dtype=bool)
    design = np.column_stack([np.ones(values.size), np.log(inputs)])
    target = np.log(values)
    if fit_mask.sum() < design.shape[1] + 2:
        raise ValueError("too few points for a monomial fit")
    solution, *_ = np.linalg.lstsq(design[fit_mask], target[fit_mask], rcond=None)
    residuals = target - design @ solution
    return Monomial(solution[0], solution[1:], residuals[fit_mask], residuals[~fit_mask])


def holdout_mask(count, seed=SEED, fraction=HOLDOUT):
    rng = np.random.default_rng(seed)
    return rng.random(count) >= fraction


def select(arrays, box):
    """Rows inside a box of w, l, id and vds limits (each a (low, high) pair)."""
    keep = np.ones(arrays["id"].size, dtype=bool)
    for name, (low, high) in box.items():
        keep &= (arrays[name] >= low * (1 - 1e-4)) & (arrays[name] <= high * (1 + 1e-4))
    return keep


def fit_device(arrays, box, slow=None, seed=SEED):
    """Fits every kind for one device range; vgs comes from the slow-corner sweep when given."""
    keep = select(arrays, box) & (arrays["vgs"] > 0.02)
    if keep.sum() < 12:
        raise ValueError(f"only {keep.sum()} sweep points inside {box}")
    inputs = np.column_stack([arrays[name][keep] for name in INPUTS])
    mask = holdout_mask(int(keep.sum()), seed)
    models = {}
    for kind in ("gm", "gds", "vdsat", "cgg"):
        models[kind] = fit_monomial(inputs, arrays[kind][keep], mask)
    models["vgs_tt"] = fit_monomial(inputs, arrays["vgs"][keep], mask)
    if slow is not None:
        keep_slow = select(slow, box) & (slow["vgs"] > 0.02)
        if keep_slow.sum() < 12:
            raise ValueError(f"only {keep_slow.sum()} slow-corner points inside {box}")
        inputs_slow = np.column_stack([slow[name][keep_slow] for name in INPUTS])
        models["vgs"] = fit_monomial(inputs_slow, slow["vgs"][keep_slow],
                                     holdout_mask(int(keep_slow.sum()), seed + 1))
    return models
