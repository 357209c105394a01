"""Simulation netlist of the extracted core: npn13G2 self-heating off, as in
its schematic, the shorted dummy npn13G2 units left out, and each rhigh
body's capacitance shared between its two terminals.

A dummy npn13G2 drawn around the Q1 and Q2 array has its collector, base,
emitter and substrate all on VSS. It carries no current in any analysis, the
schematic has no such device, and LVS matches without it because netgen
ignores a device whose terminals are all one net. Left in, the 104 dummies'
zero-biased inner nodes drew "singular matrix" warnings and the operating
point was lost at ff_hot (design notes, "Shorted dummy npn units").

Magic extracts the body of each rhigh resistor as a net of its own: its
capacitance to the substrate, to the metal above and to its own heads is
written on that net, and no device touches it, so the sign-off gives it a
1e15 ohm path to ground (Rfloat). In silicon the body is the resistor
itself. Each body's capacitance goes half to each terminal of its resistor
(the pi model of a resistor with distributed capacitance), and the body net
goes. Left floating, these 98 nets stopped long transients with "timestep
too small" as the core started (design notes, "Floating resistor bodies").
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


RESISTOR = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+\S+\s+rhigh(\s|$)", re.IGNORECASE)
FLOAT = re.compile(r"^Rfloat\d+\s+(\S+)\s+0\s+\S+\s*$")
WIRE_CAP = re.compile(r"^(Cw\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
EXT_RESISTOR = re.compile(r'^device rsubckt rhigh \S+ \S+ \S+ \S+ w=(\d+) l=(\d+) "[^"]*" "([^"]*)" 0 0'
                          r' "([^"]*)" \S+ \S+ "([^"]*)"', re.MULTILINE)
# Magic's .ext coordinates are in units of 5 nm, and the sign-off names an
# unlabelled net a_X_Y# of Magic's net_x_y in microns
EXT_UNITS_PER_UM = 200
EXT_NET = re.compile(r"^a_(\d+)_(\d+)#$")
SIZE = re.compile(r"\b([lw])=([\d.]+)u\b")


class NetlistError(Exception):
    pass


def farads(word):
    try:
        return float(word)
    except ValueError:
        raise NetlistError(f"capacitance '{word}' is not a number") from None


def netlist_name(ext_name):
    """The sign-off's name of an unlabelled Magic net, or None for a labelled one."""
    match = EXT_NET.match(ext_name)
    if not match:
        return None
    return "net_" + "_".join(f"{int(v) / EXT_UNITS_PER_UM:g}".replace(".", "_") for v in match.groups())


