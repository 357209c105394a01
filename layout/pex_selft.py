"""Simulation netlist of the extracted core: npn13G2 self-heating off, as in
its schematic, and the shorted dummy npn13G2 units left out.

A dummy npn13G2 drawn around the Q1 and Q2 array has its collector, base,
emitter and substrate all on VSS. It carries no current in any analysis, the
schematic has no such device, and LVS matches without it because netgen
ignores a device whose terminals are all one net. Left in, the 104 dummies'
zero-biased inner nodes drew "singular matrix" warnings and the operating
point was lost at ff_hot (design notes, "Shorted dummy npn units").
"""

import re
import sys
from pathlib import Path

NPN = re.compile(r"^X\S*\s.*\snpn13g2(\s|$)", re.IGNORECASE)


def self_heating_off(text):
    """Give every npn13G2 instance selft=0, as its schematic does."""
    lines = []
    count = 0
    for line in text.splitlines():
        if NPN.match(line) and not re.search(r"\bselft=", line, re.IGNORECASE):
            line = f"{line} selft=0"
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def without_shorted_npn(text):
    """Leave out every npn13G2 instance whose four terminals are one net."""
    lines = []
    count = 0
    for line in text.splitlines():
        fields = line.split()
        if NPN.match(line) and len(fields) >= 6 and fields[5].lower() == "npn13g2":
            nets = {net.lower() for net in fields[1:5]}
            if len(nets) == 1:
                count += 1
                continue
        lines.append(line)
    return "\n".join(lines) + "\n", count


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 layout/pex_selft.py EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    if not source.is_file():
        print(f"pex_selft: no extracted netlist {source}", file=sys.stderr)
        return 1
    text, count = self_heating_off(source.read_text())
    if count == 0:
        print(f"pex_selft: no npn13G2 instance in {source}", file=sys.stderr)
        return 1
    text, shorted = without_shorted_npn(text)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"pex_selft: {count} npn13G2 instances in {target}, "
          f"{shorted} shorted dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
