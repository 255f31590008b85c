import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def subckt_ports(text, name):
    """Ports of .subckt NAME, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise NetlistError(f"no .subckt {name}")
    return [port for port in match.group(1).split() if "=" not in port]


def rewrite(extracted, schematic, cell):
    """Magic's merged netlist under the schematic's name and port order.

    Magic writes a merged device's count as M=, which multiplies the instance but leaves the
    kit's mismatch at one unit's; the schematic gives such a device mult and m, so this does too.
    """
    joined = re.sub(r"\n\+", " ", extracted)
    header = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    if not header:
        raise NetlistError("the extracted netlist has no .subckt line")
    drawn = header.group(2).split()
    wanted = subckt_ports(schematic, cell)
    if sorted(drawn) != sorted(wanted):
        raise NetlistError(f"ports differ: drawn {sorted(set(drawn) ^ set(wanted))}")

    lines = []
    for line in joined.splitlines():
        if line.lower().startswith(".subckt"):
            line = f".subckt {cell} " + " ".join(wanted)
        elif line.lower().startswith(".ends"):
            line = ".ends"
        elif line[:1] in "Xx":
            line = re.sub(r"\bM=(\d+)\b", r"mult=\1 m=\1", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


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
