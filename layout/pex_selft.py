"""Extracted netlist with npn13G2 self-heating off."""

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
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"pex_selft: {count} npn13G2 instances in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
