"""Runs each block's shortest bench at the crossings of the corners and writes doc/crossings.md (make crossings)."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sorva.toml"
RUNS = ROOT / "build" / "crossings"
PAGE = ROOT / "doc" / "crossings.md"

BENCHES = ["comp", "ladder", "loop", "psrr", "startup", "startup_pd", "tc", "trim"]

# name: corner, --at override, words for the table
CASES = {
    "slow_cold": ("slow", None, "slow and cold"),
    "fast_hot_low": ("fast", "vdd=1.14", "fast and hot at low supply"),
    "cross_slow": ("cross_slow", None, "slow transistors, bcs passives"),
    "cross_fast": ("cross_fast", None, "fast transistors, wcs passives"),
}

FIGURE = re.compile(r"(\w+)=(\S+)")


class Garbled(ValueError):
    pass


@dataclass
class Outcome:
    bench: str
    case: str
    returncode: int = 0
    cpu_s: float = 0.0
    where: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    failure: str = ""
    verdicts: dict = field(default_factory=dict)


def load_config(path):
    """The configuration with its includes, as lists of corners and rows."""
    data = tomllib.loads(path.read_text())
    corners, rows = list(data.get("corner", [])), list(data.get("spec", []))
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = load_config(ROOT / name)
        corners += more_corners
        rows += more_rows
    return corners, rows


def summary(log, bench):
    """Figures from the lines that signoff sim prints for a run, or the failure it prints there.

    Returns (where, figures, failure). A line that is neither a list of name=value nor a
    failure message raises Garbled.
    """
    lines = [line for line in log.splitlines() if line.startswith(f"{bench} ") and ": " in line]
    if not lines:
        raise Garbled(f"no result line for {bench}")
    places, figures, failures = [], {}, []
    for line in lines:
        where, _, text = line.partition(": ")
        where = where[len(bench) + 1:]
        if not where or "=" in where.split(" ")[0]:
            raise Garbled(f"no corner before the figures: {line!r}")
        places.append(where)
        items = text.split(", ")
        if all(FIGURE.fullmatch(item) for item in items):
            for item in items:
                name, value = FIGURE.fullmatch(item).groups()
                figures[name] = value
        elif "see " in text:
            failures.append(text)
        else:
            raise Garbled(f"unreadable result line: {line!r}")
    return places, figures, "; ".join(failures)


def markdown_rows(text):
    """Cells of a pipe table, header first."""
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        if not (line.startswith("|") and line.endswith("|")):
            raise Garbled(f"not a table line: {line!r}")
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if set("".join(cells)) <= set("-: "):
            continue
        rows.append(cells)
    return rows


def verdicts(folder, rows, bench):
    """Status of every row that signoff judged in this run, by figure name."""
    table_path, values_path = folder / "spec" / "table.md", folder / "spec" / "values.csv"
    if not table_path.exists() or not values_path.exists():
        return None
    by_name = {row["name"]: row for row in rows}
    about_count = {}
    for row in rows:
        about_count[row.get("about")] = about_count.get(row.get("about"), 0) + 1

    table = markdown_rows(table_path.read_text())
    if not table:
        raise Garbled(f"{table_path} has no header")
    header = table[0]
    for column in ("Row", "Limit", "Status"):
        if column not in header:
            raise Garbled(f"{table_path} has no {column} column")
    status = {}
    for cells in table[1:]:
        if len(cells) != len(header):
            raise Garbled(f"{table_path}: {len(cells)} cells under {len(header)} headings")
        line = dict(zip(header, cells))
        status[line["Row"]] = line

    with values_path.open(newline="") as handle:
        values = list(csv.DictReader(handle))
    if values and not {"row", "value"} <= set(values[0]):
        raise Garbled(f"{values_path} has no row or value column")

    found = {}
    for entry in values:
        row = by_name.get(entry["row"])
        if row is None:
            raise Garbled(f"{values_path} names row {entry['row']}, which the configuration lacks")
        if about_count[row.get("about")] > 1:
            raise Garbled(f"rows share the words {row.get('about')!r}, so table.md cannot tell them apart")
        line = status.get(row.get("about"))
        if line is None:
            raise Garbled(f"row {entry['row']} is in {values_path} but not in {table_path}")
        owner, _, figure = row["figure"].partition(".")
        if owner != bench:
            raise Garbled(f"row {entry['row']} judges {row['figure']}, not a figure of {bench}")
        found.setdefault(figure, []).append(judged(row, line))

    # a row in table.md without a value in values.csv still carries its verdict
    for about, line in status.items():
        names = [row["name"] for row in rows if row.get("about") == about]
        if len(names) != 1:
            raise Garbled(f"table.md row {about!r} matches {len(names)} rows of the configuration")
        if any(names[0] == entry["row"] for entry in values):
            continue
        figure = by_name[names[0]]["figure"].partition(".")[2]
        found.setdefault(figure, []).append(judged(by_name[names[0]], line))
    return found


def judged(row, line):
    return {"row": row["name"], "limit": line["Limit"], "unit": row.get("unit", ""), "status": line["Status"],
            "corners": row.get("corners"), "stretch": row.get("stretch", False)}


def command(bench, case):
    corner, at, _ = CASES[case]
    line = ["signoff", "sim", CONFIG, bench, "-j", "1", "--corner", corner]
    if at:
        line += ["--at", at]
    return line + ["--samples", "0", "--out", str((RUNS / f"{bench}_{case}").relative_to(ROOT))]


def run(bench, case):
    """One signoff sim, with its own CPU time from wait4, which counts ngspice under it."""
    folder, log = RUNS / f"{bench}_{case}", RUNS / f"{bench}_{case}.log"

    # a stale table from an earlier run must never stand in for this one
    shutil.rmtree(folder, ignore_errors=True)
    log.unlink(missing_ok=True)

    with log.open("w") as handle:
        process = subprocess.Popen(command(bench, case), cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    outcome = Outcome(bench, case, process.returncode, usage.ru_utime + usage.ru_stime)
    (RUNS / f"{bench}_{case}.cpu").write_text(f"{outcome.cpu_s:.1f}\n{outcome.returncode}\n")
    return outcome


def read_back(bench, case, rows):
    """Outcome of a finished run, from its log and signoff's tables."""
    folder, log = RUNS / f"{bench}_{case}", RUNS / f"{bench}_{case}.log"
    stamp = RUNS / f"{bench}_{case}.cpu"
    outcome = Outcome(bench, case)
    if not log.exists() or not stamp.exists():
        outcome.returncode, outcome.failure = -1, "not run"
        return outcome
    cpu, code = stamp.read_text().split()
    outcome.cpu_s, outcome.returncode = float(cpu), int(code)

    try:
        outcome.where, outcome.figures, outcome.failure = summary(log.read_text(), bench)
        found = verdicts(folder, rows, bench)
    except Garbled as error:
        outcome.figures, outcome.failure = {}, f"output not understood: {error}"
        return outcome
    if found is None:
        outcome.failure = outcome.failure or "signoff left no spec/table.md or spec/values.csv"
    else:
        outcome.verdicts = found
    if not outcome.failure and not any(value != "none" for value in outcome.figures.values()):
        outcome.failure = "no figure printed"
    if not outcome.failure and outcome.returncode != 0 and not outcome.verdicts:
        outcome.failure = f"signoff sim exited with {outcome.returncode}"
    return outcome


