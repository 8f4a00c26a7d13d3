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
_BAD = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                  r"could not find a valid modelname|singular matrix|no such command|"
                  r"Unable to open|is not a valid .* line|failed", re.M)


class SpiceError(Exception):
    """A run that did not give its figures; the message names the run folder."""


def models(process: str, res: str | None = None, cap: str | None = None) -> str:
    """The kit's library section of a process, written out with the resistor and capacitor files
    of the corner's res and cap (cuasize/devices.py's model_lines, one model load)."""
    from cuasize.devices import model_lines

    corner = {"process": process, "res": res or "typ", "cap": cap or "typ"}
    return "\n".join(model_lines(corner))


def run(deck: str, folder: Path, figures: list[str]) -> dict[str, float]:
    """Run a deck in folder (emptied first) and return the figures it prints, all of them."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    try:
        r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                           timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice ran past its {TIMEOUT_S} s guard") from None
    log = r.stdout + r.stderr
    (folder / "run.log").write_text(log)
    bad = _BAD.search(log)
    if r.returncode != 0 or bad:
        raise SpiceError(f"{folder}: ngspice failed ({bad.group(0) if bad else f'exit {r.returncode}'})")
    found = {}
    for line in log.splitlines():
        m = _FIGURE.match(line)
        if m and m.group(1) in figures:
            try:
                value = float(m.group(2))
            except ValueError:
                raise SpiceError(f"{folder}: {m.group(1)} is not a number: {m.group(2)!r}") from None
            if not math.isfinite(value):
                raise SpiceError(f"{folder}: {m.group(1)} = {m.group(2)}")
            found[m.group(1).lower()] = value
    missing = [f for f in figures if f.lower() not in found]
    if missing:
        raise SpiceError(f"{folder}: no figure {', '.join(missing)} in the log")
    return found
