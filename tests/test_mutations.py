"""Schematic mutations from tests/faults/, each applied to a copy of the project and run through
the decode bench at tt_27 on the copy's schematic, against the binding decode rows, or through the
enable bench of tests/test_schematic.py, against its checks.

A mutation counts as caught by a row or check that fails on its copy and passes on the unpatched
copy, so that a row the receiver itself misses catches nothing.
"""

import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT
from test_schematic import run_enable

CORNER = "tt_27"
ROWS = ("decode_200mv", "plate_200mv", "dcd", "decode_max", "plate_max", "dcd_max")
OUT = "build/scrfi_rx"

# runs in the copy's interpreter, so that benchrun and measure.py are the copy's own
RUN = """
import json, sys
from pathlib import Path
from cuasize import benchrun
out_dir, corner, params, folder = sys.argv[1], json.loads(sys.argv[2]), json.loads(sys.argv[3]), sys.argv[4]
try:
    got = {"figures": benchrun.run("decode", Path(out_dir), corner, params, Path(folder))}
except benchrun.BenchError as e:
    got = {"error": str(e)}
print(json.dumps({"module": benchrun.__file__, **got}))
"""


class RowsFailed(AssertionError):
    """The unpatched copy fails a binding decode row."""


class MutationMissed(AssertionError):
    """No binding decode row that the unpatched copy passes fails on the mutation."""


def decode_rows(limits: dict) -> list[dict]:
    """The rows of ROWS as {name, key, vpk, params, max or min}; a row missing or not a decode row
    is an error."""
    specs = {row["name"]: row for row in limits.get("spec", [])}
    corner = corner_row(limits)
    rows = []
    for name in ROWS:
        if name not in specs:
            raise KeyError(f"the limits have no row {name}")
        spec = specs[name]
        bench, _, key = spec["figure"].partition(".")
        if bench != "decode" or spec.get("stretch") or "vpk" not in spec.get("at", {}):
            raise ValueError(f"{name} is not a binding decode row at a plate amplitude: {spec}")
        if ("max" in spec) == ("min" in spec):
            raise ValueError(f"{name} must hold exactly one of max and min")
        params = {"vdd": corner["vdd"], **corner["params"], **spec["at"]}
        row = {"name": name, "key": key, "vpk": spec["at"]["vpk"], "params": params}
        row.update({sense: spec[sense] for sense in ("max", "min") if sense in spec})
        rows.append(row)
    return rows


def corner_row(limits: dict) -> dict:
    return next(c for c in limits["corner"] if c["name"] == CORNER)


def failures(rows: list[dict], runs: dict) -> dict[str, str]:
    """{row: what it read} for each row that runs fail; runs maps vpk to the figures, or to None
    where measure.py could take no figure from the waveform."""
    failed = {}
    for row in rows:
        got = runs[row["vpk"]]
        if got is None or row["key"] not in got:
            failed[row["name"]] = f"no {row['key']} at {row['vpk']:g} V"
            continue
        value = got[row["key"]]
        if "max" in row and value > row["max"] or "min" in row and value < row["min"]:
            bound = f"max {row['max']:g}" if "max" in row else f"min {row['min']:g}"
            failed[row["name"]] = f"{row['key']} = {value:g} at {row['vpk']:g} V ({bound})"
    return failed


def summary(runs: dict) -> str:
    keys = ("errors", "plate_mv", "dcd_pct", "drive_v")
    return "; ".join(f"{vpk:g} V: " + (", ".join(f"{k} {got[k]:.4g}" for k in keys if k in got) if got else "no figure")
                     for vpk, got in sorted(runs.items()))


# the copy and its runs

def build_copy(copy, patch=None):
    files = subprocess.run(["git", "-C", str(ROOT), "ls-files", "-co", "--exclude-standard"],
                           capture_output=True, text=True, check=True).stdout.split()
    for f in files:
        if f.startswith("build/") or not (ROOT / f).is_file():
            continue
        (copy / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / f, copy / f)
    if patch:
        r = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults" / patch)], cwd=copy,
                           capture_output=True, text=True)
        assert r.returncode == 0, r.stdout + r.stderr
    env = dict(os.environ, PYTHONPATH=str(copy))
    for step in ("size", "netlist"):
        r = subprocess.run([sys.executable, "-m", "cuasize", step, "--out", OUT], cwd=copy, env=env,
                           capture_output=True, text=True, timeout=300)
        assert r.returncode == 0, f"cuasize {step} in the copy failed:\n{r.stdout}{r.stderr}"


