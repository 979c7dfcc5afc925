"""Box temperature coefficient of VREF after a trim search at 27 C on static codes."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

TARGET = 0.600
TEMPERATURES = range(0, 90, 5)
MIDDLE = 25
BRANCH_TOLERANCE = 0.2e-3

DECK = """Sorva temperature coefficient after a 27 C trim
.include {header}
.include {netlist}
.param b0=0 b1=0 b2=0 b3=0 b4=0 shift=1
{nodeset}
* a 100 TOhm shunt on every node lets gmin stepping converge at cross_slow, where the first point
* of the sweep fell back to a transient and the whole sweep ran 7.5 mV off the search's operating point
.option rshunt=1e14
Vsupply vdd 0 {{vdd}}
Rpd 0 pd 1k
Vb0 s0 0 {{b0*vdd}}
Vb1 s1 0 {{b1*vdd}}
Vb2 s2 0 {{b2*vdd}}
Vb3 s3 0 {{b3*vdd}}
Vb4 s4 0 {{b4*vdd}}
Vshift sh 0 {{shift*vdd}}
Rb0 s0 b0 1k
Rb1 s1 b1 1k
Rb2 s2 b2 1k
Rb3 s3 b3 1k
Rb4 s4 b4 1k
Rshift sh shift 1k
Xbgr vdd 0 pg pg va vref pd b0 b1 b2 b3 b4 shift start sorva_bgr
Xstartup vdd 0 pg va pd ready start sorva_startup
Cload vref 0 2p

.control
{operating}
{search}
alterparam shift=0
reset
dc temp 27 27 1
let trimmed = v(vref)
let up = v(ready) gt v(vdd) / 2
echo "trimmed = $&trimmed"
echo "ready = $&up"
{sweep}
.endc
.end
"""

# every operating point at 27 C is found as a tester does, by a power-up when gmin and source stepping fail
SEARCH_OPERATING = """* a power-up, 20 us supply ramp in 100 ns steps, where gmin and source stepping fail
optran 1 1 1 100n 400u 20u"""

# the sweep starts from the search's operating point at 27 C, in two halves from 25 C, or where that
# fails in one from 0 C; from scratch, gmin stepping landed on points 1 to 16 mV off the search's VREF
# at four corners, and with a supply ramp in optran every point after the first read 0 V
SWEEP_HALVES = """optran 1 1 1 1u 400u 0
reset
dc temp {middle} {last} {step}
print v(vref)
dc temp {middle} {first} -{step}
print v(vref)"""
SWEEP_WHOLE = """optran 1 1 1 1u 400u 0
reset
dc temp {first} {last} {step}
print v(vref)"""
NODES = ["va", "xbgr.vb", "pg", "vref"]
NODE_PRINT = "\n".join(f"let node = v({node})\necho \"node {node} = $&node\"" for node in NODES)

STEP = """alterparam b{bit}=1
reset
dc temp 27 27 1
let decision = v(vref)
echo "trial {bit} = $&decision"
if decision gt {target}
  alterparam b{bit}=0
end
"""


def deck(header, netlist, code=None, nodes=None, halves=True):
    """The search at 27 C, or with a code, that code set without a search; either prints its operating point.
    With the operating point given as well, the temperature sweep starts from it."""
    if code is None:
        search = "".join(STEP.format(bit=bit, target=TARGET) for bit in range(4, -1, -1))
    else:
        search = "".join(f"alterparam b{bit}=1\n" for bit in range(4, -1, -1) if code >> bit & 1)
    if nodes is None:
        return DECK.format(header=header, netlist=netlist, nodeset="", operating=SEARCH_OPERATING, search=search,
                           sweep=NODE_PRINT)
    nodeset = ".nodeset " + " ".join(f"v({node})={volts}" for node, volts in nodes.items())
    sweep = (SWEEP_HALVES if halves else SWEEP_WHOLE).format(first=TEMPERATURES[0], middle=MIDDLE,
                                                             last=TEMPERATURES[-1], step=TEMPERATURES.step)
    return DECK.format(header=header, netlist=netlist, nodeset=nodeset, operating=SEARCH_OPERATING, search=search,
                       sweep=sweep)


def operating_point(log):
    """The node voltages that a deck without a sweep prints at its trimmed code."""
    found = dict(re.findall(r"(?m)^node (\S+) = (\S+)$", log))
    if set(found) != set(NODES):
        raise ValueError(f"incomplete ngspice output: operating point of {sorted(found)}")
    return {node: number(found[node]) for node in NODES}


def sweep(header, netlist, code, folder, name="sweep"):
    """The sweep at a code, from that code's operating point at 27 C: trimmed, ready and the sweep."""
    point = simulate(deck(header, netlist, code), f"{name}_point", folder)
    return parse_sweep(swept(header, netlist, code, operating_point(point), folder, name))


