"""cuasize size and its predictions."""

import copy
import json
import math
import re

import pytest

from cuasize import cli, sizing
from cuasize import equations as eq
from cuasize.design import load_design, load_limits
from cuasize.sizing import GATE_OVERLAP, L_PAIR, REPLICA_SHARE, W_MIN, SizingError, amplitudes, size

from conftest import ROOT, cuasize

DESIGN = load_design(ROOT / "designs/scrfi_rx.toml")
LIMITS = load_limits(ROOT / "signoff/scrfi_rx.limits.toml")


@pytest.fixture(scope="module")
def base():
    return size(DESIGN, LIMITS)


def refused(tmp_path, *args):
    out = tmp_path / "out"
    r = cuasize("size", *args, "--out", out)
    assert r.returncode == 2, r.stdout + r.stderr
    assert r.stderr.startswith("cuasize: error: ")
    assert not out.exists(), "something was written for a refused sizing"
    return r


# limits files that load_limits refuses
LIMIT_CASES = [
    ("limits_fcar_zero.toml", "corner ss_m40.params.fcar must be positive, got 0"),
    ("limits_rate_negative.toml", "corner tt_27.params.rate must be positive, got -10000000.0"),
    ("limits_fcar_string.toml", "corner tt_27.params.fcar must be a number, got '200e6'"),
    ("limits_vdd_string.toml", "corner tt_m40.vdd must be a number, got '3.3'"),
    ("limits_no_rate.toml", "missing key corner tt_85.params.rate"),
    ("limits_no_spec.toml", "missing key spec"),
    ("limits_row_without_figure.toml", "missing key spec dcd.figure"),
    ("limits_row_without_name.toml", "missing key spec[0].name"),
    ("limits_max_string.toml", "spec startup: max must be a number, got '1000'"),
    ("limits_min_string.toml", "spec plate_max: min must be a number, got '550'"),
    ("limits_no_decode_max.toml", "no spec row decode_max, the decode at the largest plate amplitude"),
]


@pytest.mark.parametrize("case,message", LIMIT_CASES, ids=[c[0] for c in LIMIT_CASES])
def test_bad_limits_refused(tmp_path, case, message):
    r = refused(tmp_path, "--limits", f"tests/cases/{case}")
    assert message in r.stderr


def test_startup_just_inside_is_written(tmp_path):
    out = tmp_path / "out"
    r = cuasize("size", "--design", "tests/cases/design_startup_inside.toml", "--out", out)
    assert r.returncode == 0, r.stderr
    line = next(l for l in r.stdout.splitlines() if l.startswith("start-up t_su") and "startup_300ns" not in l)
    # with the resistors at temperature it is marked beside, not held
    assert re.search(r"\b999\.7\b.*<= 1000", line) and "MISS" not in line, line
    sizing = json.loads((out / "sizing.json").read_text())
    assert max(p["t_su_s"] for p in sizing["predictions"].values()) == pytest.approx(999.7e-9, abs=0.1e-9)


def test_startup_just_past_is_refused(tmp_path):
    r = refused(tmp_path, "--design", "tests/cases/design_startup_past.toml")
    line = next(l for l in r.stdout.splitlines() if l.startswith("start-up t_su") and "startup_300ns" not in l)
    assert "MISS" in line
    assert "start-up t_su 1001 ns at ss_m40, bound <= 1000 ns (startup)" in r.stderr
    assert "targets.delay_margin" in r.stderr


def test_supply_past_is_refused(tmp_path):
    r = refused(tmp_path, "--design", "tests/cases/design_supply_past.toml")
    assert "supply current I_VDD 147.1 uA at ff_85, bound <= 100 uA (i_active)" in r.stderr
    assert "inputs.i_ref_uA" in r.stderr


def test_stretch_miss_is_marked_but_written(tmp_path):
    out = tmp_path / "out"
    r = cuasize("size", "--out", out)
    assert r.returncode == 0
    line = next(l for l in r.stdout.splitlines() if "startup_300ns" in l)
    assert re.search(r"\bmiss\b", line) and "MISS" not in line
    assert (out / "sizing.json").exists()


