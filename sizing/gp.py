import math

import numpy as np
from scipy.optimize import minimize


class Mono:
    """c * prod(var^a) with the fitted models it contains (model -> exponent)."""

    def __init__(self, c=1.0, exps=None, models=None, logc=None):
        self.logc = math.log(c) if logc is None else logc
        self.exps = dict(exps or {})
        self.models = dict(models or {})

    def __mul__(self, other):
        if isinstance(other, Posy):
            return other * self
        if not isinstance(other, Mono):
            other = Mono(other)
        exps = dict(self.exps)
        for k, v in other.exps.items():
            exps[k] = exps.get(k, 0.0) + v
        models = dict(self.models)
        for k, v in other.models.items():
            models[k] = models.get(k, 0.0) + v
        return Mono(exps=exps, models=models, logc=self.logc + other.logc)

    __rmul__ = __mul__

    def __truediv__(self, other):
        if not isinstance(other, Mono):
            other = Mono(other)
        return self * other ** -1

    def __rtruediv__(self, other):
        return Mono(other) * self ** -1

    def __pow__(self, power):
        return Mono(exps={k: v * power for k, v in self.exps.items()},
                    models={k: v * power for k, v in self.models.items()},
                    logc=self.logc * power)

    def __add__(self, other):
        return Posy([self]) + other

    __radd__ = __add__

    def log_value(self, point):
        return self.logc + sum(v * point[k] for k, v in self.exps.items())

    def value(self, point):
        return math.exp(self.log_value(point))


class Posy:
    def __init__(self, terms):
        self.terms = list(terms)

    def __add__(self, other):
        if isinstance(other, Mono):
            return Posy(self.terms + [other])
        if isinstance(other, Posy):
            return Posy(self.terms + other.terms)
        return Posy(self.terms + [Mono(other)])

    __radd__ = __add__

    def __mul__(self, other):
        if isinstance(other, Posy):
            return Posy([a * b for a in self.terms for b in other.terms])
        return Posy([t * other for t in self.terms])

    __rmul__ = __mul__

    def __truediv__(self, other):
        if not isinstance(other, Mono):
            other = Mono(other)
        return Posy([t / other for t in self.terms])

    def value(self, point):
        return sum(t.value(point) for t in self.terms)


def as_posy(expression):
    return expression if isinstance(expression, Posy) else Posy([expression])


def condense(expression, point):
    """Monomial lower bound of a posynomial that touches it at `point` (arithmetic-geometric mean)."""
    terms = as_posy(expression).terms
    values = np.array([t.value(point) for t in terms])
    weights = values / values.sum()
    result = Mono(1.0)
    for weight, term in zip(weights, terms):
        if weight > 0:
            result = result * (term / float(weight)) ** float(weight)
    return result


class Constraint:
    def __init__(self, name, expression, relax=0.0, kind="internal"):
        self.name = name
        self.expression = as_posy(expression)
        self.relax = relax
        self.kind = kind


class Problem:
    """Geometric program in log variables: minimise a posynomial with posynomial <= 1 and monomial == 1."""

    def __init__(self, variables, bounds):
        self.variables = list(variables)
        self.index = {name: k for k, name in enumerate(self.variables)}
        self.bounds = [(math.log(bounds[v][0]), math.log(bounds[v][1])) for v in self.variables]
        self.objective = None
        self.constraints = []
        self.equalities = []

    def minimise(self, expression):
        self.objective = as_posy(expression)

    def require(self, name, expression, relax=0.0, kind="internal"):
        self.constraints.append(Constraint(name, expression, relax, kind))

    def equal(self, name, mono):
        self.equalities.append((name, mono))

    def _arrays(self, posy, kappa):
        count = len(posy.terms)
        logc = np.empty(count)
        matrix = np.zeros((count, len(self.variables)))
        for row, term in enumerate(posy.terms):
            widening = sum(abs(e) * kappa.get(m, 0.0) for m, e in term.models.items())
            logc[row] = term.logc + widening
            for name, exponent in term.exps.items():
                matrix[row, self.index[name]] += exponent
        return logc, matrix

    def compile(self, kappa):
        objective = self._arrays(self.objective, {})
        inequalities = [(c, *self._arrays(c.expression, kappa)) for c in self.constraints]
        equalities = [self._arrays(Posy([m]), {}) for _, m in self.equalities]
        return objective, inequalities, equalities

    def point(self, x):
        return {name: float(x[k]) for k, name in enumerate(self.variables)}


