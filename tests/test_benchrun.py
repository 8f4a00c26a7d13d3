"""Own bench runs: resistors at temperature and the mismatch seed. Needs ngspice and the kit (no skip)."""

import pytest

from conftest import ROOT
from cuasize import benchrun, devices, spice
from cuasize.benchrun import BenchError

LIMITS = ROOT / "signoff/scrfi_rx.limits.toml"
SCHEMATIC = "XRB RX VB VSS sky130_fd_pr__res_xhigh_po_0p35 L=35.28 mult=1 m=1"
EXTRACTED = "X1 net_a net_b VSS sky130_fd_pr__res_xhigh_po_0p35 l=5.18"


def by_hand(temp, sheet=2000.0):
    """The kit's resbody model card: tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom = 25 C."""
    tc1 = -1.47e-3 - 5e-7 * sheet
    return 1 + tc1 * (temp - 25) + 2.7e-6 * (temp - 25) ** 2


@pytest.mark.parametrize("temp,factor", [(-40, 1.1719575), (27, 0.9950708), (85, 0.86152)])
def test_factor_against_hand_calculation(temp, factor):
    assert by_hand(temp) == pytest.approx(factor, rel=1e-7)
    assert benchrun.xhigh_factor(temp) == pytest.approx(factor, rel=1e-7)


def test_factor_follows_the_res_corner_sheet():
    assert benchrun.xhigh_factor(-40, "high") == pytest.approx(by_hand(-40, 2300), rel=1e-12)
    assert benchrun.xhigh_factor(-40, "low") == pytest.approx(by_hand(-40, 1700), rel=1e-12)
    with pytest.raises(BenchError, match="res corner must be one of"):
        benchrun.xhigh_factor(-40, "hot")


@pytest.mark.parametrize("line,key,length", [(SCHEMATIC, "L", 35.28), (EXTRACTED, "l", 5.18)])
def test_rewrite_of_one_line(line, key, length):
    text = f"* a comment naming sky130_fd_pr__res_xhigh_po_0p35\n{line}\n"
    got = benchrun.resistors_at_temperature(text, -40).split("\n")
    words, new = line.split(), got[1].split()
    assert got[0] == text.split("\n")[0] and got[2] == ""
    assert new[:5] == words[:5] and new[6:] == words[6:]
    assert new[5].startswith(f"{key}=")
    assert float(new[5][2:]) == pytest.approx(0.0592 + (length - 0.0592) * 1.1719575, rel=1e-7)


@pytest.mark.parametrize("text,message", [
    ("XMN D G S B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1\n", "no sky130_fd_pr__res_xhigh_po_0p35 instance"),
    ("XRB RX VB sky130_fd_pr__res_xhigh_po_0p35 L=35.28\n", "not an instance"),
    ("XRB RX VB VSS sky130_fd_pr__res_xhigh_po_0p35 L=3S.28\n", "length '3S.28' is not a number"),
    ("XRB RX VB VSS sky130_fd_pr__res_xhigh_po_0p35 L=0.0592\n", "length '0.0592' is not a number above"),
    ("XRB RX VB VSS sky130_fd_pr__res_xhigh_po_0p35 mult=1\n", "0 l= parameters"),
    ("XRB RX VB VSS sky130_fd_pr__res_xhigh_po_0p35 L=35.28 l=5\n", "2 l= parameters"),
    ("XRB RX VB VSS sky130_fd_pr__res_xhigh_po_0p35\n+ L=35.28\n", "continued on the next line"),
])
def test_netlist_that_cannot_be_scaled_is_an_error(text, message):
    with pytest.raises(BenchError, match=message):
        benchrun.resistors_at_temperature(text, -40)


def test_length_just_above_the_offset_scales():
    got = benchrun.resistors_at_temperature("XR a b c sky130_fd_pr__res_xhigh_po_0p35 l=0.0593", 85)
    assert float(got.split("l=")[1]) == pytest.approx(0.0592 + 0.0001 * by_hand(85), rel=1e-6)


def test_missing_netlist_is_an_error(tmp_path):
    corner = {"name": "tt_m40", "process": "tt", "temp": -40}
    with pytest.raises(BenchError, match="cannot read"):
        benchrun.scaled_netlist(corner, tmp_path / "absent.spice")


