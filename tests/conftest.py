import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def cuasize(*args, cwd=ROOT):
    """Run `python -m cuasize ARGS` from the project root; returns the CompletedProcess."""
    env = dict(os.environ, PYTHONPATH=str(ROOT))  # the sources under test, installed or not
    return subprocess.run([sys.executable, "-m", "cuasize", *map(str, args)],
                          cwd=cwd, env=env, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """A folder with sizing.json and scrfi_rx.spice from the project's design and limits."""
    out = tmp_path_factory.mktemp("build") / "scrfi_rx"
    for step in (("size", "--out", out), ("netlist", "--out", out)):
        r = cuasize(*step)
        assert r.returncode == 0, f"cuasize {step[0]} failed:\n{r.stdout}{r.stderr}"
    return out