def test_rate_over_comparator_refused(tmp_path):
    r = refused(tmp_path, "--limits", "tests/cases/limits_rate_over_comparator.toml")
    assert "the comparator answers in 2.16 ns at ss_m40, no shorter than half a bit (2.08 ns" in r.stderr
    assert "lower targets.t_comp_ns or params.rate" in r.stderr


def test_followers_under_carrier_refused(tmp_path):
    case = "tests/cases/design_followers_under_carrier.toml"
    r = refused(tmp_path, "--design", case)
    line = next(l for l in r.stdout.splitlines() if l.startswith("followers' transit frequency"))
    assert "MISS" in line and "> 200" in line
    assert "followers' transit frequency 199.5 MHz at ss_85, bound > 200 MHz" in r.stderr
    assert "lower params.fcar" in r.stderr

    # the figure refused is the least hand value over the corners
    sized = size(load_design(ROOT / case), LIMITS)
    hand = {n: hand_transit(sized, n) for n in sized["predictions"]}
    corner = min(hand, key=hand.get)
    m = re.match(r"followers' transit frequency\s+(\S+) (\S+) ", line)
    assert m and m[2] == corner, line
    assert float(m[1]) == pytest.approx(hand[corner] * 1e-6, abs=0.05), line


def hand_transit(sized, corner):
    """The lesser of XMDN's and XMDP's transit frequency at the corner: g_m from the EKV law at the
    bleed over 2 pi C_gg, C_gg = cin W L m."""
    data = json.loads((ROOT / "cuasize/data/devices.json").read_text())["corners"][corner]
    ib = sized["predictions"][corner]["i_b_a"]
    ut = 1.380649e-23 * (data["temp"] + 273.15) / 1.602176634e-19
    f_t = []
    for name in ("XMDN", "XMDP"):
        x = sized["devices"][name]
        d = data[x["kind"]]
        ic = ib / (d["i_spec_sq_sb"] * x["w"] * x["m"] / x["l"])
        gm = ib / (d["n_sb"] * ut * (0.5 + math.sqrt(0.25 + ic)))
        f_t.append(gm / (2 * math.pi * d["cin_follower_f_um2"] * x["w"] * x["l"] * x["m"]))
    return min(f_t)


@pytest.mark.parametrize("corner", ["ss_85", "ff_m40"])
def test_transit_frequency_hand_point(base, corner):
    assert base["predictions"][corner]["f_t_follower_hz"] == pytest.approx(hand_transit(base, corner), rel=1e-9)


def test_pair_under_least_width_refused(tmp_path):
    r = refused(tmp_path, "--design", "tests/cases/design_pair_under_least_width.toml")
    assert "XMCB1 would be 0.386 um wide, under the kit's least width of 0.42 um" in r.stderr
    assert "targets.pair_ic" in r.stderr


def test_hold_capacitor_under_least_side_refused(tmp_path):
    r = refused(tmp_path, "--design", "tests/cases/design_hold_cap_under_least_side.toml")
    assert "XCHP would be 5 fF, a side of 1.45 um under the kit's least MIM side of 2 um" in r.stderr


def test_mirror_under_least_width_is_resolved_longer(tmp_path):
    """At mirror_ic = 3 the replica bleed would be narrower than the kit allows: every mirror gets a
    longer L instead, so the bleed ratio k of the sizing is the ratio of the netlist."""
    out = tmp_path / "out"
    for step in (("size", "--design", "tests/cases/design_mirror_under_least_width.toml"), ("netlist",)):
        r = cuasize(*step, "--out", out)
        assert r.returncode == 0, r.stderr
    sizing = json.loads((out / "sizing.json").read_text())
    dev, k = sizing["devices"], 1 / REPLICA_SHARE
    mirrors = ("XMNB", "XMNPB", "XMPB", "XMBN", "XMBP", "XMRBN", "XMRBP", "XMCTA", "XMCTB", "XMPVB", "XMDL", "XMDL2")
    assert {dev[n]["l"] for n in mirrors} == {sizing["conditions"]["l_mirror"]} and sizing["conditions"]["l_mirror"] > 1
    for d in dev.values():
        assert d["kind"] in ("res", "cap") or d["w"] >= W_MIN
    netlist = (out / "scrfi_rx.spice").read_text()

    def drawn(name):
        m = re.search(rf"^{name} .* W=(\S+) L=(\S+) mult=(\S+)", netlist, re.M)
        return float(m[1]) * float(m[3]) / float(m[2])
    for full, replica in (("XMBN", "XMRBN"), ("XMBP", "XMRBP")):
        # the widths are on a 0.01 um grid, so the ratio holds to about 2 %
        assert drawn(full) / drawn(replica) == pytest.approx(k, rel=0.025)


