import re
import sys
from pathlib import Path


COUPLING_KEPT_F = 1e-15     # smaller couplings go to ground at both ends
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


class NetlistError(Exception):
    pass


def farads(text):
    try:
        if text[-1] in UNITS:
            return float(text[:-1]) * UNITS[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise NetlistError(f"unreadable capacitance {text!r}") from None


def subckt_ports(text, name):
    """Ports of .subckt NAME, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise NetlistError(f"no .subckt {name}")
    return [port for port in match.group(1).split() if "=" not in port]


def rewrite(extracted, schematic, cell, ground="vss", kept_f=COUPLING_KEPT_F):
    """Magic's merged netlist under the schematic's name and port order.

    Magic writes a merged device's count as M=, which multiplies the instance but leaves the
    kit's mismatch at one unit's; the schematic gives such a device mult and m, so this does too.
    Every coupling under kept_f is moved to ground at both of its ends. Each net keeps its
    whole capacitance, and the solver no longer sees a nearly full matrix of small couplings,
    which made the pump's bench run twice as long.
    """
    joined = re.sub(r"\n\+", " ", extracted)
    header = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    if not header:
        raise NetlistError("the extracted netlist has no .subckt line")
    drawn = header.group(2).split()
    wanted = subckt_ports(schematic, cell)
    if sorted(drawn) != sorted(wanted):
        raise NetlistError(f"ports differ: drawn {sorted(set(drawn) ^ set(wanted))}")

    if ground not in wanted:
        raise NetlistError(f"no port {ground} to ground small couplings on")

    lines = []
    grounded = {}
    for line in joined.splitlines():
        if line.lower().startswith(".subckt"):
            line = f".subckt {cell} " + " ".join(wanted)
        elif line.lower().startswith(".ends"):
            continue
        elif line[:1] in "Xx":
            line = re.sub(r"\bM=(\d+)\b", r"mult=\1 m=\1", line)
        elif line[:1] in "Cc":
            fields = line.split()
            if len(fields) < 4:
                raise NetlistError(f"unreadable capacitor: {line}")
            nets, value = fields[1:3], farads(fields[3])
            if ground not in nets and value < kept_f:
                for net in nets:
                    grounded[net] = grounded.get(net, 0.0) + value
                continue
        lines.append(line)

    # SMALL COUPLINGS TO GROUND
    for index, (net, value) in enumerate(sorted(grounded.items())):
        lines.append(f"Cground{index} {net} {ground} {value * 1e15:.6g}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def net_capacitance(text, cell, net):
    """Sum of the capacitors of .subckt CELL that have a terminal on net, couplings included, in F.

    A net that no line of the cell names is an error; a net with devices and no capacitor gives 0.
    """
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", joined,
                     re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not body:
        raise NetlistError(f"no .subckt {cell}")
    net = net.lower()
    named = False
    total = 0.0
    for line in body.group(0).splitlines()[1:-1]:
        fields = line.split("$", 1)[0].lower().split()
        if not fields or fields[0].startswith("*"):
            continue
        if net in fields[1:]:
            named = True
        if fields[0][0] == "c" and net in fields[1:3]:
            if len(fields) < 4:
                raise NetlistError(f"unreadable capacitor: {line}")
            total += farads(fields[3])
    if not named:
        raise NetlistError(f"no net {net} in {cell}")
    return total


def main(cell, folder="build"):
    extracted = Path(folder, "pex", f"{cell}_magic.spice")
    schematic = Path(folder, "xschem", f"{cell}.spice")
    for path in (extracted, schematic):
        if not path.is_file():
            raise NetlistError(f"no {path}")
    text = rewrite(extracted.read_text(), schematic.read_text(), cell)
    Path(folder, "pex", f"{cell}.spice").write_text(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except NetlistError as error:
        print(f"pex: {error}", file=sys.stderr)
        sys.exit(1)
