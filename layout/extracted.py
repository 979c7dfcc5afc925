"""Writes the netlist that signoff simulates for a drawn cell: Magic's extraction with selft=0 on every npn13G2.

The schematic turns self-heating off in each npn13G2, because the thermal node stalls the solver at zero
current (under 1 mK at the core's currents). Magic writes the kit default, and the array's dummies, which
never carry current, then stop every operating point.

A coupling below 1 fF between two nets other than vss and vdd is replaced by its value to vss at each end,
one capacitor a net, so every net keeps its total capacitance. This takes a quarter off every transient
iteration on the core. Nothing else is changed.
"""

import re
import sys
from pathlib import Path

NPN = re.compile(r"(?i)^(x\S+(?:\s+\S+){4}\s+npn13g2\b.*?)\s*$")
CAPACITOR = re.compile(r"(?i)^(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SUBCKT = re.compile(r"(?i)^\.subckt\s+\S+\s*(.*)$")
ENDS = re.compile(r"(?i)^\.ends\b")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

LUMP_BELOW = 1e-15
KEPT = {"vss", "vdd", "0", "gnd"}
GROUND = "vss"


def farads(text):
    match = re.fullmatch(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?", text)
    if not match:
        raise SystemExit(f"extracted.py: capacitance not understood: {text}")
    return float(match[1]) * SCALE.get(match[2].lower(), 1.0)


def cold(text):
    lines, count = [], 0
    for line in text.splitlines():
        match = NPN.match(line)
        if match:
            if re.search(r"(?i)\bselft\s*=", line):
                raise SystemExit(f"extracted.py: selft already set: {line}")
            line, count = f"{match[1]} selft=0", count + 1
        lines.append(line)
    if not count:
        raise SystemExit("extracted.py: no npn13G2 in the extracted netlist")
    return lines, count


def lumped(lines):
    result, names, ports, totals, moved = [], set(), [], {}, 0
    for line in lines:
        subckt = SUBCKT.match(line)
        if subckt:
            ports, totals = subckt[1].lower().split(), {}
        capacitor = CAPACITOR.match(line)
        if capacitor:
            names.add(capacitor[1].lower())
            first, second = capacitor[2].lower(), capacitor[3].lower()
            value = farads(capacitor[4])
            if value < LUMP_BELOW and first != second and not {first, second} & KEPT:
                if GROUND not in ports:
                    raise SystemExit(f"extracted.py: no {GROUND} port to take the coupling: {line}")
                for net in (capacitor[2], capacitor[3]):
                    totals[net] = totals.get(net, 0.0) + value
                moved += 1
                continue
        if ENDS.match(line):
            for index, (net, value) in enumerate(totals.items()):
                name = f"Clumped{index}"
                if name.lower() in names:
                    raise SystemExit(f"extracted.py: {name} is already in the extraction")
                result.append(f"{name} {net} {GROUND} {value:.6g}")
            totals = {}
        result.append(line)
    if totals:
        raise SystemExit("extracted.py: the last subcircuit has no .ends")
    return result, moved


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        raise SystemExit(f"extracted.py: {source} is missing")
    lines, count = cold(source.read_text())
    lines, moved = lumped(lines)
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {target}, selft=0 on {count} npn13G2, {moved} couplings under {LUMP_BELOW * 1e15:g} fF "
          f"moved to {GROUND}", file=sys.stderr)


if __name__ == "__main__":
    main()
