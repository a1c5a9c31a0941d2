import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

INCLUDE = re.compile(r"\s*\.include\s+\$ROOT/circuits/(\w+)\.spice\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"\s*\.subckt\s+(\S+)", re.IGNORECASE)
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    """A deck could not be composed, or ngspice failed on it."""


def netlist_cells(netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the netlist: {error}") from error
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def compose(deck, header, netlist):
    """A bench deck with the corner header and the supplied cells in place of its own copies.

    Includes of circuits/ that the netlist defines are dropped; the rest (the levels that put the
    cells together) are kept with $ROOT made absolute.
    """
    try:
        lines = Path(deck).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {deck}: {error}") from error
    if not lines or not lines[0].strip():
        raise SimulationError(f"{deck} has no title line")
    supplied = netlist_cells(netlist)
    if not supplied:
        raise SimulationError(f"{netlist} defines no cell")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and match.group(1).lower() in supplied:
            continue
        body.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def run(deck, header, netlist, folder, name):
    """Compose deck as folder/name.sp and run it in folder; the log is folder/name.log."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(compose(deck, header, netlist))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text(errors="replace").splitlines() if ERROR.match(line)]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise SimulationError(f"{path.name}: {detail} (see {log})")
    return log