def run_decode(copy, rows, runs_dir) -> dict:
    """{vpk: figures or None} from the copy's decode bench, both amplitudes at once."""
    limits = tomllib.loads((copy / "signoff/scrfi_rx.limits.toml").read_text())
    corner = corner_row(limits)
    env = dict(os.environ, PYTHONPATH=str(copy))
    params = {row["vpk"]: row["params"] for row in rows}
    assert all(row["params"] == params[row["vpk"]] for row in rows), "rows at one amplitude ask for unlike runs"
    started = {}
    for vpk, p in sorted(params.items()):
        folder = runs_dir / f"decode_{vpk:g}V"
        started[vpk] = (folder, subprocess.Popen(
            [sys.executable, "-c", RUN, str(copy / OUT), json.dumps(corner), json.dumps(p), str(folder)],
            cwd=copy, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True))
    runs = {}
    for vpk, (folder, proc) in started.items():
        out, err = proc.communicate(timeout=1200)
        assert proc.returncode == 0, f"the run at {vpk:g} V crashed:\n{out}{err}"
        got = json.loads(out.strip().splitlines()[-1])
        assert got["module"].startswith(str(copy)), f"benchrun came from {got['module']}, not the copy"
        runs[vpk] = got.get("figures")
        if runs[vpk] is None:
            assert refused_by_measure(got["error"], folder / "post.log"), \
                f"the run at {vpk:g} V gave no figures and was not refused by measure.py: {got['error']}"
    return runs


def refused_by_measure(error: str, post: Path) -> bool:
    """Whether a run without figures ended in measure.py's own refusal of the waveform (exit 2
    with its error line), and not in ngspice failing or measure.py crashing."""
    return bool(re.search(r"cuasize\.measure decode exit 2:", error)) and post.is_file() \
        and "cuasize.measure: error:" in post.read_text()


@pytest.fixture(scope="module")
def rows():
    return decode_rows(tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text()))


@pytest.fixture(scope="module")
def control(rows, tmp_path_factory):
    base = tmp_path_factory.mktemp("control")
    build_copy(base / "copy")
    runs = run_decode(base / "copy", rows, base)
    print(f"unpatched: {summary(runs)}")
    return runs


@pytest.mark.slow
def test_control_passes_every_row(rows, control):
    failed = failures(rows, control)
    if failed:
        raise RowsFailed("; ".join(f"{name}: {text}" for name, text in failed.items()))


MUTATIONS = {
    # caught by dcd_max alone, by a small margin: 10.50 % UI at 0.55 V (2.96 unpatched)
    "xmdp_drain_tb": (),
    # the DCD grows by 1.8 % UI at 0.2 V and by 1.6 % UI at 0.55 V, within the dcd rows
    "xmo2p_narrow": (pytest.mark.xfail(strict=True, raises=MutationMissed,
                                       reason="errors 0, dcd_pct 9.41 at 0.2 V and 4.61 at 0.55 V "
                                              "(7.59 and 2.96 unpatched): no row fails"),),
    # the decode bench holds EN high from its start, so ENB is never switched in it
    "xmiep_narrow": (pytest.mark.xfail(strict=True, raises=MutationMissed,
                                       reason="every figure as unpatched: errors 0, dcd_pct 7.59 at 0.2 V "
                                              "and 2.96 at 0.55 V"),),
}


@pytest.mark.slow
@pytest.mark.parametrize("mutation", [pytest.param(name, marks=marks) for name, marks in MUTATIONS.items()])
def test_mutation_is_caught(mutation, rows, control, tmp_path):
    build_copy(tmp_path / "copy", f"mutation_{mutation}.patch")
    runs = run_decode(tmp_path / "copy", rows, tmp_path)
    print(f"{mutation}: {summary(runs)}")
    failed = failures(rows, runs)
    missed_anyway = failures(rows, control)
    caught = {name: text for name, text in failed.items() if name not in missed_anyway}
    print(f"caught by: {caught or 'nothing'}; failed as unpatched: {sorted(set(failed) & set(missed_anyway))}")
    if not caught:
        raise MutationMissed(f"{mutation}: {summary(runs)}")


