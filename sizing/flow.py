import argparse
import collections
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import amp, gp, oracle
from .fit import fit_device
from .kit import SimulationError, Simulator
from .sweep import Group, SweepError, as_arrays, read_table, run_sweep, write_table

GLOBAL_WIDTHS = (0.5, 1, 2, 4, 8, 16, 32)
GLOBAL_LENGTHS = (0.5, 1, 2, 4, 8, 16)
GLOBAL_BOX = {"w": (0.5, 32), "l": (0.5, 16), "id": (0.03, 2.0), "vds": (0.15, 0.7)}
GLOBAL_VDS = (0.4, (0.5, 0.875, 1.25, 1.625))
COVERAGE_STEPS = (0.8, 0.95, 0.99)
REPORT_LEVELS = (0.5, 0.8, 0.9, 0.95)
SHRINK = (2.0, 2.0, 1.6, 1.4, 1.3, 1.25)
CONDENSE_PASSES = 3
FINE_STEP = 0.002
START = {
    "w_pair": 4, "l_pair": 4, "i_half": 0.1, "w_load": 2, "l_load": 4, "w_tail": 2, "l_tail": 4,
    "w_stage": 4, "l_stage": 4, "i_stage": 0.4, "w_sink": 4, "l_sink": 4, "w_bias": 2, "l_bias": 4,
    "i_bias": 0.2, "w_mirror": 4, "l_mirror": 8, "c_miller": 1000, "r_zero": 50, "r_filter": 1,
    "c_filter": 2000,
}
POLARITIES = ("n", "p")
CORNER_NAMES = ("tt", "slow")


