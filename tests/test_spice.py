"""Batch ngspice runs and the figures read from their logs, on resistor dividers."""

import pytest

from cuasize import spice
from cuasize.spice import SpiceError


def divider(control="", netlist=""):
    """3.3 V over 1 kOhm and 2 kOhm: MID sits at 2.2 V."""
    return f"""* divider
V1 top 0 3.3
R1 top mid 1k
R2 mid 0 2k
{netlist}
.control
set num_threads=1
op
let vmid = v(mid)
print vmid
{control}
.endc
.end
"""


def test_divider_figure_is_read(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stale.txt").write_text("from an earlier run")
    got = spice.run(divider("let ratio = v(mid) / v(top)\nprint ratio"), folder, ["vmid", "ratio"])
    assert got == {"vmid": pytest.approx(2.2, rel=1e-6), "ratio": pytest.approx(2 / 3, rel=1e-6)}
    assert (folder / "ngspice.log").is_file() and not (folder / "stale.txt").exists()


def test_missing_ngspice_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SpiceError, match="ngspice is not on the PATH"):
        spice.batch(divider(), tmp_path / "run")


@pytest.mark.parametrize("netlist,control,message", [
    (".include nokit.spice", "", "ngspice exit 1: .*nokit.spice"),
    ("R3 mid", "", "not a valid resistor instance line, ignored"),
    ("", "nosuchcommand", "no such command"),
    ("", "let bad = 1 / 0", "Error"),
], ids=["missing include", "bad element line", "unknown command", "control error"])
def test_deck_that_errors_is_an_error(tmp_path, netlist, control, message):
    with pytest.raises(SpiceError, match=message):
        spice.run(divider(control, netlist), tmp_path / "run", ["vmid"])
    assert (tmp_path / "run" / "ngspice.log").is_file()


def test_figure_missing_from_the_log_is_an_error(tmp_path):
    with pytest.raises(SpiceError, match="no figure ratio in the log"):
        spice.run(divider(), tmp_path / "run", ["vmid", "ratio"])


@pytest.mark.parametrize("control,message", [
    ("let big = 1e300 * 1e300\nlet ratio = big - big\nprint ratio", "ratio = -?nan"),
    ("let ratio = 1e300 * 1e300\nprint ratio", "ratio = inf"),
    ("let ratio = sqrt(-1)\nprint ratio", "ratio is not a number: '0.000000e\\+00,1.000000e\\+00'"),
    ("echo ratio = 0.66O", "ratio is not a number: '0.66O'"),
], ids=["nan", "inf", "complex", "garbled"])
def test_figure_that_is_not_a_finite_number_is_an_error(tmp_path, control, message):
    with pytest.raises(SpiceError, match=message):
        spice.run(divider(control), tmp_path / "run", ["vmid", "ratio"])