def test_default_mirrors_keep_their_length(base):
    assert base["conditions"]["l_mirror"] == DESIGN["targets"]["l_mirror_um"]
    assert "raised" not in json.dumps(base["devices"])


def test_amplitudes_from_the_decode_rows():
    assert amplitudes(LIMITS) == (0.2, 0.55)
    limits = copy.deepcopy(LIMITS)
    row = next(r for r in limits["spec"] if r["name"] == "decode_max")
    row["at"]["vpk"] = 0.15
    with pytest.raises(SizingError, match="decode_max's vpk = 0.15 V lies below decode_200mv's vpk = 0.2 V"):
        amplitudes(limits)
    row["at"]["vpk"] = 0.55
    row["stretch"] = True
    with pytest.raises(SizingError, match="must be a binding row"):
        amplitudes(limits)


def test_fall_at_the_largest_amplitude_starts_from_the_clamp(base):
    """Above the drain clamp a larger amplitude in decode_max needs no more bleed and falls no later:
    the detector falls from v_clamp however large the carrier."""
    limits = copy.deepcopy(LIMITS)
    next(r for r in limits["spec"] if r["name"] == "decode_max")["at"]["vpk"] = 1.15
    big = size(DESIGN, limits)
    assert big["conditions"]["vpk_max"] == 1.15
    assert big["conditions"]["i_b"] == base["conditions"]["i_b"]
    for corner, p in big["predictions"].items():
        assert p["t_fall_vpk_max_s"] == pytest.approx(base["predictions"][corner]["t_fall_vpk_max_s"], rel=1e-9)
        assert p["t_fall_vpk_max_s"] <= 0.5 / big["conditions"]["rate"]


def test_drive_printed_for_both_amplitudes(tmp_path):
    r = cuasize("size", "--out", tmp_path / "out")
    assert re.search(r"drive for vpk = 0\.2 V at the plate: \S+ V peak .* rail-to-rail driver gives 1\.65 V", r.stdout)
    assert re.search(r"drive for vpk_max = 0\.55 V at the plate: \S+ V peak", r.stdout)
    assert re.search(r"plate load: the receiver's \S+ fF on RX .* plate gain 0\.\d+", r.stdout)
    # hand check of the divider: 0.55 V (C_C + C_P + C_in) / C_C
    sizing = json.loads((tmp_path / "out/sizing.json").read_text())
    c_in = sizing["conditions"]["c_in"]
    assert sizing["conditions"]["a_tx_max"] == pytest.approx(0.55 * (15e-15 + 30e-15 + c_in) / 15e-15)


def reordered(limits):
    """The same specification with every corner but the typical first one in reverse order."""
    other = copy.deepcopy(limits)
    other["corner"] = [other["corner"][0]] + other["corner"][:0:-1]
    return other


def test_corner_order_changes_no_size(base):
    # ngspice holds xhigh_po flat over temperature, so ff_m40 and ff_85 tie for the least R_B and
    # the reason may name either; the sizes must not move
    again = size(DESIGN, reordered(LIMITS))

    def sizes(s):
        return {n: {k: d.get(k) for k in ("kind", "w", "l", "m", "legs", "leg")} for n, d in s["devices"].items()}
    assert sizes(again) == sizes(base)


