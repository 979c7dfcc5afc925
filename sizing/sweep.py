import math
from pathlib import Path

import numpy as np

from .kit import CORNERS, header

COLUMNS = ("group", "w", "l", "vgs", "vds", "id", "gm", "gds", "vdsat", "cgg")
UNITS = ("", "um", "um", "V", "V", "uA", "uS", "uS", "V", "fF")
QUANTITIES = ("ids", "gm", "gds", "vdss", "cgg")
SCALES = {"ids": 1e6, "gm": 1e6, "gds": 1e6, "vdss": 1.0, "cgg": 1e15}
MODEL = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
VGS_STEP = 0.01
VGS_MAX = 0.9


class SweepError(RuntimeError):
    pass


class Group:
    """Devices of one polarity that share a drain-voltage setting."""

    def __init__(self, name, widths, lengths, vds, factors):
        self.name = name
        self.widths = list(widths)
        self.lengths = list(lengths)
        self.vds = vds
        self.factors = list(factors)


def sweep_deck(polarity, groups, corner, step=VGS_STEP):
    lines = [f"sg13_lv {polarity} sweep at {corner}", header(corner)]
    sign = 1 if polarity == "n" else -1
    lines.append("vg g 0 0")
    lines.append("vs s 0 1")
    lines.append(f"eg gate 0 g 0 {sign}")
    saves = []
    index = 0
    for number, group in enumerate(groups):
        drain = f"d{number}"
        lines.append(f"e{drain} {drain} 0 s 0 {sign * group.vds:.6g}")
        for w in group.widths:
            for l in group.lengths:
                lines.append(f"xm{index} {drain} gate 0 0 {MODEL[polarity]} w={w:.6g}u l={l:.6g}u ng=1")
                for quantity in QUANTITIES:
                    saves.append(f"@n.xm{index}.n{MODEL[polarity]}[{quantity}]")
                index += 1
    factors = groups[0].factors
    spacing = factors[1] - factors[0] if len(factors) > 1 else 1.0
    lines += [
        ".control",
        "set num_threads=1",
        "save v(s) " + " ".join(saves),
        f"dc vg 0 {VGS_MAX} {step} vs {factors[0]:.6g} {factors[-1] + spacing / 4:.6g} {spacing:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt v(s) " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sweep(simulator, name, polarity, groups, corner, step=VGS_STEP):
    if any(group.factors != groups[0].factors for group in groups):
        raise ValueError("groups of one sweep must share their drain factors")
    folder, _ = simulator.run(name, sweep_deck(polarity, groups, corner, step))
    return parse_wrdata(folder / "sweep.txt", groups)


def parse_wrdata(path, groups):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"sweep output {path} is missing")
    lines = path.read_text().split("\n")
    count = sum(len(g.widths) * len(g.lengths) for g in groups)
    expected = 2 + count * len(QUANTITIES)
    rows = []
    for text in lines[1:]:
        if not text.strip():
            continue
        fields = text.split()
        if len(fields) != expected:
            raise SweepError(f"{path}: {len(fields)} columns where {expected} were expected")
        rows.append([float(x) for x in fields])
    if not rows:
        raise SweepError(f"{path}: no data rows")
    data = np.array(rows)
    table = []
    for row in data:
        vgs, factor = row[0], abs(row[1])
        column = 2
        for group in groups:
            for w in group.widths:
                for l in group.lengths:
                    values = {q: abs(row[column + k]) * SCALES[q] for k, q in enumerate(QUANTITIES)}
                    column += len(QUANTITIES)
                    table.append((group.name, w, l, vgs, group.vds * factor, values["ids"],
                                  values["gm"], values["gds"], values["vdss"], values["cgg"]))
    return table


def write_table(path, table, note):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as out:
        out.write(f"# {note}\n")
        out.write(",".join(f"{c}[{u}]" if u else c for c, u in zip(COLUMNS, UNITS)) + "\n")
        for row in table:
            out.write(row[0] + "," + ",".join(f"{x:.6e}" for x in row[1:]) + "\n")


def read_table(path, minimum_rows=20):
    """Reads a sweep table and stops on anything that is not a clean sweep."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"sweep table {path} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise SweepError(f"sweep table {path} is not text: {error}") from None
    lines = [line for line in text.split("\n") if line.strip() and not line.startswith("#")]
    if not lines:
        raise SweepError(f"sweep table {path} is empty")

    # every row is written with its newline, so a cut inside the last number still shows here
    if not text.endswith("\n"):
        raise SweepError(f"sweep table {path} is truncated: its last line has no end")
    names = [field.split("[")[0] for field in lines[0].split(",")]
    if tuple(names) != COLUMNS:
        raise SweepError(f"sweep table {path} has columns {names}, expected {list(COLUMNS)}")
    table = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise SweepError(f"sweep table {path}, row {number}: {len(fields)} fields")
        try:
            values = [float(x) for x in fields[1:]]
        except ValueError:
            raise SweepError(f"sweep table {path}, row {number}: not a number") from None
        if not all(math.isfinite(x) for x in values):
            raise SweepError(f"sweep table {path}, row {number}: value is not finite")
        if min(values[0], values[1]) <= 0 or min(values[4:7]) < 0:
            raise SweepError(f"sweep table {path}, row {number}: negative size or current")
        table.append((fields[0], *values))
    if len(table) < minimum_rows:
        raise SweepError(f"sweep table {path} has {len(table)} rows, fewer than {minimum_rows}")
    return table


def as_arrays(table, group=None):
    rows = [r for r in table if group is None or r[0] == group]
    if not rows:
        raise SweepError(f"no sweep rows for group {group}")
    data = np.array([r[1:] for r in rows], dtype=float)
    return {name: data[:, k] for k, name in enumerate(COLUMNS[1:])}