def test_scaled_resistor_current_at_m40(tmp_path):
    """1 V across L = 20 um: R at 27 C from ngspice, then at -40 C the scaled resistor against
    1 V / (R_27C f) and the unscaled one, which ngspice leaves at R_27C."""
    corners = {c["name"]: c for c in devices.select(devices.load_corners(LIMITS), ["tt_27", "tt_m40"])}
    scaled = "V1 a 0 1\nXR1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=20 mult=1 m=1\n"
    plain = "V2 b 0 1\nXR2 b 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=20 mult=1 m=1\n"

    def deck(corner, netlist, sources):
        measures = "".join(f"let i_{name} = -i({source})\nprint i_{name}\n" for name, source in sources.items())
        return (f"* xhigh_po at {corner['name']}\n" + "\n".join(devices.model_lines(corner)) +
                f"\n.temp {corner['temp']}\n{netlist}.control\nset num_threads=1\nop\n{measures}.endc\n.end\n")

    at_27 = spice.run(deck(corners["tt_27"], plain, {"plain": "V2"}), tmp_path / "tt_27", ["i_plain"])
    r_27 = 1 / at_27["i_plain"]
    netlist = benchrun.resistors_at_temperature(scaled, -40) + plain
    at_m40 = spice.run(deck(corners["tt_m40"], netlist, {"scaled": "V1", "plain": "V2"}), tmp_path / "tt_m40",
                       ["i_scaled", "i_plain"])
    factor = by_hand(-40)
    assert at_m40["i_scaled"] == pytest.approx(1 / (r_27 * factor), rel=0.01)
    assert at_m40["i_plain"] == pytest.approx(1 / r_27, rel=0.01)
    assert at_m40["i_plain"] != pytest.approx(1 / (r_27 * factor), rel=0.01)


def test_seed_turns_the_kits_mismatch_on():
    corner = next(c for c in devices.load_corners(LIMITS) if c["name"] == "tt_27")
    plain = benchrun.header(corner, {"vdd": 3.3}, None)
    drawn = benchrun.header(corner, {"vdd": 3.3}, None, seed=7)
    assert ".param MC_MM_SWITCH=0" in plain.splitlines() and ".option" not in plain
    assert ".param MC_MM_SWITCH=1" in drawn.splitlines() and ".param MC_MM_SWITCH=0" not in drawn
    assert drawn.splitlines()[-3:] == [".option seed=7", ".temp 27", ".param vdd=3.3"]


def test_seeded_runs_repeat_and_differ(tmp_path):
    """An nMOS of 1/0.5 um in weak inversion: its sigma(V_T) of 11.6 mV moves the current by some
    20 %, the same for one seed twice and otherwise for another."""
    corner = next(c for c in devices.load_corners(LIMITS) if c["name"] == "tt_27")
    body = ("V1 d 0 1.0\nV2 g 0 0.8\nXM1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 mult=1 m=1\n"
            ".control\nset num_threads=1\nop\nlet id = -i(V1)\nprint id\n.endc\n.end\n")
    current = {}
    for name, seed in (("nominal", None), ("first", 3), ("again", 3), ("other", 4)):
        deck = benchrun.header(corner, {}, None, seed=seed) + body
        current[name] = spice.run(deck, tmp_path / name, ["id"])["id"]
    assert current["first"] == current["again"]
    assert current["first"] != pytest.approx(current["other"], rel=0.01)
    assert current["first"] != pytest.approx(current["nominal"], rel=0.01)


def test_corner_params_take_the_rows_own_over_the_corners():
    corner = {"name": "tt_27", "vdd": 3.3, "params": {"fcar": 2e8, "rate": 1e7}}
    assert benchrun.corner_params(corner) == {"vdd": 3.3, "fcar": 2e8, "rate": 1e7}
    assert benchrun.corner_params(corner, {"vpk": 0.2, "rate": 1e6}) == {"vdd": 3.3, "fcar": 2e8, "rate": 1e6,
                                                                        "vpk": 0.2}
    assert benchrun.corner_params({"name": "x", "vdd": 1.8}, None) == {"vdd": 1.8}