def test_tail_sized_at_the_slowest_corner(base):
    """Z slews VDD / 2 within t_comp at every corner, and just so at the slowest one: a tail sized at
    any other corner leaves the slowest one late."""
    t = base["conditions"]["i_tail"]
    i_ref = {n: p["i_ref_a"] for n, p in base["predictions"].items()}
    nominal = LIMITS["corner"][0]["name"]
    c_z, t_comp = DESIGN["targets"]["c_z_fF"] * 1e-15, DESIGN["targets"]["t_comp_ns"] * 1e-9
    # both pairs wholly switched move twice both tails into Z through the 1:2 mirrors
    slew = {n: c_z * 1.65 / (2 * 2 * t * i / i_ref[nominal]) for n, i in i_ref.items()}
    assert max(slew.values()) <= t_comp * 1.01
    assert max(slew.values()) >= t_comp * 0.98  # the tail is rounded to 0.1 uA
    assert min(i_ref, key=i_ref.get) == max(slew, key=slew.get)


def test_bias_resistor_sized_where_it_is_least(base):
    """R_B alone puts f_hp at fcar / (10 margin) at the corner of least sheet resistance and lower
    elsewhere: sized at another corner, that corner's f_hp would exceed it."""
    data = json.loads((ROOT / "cuasize/data/devices.json").read_text())["corners"]
    rb = base["devices"]["XRB"]
    margin = DESIGN["targets"]["f_hp_margin"]
    f_hp = {n: 1 / (2 * math.pi * (d["xhigh_po"]["ohm_per_um"] * rb["l"] + d["xhigh_po"]["head_ohm"])
                    * 45e-15) for n, d in data.items()}
    limit = 200e6 / 10 / margin
    assert max(f_hp.values()) <= limit * 1.01
    assert max(f_hp.values()) >= limit * 0.97  # each leg's length is on a 0.01 um grid
    per_um = {n: d["xhigh_po"]["ohm_per_um"] for n, d in data.items()}
    assert per_um[max(f_hp, key=f_hp.get)] == min(per_um.values())


def test_worst_ties_go_to_the_first_corner():
    assert eq.worst({"a": 1.0, "b": 1.0}) == ("a", 1.0)
    assert eq.worst({"b": 1.0, "a": 1.0}) == ("b", 1.0)
    assert eq.worst({"a": 1.0, "b": 1.0}, largest=False) == ("a", 1.0)


def test_every_binding_check_passes_on_the_design(base):
    assert [c["label"] for c in base["checks"] if c["binding"] and not c["ok"]] == []
    assert all(c["bound"] is not None for c in base["checks"] if c["binding"])


AT_TEMPERATURE_MISS = pytest.mark.xfail(strict=True, reason=(
    "with every xhigh_po at its corner's temperature the equations give 14.76 % UI of DCD at ff_85 and "
    "200 mV (8.32 % with the resistors ngspice simulates); the extracted decode with the resistors "
    "scaled gives 9.998 % (tests/test_at_temperature.py) against the 10 % of dcd"))


@AT_TEMPERATURE_MISS
def test_every_binding_check_passes_with_resistors_at_temperature(base):
    binding = {(c["label"], c["serves"]) for c in base["checks"]
               if c.get("resistors") != "at temperature" and c["binding"]}
    missed = [f"{c['label']} {c['value']:.4g} {c['unit']} at {c['corner']}" for c in base["checks"]
              if c.get("resistors") == "at temperature" and (c["label"], c["serves"]) in binding and not c["ok"]]
    assert not missed, missed


def test_threshold_sigma_hand_point(base):
    """The threshold's sigma at tt_27 from the devices' areas, worked out apart from the code for the
    four followers alone, against the sizing's figure, which adds five more groups: the pairs, the
    bleeds, Z's mirrors, the chain behind v_thr and its taps. With none of them over twice the
    followers, the whole lies under sqrt(1 + 5 x 4) = 4.6 times the followers' part. The figure is
    held to 30 mismatch samples in tests/test_threshold_bench.py."""
    d = json.loads((ROOT / "cuasize/data/devices.json").read_text())["corners"]["tt_27"]
    dev = base["devices"]
    var = 0.0
    for name, kind, a_vt in (("XMDN", "nfet", 8.2e-3), ("XMRN", "nfet", 8.2e-3), ("XMDP", "pfet", 12e-3),
                             ("XMRP", "pfet", 12e-3)):
        x = dev[name]
        var += (a_vt / math.sqrt(x["w"] * x["l"] * x["m"]) * d[kind]["n_s"] / d[kind]["n_sb"]) ** 2
    sigma = base["predictions"]["tt_27"]["thr_sigma_v"]
    # the summed steps' slope at the threshold lies between 1 and 2 (two halves, each under 1)
    assert math.sqrt(var) / 2 < sigma
    assert sigma < 4.6 * math.sqrt(var)


