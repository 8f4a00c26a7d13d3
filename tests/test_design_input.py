"""cuasize size on bad design inputs."""

import json
import tomllib

import pytest

from conftest import ROOT, cuasize

CASES = [
    ("tests/cases/nosuch.toml", "tests/cases/nosuch.toml: no such file"),
    ("tests/cases/design_garbled.toml", "tests/cases/design_garbled.toml: not valid TOML"),
    ("tests/cases/design_missing_key.toml", "tests/cases/design_missing_key.toml: missing key targets.c_h_fF"),
    ("tests/cases/design_negative_c_h.toml",
     "tests/cases/design_negative_c_h.toml: targets.c_h_fF must be positive, got -1.0"),
    ("tests/cases/design_zero_cc.toml", "tests/cases/design_zero_cc.toml: inputs.c_c_fF must be positive, got 0"),
    ("tests/cases/design_unknown_key.toml", "tests/cases/design_unknown_key.toml: unknown key targets.c_hold_fF"),
    ("tests/cases/design_share_over_one.toml", "targets.dcd_share is a share and must lie below 1, got 1.5"),
    ("tests/cases/design_share_exactly_one.toml", "targets.thr_share is a share and must lie below 1, got 1.0"),
    ("tests/cases/design_bits_fractional.toml", "inputs.bits must be a whole number, got 64.5"),
    ("tests/cases/design_bits_boolean.toml", "inputs.bits must be a number, got True"),
    ("tests/cases/design_bits_over_pattern.toml", "inputs.bits = 128 is longer than prbs7 before it repeats"),
    ("tests/cases/design_pattern_empty.toml", "inputs.pattern must be a non-empty string, got ''"),
    ("tests/cases/design_pattern_unknown.toml", "inputs.pattern must be one of prbs7, got 'prbs9'"),
    ("tests/cases/design_no_benches.toml", "tests/cases/design_no_benches.toml: missing key benches"),
    ("tests/cases/design_string_number.toml", "targets.c_h_fF must be a number, got '50'"),
]

@pytest.mark.parametrize("design,message", CASES, ids=[c[0].split("/")[-1] for c in CASES])
def test_bad_design_fails_cleanly(tmp_path, design, message):
    out = tmp_path / "out"
    r = cuasize("size", "--design", design, "--out", out)
    assert r.returncode == 2, r.stdout + r.stderr
    assert r.stderr.startswith("cuasize: error: ")
    assert message in r.stderr
    assert not out.exists(), "the out folder was created for a bad design"


def test_missing_limits_fails_cleanly(tmp_path):
    out = tmp_path / "out"
    r = cuasize("size", "--limits", "tests/cases/nosuch.limits.toml", "--out", out)
    assert r.returncode == 2
    assert "tests/cases/nosuch.limits.toml: no such file" in r.stderr
    assert not out.exists()


def test_carrier_below_rate_is_an_impossible_target(tmp_path):
    out = tmp_path / "out"
    r = cuasize("size", "--limits", "tests/cases/limits_carrier_below_rate.toml", "--out", out)
    assert r.returncode == 2
    assert "impossible target: the carrier fcar = 5e+06 Hz must lie at least twice above the bit rate" in r.stderr
    assert "raise params.fcar or lower params.rate" in r.stderr
    assert not out.exists()


def test_good_design_writes_sizing(tmp_path):
    out = tmp_path / "out"
    r = cuasize("size", "--out", out)
    assert r.returncode == 0, r.stderr
    design = tomllib.loads((ROOT / "designs/scrfi_rx.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text())
    sizing = json.loads((out / "sizing.json").read_text())
    assert sizing["cell"] == "scrfi_rx"
    assert sizing["inputs"] == design["inputs"] and sizing["targets"] == design["targets"]
    for d in sizing["devices"].values():
        assert d["w"] > 0 and d["l"] > 0 and d["m"] >= 1
    assert [row["name"] for row in sizing["limits"]] == [row["name"] for row in limits["spec"]]
    # a line a device, the prediction table, then the file written
    assert "start-up t_su" in r.stdout and r.stdout.rstrip().endswith("sizing.json")
