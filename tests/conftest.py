import fcntl
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
EXTRACTED = ROOT / "build/extracted/scrfi_rx.spice"
GDS = ROOT / "build/scrfi_rx/scrfi_rx.gds"
LAYOUT_SIZING = ROOT / "build/scrfi_rx/sizing.json"
EXTRACT_LOCK = ROOT / "build/extracted.lock"


def pytest_collection_modifyitems(config, items):
    # Under `--dist loadgroup` a module stays on one worker, so that its module-scoped runs are made once.
    for item in items:
        if not any(item.iter_markers("xdist_group")):
            item.add_marker(pytest.mark.xdist_group(item.module.__name__))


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


@pytest.fixture(scope="session")
def extracted(built):
    """The extracted netlist of the layout that the sizing under test draws, extracted anew when
    it is missing or older than the GDS."""
    assert LAYOUT_SIZING.exists() and GDS.exists(), "no layout in build/scrfi_rx: run make"
    drawn = json.loads(LAYOUT_SIZING.read_text())["devices"]
    sized = json.loads((built / "sizing.json").read_text())["devices"]
    assert drawn == sized, "build/scrfi_rx was drawn from another sizing than the design's: run make"

    # Every worker and every other pytest session on this tree may ask at once: the first to hold
    # the lock extracts, the others wait and then find the netlist current.
    with open(EXTRACT_LOCK, "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not EXTRACTED.exists() or EXTRACTED.stat().st_mtime < GDS.stat().st_mtime:
            r = subprocess.run(["signoff", "extract", "signoff/scrfi_rx.toml"], cwd=ROOT, capture_output=True,
                               text=True, timeout=900)
            assert r.returncode == 0, f"signoff extract failed:\n{r.stdout[-2000:]}{r.stderr[-2000:]}"
            assert EXTRACTED.exists() and EXTRACTED.stat().st_mtime >= GDS.stat().st_mtime, \
                f"signoff extract did not write {EXTRACTED}"
    return EXTRACTED