def test_help_explains_every_option():
    r = cuasize("size", "--help")
    assert r.returncode == 0
    for option, words in (("--design FILE", "design inputs"), ("--limits FILE", "the specification"),
                          ("--out DIR", "sizing.json is written")):
        assert option in r.stdout and words in r.stdout, option
    assert "nothing is written and the exit code is 2" in " ".join(r.stdout.split())


def test_pairs_use_their_length(base):
    assert base["devices"]["XMCB1"]["l"] == L_PAIR


def test_stretch_rows_the_limits_lack_leave_their_checks_out():
    limits = copy.deepcopy(LIMITS)
    limits["spec"] = [r for r in limits["spec"] if not r.get("stretch")]
    sized = size(DESIGN, limits)
    assert not any("stretch" in c["serves"] for c in sized["checks"])
    assert [c["label"] for c in sized["checks"] if c["binding"] and not c["ok"]] == []
    # a binding row is never optional
    limits["spec"] = [r for r in limits["spec"] if r["name"] != "startup"]
    with pytest.raises(SizingError, match="no spec row startup"):
        size(DESIGN, limits)


def test_plate_load_hand_point(base):
    """C_in from the followers' areas and widths by hand: cin_follower_f_um2 W L m and both overlaps
    2 C_ov W m for XMDN and XMDP, a third of XRB's poly (1.06e-4 F/m2 over 0.294 um, its length and
    2.08 um of heads) and RX's 23 fF of wiring; the plate gain is C_C / (C_C + C_P + C_in)."""
    d = json.loads((ROOT / "cuasize/data/devices.json").read_text())["corners"]["tt_27"]
    dev = base["devices"]
    gates = sum(d[dev[n]["kind"]]["cin_follower_f_um2"] * dev[n]["w"] * dev[n]["l"] * dev[n]["m"]
                + 2 * GATE_OVERLAP[dev[n]["kind"]] * dev[n]["w"] * dev[n]["m"] for n in ("XMDN", "XMDP"))
    rb = 1.06e-16 * 0.294 * (dev["XRB"]["l"] + 2.08) / 3
    c_in = gates + rb + 23e-15
    cond = base["conditions"]
    assert cond["c_plate_in"] == pytest.approx(gates, rel=1e-12)
    assert cond["c_in"] == pytest.approx(c_in, rel=1e-12)
    assert cond["plate_gain"] == pytest.approx(15e-15 / (45e-15 + c_in), rel=1e-12)
    assert base["drive"]["gain"] == pytest.approx(1 / cond["plate_gain"], rel=1e-12)


def test_resistors_at_temperature_at_ss_m40(base):
    """At -40 C the high sheet's body is 1 + 2.62e-3 x 65 + 2.7e-6 x 65^2 = 1.1817 times what ngspice
    simulates, so I_ref = (VDD - V_GS) / R and every mirrored current fall, by a little less than R
    rises since V_GS falls with them; at 85 C on the low sheet they rise."""
    hot, cold = base["predictions_at_temperature"], base["predictions"]
    ratio = hot["ss_m40"]["i_ref_a"] / cold["ss_m40"]["i_ref_a"]
    assert 1 / 1.1817075 < ratio < 1 / 1.1817075 * 1.01
    for key in ("i_b_a", "i_tail_a"):
        assert hot["ss_m40"][key] == pytest.approx(cold["ss_m40"][key] * ratio, rel=1e-12)
    assert hot["ff_85"]["i_ref_a"] > cold["ff_85"]["i_ref_a"]
    # the threshold is a drop on VB's branch, whose current falls as its resistors rise
    assert hot["ss_m40"]["v_thr_v"] == pytest.approx(cold["ss_m40"]["v_thr_v"], rel=0.03)


