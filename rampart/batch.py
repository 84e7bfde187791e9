"""ngspice runs of command benches."""

import os
import subprocess
from pathlib import Path

from rampart.tables import MeasurementError


def signoff_paths():
    """Header, cell netlist and run folder that signoff gives a command bench."""
    try:
        return tuple(Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise MeasurementError(f"{missing} is not set") from None


def run_ngspice(deck_path, folder):
    """Run one deck in batch mode; fail on a non-zero exit or an error line."""
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    errors = [line for line in log_path.read_text().splitlines() if line.lower().startswith("error")]
    if status != 0 or errors:
        raise MeasurementError(f"{deck_path.name}: ngspice failed ({errors[0] if errors else f'exit {status}'}), see {log_path}")