def swept(header, netlist, code, nodes, folder, name):
    """The sweep's output, in halves or, where the halves fail or disagree, whole."""
    output = simulate(deck(header, netlist, code, nodes), name, folder, stop=False)
    try:
        if output is not None:
            parse_sweep(output)
            return output
    except ValueError:
        pass
    return simulate(deck(header, netlist, code, nodes, halves=False), f"{name}_whole", folder)


def box_tc(volts, at_27):
    """(max - min) over the range, per degree, in ppm of VREF at 27 C."""
    span = TEMPERATURES[-1] - TEMPERATURES[0]
    return (max(volts) - min(volts)) / (at_27 * span) * 1e6


def on_branch(sweep, trimmed):
    """The sweep, read at 27 C between its 25 and 30 C points, on the operating point of the search."""
    low = list(TEMPERATURES).index(25)
    at_27 = sweep[low] + (sweep[low + 1] - sweep[low]) * 2 / 5
    return abs(at_27 - trimmed) <= BRANCH_TOLERANCE, at_27


def number(text):
    """A printed value; nan and inf fail here because max and min would pass over a nan."""
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"ngspice printed {text} where a number was expected")
    return value


def parse_sweep(log):
    """VREF at 27 C after the search, whether ready rose, and VREF over the temperature sweep."""
    trimmed = re.search(r"(?m)^trimmed = (\S+)", log)
    ready = re.search(r"(?m)^ready = (\S+)", log)
    points = {}
    for temperature, value in re.findall(r"(?m)^\d+\s+(\S+)\s+(\S+)\s*$", log):
        points.setdefault(round(number(temperature)), []).append(number(value))
    if not trimmed or not ready or set(points) != set(TEMPERATURES):
        raise ValueError(f"incomplete ngspice output: sweep points at {sorted(points)}")
    if any(max(values) - min(values) > BRANCH_TOLERANCE for values in points.values()):
        raise ValueError("the two halves of the sweep disagree where they meet")
    sweep = [points[temperature][0] for temperature in TEMPERATURES]
    return number(trimmed[1]), number(ready[1]) > 0.5, sweep


def parse_search(log):
    """Code found by the search, VREF at 27 C after it and whether ready rose."""
    trials = {int(bit): number(value) for bit, value in re.findall(r"(?m)^trial (\d) = (\S+)", log)}
    trimmed = re.search(r"(?m)^trimmed = (\S+)", log)
    ready = re.search(r"(?m)^ready = (\S+)", log)
    if len(trials) != 5 or not trimmed or not ready:
        raise ValueError(f"incomplete ngspice output: {len(trials)} trials")
    code = sum(1 << bit for bit, volts in trials.items() if volts <= TARGET)
    return code, number(trimmed[1]), number(ready[1]) > 0.5


def parse(log):
    return (parse_search(log)[0], *parse_sweep(log))


def simulate(text, name, folder, stop=True):
    """Runs a deck in the run folder, keeping NAME.sp and NAME.log, and gives ngspice's output; where ngspice
    fails, stops the bench, or with stop false gives None."""
    path = (folder / f"{name}.sp").resolve()
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^(error|.*timestep too small)", log):
        if not stop:
            return None
        sys.exit(f"ngspice failed, see {folder / (name + '.log')}")
    return done.stdout


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    search = simulate(deck(header, netlist), "search", folder)
    code, trimmed, ready = parse_search(search)
    print(f"code = {code}")
    if not (0.55 < trimmed < 0.65 and ready):
        print(f"dead circuit: vref {trimmed} V, ready {ready}")
        return
    output = swept(header, netlist, code, operating_point(search), folder, "sweep")
    (folder / "tc.log").write_text(search + output)
    sweep = parse_sweep(output)[2]
    held, at_27 = on_branch(sweep, trimmed)
    if not held:
        sys.exit(f"the temperature sweep reads {at_27} V at 27 C against {trimmed} V after the search, "
                 f"so it left the operating point")
    print(f"vref_27 = {trimmed}")
    print(f"tc_ppm = {box_tc(sweep, trimmed)}")


if __name__ == "__main__":
    main()
