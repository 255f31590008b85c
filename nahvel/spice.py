"""Running ngspice decks from the command benches."""

import os
import re
import subprocess
from pathlib import Path

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set norefvalue
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(Exception):
    """ngspice failed, or a deck printed no figure it was meant to."""


class Corner:
    """The corner that signoff runs a command bench at, from its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as error:
            raise SimulationError(f"not run by signoff: {error.args[0]} is unset") from error
        self.sample = environ.get("SIGNOFF_SEED", "") != ""          # a mismatch sample
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        self.root = Path.cwd()

    def includes(self):
        top = self.root / "spice" / "nahvel_pll.spice"
        return f".include {self.header}\n.include {self.netlist}\n.include {top}\n"


def run(corner, name, body, minutes=40):
    """Write NAME.sp into the corner's folder, run it, and return its log."""
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    # Runs side by side share the folder's .spiceinit: it is written whole under another name
    # and renamed, so that no ngspice reads it half written.
    init = folder / ".spiceinit"
    if not init.is_file() or init.read_text() != SPICEINIT:
        partial = folder / f".spiceinit.{name}"
        partial.write_text(SPICEINIT)
        os.replace(partial, init)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name} at {corner.name}\n{corner.includes()}{body}\n.end\n")
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
            timeout=minutes * 60,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name} ran past {minutes} minutes") from error
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        collapsed = [line.strip() for line in text.splitlines() if "timestep too small" in line.lower()]
        reason = f": {collapsed[0]}" if collapsed else ""
        raise SimulationError(f"{name} exited {result.returncode}{reason}; see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "timestep too small" in lowered:
            raise SimulationError(f"{name}: {line.strip()}; see {log}")
    return text


def figures(text, names):
    """The figures printed as 'name = number'; every one of names must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no figure printed for {', '.join(missing)}")
    return found


def time_points(text):
    """Accepted transient time points, from ngspice's rusage report."""
    match = re.search(r"Transient time-?points\s*=\s*(\d+)", text, re.IGNORECASE)
    if not match:
        raise SimulationError("the run reports no transient time points")
    return int(match.group(1))