def binding(entry, case):
    """A stretch row, or one that the configuration sets at other corners, gates nothing here."""
    corners = entry["corners"]
    return not entry["stretch"] and (corners is None or CASES[case][0] in corners)


def failed(outcome):
    if outcome.failure:
        return True
    return any(binding(entry, outcome.case) and not entry["status"].startswith("met")
               for entries in outcome.verdicts.values() for entry in entries)


def corner_words(corner):
    parts = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    passives = [f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner]
    return ", ".join(parts + passives) if passives else ", ".join(parts + ["passives typical"])


def page(outcomes, corners):
    by_name = {corner["name"]: corner for corner in corners}
    lines = [
        "Generated by `make crossings` (doc/crossings.py) from `signoff sim` runs, do not edit.",
        "",
        "# Crossings of the corners",
        "",
        "Each block's shortest bench is run once at the crossings that the specification's ranges allow, "
        "outside CI, on the extracted core (the start-up block and the comparator as schematics) at "
        "plain corners without mismatch samples. The verdicts are "
        "signoff's own, read from the spec/table.md and spec/values.csv that each run leaves. A figure "
        "without a row gets no verdict. Because `--corner` replaces each row's own corners, rows that the "
        "configuration sets at tt alone are judged here too, and they are shown but gate nothing, as do "
        "stretch rows. A run that crashed or printed no figure is listed as failed.",
        "",
        "| Crossing | Corner | Conditions |",
        "|---|---|---|",
    ]
    for case, (corner, at, words) in CASES.items():
        definition = dict(by_name[corner])
        if at:
            key, _, value = at.partition("=")
            definition[key] = float(value)
        lines.append(f"| {words} | `{corner}`{' at ' + at if at else ''} | {corner_words(definition)} |")

    lines += ["", "| Bench | Crossing | Run at | CPU s | Figures | Verdict |", "|---|---|---|---|---|---|"]
    for outcome in outcomes:
        words = CASES[outcome.case][2]
        shown = ", ".join(f"{name} = {value}" for name, value in outcome.figures.items()) or "none"
        if outcome.failure:
            verdict = f"**failed**: {outcome.failure}"
        else:
            judged = []
            for figure, entries in outcome.verdicts.items():
                for entry in entries:
                    status = entry["status"]
                    if entry["stretch"]:
                        status = status if "stretch" in status else f"{status} (stretch)"
                    elif not binding(entry, outcome.case):
                        status = f"{status} (row set at {', '.join(entry['corners'])} only, not binding here)"
                    elif not status.startswith("met"):
                        status = f"**{status}**"
                    limit = f"{entry['limit']} {entry['unit']}".strip()
                    judged.append(f"{figure} ({entry['row']}, {limit}): {status}")
            unjudged = [name for name in outcome.figures if name not in outcome.verdicts]
            if unjudged:
                judged.append("no row here for " + ", ".join(unjudged))
            verdict = "<br>".join(judged)
        places = "<br>".join(outcome.where) or CASES[outcome.case][0]
        lines.append(f"| {outcome.bench} | {words} | {places} | {outcome.cpu_s:.0f} | {shown} | {verdict} |")

    total = sum(outcome.cpu_s for outcome in outcomes)
    broken = sum(1 for outcome in outcomes if failed(outcome))
    lines += ["", f"{len(outcomes)} runs, {total / 60:.1f} CPU-min in all, {broken} failed or missed a row.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=2)
    parser.add_argument("--table-only", action="store_true", help="rewrite the page from the last runs")
    arguments = parser.parse_args()

    corners, rows = load_config(ROOT / CONFIG)
    names = {corner["name"] for corner in corners}
    missing = {corner for corner, _, _ in CASES.values()} - names
    if missing:
        sys.exit(f"corners missing from {CONFIG}: {', '.join(sorted(missing))}")
    if not shutil.which("signoff") and not arguments.table_only:
        sys.exit("signoff is not on PATH")

    jobs = [(bench, case) for bench in BENCHES for case in CASES]
    if not arguments.table_only:
        RUNS.mkdir(parents=True, exist_ok=True)
        # longest first, so the two workers finish together
        order = sorted(jobs, key=lambda job: job[0] not in ("trim", "tc"))
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            for outcome in pool.map(lambda job: run(*job), order):
                print(f"{outcome.bench} {outcome.case}: exit {outcome.returncode}, {outcome.cpu_s:.0f} CPU s",
                      flush=True)

    outcomes = [read_back(bench, case, rows) for bench, case in jobs]
    PAGE.write_text(page(outcomes, corners))
    broken = [f"{outcome.bench} {outcome.case}" for outcome in outcomes if failed(outcome)]
    if broken:
        sys.exit(f"failed or missed a row: {', '.join(broken)}")


if __name__ == "__main__":
    main()
