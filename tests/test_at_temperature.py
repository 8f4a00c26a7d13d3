"""The extracted receiver with every xhigh_po body at its corner's temperature."""

import tomllib

import pytest

from conftest import ROOT
from cuasize import benchrun

LIMITS = tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text())
ROWS = {row["name"]: row for row in LIMITS["spec"]}
CORNERS = {c["name"]: c for c in LIMITS["corner"]}

# row, bench, corner, the figure that the row bounds; each run on its own worker
CASES = [
    pytest.param("dcd", "decode", "ff_85", "dcd_pct", id="dcd-ff_85",
                 marks=pytest.mark.xdist_group("at_temperature_dcd")),
    pytest.param("dcd_max", "decode", "ss_m40", "dcd_pct", id="dcd_max-ss_m40",
                 marks=pytest.mark.xdist_group("at_temperature_dcd_max")),
    pytest.param("i_active", "supply", "ff_85", "i_active_ua", id="i_active-ff_85",
                 marks=pytest.mark.xdist_group("at_temperature_i_active")),
]


@pytest.mark.parametrize("row_name, bench, corner_name, figure", CASES)
def test_row_holds_with_resistors_at_temperature(built, extracted, tmp_path, row_name, bench, corner_name, figure):
    row, corner = ROWS[row_name], CORNERS[corner_name]
    got = benchrun.run(bench, built, corner, benchrun.corner_params(corner, row.get("at")), tmp_path / "run", extracted,
                       resistor_temperature=True)
    print(f"{row_name} at {corner_name}, resistors at {corner['temp']} C: {figure} = {got[figure]:g}")
    if bench == "decode":
        assert got["errors"] == 0, f"{got['errors']:g} wrong bits"
    assert got[figure] <= row["max"], f"{figure} {got[figure]:g} over {row_name}'s {row['max']:g} {row['unit']}"
