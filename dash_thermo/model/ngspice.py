"""Running ngspice on a deck and refusing any run that went wrong."""

import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|no such vector"
                     r"|cannot recover|singular matrix.*abort|fatal", re.IGNORECASE)


class SimulationError(RuntimeError):
    """A simulation that failed, stopped early or left no result."""


def check_log(text, name):
    for number, line in enumerate(text.splitlines(), start=1):
        if FAILURE.search(line):
            raise SimulationError(f"{name}:{number}: {line.strip()}")


def run(folder, name, deck, outputs=()):
    """Write name.sp in folder, run it with ngspice in batch mode, and return
    its log. Every file in outputs must exist afterwards."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    # ngspice writes its notes to stderr, which would break printed lines apart.
    log = folder / f"{name}.log"
    notes = folder / f"{name}.err"
    with log.open("w") as out, notes.open("w") as err:
        try:
            status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                    stderr=err).returncode
        except FileNotFoundError:
            raise SimulationError("ngspice is not installed") from None
    text = log.read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"{log}: ngspice exited with {status}")
    check_log(notes.read_text(errors="replace"), str(notes))
    check_log(text, str(log))
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"{log}: the run wrote no {output}")
    return text
