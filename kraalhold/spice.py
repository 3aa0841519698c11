"""Running an ngspice deck in a run folder, and reading the tables that it writes."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""


class SpiceError(RuntimeError):
    pass


def lead_periods(environment, default):
    """A bench's lead-in in clock periods: SIGNOFF_LEAD where `signoff sim --at lead=N` sets it, else default."""
    text = environment.get("SIGNOFF_LEAD")
    if text is None:
        return default
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is None or value != int(value) or value < 4:
        raise SpiceError(f"SIGNOFF_LEAD must be a whole number of periods from 4 up, not {text}")
    return int(value)


def signoff_environment(names):
    """The values of the environment variables that signoff sets for a command bench, each required."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError("missing environment: " + " ".join(missing))
    return {name: os.environ[name] for name in names}


def without_includes(path):
    """A subcircuit file's text without its .include lines, for decks whose netlist holds those cells."""
    return "\n".join(line for line in Path(path).read_text().splitlines() if not line.lower().startswith(".include"))


def run_deck(folder, name, deck):
    """Write NAME.sp and its .spiceinit, run ngspice on it, and return the text of NAME.log."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    # gmin and source stepping warn on the way to an operating point; only errors and aborts count
    errors = [
        line for line in text.splitlines()
        if re.match(r"\s*error", line, re.IGNORECASE) or "aborted" in line or "too small" in line
    ]
    if result.returncode != 0 or errors:
        raise SpiceError(f"ngspice {name} failed (exit {result.returncode}): {(errors or text.splitlines()[-3:])[:2]}")
    return text


def read_columns(path, columns):
    """A wrdata table with at least one row and at least the given number of columns, all finite."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path.name} is garbled: {error}") from error
    if data.shape[0] == 0 or data.shape[1] < columns:
        raise SpiceError(f"{path.name} has {data.shape} values, expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path.name} holds a NaN or infinite value")
    return data
