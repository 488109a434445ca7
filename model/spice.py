import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "bench" / "fixture.spice"
TOP = ROOT / "ip" / "spordel.spice"

# ngspice reports many failures on its log and still exits 0.
FAILURES = re.compile(
    r"^(error|fatal)|timestep too small|simulation\(s\) aborted|singular matrix|no such vector"
    r"|could not find|unknown subckt|cannot open|gmin stepping failed|source stepping failed",
    re.IGNORECASE | re.MULTILINE,
)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class SimulationError(Exception):
    pass


class Cells:
    """The corner header and cell netlist that signoff hands a command bench."""

    def __init__(self, header, netlist, folder):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        text = self.netlist.read_text()
        for cell in ("cc_core", "ls_hv", "drv_hv"):
            if not re.search(rf"^\.subckt {cell}\b", text, re.IGNORECASE | re.MULTILINE):
                raise SimulationError(f"{self.netlist} holds no subcircuit {cell}")
        self.drawn = re.search(r"^\.subckt cc_bias\b", text, re.IGNORECASE | re.MULTILINE) is None

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])

    def core_node(self, name):
        """Hierarchical name of a net inside cc_core, as the netlist spells it."""
        if "." in name:
            block, net = name.split(".")
            name = f"{block}_{net}" if self.drawn else f"{block}.{net}"
        return f"xdut.xcore.{name}"

    def preamble(self, title, range200):
        return "\n".join([
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {TOP}",
            f".param range200={range200}",
            f".include {FIXTURE}",
            "",
        ])


# RUNNING

def run(cells, name, deck):
    """Run one deck in the bench folder and return its log; any ngspice failure raises."""
    path = cells.folder / f"{name}.sp"
    log = cells.folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as handle:
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=cells.folder, stdout=handle, stderr=subprocess.STDOUT, check=False
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with {result.returncode}, see {log}")
    failure = FAILURES.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:text.find("\n", failure.end())]
        raise SimulationError(f"{path}: {line.strip()} (see {log})")
    return text


def figures(log, names):
    """Named figures echoed by a deck; every name must be there exactly once, finite."""
    found = {}
    for name, value in FIGURE.findall(log):
        if name in names:
            if name in found:
                raise SimulationError(f"{name} printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise SimulationError(f"{name} = {value} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no value for {', '.join(missing)}")
    if not all(np.isfinite(value) for value in found.values()):
        raise SimulationError("a figure is not finite")
    return found


def table(cells, name, columns):
    """Columns written by wrdata with vector names, as arrays."""
    path = cells.folder / name
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from None
    header = lines[0].split()
    if len(header) != columns:
        raise SimulationError(f"{path}: {len(header)} columns, expected {columns}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise SimulationError(f"{path}: a row is not numbers") from None
    if data.ndim != 2 or data.shape[1] != columns or len(data) < 2:
        raise SimulationError(f"{path}: malformed table")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: value not finite")
    return data.T
