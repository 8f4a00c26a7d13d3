"""How the resistors are drawn: one kit device each, at the length and value that the sizing
gives. Needs the extracted netlist of the built layout (signoff extract)."""

import json

import pytest

from cuasize.layout.floorplan import NETS
from cuasize.sizing import RES_LEG, drawn_length

from conftest import ROOT

DEVICES = json.loads((ROOT / "cuasize/data/devices.json").read_text())["corners"]


def xhigh_devices(netlist: str) -> list[tuple[frozenset, float]]:
    """(the pair of nets, l) of every xhigh_po instance of a netlist."""
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or "res_xhigh_po" not in line:
            continue
        lengths = [w for w in words if w.lower().startswith("l=")]
        if len(lengths) != 1:
            raise ValueError(f"no length on {line!r}")
        found.append((frozenset(n.upper() for n in words[1:3]), float(lengths[0][2:])))
    return found


def test_each_resistor_is_one_device_of_its_value(built, extracted):
    """Every resistor of the extracted netlist is one device between its two nets, at the sizing's
    length, and its value at tt_27, body and heads summed by hand from the device data, lies within
    1 % of the value the sizing drew it for."""
    sizing = json.loads((built / "sizing.json").read_text())["devices"]
    found = xhigh_devices(extracted.read_text())
    resistors = {name: d for name, d in sizing.items() if d["kind"] == "res"}
    assert len(found) == len(resistors) == 7
    xhigh = DEVICES["tt_27"]["xhigh_po"]
    for name, d in resistors.items():
        nets = frozenset(NETS[name])
        lengths = [l for pair, l in found if pair == nets]
        assert len(lengths) == 1, f"{name}: {len(lengths)} devices between {sorted(nets)}"
        assert lengths[0] == pytest.approx(d["l"], abs=0.006), name
        r = xhigh["ohm_per_um"] * lengths[0] + xhigh["head_ohm"]
        assert r == pytest.approx(d["r_ohm"], rel=0.01), name


def test_xhigh_devices_reads_lengths_and_refuses_a_line_without_one():
    text = "X3 rt nb VSS sky130_fd_pr__res_xhigh_po_0p35 l=164.57001\nX4 a b c sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1"
    assert xhigh_devices(text) == [(frozenset({"RT", "NB"}), 164.57001)]
    with pytest.raises(ValueError, match="no length"):
        xhigh_devices("X3 rt nb VSS sky130_fd_pr__res_xhigh_po_0p35 mult=1")


@pytest.mark.parametrize("length, legs, leg, drawn", [
    (1.05, 1, 1.05, 1.05),            # straight
    (RES_LEG, 1, RES_LEG, RES_LEG),   # the longest straight one
    (5.51, 2, 2.09, 5.51),            # just past it: (5.51 - 1.07 - 0.26) / 2 legs
    (35.2, 8, 4.14, 35.23),           # (35.2 - 1.07 - 1.04) / 8 = 4.136 um a leg
    (164.55, 30, 5.32, 164.57),       # (164.55 - 1.07 - 3.9) / 30 = 5.319 um a leg
])
def test_drawn_length_hand_points(length, legs, leg, drawn):
    assert drawn_length(length) == (pytest.approx(drawn, abs=1e-9), legs, pytest.approx(leg, abs=1e-9))