class Run:
    def __init__(self, build, iterations, oracle_limit, simulation_limit):
        self.build = Path(build)
        self.iterations = iterations
        self.oracle_limit = oracle_limit
        self.simulator = Simulator(self.build / "runs", simulation_limit)
        self.oracle_calls = 0
        self.gp_solves = 0
        self.log = []

    # sweeps

    def global_tables(self, saved):
        tables = {}
        if saved is not None:
            for polarity in POLARITIES:
                for corner in CORNER_NAMES:
                    path = Path(saved) / f"{polarity}_{corner}.csv"
                    tables[polarity, corner] = read_table(path)
                    check_grid(tables[polarity, corner], path)
            return tables
        group = Group("global", GLOBAL_WIDTHS, GLOBAL_LENGTHS, GLOBAL_VDS[0], GLOBAL_VDS[1])
        for polarity in POLARITIES:
            for corner in CORNER_NAMES:
                table = run_sweep(self.simulator, f"sweep_global_{polarity}_{corner}", polarity, [group], corner)
                tables[polarity, corner] = table
        return tables

    def save_tables(self, tables, folder, label):
        for (polarity, corner), table in tables.items():
            write_table(self.build / folder / f"{polarity}_{corner}.csv", table,
                        f"written by python3 -m sizing: sg13_lv_{'nmos' if polarity == 'n' else 'pmos'} "
                        f"sweep at {corner}, {label}")

    def global_fits(self, tables):
        fits, boxes = {}, {}
        shared = {}
        for polarity in POLARITIES:
            shared[polarity] = fit_device(as_arrays(tables[polarity, "tt"]), GLOBAL_BOX,
                                          as_arrays(tables[polarity, "slow"]))
        for device, polarity in amp.DEVICES.items():
            fits[device] = shared[polarity]
            boxes[device] = dict(GLOBAL_BOX)
        return fits, boxes

    def refined_fits(self, iteration, centre, vds, shrink):
        groups = {p: [] for p in POLARITIES}
        boxes = {}
        for device, polarity in amp.DEVICES.items():
            w, l, current = centre[device]
            w = min(max(w, 0.3 * shrink), 80 / shrink)
            boxes[device] = {"w": (w / shrink, w * shrink), "l": (l / shrink, l * shrink),
                             "id": (current / shrink, current * shrink),
                             "vds": (0.75 * vds[device] * 0.999, 1.25 * vds[device] * 1.001)}
            groups[polarity].append(Group(device, (w / shrink, w, w * shrink), (l / shrink, l, l * shrink),
                                          vds[device], (0.75, 1.0, 1.25)))
        tables = {}
        for polarity in POLARITIES:
            for corner in CORNER_NAMES:
                tables[polarity, corner] = run_sweep(self.simulator, f"sweep_{iteration}_{polarity}_{corner}",
                                                     polarity, groups[polarity], corner, FINE_STEP)
        self.save_tables(tables, f"sweeps/iteration_{iteration}", f"refinement {iteration}")
        fits = {}
        for device, polarity in amp.DEVICES.items():
            tt = as_arrays(tables[polarity, "tt"], device)
            slow = as_arrays(tables[polarity, "slow"], device)
            box = dict(boxes[device])
            box["vds"] = (0.0, 10.0)
            fits[device] = fit_device(tt, box, slow)
        return fits, boxes

    # optimisation

    def solve(self, fits, boxes, kappa, targets, point):
        solution = None
        relax_log = 0.0
        for _ in range(CONDENSE_PASSES):
            problem = amp.build(fits, boxes, point, targets)
            x0 = np.array([point[v] for v in problem.variables])
            self.gp_solves += 1
            solution = gp.solve(problem, kappa, x0)
            if not solution.success:
                relaxation = gp.least_relaxation(problem, kappa, x0)
                self.gp_solves += 1
                if not relaxation.success:
                    return None, problem, None
                relax_log = relaxation.slack * 1.001 + 1e-6
                solution = gp.solve(problem, kappa, relaxation.x, relax_log)
                self.gp_solves += 1
                if not solution.success:
                    return None, problem, None
            point = logs(amp.on_grid(solution.values))
        return solution, problem, relax_log

    def kappa(self, fits, problem, coverage):
        keys = {key for c in problem.constraints for t in c.expression.terms for key in t.models}
        return {key: fits[key[0]][key[1]].quantile(coverage) for key in keys}

    def check(self, label, values, targets):
        if self.oracle_calls >= self.oracle_limit:
            raise SimulationError(f"oracle limit of {self.oracle_limit} calls reached")
        self.oracle_calls += 1
        devices, mirror = amp.drawn(values)
        measured, checks = oracle.evaluate(self.simulator, f"oracle_{self.oracle_calls:02d}", devices, mirror,
                                           targets)
        feasible = all(c["ok"] for c in checks)
        failed = [c["name"] for c in checks if not c["ok"]]
        current = measured.get("idd", float("nan"))
        print(f"oracle {self.oracle_calls:2d}: {label}, {current:.3f} uA, "
              f"{'feasible' if feasible else 'fails ' + ' '.join(failed)}", file=sys.stderr)
        return {"label": label, "oracle_call": self.oracle_calls, "feasible": feasible,
                "current_ua": measured.get("idd"), "values": values, "devices": devices, "mirror": mirror,
                "measured": measured, "failed": failed, "checks": checks,
                "targets": targets}

    def iterate(self, iteration, fits, boxes, point):
        record = {"iteration": iteration, "steps": []}
        base = amp.default_targets()
        last = None
        tried = []
        for coverage in (0.0,) + COVERAGE_STEPS:
            probe_problem = amp.build(fits, boxes, point, base)
            kappa = self.kappa(fits, probe_problem, coverage)
            solution, problem, relax_log = self.solve(fits, boxes, kappa, base, point)
            step = {"coverage": coverage, "model_feasible": solution is not None}
            if solution is None:
                record["steps"].append(step)
                continue
            targets = amp.relaxed(base, problem, relax_log)
            target_relax = max(c.relax for c in problem.constraints if c.kind == "internal") * relax_log
            label = "nominal" if coverage == 0 else f"robust {coverage:.2f}"
            values = amp.on_grid(solution.values)
            point = logs(values)
            result = self.check(label, values, targets)
            result["coverage"] = coverage
            result["relax_log"] = target_relax
            x = np.array([point[name] for name in problem.variables])
            result["objective"] = float(math.exp(gp._lse(*problem.compile({})[0], x)[0]))
            step.update({"relax_log": target_relax, "oracle_call": result["oracle_call"],
                         "feasible": result["feasible"], "failed": result["failed"],
                         "current_ua": result["current_ua"]})
            record["steps"].append(step)
            self.log.append(result)
            last = result
            tried.append(result)
            if result["feasible"] and coverage > 0:
                break
        return record, last, point, tried


