"""Stock OpenROAD flow on the trim logic, then timing of the routed design one Liberty corner at a time."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sorva_trim.sdc"
STA = ROOT / "flow" / "sta.tcl"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
SETTINGS = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "RCX_RULES", "SLOW_LIB_FILES", "FAST_LIB_FILES")


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text} where a number was expected")
    return value


def one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines of {what} where one was expected")
    return found[0]


def parse_settings(text):
    """The flow's variables as its print- targets write them."""
    settings = {}
    for name in SETTINGS:
        value = one(rf"^{name}: (.*)$", text, name).strip()
        if not value:
            raise ValueError(f"{name} is empty")
        settings[name] = value
    return settings


def parse_timing(text):
    """Worst setup and hold slack in ns from one corner's session."""
    setup = number(one(r"^worst slack max (\S+)$", text, "worst setup slack"))
    hold = number(one(r"^worst slack min (\S+)$", text, "worst hold slack"))
    return setup, hold


def parse_layout(text):
    """Antenna nets, cell count, cell area and die size from the session's own report."""
    antenna = int(one(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, "antenna nets"))
    cells = int(one(r"^cells (\d+)$", text, "cell count"))
    area = number(one(r"^cell area (\S+) um2$", text, "cell area"))
    width, height = one(r"^die (\S+) by (\S+) um$", text, "die size")
    if cells == 0 or area <= 0:
        raise ValueError("no cells in the routed design")
    return {"antenna": antenna, "cells": cells, "area": area, "width": number(width), "height": number(height)}


def parse_route(log, report):
    """Violations left by the detailed router, from its last count, which its DRC report must match."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log, re.MULTILINE)
    if not counts:
        raise ValueError("the detailed router printed no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^violation type: ", report, re.MULTILINE))
    if listed != count:
        raise ValueError(f"the router counted {count} violations and its report lists {listed}")
    return count


def read(path):
    if not path.is_file():
        sys.exit(f"missing report: {path}")
    return path.read_text()


def run(command, log, **options):
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options).returncode
    if status != 0:
        sys.exit(f"{command[0]} failed with status {status}, see {log}")
    return Path(log).read_text()


def main():
    work = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR") or "build/flow").resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            sys.exit(f"missing tool: {tool}")
    if not (flow_home / "Makefile").is_file():
        sys.exit(f"no flow in {flow_home}")

    # the flow keeps no record of a changed configuration, so every run starts afresh
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    make = ["make", "--no-print-directory", f"--file={flow_home / 'Makefile'}", f"FLOW_HOME={flow_home}",
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1",
            f"OPENROAD_EXE={shutil.which('openroad')}", f"YOSYS_EXE={shutil.which('yosys')}"]

    settings = parse_settings(run(make + [f"print-{name}" for name in SETTINGS], work / "settings.log",
                                  cwd=work, env=environment))
    run(make, work / "flow.log", cwd=work, env=environment)

    # one corner loaded at a time, as a forwarded clock's latency mixes corners in one session
    results = Path(settings["RESULTS_DIR"])
    timing = {}
    layout = None
    for corner in CORNERS:
        session = dict(environment, FLOW_ODB=str(results / "6_final.odb"), FLOW_SDC=str(SDC),
                       FLOW_LIBERTY=settings[f"{corner.upper()}_LIB_FILES"], FLOW_RCX_RULES=settings["RCX_RULES"])
        text = run(["openroad", "-exit", "-no_init", "-threads", "1", str(STA)], work / f"sta_{corner}.log",
                   cwd=work, env=session)
        timing[corner] = parse_timing(text)
        layout = layout or parse_layout(text)

    drc = parse_route(read(Path(settings["LOG_DIR"]) / "5_2_route.log"),
                      read(Path(settings["REPORTS_DIR"]) / "5_route_drc.rpt"))

    for corner, (setup, hold) in timing.items():
        print(f"setup_slack_{corner}_ns = {setup:.3f}")
        print(f"hold_slack_{corner}_ns = {hold:.3f}")
    print(f"setup_slack_ns = {min(setup for setup, _ in timing.values()):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold in timing.values()):.3f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {layout['antenna']}")
    print(f"violations = {drc + layout['antenna']}")
    print(f"cells = {layout['cells']}")
    print(f"area_um2 = {layout['area']:.2f}")
    print(f"die_width_um = {layout['width']:.2f}")
    print(f"die_height_um = {layout['height']:.2f}")


if __name__ == "__main__":
    main()
