# ------------------------------------------------------------------------------
# spice.py                 ngspice batch runs for the benches
# ------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Lines that void a run even when ngspice exits 0
FATAL_MARKS = ("error", "timestep too small", "singular matrix", "aborted",
               "no such vector", "fatal")
HARMLESS = ("warning", "no compatibility mode selected")


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner's header, netlist and folder, as signoff sets them."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not set: " + ", ".join(missing))
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "25")),
    }


def control(run_lines, save):
    """A control block that runs once and writes the named vectors."""
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        *run_lines,
        *save,
        "quit 0",
        ".endc",
    ])


def start(deck, folder, name):
    """Start a run in the background; finish() waits for it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, path, log


def finish(handle):
    """Wait for a run and return its log text, or raise if it failed."""
    process, path, log = handle
    status = process.wait()
    log.close()
    text = Path(log.name).read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"{path}: ngspice exited {status}, see {log.name}")
    for line in text.lower().splitlines():
        if any(mark in line for mark in FATAL_MARKS) and not any(
                quiet in line for quiet in HARMLESS):
            raise SimulationError(f"{path}: {line.strip()}")
    return text


def run(deck, folder, name):
    """Write the deck, run ngspice in batch and return its log text."""
    return finish(start(deck, folder, name))
