"""Runs ngspice decks for command benches, on the models and netlist that the sign-off tool hands over."""

import os
import re
import resource
import subprocess
from pathlib import Path

# Lines of an ngspice log that make its results worthless.
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"could not find|unable to open|undefined parameter|singular matrix|"
                     r"source stepping failed|transient op finished", re.I | re.M)


class SimulationError(RuntimeError):
    pass


# The levels above the listed cells. A listed parent would hide a drawn child's layout, so the sign-off
# configuration lists leaf blocks only and every deck includes these after the cells' netlist.
ABOVE = ("circuits/probiq.sp",)


class Session:
    """One work folder, the corner's header, the cells' netlist and the levels above, and a count of the runs made."""

    def __init__(self, folder=None, header=None, netlist=None, above=ABOVE):
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ".")
        self.header = Path(header or required("SIGNOFF_HEADER"))
        self.netlist = Path(netlist or required("SIGNOFF_NETLIST"))
        self.above = [Path(path).resolve() for path in above]
        for path in (self.header, self.netlist, *self.above):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        self.runs = 0

    def circuits(self):
        """Text of the cells' netlist and the levels above, as the decks see them."""
        return "\n".join(path.read_text() for path in (self.netlist, *self.above))

    def run(self, name, body, control):
        """Simulate one deck and return its log. Any ngspice error raises SimulationError."""
        self.runs += 1
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        includes = "".join(f".include {path}\n" for path in (self.netlist, *self.above))
        deck.write_text(f"* {name}\n.include {self.header}\n{includes}{body}\n"
                        f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n{control}\n.endc\n.end\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        text = done.stdout + done.stderr
        log.write_text(text)
        if done.returncode != 0 or (found := FAILURE.search(text)):
            reason = found[0] if done.returncode == 0 else f"exit code {done.returncode}"
            raise SimulationError(f"ngspice failed on {deck} ({reason}); see {log}")
        return text

    def path(self, name):
        return self.folder / name


def required(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def printed(text, name):
    """The value that a deck printed as 'name = number'. Missing or garbled output raises SimulationError."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise SimulationError(f"the deck printed no value for {name}")
    try:
        value = float(found[-1].split(",")[0])
    except ValueError:
        raise SimulationError(f"{name} = {found[-1]} is not a number") from None
    if value != value:
        raise SimulationError(f"{name} is NaN")
    return value


def nodesets(path):
    """.nodeset lines for every node voltage in a file written by 'print all' after an op.

    Branch currents (names with '#') are skipped. A missing file, a garbled line or a file with no node
    voltage raises SimulationError.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not found:
            raise SimulationError(f"{path}: unreadable line {line!r}")
        name, value = found.groups()
        if "#" in name:
            continue
        try:
            volts = float(value)
        except ValueError:
            raise SimulationError(f"{path}: {name} = {value} is not a number") from None
        if volts != volts:
            raise SimulationError(f"{path}: {name} is NaN")
        lines.append(f".nodeset v({name})={volts:.6g}")
    if not lines:
        raise SimulationError(f"{path} holds no node voltage")
    return "\n".join(lines)


def cpu_seconds():
    """CPU time of this bench so far, its ngspice runs included."""
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
