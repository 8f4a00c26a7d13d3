"""The Magic Tcl that the layout writer gives for a sizing."""

import copy
import json
import os
import subprocess
import sys

import pytest

from cuasize.layout import tcl_text
from cuasize.layout.floorplan import NETS, cell_name, free_x, Column

from conftest import ROOT


@pytest.fixture(scope="module")
def sizing(built):
    return json.loads((built / "sizing.json").read_text())


def test_same_sizing_same_tcl(built, tmp_path):
    """Two processes with their own string hashes write the same bytes: no order may come from a
    set or a hash."""
    written = []
    for seed in ("1", "2"):
        out = tmp_path / f"seed{seed}"
        env = dict(os.environ, PYTHONPATH=str(ROOT), PYTHONHASHSEED=seed)
        script = ("import json, sys; from cuasize.layout import write_tcl; "
                  "write_tcl(json.loads(open(sys.argv[1]).read()), sys.argv[2])")
        r = subprocess.run([sys.executable, "-c", script, str(built / "sizing.json"), str(out)], env=env,
                           capture_output=True, text=True, timeout=120)
        assert r.returncode == 0, r.stderr
        written.append((out / "layout.tcl").read_bytes())
    assert written[0] == written[1]
    assert written[0].decode() == tcl_text(json.loads((built / "sizing.json").read_text()))


def test_changed_size_changes_tcl(sizing):
    wider = copy.deepcopy(sizing)
    d = sizing["devices"]["XMDN"]
    wider["devices"]["XMDN"]["w"] = round(d["w"] + 1.0, 2)
    a, b = tcl_text(sizing), tcl_text(wider)
    assert a != b
    drawn = f"w {round(d['w'] + 1.0, 2)} l {d['l']} nf {d['m']}"
    assert drawn in b and drawn not in a


def test_every_device_is_drawn(sizing):
    text = tcl_text(sizing)
    for name, dev in sizing["devices"].items():
        assert f"identify {name}\n" in text
    assert set(NETS) == set(sizing["devices"])


def test_odd_leg_count_is_refused(sizing):
    odd = copy.deepcopy(sizing)
    odd["devices"]["XRB"]["legs"] = 5
    with pytest.raises(ValueError, match="XRB"):
        tcl_text(odd)


def test_cell_names_say_their_parameters():
    a = cell_name("sky130::sky130_fd_pr__nfet_g5v0d10v5", ["w", "5.0", "l", "1.0", "nf", "2"])
    b = cell_name("sky130::sky130_fd_pr__nfet_g5v0d10v5", ["w", "1.0", "l", "1.0", "nf", "2"])
    assert a == "nfet_g5v0d10v5_w5p0_l1p0_nf2" and a != b


def test_free_x_keeps_the_pitch_and_fails_when_full():
    cols = [Column("A", 1.0, 0.0), Column("B", 3.0, 0.0)]
    assert free_x(cols, 0.5, 5.0) == 1.8
    # a column left of the range and one right of it: unequal gaps in both orders
    assert free_x([Column("A", 2.6, 0.0)], 2.0, 5.0) == 3.4
    assert free_x([Column("A", 1.2, 0.0)], 2.0, 5.0) == 2.0
    with pytest.raises(ValueError, match="no free column"):
        free_x(cols, 0.5, 1.5)