def logs(values):
    return {name: math.log(value) for name, value in values.items()}


def check_grid(table, path):
    """A saved global sweep must hold every device at every drain setting, each with the same gate steps."""
    counts = collections.Counter((row[1], row[2], round(row[4], 6)) for row in table)
    expected = {(w, l, round(GLOBAL_VDS[0] * factor, 6))
                for w in GLOBAL_WIDTHS for l in GLOBAL_LENGTHS for factor in GLOBAL_VDS[1]}
    if set(counts) != expected or len(set(counts.values())) != 1:
        raise SweepError(f"sweep table {path} is not the whole global grid of devices and drain settings, "
                         f"so it is truncated or from another sweep")


def centre_of(result):
    values = result["values"]
    devices = {}
    for device in amp.DEVICES:
        width, length, current = amp.device_terms(device)
        point = logs(values)
        devices[device] = (width.value(point), length.value(point), current.value(point))
    measured = result["measured"]
    vds = {
        "pair": measured.get("vds_xm1", 0.45), "load": measured.get("vds_xm3", 0.45),
        "tail": measured.get("vds_xm5", 0.3), "stage": measured.get("vds_xm6", 0.6),
        "sink": measured.get("vds_xm7", 0.6), "bias": measured.get("vds_xm8", 0.3), "mirror": 0.5,
    }
    return devices, {k: min(max(v, 0.1), 0.9) for k, v in vds.items()}


def fit_report(fits, keys):
    report = {}
    for device, kind in sorted(keys):
        report[f"{device}.{kind}"] = fits[device][kind].statistics(REPORT_LEVELS)
    return report


def summary(result):
    if result is None:
        return None
    return {
        "label": result["label"], "oracle_call": result["oracle_call"], "feasible": result["feasible"],
        "failed": result["failed"], "current_ua": result["current_ua"],
        "relax_log": result.get("relax_log"),
        "checks": result["checks"],
    }


def execute(args):
    run = Run(args.build, args.iterations, args.oracle_limit, args.simulation_limit)
    tables = run.global_tables(args.sweeps)
    run.build.mkdir(parents=True, exist_ok=True)
    run.save_tables(tables, "sweeps/global", "global range")
    if args.case_out:
        write_case(tables, args.case_out)

    fits, boxes = run.global_fits(tables)
    point = logs(START)
    history = []
    feasible = []
    global_report = None
    nominal_first = robust_first = None
    for iteration in range(args.iterations):
        record, last, point, tried = run.iterate(iteration, fits, boxes, point)
        keys = {key for c in amp.build(fits, boxes, point, amp.default_targets()).constraints
                for t in c.expression.terms for key in t.models}
        record["fits"] = fit_report(fits, keys)
        record["boxes"] = boxes
        history.append(record)
        if iteration == 0:
            global_report = record["fits"]
            first = [r for r in run.log if r["label"] == "nominal"]
            nominal_first = first[0] if first else None
            robust_first = last if last is not None and last["label"] != "nominal" else None
        if last is None:
            break
        feasible.extend(r for r in tried if r["feasible"])
        if iteration + 1 < args.iterations:
            shrink = SHRINK[min(iteration, len(SHRINK) - 1)]
            # around the cheapest feasible point so far, else around the point that failed fewest checks
            if feasible:
                anchor = min(feasible, key=lambda r: r["current_ua"])
            else:
                anchor = min(tried, key=lambda r: (len(r["failed"]), r["relax_log"]))
            centre, vds = centre_of(anchor)
            record["anchor"] = anchor["oracle_call"]
            fits, boxes = run.refined_fits(iteration + 1, centre, vds, shrink)

    # the design takes a robust point; a nominal point that happens to pass is only reported
    robust = [r for r in feasible if r["coverage"] > 0]
    unrelaxed = [r for r in robust if r["relax_log"] <= 1e-9]
    pool = unrelaxed or robust
    if not pool:
        raise SimulationError("no robust sizing passed the oracle; see build/sizing/runs for the decks")
    best = min(pool, key=lambda r: (r.get("relax_log", 0.0), r["current_ua"]))
    return run, best, history, global_report, nominal_first, robust_first


