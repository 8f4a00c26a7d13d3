"""cuasize size on bad design inputs: a clear error naming the file or key, exit 2, nothing written."""

import json
import tomllib

import pytest

from conftest import ROOT, cuasize

CASES = [
    ("tests/cases/nosuch.toml", "tests/cases/nosuch.toml: no such file"),
    ("tests/cases/design_garbled.toml", "tests/cases/design_garbled.toml: not valid TOML"),
    ("tests/cases/design_missing_key.toml", "tests/cases/design_missing_key.toml: missing key device.XMDN.l"),
    ("tests/cases/design_negative_w.toml",
     "tests/cases/design_negative_w.toml: device.XMDN.w must be positive, got -1"),
    ("tests/cases/design_zero_cc.toml", "tests/cases/design_zero_cc.toml: inputs.c_c_fF must be positive, got 0"),
    ("tests/cases/design_unknown_kind.toml", "device.XMDN.kind must be one of nfet, pfet, res, cap, got 'diode'"),
    ("tests/cases/design_zero_segments.toml", "device.XRREF.segments must be positive, got 0"),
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


def test_good_design_writes_sizing(tmp_path):
    out = tmp_path / "out"
    r = cuasize("size", "--out", out)
    assert r.returncode == 0, r.stderr
    design = tomllib.loads((ROOT / "designs/scrfi_rx.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text())
    sizing = json.loads((out / "sizing.json").read_text())
    assert sizing["cell"] == "scrfi_rx"
    assert sizing["inputs"] == design["inputs"]
    assert sorted(sizing["devices"]) == sorted(design["device"])
    for name, d in design["device"].items():
        got = sizing["devices"][name]
        assert (got["kind"], got["w"], got["l"], got["m"]) == (d["kind"], d["w"], d["l"], d["m"])
        if d["kind"] == "res":
            assert got["segments"] == d.get("segments", 1)
    assert [row["name"] for row in sizing["limits"]] == [row["name"] for row in limits["spec"]]
    # one line a device, then the file written
    assert len(r.stdout.splitlines()) == len(design["device"]) + 1
