"""The reference current that the sizing predicts with every xhigh_po at its corner's temperature,
against an operating point of the schematic with the resistors scaled the same way."""

import json
import tomllib

import pytest

from conftest import ROOT
from cuasize import benchrun, spice

LIMITS = tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text())
CORNERS = {c["name"]: c for c in LIMITS["corner"]}
BAND = 0.10


def reference_op(built, corner, folder, scaled):
    """I_ref from the operating point with EN high: a zero-volt source in series with XRREF's lower
    end carries it."""
    netlist = (built / "scrfi_rx.spice").read_text()
    for old, new in (("XRREF RT NB VSS", "XRREF RT NBI VSS"), (".ends scrfi_rx", "VIREF NBI NB 0\n.ends scrfi_rx")):
        assert netlist.count(old) == 1, f"the schematic has {netlist.count(old)} lines {old!r}"
        netlist = netlist.replace(old, new)
    cell = folder.parent / f"{folder.name}_cell.spice"
    cell.write_text(netlist)
    params = benchrun.corner_params(corner)
    if scaled:
        head = benchrun.header(corner, params, None, scaled=True) + benchrun.scaled_netlist(corner, cell)
    else:
        head = benchrun.header(corner, params, cell)
    deck = head + ("VDD vdd 0 {vdd}\nVEN en 0 {vdd}\nX1 rx en wake vdd 0 scrfi_rx\n"
                   ".control\nset num_threads=1\nop\nlet iref = v.x1.viref#branch\necho \"iref = $&iref\"\n"
                   ".endc\n.end\n")
    return spice.figures(spice.batch(deck, folder, name="run.sp"), str(folder), ["iref"])["iref"]


def within(predicted, simulated):
    return abs(predicted / simulated - 1) <= BAND


@pytest.mark.parametrize("corner_name", ["tt_m40", "tt_27", "tt_85"])
def test_reference_current_at_temperature(built, tmp_path, corner_name):
    """Within 10 % at -40, 27 and 85 C; the prediction doubled, or the one without the resistors'
    temperature coefficient away from 27 C, must miss."""
    sizing = json.loads((built / "sizing.json").read_text())
    corner = CORNERS[corner_name]
    simulated = reference_op(built, corner, tmp_path / "op", scaled=True)
    predicted = sizing["predictions_at_temperature"][corner_name]["i_ref_a"]
    flat = sizing["predictions"][corner_name]["i_ref_a"]
    print(f"{corner_name}: I_ref {simulated * 1e6:.4f} uA with the resistors at {corner['temp']} C, predicted "
          f"{predicted * 1e6:.4f} uA ({100 * (predicted / simulated - 1):+.2f} %); {flat * 1e6:.4f} uA without "
          f"their temperature coefficient")
    assert within(predicted, simulated)
    assert not within(2 * predicted, simulated)
    if corner["temp"] != 27:
        assert not within(flat, simulated)


def test_reference_current_as_simulated(built, tmp_path):
    """The prediction with the resistors as ngspice simulates them, at 85 C, against the same op."""
    sizing = json.loads((built / "sizing.json").read_text())
    simulated = reference_op(built, CORNERS["tt_85"], tmp_path / "op", scaled=False)
    assert within(sizing["predictions"]["tt_85"]["i_ref_a"], simulated)
