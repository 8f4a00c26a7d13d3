"""The start-up and supply benches against the equations and against a hand sum of the power-down
leakage.

The predictions at tt_27 are read from signoff's own extracted runs (make test-signoff). The hand
sum takes every device of the schematic at the node voltages of an operating point with EN low
(an own run at tt_27): each channel that joins VDD to a lower node, by the EKV law from the device
data, and each reverse-biased junction at the simulator's gmin, which BSIM4 adds to the
conductance of every junction.
"""

import json
import math
import re
import tomllib

import pytest

import signoff_run
from conftest import ROOT
from cuasize import equations as eq
from cuasize import spice
from cuasize.benchrun import header

LIMITS = tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text())
CORNERS = {c["name"]: c for c in LIMITS["corner"]}
DEVICES = json.loads((ROOT / "cuasize/data/devices.json").read_text())["corners"]
TOL = 0.30
# within 40 % either way, so that a factor of 2 on the sum or on the current breaks it
LEAK_TOL = 0.40
GMIN = 1e-12
U_T_27 = 0.025865
FET = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_g5v0d10v5\s+W=(\S+)\s+L=(\S+)\s+"
                 r"mult=\S+\s+m=(\S+)", re.I)


def fets(netlist: str):
    """(name, kind, drain, gate, source, W/L x m) of every FET of the cell."""
    found = []
    for line in netlist.splitlines():
        m = FET.match(line.strip())
        if m:
            name, d, g, s, _, kind, w, l, mult = m.groups()
            found.append((name, kind + "fet", d, g, s, float(w) / float(l) * int(mult)))
    return found


def channel(kind, vg, vd, vs, ratio, data):
    """The EKV drain current of one device from the device data, forward less reverse, with its
    magnitudes taken from the source for the pMOS."""
    if kind == "pfet":
        vg, vd, vs = -vg, -vd, -vs
    vgs, vds = vg - vs, vd - vs
    d = data[kind]
    i_spec = d["i_spec_sq"] * ratio
    return eq.drain_current_ekv(vgs, d["vth"], d["n"], U_T_27, i_spec) - \
        eq.drain_current_ekv(vgs - d["n"] * vds, d["vth"], d["n"], U_T_27, i_spec)


def hand_sum(netlist: str, volts: dict, vdd: float, data: dict):
    """(total, channels, junctions): the current drawn from VDD at the node voltages volts."""
    def v(net):
        return 0.0 if net.upper() == "VSS" else volts[net.upper()]

    channels = junctions = 0.0
    for name, kind, d, g, s, ratio in fets(netlist):
        if kind == "pfet":
            # the n-well sits on VDD: each p+ region below it is a reverse-biased junction from VDD
            junctions += GMIN * ((vdd - v(d)) + (vdd - v(s)))
            if s == "VDD" and d != "VDD":
                channels += channel(kind, v(g), v(d), vdd, ratio, data)
        else:
            junctions += GMIN * (v(d) + v(s))
            if d == "VDD":
                channels += channel(kind, v(g), vdd, v(s), ratio, data)
    return channels + junctions, channels, junctions


@pytest.fixture(scope="module")
def power_down(built, tmp_path_factory):
    """The schematic's operating point at tt_27 with EN low and no carrier: node voltages and the
    current drawn from VDD, with the hand sum at those voltages."""
    corner = CORNERS["tt_27"]
    netlist = (built / "scrfi_rx.spice").read_text()
    deck = header(corner, {"vdd": corner["vdd"]}, built / "scrfi_rx.spice") + """
VDD vdd 0 {vdd}
VEN en 0 0
X1 rx en wake vdd 0 scrfi_rx
CWAKE wake 0 50f
.control
set num_threads=1
op
print all
let ipd = -i(vdd)
echo "i_pd_op = $&ipd"
.endc
.end
"""
    log = spice.batch(deck, tmp_path_factory.mktemp("power_down"))
    volts = {"VDD": corner["vdd"], "EN": 0.0}
    for line in log.splitlines():
        m = re.match(r"^\s*(x1\.)?(\w+)\s+=\s+(\S+)\s*$", line)
        if m and "#" not in line:
            volts[m.group(2).upper()] = float(m.group(3))
    got = spice.figures(log, "power-down op", ["i_pd_op"])["i_pd_op"]
    total, channels, junctions = hand_sum(netlist, volts, corner["vdd"], DEVICES["tt_27"])
    return {"op": got, "hand": total, "channels": channels, "junctions": junctions}


def test_power_down_operating_point_against_the_hand_sum(power_down):
    hand, op = power_down["hand"], power_down["op"]
    assert abs(op / hand - 1) < LEAK_TOL, power_down


def test_a_hand_sum_twice_too_large_is_caught(power_down):
    assert abs(power_down["op"] / (2 * power_down["hand"]) - 1) > LEAK_TOL
    assert abs(2 * power_down["op"] / power_down["hand"] - 1) > LEAK_TOL


