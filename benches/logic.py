"""Runs an Icarus testbench of the trim logic around the model and prints its figure."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "logic_model_parameters.txt"
SOURCES = [ROOT / "rtl" / "sorva_trim.sv", ROOT / "model" / "sorva_model.sv"]


@dataclass
class Bench:
    top: str
    source: Path
    figure: str
    item: str

    def weight(self, match):
        """What one item line adds to the figure."""
        return int(match[2] == "fail") if self.figure == "failures" else int(match[2])


BENCHES = {
    "fsm": Bench("fsm_tb", ROOT / "benches" / "fsm_tb.sv", "failures", r"(?m)^case (\S+): (pass|fail)\b.*$"),
    "fsm_reset": Bench("fsm_reset_tb", ROOT / "benches" / "fsm_reset_tb.sv", "unknowns",
                       r"(?m)^order (\S+): (\d+) unknown bits\b.*$"),
}


def plusargs(text):
    """The model's parameters, one +name=value a line, with # comments."""
    arguments, names = [], set()
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"\+(\w+)=(\S+)", line)
        if not match:
            raise ValueError(f"parameter line {number} is not +name=value: {line}")
        float(match[2])
        if match[1] in names:
            raise ValueError(f"parameter {match[1]} is given twice")
        names.add(match[1])
        arguments.append(line)
    if not arguments:
        raise ValueError("no model parameters")
    return arguments


def parse(log, bench):
    """Item lines and the figure; the figure must be printed once and agree with the items."""
    items = list(re.finditer(bench.item, log))
    figures = re.findall(rf"(?m)^{bench.figure} = (.*)$", log)
    if not items:
        raise ValueError(f"no item lines in the {bench.top} output")
    if len(figures) != 1 or not re.fullmatch(r"\d+", figures[0].strip()):
        raise ValueError(f"{bench.figure} is printed {len(figures)} times or is no count in the {bench.top} output")
    names = [item[1] for item in items]
    if len(set(names)) != len(names):
        raise ValueError(f"an item is printed twice in the {bench.top} output")
    value = int(figures[0])
    if value != sum(bench.weight(item) for item in items):
        raise ValueError(f"{bench.figure} = {value} disagrees with the item lines")
    return [item[0] for item in items], value


def run(name, folder):
    bench = BENCHES[name]
    folder.mkdir(parents=True, exist_ok=True)
    arguments = plusargs(PARAMETERS.read_text())
    compiled = folder / f"{name}.vvp"

    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", bench.top, "-o", str(compiled), str(bench.source)]
                           + [str(source) for source in SOURCES], capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        sys.exit(f"iverilog failed on {bench.source.name}, see {folder / (name + '.compile.log')}")

    done = subprocess.run(["vvp", "-n", str(compiled)] + arguments, capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^(ERROR|FATAL|Error|sorry)", log):
        sys.exit(f"vvp failed on {bench.top}, see {folder / (name + '.log')}")

    lines, value = parse(done.stdout, bench)
    for line in lines:
        print(line)
    print(f"{bench.figure} = {value}")


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 benches/logic.py {'|'.join(BENCHES)}")
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "logic"
    run(argv[1], folder)


if __name__ == "__main__":
    main(sys.argv)