def _lse(logc, matrix, x):
    z = logc + matrix @ x
    top = z.max()
    weights = np.exp(z - top)
    total = weights.sum()
    return top + math.log(total), (weights / total) @ matrix


class Solution:
    def __init__(self, problem, x, success, message, slack=0.0):
        self.problem = problem
        self.x = x
        self.success = success
        self.message = message
        self.slack = slack
        self.values = {name: math.exp(x[k]) for k, name in enumerate(problem.variables)}
        self.log_point = problem.point(x)


def _run(problem, kappa, relax_log, x0, slack_mode):
    """slack_mode None: minimise the objective; 'relax': minimise t with internal targets loosened by
    exp(weight * t); 'phase1': minimise t with every constraint loosened by exp(t)."""
    objective, inequalities, equalities = problem.compile(kappa)
    n = len(problem.variables)
    use_slack = slack_mode is not None

    def split(z):
        return (z[:n], z[n]) if use_slack else (z, 0.0)

    def weight(constraint):
        if slack_mode == "phase1":
            return 1.0
        if slack_mode == "relax":
            return constraint.relax
        return 0.0

    def fun(z):
        x, t = split(z)
        if use_slack:
            grad = np.zeros(n + 1)
            grad[n] = 1.0
            return t, grad
        value, grad = _lse(*objective, x)
        return value, grad

    def ineq(z):
        x, t = split(z)
        out = np.empty(len(inequalities))
        for k, (constraint, logc, matrix) in enumerate(inequalities):
            value, _ = _lse(logc, matrix, x)
            out[k] = weight(constraint) * t + (0.0 if use_slack else constraint.relax * relax_log) - value
        return out

    def ineq_jac(z):
        x, t = split(z)
        jac = np.zeros((len(inequalities), n + (1 if use_slack else 0)))
        for k, (constraint, logc, matrix) in enumerate(inequalities):
            _, grad = _lse(logc, matrix, x)
            jac[k, :n] = -grad
            if use_slack:
                jac[k, n] = weight(constraint)
        return jac

    eq_matrix = np.array([m[1][0] for m in equalities]) if equalities else np.zeros((0, n))
    eq_offset = np.array([m[0][0] for m in equalities]) if equalities else np.zeros(0)

    def eq(z):
        x, _ = split(z)
        return eq_offset + eq_matrix @ x

    def eq_jac(z):
        jac = np.zeros((len(equalities), n + (1 if use_slack else 0)))
        jac[:, :n] = eq_matrix
        return jac

    bounds = list(problem.bounds)
    start = np.array(x0, dtype=float)
    if use_slack:
        bounds.append((0.0, 20.0) if slack_mode == "relax" else (-5.0, 20.0))
        start = np.append(start, max(0.0, -ineq(np.append(start, 0.0)).min()) + 0.1)
    constraints = [{"type": "ineq", "fun": ineq, "jac": ineq_jac}]
    if equalities:
        constraints.append({"type": "eq", "fun": eq, "jac": eq_jac})
    result = minimize(fun, start, jac=True, method="SLSQP", bounds=bounds, constraints=constraints,
                      options={"maxiter": 500, "ftol": 1e-10})
    z = result.x
    feasible = ineq(z).min() >= -1e-6 and (not equalities or np.abs(eq(z)).max() <= 1e-6)
    x, t = split(z)
    return Solution(problem, x, bool(result.success and feasible), result.message, float(t))


def solve(problem, kappa, x0, relax_log=0.0):
    """Robust GP: each model term is widened by exp(|exponent| * k) in its unfavourable direction."""
    best = None
    for start in (x0, _centre(problem)):
        solution = _run(problem, kappa, relax_log, start, None)
        if solution.success:
            return solution
        best = best or solution
    return best


def feasibility(problem, kappa, x0):
    """Phase one: the smallest common log slack that makes every constraint hold."""
    return _run(problem, kappa, 0.0, x0, "phase1")


def least_relaxation(problem, kappa, x0):
    """Smallest t for which internal targets loosened by exp(weight * t) admit a solution."""
    return _run(problem, kappa, 0.0, x0, "relax")


def _centre(problem):
    return np.array([(low + high) / 2 for low, high in problem.bounds])