# the enable bench: power-down and the delays behind EN, which the decode bench never switches
ENABLE_MUTATIONS = ("xmpdrn_gate_en", "xmpdnb_drain_wake", "xcdl_removed")


@pytest.fixture(scope="module")
def enable_control(tmp_path_factory):
    base = tmp_path_factory.mktemp("enable_control")
    build_copy(base / "copy")
    figures, failed = run_enable(base / "copy" / OUT, base / "run")
    print(f"unpatched: {figures}")
    return failed


@pytest.mark.slow
def test_enable_control_passes(enable_control):
    assert enable_control == {}


@pytest.mark.slow
@pytest.mark.parametrize("mutation", ENABLE_MUTATIONS)
def test_enable_mutation_is_caught(mutation, enable_control, tmp_path):
    build_copy(tmp_path / "copy", f"mutation_{mutation}.patch")
    _, failed = run_enable(tmp_path / "copy" / OUT, tmp_path / "run")
    caught = {name: text for name, text in failed.items() if name not in enable_control}
    print(f"{mutation}: caught by {caught or 'nothing'}")
    if not caught:
        raise MutationMissed(f"{mutation}: no check of the enable bench fails")


# the judgement itself

def judged_rows():
    return [{"name": "errors_low", "key": "errors", "vpk": 0.2, "max": 0},
            {"name": "plate_low", "key": "plate_mv", "vpk": 0.2, "max": 200},
            {"name": "plate_high", "key": "plate_mv", "vpk": 0.55, "min": 550},
            {"name": "dcd_high", "key": "dcd_pct", "vpk": 0.55, "max": 10}]


def test_rows_fail_just_past_their_limits():
    rows = judged_rows()
    inside = {0.2: {"errors": 0, "plate_mv": 199.9}, 0.55: {"plate_mv": 550.1, "dcd_pct": 9.9}}
    assert failures(rows, inside) == {}
    past = {0.2: {"errors": 1, "plate_mv": 200.1}, 0.55: {"plate_mv": 549.9, "dcd_pct": 10.1}}
    assert set(failures(rows, past)) == {"errors_low", "plate_low", "plate_high", "dcd_high"}


def test_missing_figure_fails_its_row():
    rows = judged_rows()
    got = failures(rows, {0.2: {"errors": 0}, 0.55: None})
    assert got == {"plate_low": "no plate_mv at 0.2 V", "plate_high": "no plate_mv at 0.55 V",
                   "dcd_high": "no dcd_pct at 0.55 V"}


def test_decode_rows_from_the_limits():
    limits = tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text())
    rows = decode_rows(limits)
    assert [row["name"] for row in rows] == list(ROWS)
    assert {row["vpk"] for row in rows} == {0.2, 0.55}
    assert all(row["params"]["noise"] == 0 and row["params"]["vdd"] == 3.3 for row in rows)

    lacking = {**limits, "spec": [s for s in limits["spec"] if s["name"] != "dcd_max"]}
    with pytest.raises(KeyError, match="no row dcd_max"):
        decode_rows(lacking)
    stretched = {**limits, "spec": [{**s, "stretch": True} if s["name"] == "dcd" else s for s in limits["spec"]]}
    with pytest.raises(ValueError, match="dcd is not a binding decode row"):
        decode_rows(stretched)


def test_only_a_refused_waveform_counts_as_no_figure(tmp_path):
    post = tmp_path / "post.log"
    refused = f"{tmp_path}: cuasize.measure decode exit 2: cuasize.measure: error: truncated"
    assert not refused_by_measure(refused, post)
    post.write_text("cuasize.measure: error: decode.txt: truncated: the waveform ends at 2e-06 s\n")
    assert refused_by_measure(refused, post)
    assert not refused_by_measure(refused.replace("exit 2", "exit 1"), post)
    assert not refused_by_measure(f"{tmp_path}: ngspice exit 1: no such model", post)
    post.write_text("Traceback (most recent call last):\nKeyError: 'bits'\n")
    assert not refused_by_measure(refused, post)
