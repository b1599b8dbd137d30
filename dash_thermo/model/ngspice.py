"""Running ngspice on a deck and refusing any run that went wrong."""

import os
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


def wait_for(process):
    """Exit status and CPU seconds of one child.

    The model bench runs two decks at once, so the children's total from
    getrusage can't be split between them. wait4 gives each its own.
    """
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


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
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err)
        except FileNotFoundError:
            raise SimulationError("ngspice is not installed") from None
        status, seconds = wait_for(process)
    print(f"{name}: {seconds:.1f} s of ngspice CPU", flush=True)
    text = log.read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"{log}: ngspice exited with {status}")
    check_log(notes.read_text(errors="replace"), str(notes))
    check_log(text, str(log))
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"{log}: the run wrote no {output}")
    return text
