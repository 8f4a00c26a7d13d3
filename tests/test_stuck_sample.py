"""A mismatch sample of `make mc` that woke with no carrier, on the extracted netlist at tt_27."""

import tomllib

import pytest

from conftest import ROOT
from cuasize import benchrun

LIMITS = tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text())
ROWS = {row["name"]: row for row in LIMITS["spec"]}
TT = next(c for c in LIMITS["corner"] if c["name"] == "tt_27")
# make mc of 703be5d: WAKE high before any carrier at tt_27, ff_85 and fs_85. The benches' own
# kit devices draw mismatch too, so only a bench deck draws the sample that make mc drew. Since the
# followers were resized, the extracted netlist has other fingers, the same seed draws other
# devices' mismatch, and this sample reads 129.3 mV and decodes.
STUCK_SEED = 228


def test_stuck_sample_has_a_threshold(built, extracted, tmp_path):
    got = benchrun.run("threshold", built, TT, benchrun.corner_params(TT), tmp_path / "run", extracted, seed=STUCK_SEED)
    print(f"sample {STUCK_SEED}: threshold {got['thr_mv']:.2f} mV")
    assert got["thr_mv"] <= ROWS["threshold_mc"]["max"]


def test_stuck_sample_decodes_200_mv(built, extracted, tmp_path):
    row = ROWS["decode_200mv"]
    got = benchrun.run("decode", built, TT, benchrun.corner_params(TT, row["at"]), tmp_path / "run", extracted, seed=STUCK_SEED)
    print(f"sample {STUCK_SEED} at 200 mV: {got['errors']:g} wrong bits")
    assert got["errors"] <= row["max"]