def test_hand_sum_of_a_lone_inverter():
    # EN low on an inverter: the pMOS conducts with no drop, the nMOS is off with VDD across it
    netlist = ("XP out in VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 mult=1 m=1\n"
               "XN out in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 mult=1 m=1\n")
    total, channels, junctions = hand_sum(netlist, {"IN": 0.0, "OUT": 3.3, "VDD": 3.3}, 3.3, DEVICES["tt_27"])
    assert channels == pytest.approx(0.0, abs=1e-18)
    assert junctions == pytest.approx(GMIN * 3.3)


# predictions against signoff's extracted runs at tt_27

@pytest.fixture(scope="module")
def signoff_figures(built):
    sizing = json.loads((built / "sizing.json").read_text())
    report = signoff_run.load(ROOT / signoff_run.FOLDER, ROOT)
    rows = {r["name"]: r for r in LIMITS["spec"]}
    got = {}
    for row, bench, names in (("startup", "startup", ["t_start_ns", "glitches"]),
                              ("i_active", "supply", ["i_active_ua", "i_pd_na"])):
        signoff_run.row(report, row)
        where = signoff_run.point("tt_27", **rows[row].get("at", {}))
        got.update(signoff_run.run_figures(ROOT / signoff_run.FOLDER, bench, where, names))
    return got, sizing["predictions"]["tt_27"]


@pytest.mark.after_signoff
def test_start_up_against_the_equation(signoff_figures):
    got, p = signoff_figures
    assert abs(got["t_start_ns"] / (p["t_su_s"] * 1e9) - 1) < TOL, (got, p["t_su_s"])
    assert got["glitches"] == 0


@pytest.mark.after_signoff
def test_active_current_against_the_equation(signoff_figures):
    got, p = signoff_figures
    assert abs(got["i_active_ua"] / (p["i_vdd_a"] * 1e6) - 1) < TOL, (got, p["i_vdd_a"])


@pytest.mark.after_signoff
@pytest.mark.xfail(strict=True, reason="signoff's i_pd at tt_27 (extracted) is 28.28 nA against a hand sum of "
                   "0.313 nA at the operating point with EN low (0.331 nA in ngspice): 1 us after EN falls the "
                   "comparator's pMOS mirror nodes CB and CB2 still rise toward their rest (CB from 2.39 to 2.54 V "
                   "over the last 0.95 us in the schematic), so the current still falls, 31.2 nA over the window's "
                   "first half and 26.5 nA over its second on the layout before the followers were resized "
                   "(28.87 nA in all)")
def test_bench_power_down_current_against_the_hand_sum(signoff_figures, power_down):
    got, _ = signoff_figures
    assert abs(got["i_pd_na"] / (power_down["hand"] * 1e9) - 1) < LEAK_TOL, (got, power_down)


# the rendered decks' timing

def test_startup_deck_starts_its_bits_at_en_edge(built):
    info = json.loads((built / "benches/startup.json").read_text())
    deck = (built / "benches/startup.sp").read_text()
    fcar, rate = (CORNERS["tt_27"]["params"][k] for k in ("fcar", "rate"))
    assert set(info["bits"][0::2]) == {"1"} and set(info["bits"][1::2]) == {"0"}
    periods = info["t0_s"] * fcar
    assert periods == pytest.approx(round(periods), abs=1e-6) and info["t0_s"] >= 200e-9
    # EN's ramp is centred on bit 0's start, and the run lasts 2.5 us from there
    ramp = re.search(r"^VENS ens 0 PWL\(0 0 (\S+) 0 (\S+) \{vdd\}\)", deck, re.M)
    assert ramp and (float(ramp[1]) + float(ramp[2])) / 2 == pytest.approx(info["t0_s"], abs=1e-15)
    t_stop = float(re.search(r"^tran \S+ (\S+) 0 \S+$", deck, re.M)[1])
    assert t_stop == pytest.approx(info["t0_s"] + 2.5e-6)
    assert info["t0_s"] + (len(info["bits"]) + 1.5) / rate <= t_stop


def test_supply_windows_follow_the_deck(built):
    info = json.loads((built / "benches/supply.json").read_text())
    deck = (built / "benches/supply.sp").read_text()
    ramp = re.search(r"^VENS ens 0 PWL\(0 0 (\S+) 0 (\S+) \{vdd\} (\S+) \{vdd\} (\S+) 0\)", deck, re.M)
    rise, fall = (float(ramp[1]) + float(ramp[2])) / 2, (float(ramp[3]) + float(ramp[4])) / 2
    t_stop = float(re.search(r"^tran \S+ (\S+) 0 \S+$", deck, re.M)[1])
    (a0, a1), (b0, b1) = info["active_s"]
    p0, p1 = info["power_down_s"]
    assert a0 == pytest.approx(rise) and a1 == b0 and b1 <= float(ramp[3])
    assert a1 - a0 == pytest.approx(1e-6) and fall - b0 == pytest.approx(0.5e-6)
    assert p1 == pytest.approx(t_stop) and p1 - p0 == pytest.approx(300e-9) and p0 - fall >= 0.5e-6