def currents(measured):
    return {"total": measured.get("idd"), "tail": measured.get("i_tail"), "stage": measured.get("i_stage"),
            "bias": measured.get("i_bias")}


def write_case(tables, path):
    arrays = as_arrays(tables["n", "tt"])
    table = [row for row in tables["n", "tt"] if 0.01 <= row[5] <= 3.0 and row[3] > 0.02]
    write_table(path, table[::12], "written by python3 -m sizing --case-out: thinned sg13_lv_nmos sweep at tt")


def result_document(run, best, history, global_report, nominal_first, robust_first):
    devices, mirror = best["devices"], best["mirror"]
    values = best["values"]
    measured = best["measured"]
    return {
        "generator": "generated by `python3 -m sizing` from the repository root; do not edit by hand",
        "method": "robust geometric programming with coverage-based uncertainty sets, ngspice as feasibility "
                  "oracle, range refinement and least relaxation of internal targets (Predictable "
                  "Equation-Based Analog Optimization Based on Explicit Capture of Modeling Error Statistics, "
                  "sections II to IV)",
        "corner": "tt for the fits and the figures, slow (ss, 0 C, 1.14 V, res wcs) for headroom",
        "amplifier": {name: entry for name, entry in devices.items()},
        "wire_loads_ff": dict(amp.WIRES),
        "core_mirror": {
            "mos": mirror["XM"],
            "degeneration": mirror["XR"],
            "leg_current_ua": amp.LEG_CURRENT,
            "degeneration_v": amp.DEGENERATION,
            "legs": 3,
        },
        "design_values": {k: float(v) for k, v in values.items()},
        "currents_ua": currents(measured),
        "targets": best["targets"],
        "relaxation_log": best["relax_log"],
        "coverage": best["coverage"],
        "oracle": {"feasible": best["feasible"], "checks": best["checks"]},
        "counts": {
            "iterations": len(history), "oracle_calls": run.oracle_calls,
            "simulations": run.simulator.runs, "gp_solves": run.gp_solves,
        },
        "nominal_against_robust": {"nominal": summary(nominal_first), "robust": summary(robust_first)},
        "fits_global": global_report,
        "iterations": [
            {"iteration": h["iteration"], "steps": h["steps"], "boxes": h["boxes"], "fits": h["fits"]}
            for h in history
        ],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing")
    parser.add_argument("--build", default="build/sizing")
    parser.add_argument("--result", default="sizing/result.json")
    parser.add_argument("--sweeps", help="folder with n_tt.csv, n_slow.csv, p_tt.csv and p_slow.csv to fit from")
    parser.add_argument("--case-out", help="also write a thinned NMOS sweep for the tests")
    parser.add_argument("--iterations", type=int, default=12)
    parser.add_argument("--oracle-limit", type=int, default=48)
    parser.add_argument("--simulation-limit", type=int, default=300)
    args = parser.parse_args(argv)
    try:
        run, best, history, global_report, nominal_first, robust_first = execute(args)
    except (SweepError, SimulationError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    document = result_document(run, best, history, global_report, nominal_first, robust_first)
    Path(args.result).write_text(json.dumps(document, indent=1, default=_plain) + "\n")
    print(f"sizing: {best['label']} at {best['current_ua']:.3f} uA, {run.oracle_calls} oracle calls, "
          f"{len(history)} iterations, result in {args.result}")
    return 0


def _plain(value):
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    if isinstance(value, tuple):
        return list(value)
    raise TypeError(f"cannot store {type(value)}")
