"""Writes the netlist that signoff simulates for sorva_bgr: Magic's extraction with selft=0 on every npn13G2.

The schematic turns self-heating off in each npn13G2, because the thermal node stalls the solver at zero
current (under 1 mK at the core's currents). Magic writes the kit default, and the array's dummies, which
never carry current, then stop every operating point. Nothing else is changed.
"""

import re
import sys
from pathlib import Path

NPN = re.compile(r"(?i)^(x\S+(?:\s+\S+){4}\s+npn13g2\b.*?)\s*$")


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
    return "\n".join(lines) + "\n", count


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        raise SystemExit(f"extracted.py: {source} is missing")
    text, count = cold(source.read_text())
    target.write_text(text)
    print(f"wrote {target}, selft=0 on {count} npn13G2", file=sys.stderr)


if __name__ == "__main__":
    main()
