import math
import os
import re
import subprocess
from pathlib import Path

from scord.errors import ScordError

# a singular matrix that gmin stepping recovers is left to each caller
TROUBLE = re.compile(r"error|transient op|aborted|solution failed|too small", re.IGNORECASE)
SINGULAR = re.compile(r"singular", re.IGNORECASE)


class SimulationError(ScordError):
    pass


def figure(output, name, where=""):
    """The one value that a run printed as 'name = value'."""
    prefix = f"{where}: " if where else ""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
    if len(values) != 1:
        raise SimulationError(f"{prefix}expected one {name} reading, found {len(values)}")
    value = float(values[0])
    if not math.isfinite(value):
        raise SimulationError(f"{prefix}{name} is {value}")
    return value


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise SimulationError(f"{name} is not set: the bench runs under signoff")
    return value


def run_deck(folder, stem, text, refuse=(TROUBLE,)):
    folder = Path(folder)
    deck = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    deck.write_text(text)

    completed = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(completed.stdout)
    if completed.returncode != 0:
        raise SimulationError(f"ngspice exited with {completed.returncode} on {deck}")

    trouble = [line.strip() for line in completed.stdout.splitlines()
               if any(pattern.search(line) for pattern in refuse)]
    if trouble:
        raise SimulationError(f"{log}: {trouble[0]}")
    return completed.stdout
