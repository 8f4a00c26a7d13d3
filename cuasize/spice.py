"""Own batch ngspice runs (the proof tests): a deck in a run folder of its own, one model load,
one thread, and the figures it prints as `name = number`.

A run that ngspice reports as failed, a figure missing or not a number, or a log line that says
the simulation went wrong is an error, never a zero.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

TIMEOUT_S = 1800  # a guard against a hung run; reaching it is a failure
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
# the lines of a log that make a run worthless (as signoff reads them)
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|could not find a valid modelname|singular matrix|"
                   r"^Too (few|many) parameters for subcircuit|measure .* failed|failed to find", re.M)
# the kit's own start-up lines (its spinit), read from the run folder and not from $HOME
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SpiceError(Exception):
    """A run that did not give its figures; the message names the run folder."""


def batch(deck: str, folder: Path, name: str = "deck.sp", timeout: int = TIMEOUT_S) -> str:
    """Run a deck in batch ngspice in folder (emptied first, a folder a run) and return its log.
    A failed run, a log line of ERROR, a missing ngspice or a time-out raises SpiceError."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        r = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True,
                           timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice ran over {timeout} s") from None
    log = r.stdout + r.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if r.returncode != 0 or errors:
        raise SpiceError(f"{folder}: ngspice exit {r.returncode}: "
                         f"{'; '.join(errors[:3]) or log.strip()[-300:]} (see ngspice.log)")
    return log


def figures(text: str, where: str, names: list[str] | None = None) -> dict[str, float]:
    """The figures that lines `name = number` of text give. With names, only those, each a number;
    without, every line whose value reads as a number. A non-finite value raises SpiceError."""
    wanted = None if names is None else {n.lower() for n in names}
    found = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if not m or (wanted is not None and m.group(1).lower() not in wanted):
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            if wanted is None:
                continue
            raise SpiceError(f"{where}: {m.group(1)} is not a number: {m.group(2)!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{where}: {m.group(1)} = {m.group(2)}")
        found[m.group(1).lower() if wanted is not None else m.group(1)] = value
    return found


def run(deck: str, folder: Path, figures_wanted: list[str]) -> dict[str, float]:
    """Run a deck in folder and return the figures it prints (`name = number`), all of them."""
    found = figures(batch(deck, folder), str(folder), figures_wanted)
    missing = [f for f in figures_wanted if f.lower() not in found]
    if missing:
        raise SpiceError(f"{folder}: no figure {', '.join(missing)} in the log")
    return found