WAKE_DELAYS = sizing.wake_delays


def pin_dcd(monkeypatch, amplitude, share, lag=-1):
    """wake_delays with the fall share of a UI after the rise (lag 1) or before it (lag -1) at one
    amplitude ("vpk" or "vpk_max")."""
    def wake_delays(s, n, rc, vpk):
        out = WAKE_DELAYS(s, n, rc, vpk)
        if vpk == getattr(s, amplitude):
            # one rise at every corner, so that the DCD ties exactly and the first corner is named
            out["rise"] = 20e-9
            out["fall"] = out["rise"] + lag * share * s.ui
        return out
    monkeypatch.setattr(sizing, "wake_delays", wake_delays)


DCD_ROWS = [("vpk", "dcd", "duty-cycle distortion at vpk"), ("vpk_max", "dcd_max", "duty-cycle distortion at vpk_max")]


@pytest.mark.parametrize("lag", [-1, 1], ids=["early_fall", "late_fall"])
@pytest.mark.parametrize("amplitude,row,label", DCD_ROWS, ids=[r[1] for r in DCD_ROWS])
def test_dcd_at_the_limit(monkeypatch, capsys, tmp_path, amplitude, row, label, lag):
    """A DCD just past 10 % UI stops the sizing, nothing written; just inside, it is written. The
    fall either leads or lags the rise."""
    monkeypatch.chdir(ROOT)
    past, inside = tmp_path / "past", tmp_path / "inside"
    pin_dcd(monkeypatch, amplitude, 0.1001, lag)
    assert cli.main(["size", "--out", str(past)]) == 2
    err = capsys.readouterr().err
    assert f"{label} 10.01 % at tt_27, bound <= 10 % ({row})" in err, err
    assert "1 binding prediction(s) miss" in err
    assert not past.exists()

    pin_dcd(monkeypatch, amplitude, 0.0999, lag)
    assert cli.main(["size", "--out", str(inside)]) == 0
    line = next(l for l in capsys.readouterr().out.splitlines() if l.startswith(label + " "))
    assert re.search(r"\b9\.99 tt_27 .*<= 10 %\s+ok\s", line), line
    assert json.loads((inside / "sizing.json").read_text())["predictions"]["tt_27"][f"dcd_{amplitude}"] == \
        pytest.approx(0.0999, rel=1e-9)


@pytest.mark.parametrize("tight", ["dcd", "dcd_max"])
def test_dcd_rows_hold_their_own_bounds(base, tight):
    """With one DCD row at 10 % and the other at 12 %, a DCD of 11 % UI at both amplitudes misses
    only the row at 10 %."""
    limits = copy.deepcopy(LIMITS)
    for row in limits["spec"]:
        if row["name"] in ("dcd", "dcd_max"):
            row["max"] = 10 if row["name"] == tight else 12
    pred = copy.deepcopy(base["predictions"])
    for p in pred.values():
        p["dcd_vpk"] = p["dcd_vpk_max"] = 0.11
    got = {c["serves"]: c for c in sizing.checks(pred, base["conditions"], limits) if c["serves"] in ("dcd", "dcd_max")}
    assert {name: (c["bound"], c["ok"]) for name, c in got.items()} == \
        {name: (10, False) if name == tight else (12, True) for name in ("dcd", "dcd_max")}


@pytest.mark.parametrize("corner", ["tt_27", "ff_85"])
def test_a_nan_prediction_at_any_corner_stops_the_sizing(base, corner):
    pred = copy.deepcopy(base["predictions"])
    pred[corner]["dcd_vpk"] = math.nan
    with pytest.raises(sizing.SizingError, match=f"duty-cycle distortion at vpk.*no figure at {corner}"):
        sizing.checks(pred, base["conditions"], LIMITS)