def body_owners(ext_text, resistors):
    """Map each rhigh body net to its resistor's two terminals in the netlist.

    Magic's .ext record of a resistor names its body and both heads; the
    netlist names the heads only. A record matches the netlist resistor of
    the same length and width whose heads carry the same names; the name of
    a labelled head is learnt from the records that match one resistor only.
    """
    records = []
    for w, l, body, head_a, head_b in EXT_RESISTOR.findall(ext_text):
        name = netlist_name(body)
        if name is None:
            raise NetlistError(f"rhigh body {body} is a labelled net")
        records.append((round(int(w) / EXT_UNITS_PER_UM, 3), round(int(l) / EXT_UNITS_PER_UM, 3), name, head_a, head_b))
    if len(records) != len(resistors):
        raise NetlistError(f"{len(records)} rhigh records in the .ext against {len(resistors)} in the netlist")
    labels = {}

    def fits(head, net):
        # The sign-off renames a net that carries a label, whatever Magic called it
        if netlist_name(head) == net:
            return True
        if net.startswith("net_") or labels.get(head, net) != net:
            return False
        return all(other == head for other, known in labels.items() if known == net)

    def pair_fits(head_a, head_b, a, b):
        return fits(head_a, a) and fits(head_b, b) and (head_a != head_b or a == b)

    owners, free = {}, list(range(len(resistors)))
    pending = records
    while pending:
        left = []
        for w, l, body, head_a, head_b in pending:
            found = [(i, swap) for i in free for swap in (False, True)
                     if resistors[i][2:] == (w, l)
                     and pair_fits(head_a, head_b, *(resistors[i][1::-1] if swap else resistors[i][:2]))]
            if len({i for i, _ in found}) == 1:
                i, swap = found[0]
                a, b = resistors[i][:2]
                if len(found) == 1:
                    # Learn the heads' names only where they fit one way round
                    labels.setdefault(head_a, b if swap else a)
                    labels.setdefault(head_b, a if swap else b)
                owners[body] = (a, b)
                free.remove(i)
            elif not found:
                raise NetlistError(f"rhigh body {body} matches no resistor of the netlist")
            else:
                left.append((w, l, body, head_a, head_b))
        if len(left) == len(pending):
            # What is left matches several resistors: that can only stand where they all have the same terminals
            for w, l, body, head_a, head_b in left:
                found = [i for i in free if resistors[i][2:] == (w, l)
                         and (pair_fits(head_a, head_b, *resistors[i][:2]) or pair_fits(head_b, head_a, *resistors[i][:2]))]
                if len({frozenset(resistors[i][:2]) for i in found}) != 1:
                    raise NetlistError(f"rhigh body {body} matches resistors with different terminals")
                owners[body] = resistors[found[0]][:2]
                free.remove(found[0])
            break
        pending = left
    return owners


def bodies_shared(text, ext_text):
    """Share each floating rhigh body's capacitance between the resistor's terminals."""
    lines = text.splitlines()
    resistors = []
    for line in lines:
        if match := RESISTOR.match(line):
            size = dict(SIZE.findall(line))
            if set(size) != {"l", "w"}:
                raise NetlistError(f"no l and w in '{line[:80]}'")
            resistors.append((match.group(1), match.group(2), round(float(size["w"]), 3), round(float(size["l"]), 3)))
    floating = {match.group(1) for line in lines if (match := FLOAT.match(line))}
    owners = body_owners(ext_text, resistors)
    share = {}
    for body in sorted(floating & set(owners)):
        a, b = owners[body]
        share[body] = [(a, 1.0)] if a == b else [(a, 0.5), (b, 0.5)]

    def spread(net):
        return share.get(net, [(net, 1.0)])

    out = []
    for line in lines:
        if (match := FLOAT.match(line)) and match.group(1) in share:
            continue
        match = WIRE_CAP.match(line)
        if match and (match.group(2) in share or match.group(3) in share):
            name, a, b, value = match.group(1), match.group(2), match.group(3), farads(match.group(4))
            parts = [(p, q, value * wp * wq) for p, wp in spread(a) for q, wq in spread(b) if p != q]
            out += [f"{name}_{n} {p} {q} {part:.6g}" for n, (p, q, part) in enumerate(parts)]
            continue
        out.append(line)
    return "\n".join(out) + "\n", len(share)


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 layout/pex_selft.py EXTRACTED MAGIC_EXT OUTPUT", file=sys.stderr)
        return 2
    source, ext, target = map(Path, arguments)
    for path, what in ((source, "extracted netlist"), (ext, "Magic .ext file")):
        if not path.is_file():
            print(f"pex_selft: no {what} {path}", file=sys.stderr)
            return 1
    text, count = self_heating_off(source.read_text())
    if count == 0:
        print(f"pex_selft: no npn13G2 instance in {source}", file=sys.stderr)
        return 1
    text, shorted = without_shorted_npn(text)
    try:
        text, bodies = bodies_shared(text, ext.read_text())
    except NetlistError as error:
        print(f"pex_selft: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"pex_selft: {count} npn13G2 instances in {target}, "
          f"{shorted} shorted dummies left out, {bodies} resistor bodies shared between their terminals")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
