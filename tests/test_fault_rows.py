"""The faults' rows of signoff/scrfi_rx.toml against the locked rows they restate."""

import copy
import tomllib

import pytest

from cuasize import rows

from conftest import ROOT

CONFIG = ROOT / "signoff/scrfi_rx.toml"
LIMITS = tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text())


@pytest.fixture
def config():
    return tomllib.loads(CONFIG.read_text())


def test_the_project_rows_restate_their_locked_rows():
    assert rows.check(CONFIG) == []


def test_every_fault_on_a_spec_row_runs_a_row_at_one_corner(config):
    """A fault judged by a row re-runs only that row; the faults of own checks name a command."""
    names = {row["name"] for row in config["spec"]}
    on_rows = [fault for fault in config["fault"] if "command" not in fault]
    assert on_rows
    for fault in on_rows:
        assert fault["fails"].startswith("spec:") and fault["fails"][5:] in names, fault["name"]


@pytest.mark.parametrize("key, value, message", [
    ("max", 1, "max 1 differs from decode_200mv's 0"),
    ("at", {"vpk": 0.21, "noise": 0}, "at {'vpk': 0.21, 'noise': 0} differs"),
    ("figure", "decode.dcd_pct", "figure 'decode.dcd_pct' differs"),
    ("corners", ["ss_m40"], "corners must be ['tt_27']"),
    ("reason", "", "no reason"),
    ("min", 0, "min 0 differs from decode_200mv's None"),
])
def test_an_unequal_row_fails(config, key, value, message):
    bad = copy.deepcopy(config)
    bad["spec"][0][key] = value
    problems = rows.restated_rows(bad, LIMITS)
    assert any(message in p for p in problems), problems


def test_a_row_of_no_locked_row_or_corner_fails(config):
    bad = copy.deepcopy(config)
    bad["spec"][0]["name"] = "decode_300mv_at_tt_27"
    assert "decode_300mv_at_tt_27: not named ROW_at_CORNER after a locked row" in rows.restated_rows(bad, LIMITS)
    bad["spec"][0]["name"] = "decode_200mv_at_nokit_27"
    assert any("nokit_27 is not a corner" in p for p in rows.restated_rows(bad, LIMITS))


def test_a_fault_on_a_locked_row_of_every_corner_fails(config):
    bad = copy.deepcopy(config)
    bad["fault"][0]["fails"] = "spec:decode_200mv"
    assert any("runs decode_200mv at every corner" in p for p in rows.restated_rows(bad, LIMITS))


def test_a_garbled_or_missing_configuration_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    garbled = tmp_path / "signoff/x.toml"
    garbled.write_text('include = "signoff/x.limits.toml"\n[[spec]\nname = 1\n')
    with pytest.raises(tomllib.TOMLDecodeError):
        rows.check(garbled)
    bare = tmp_path / "signoff/y.toml"
    bare.write_text("[[spec]]\nname = 'decode_200mv_at_tt_27'\n")
    with pytest.raises(ValueError, match="no include"):
        rows.check(bare)
    with pytest.raises(FileNotFoundError):
        rows.check(tmp_path / "signoff/none.toml")
