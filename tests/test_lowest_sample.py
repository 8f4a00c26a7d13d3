"""The mismatch samples of `make mc` nearest to waking with no carrier, on the extracted netlist at
tt_27: each must decode at 200 mV and stay low with no carrier."""

import tomllib

import pytest

from conftest import ROOT
from cuasize import benchrun

LIMITS = tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text())
ROWS = {row["name"]: row for row in LIMITS["spec"]}
TT = next(c for c in LIMITS["corner"] if c["name"] == "tt_27")

# make mc of b9e7de5 at tt_27: sample 200 rises on the search's lowest step (41.64 mV or less), the
# lowest threshold of the 300; sample 238 has WAKE high before any carrier. The benches' own kit
# devices draw mismatch too, so only a bench deck draws the sample that make mc drew.
STUCK = pytest.mark.xfail(strict=True, reason=(
    "sample 238 at tt_27 (extracted), high before any carrier in make mc of b9e7de5: with EN high from "
    "power-down and no carrier WAKE is over VDD / 2 for 1397.7 of the 2000 ns, and the 200 mV decode "
    "gives 33 wrong bits"))
SAMPLES = [pytest.param(200, id="lowest"), pytest.param(238, id="stuck", marks=STUCK)]


@pytest.mark.parametrize("seed", SAMPLES)
def test_sample_decodes_200_mv(built, extracted, tmp_path, seed):
    row = ROWS["decode_200mv"]
    got = benchrun.run("decode", built, TT, benchrun.corner_params(TT, row["at"]), tmp_path / "run", extracted,
                       seed=seed)
    print(f"sample {seed} at 200 mV: {got['errors']:g} wrong bits")
    assert got["errors"] <= row["max"]


@pytest.mark.parametrize("seed", SAMPLES)
def test_sample_stays_low_without_carrier(built, extracted, tmp_path, seed):
    """EN high for 2 us from power-down with no carrier: WAKE never crosses half the supply."""
    at = {"vpk": ROWS["decode_200mv"]["at"]["vpk"]}
    got = benchrun.run("quiet", built, TT, benchrun.corner_params(TT, at), tmp_path / "run", extracted, seed=seed)
    print(f"sample {seed}, no carrier: WAKE over VDD / 2 for {got['wake_high_ns']:g} ns, at most "
          f"{got['wake_max_v']:g} V")
    assert got["wake_high_ns"] == 0
