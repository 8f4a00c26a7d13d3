"""Predicted delays against signoff's extracted decode runs at tt_27 and ss_m40, read after
`signoff run` (make test-signoff)."""

import json
import math
import tomllib

import pytest

import signoff_run
from conftest import LAYOUT_SIZING, ROOT
from cuasize import measure


CASES = [("tt_27", 0.2), ("tt_27", 0.55), ("ss_m40", 0.2), ("ss_m40", 0.55)]
IDS = [f"{corner}_{vpk * 1e3:.0f}mv" for corner, vpk in CASES]
ROWS = {0.2: "dcd", 0.55: "dcd_max"}
TOL = 0.30
# |predicted - simulated| of the signed DCD, rise minus fall, in % UI. Every delay here is over
# 10 % UI, so a factor of 2 on either delay moves the DCD by more than twice this bound.
DCD_TOL = 5.0
# Where the prediction and the simulation each put one edge more than this (% UI) behind the
# other, it must be the same edge. A swap of rise and fall shows only where both differ so much.
SIGN_MIN = 1.0
# the sizing's plate load and drive against the calibration of signoff's decode run at tt_27
LOAD_TOL = 0.05


def edge_delays(wave, info, vdd, rate):
    """The mean rise and fall delays of WAKE at VDD / 2 after the bit edges, each transition paired
    with the first edge of its direction within a bit (as cuasize.measure pairs them)."""
    time, _, wake = measure.read_wave(wave)
    bits, t0 = measure.read_info(info)
    ui = 1 / rate
    edges = measure.crossings(time, wake, vdd / 2)
    delays = {1: [], -1: []}
    for k, (before, now) in enumerate(zip("0" + bits[:-1], bits)):
        if before == now:
            continue
        sense, start = (1 if now == "1" else -1), t0 + k * ui
        found = [t - start for t, s in edges if start <= t < start + ui and s == sense]
        assert found, f"{wave}: no {'rise' if sense > 0 else 'fall'} of WAKE within the bit at {start:.4g} s"
        delays[sense].append(found[0])
    return sum(delays[1]) / len(delays[1]), sum(delays[-1]) / len(delays[-1])


@pytest.fixture(scope="module")
def runs(built):
    """signoff's decode run of every case on the extracted netlist, with the sizing's predictions."""
    drawn = json.loads(LAYOUT_SIZING.read_text())["devices"]
    sizing = json.loads((built / "sizing.json").read_text())
    assert drawn == sizing["devices"], "build/scrfi_rx was drawn from another sizing than the design's: " \
        "run make and signoff"
    report = signoff_run.load(ROOT / signoff_run.FOLDER, ROOT)
    limits = tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text())
    corners = {c["name"]: c for c in limits["corner"]}
    rows = {r["name"]: r for r in limits["spec"]}

    found = {}
    for name, vpk in CASES:
        row = rows[ROWS[vpk]]
        assert row["at"]["vpk"] == vpk
        signoff_run.row(report, row["name"])
        where = signoff_run.point(name, **row["at"])
        figures = signoff_run.run_figures(ROOT / signoff_run.FOLDER, "decode", where, [
            "errors", "plate_mv", "drive_v", "dcd_pct", "latency_ns", "rise_ns", "fall_ns"])
        rate, vdd = corners[name]["params"]["rate"], corners[name]["vdd"]
        rise, fall = figures["rise_ns"] * 1e-9, figures["fall_ns"] * 1e-9
        ui = 1 / rate

        # a second reading of signoff's waveform, and the figures against each other
        wave = ROOT / signoff_run.FOLDER / "spec/decode" / where / "decode.txt"
        second = edge_delays(wave, ROOT / measure.INFO, vdd, rate)
        assert abs(second[0] - rise) < 0.01e-9 and abs(second[1] - fall) < 0.01e-9, (where, second, rise, fall)
        assert abs(abs(rise - fall) / ui * 100 - figures["dcd_pct"]) < 0.01
        assert abs((rise + fall) / 2 * 1e9 - figures["latency_ns"]) < 0.01

        which = "vpk" if vpk == sizing["conditions"]["vpk"] else "vpk_max"
        assert vpk == sizing["conditions"][which]
        p = sizing["predictions"][name]
        found[(name, vpk)] = {"rise": rise, "fall": fall, "ui": ui, "figures": figures,
                              "predicted": (p[f"t_rise_{which}_s"], p[f"t_fall_{which}_s"])}
    return found


def within(predicted, simulated):
    return abs(predicted / simulated - 1) <= TOL


def dcd_error(predicted, simulated, ui):
    """|(rise - fall) predicted - (rise - fall) simulated| in % UI."""
    return abs((predicted[0] - predicted[1]) - (simulated[0] - simulated[1])) / ui * 100


def slower_edge_missed(predicted, simulated, ui):
    """True where both put one edge over SIGN_MIN behind the other, and not the same one."""
    p, s = ((rise - fall) / ui * 100 for rise, fall in (predicted, simulated))
    return abs(p) > SIGN_MIN and abs(s) > SIGN_MIN and p * s < 0


@pytest.mark.after_signoff
@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_delays_and_dcd(runs, case):
    """Rise and fall within TOL of the simulated ones, the signed DCD within DCD_TOL, and the same
    edge the slower where both differ by over SIGN_MIN."""
    run = runs[case]
    (p_rise, p_fall), rise, fall, ui = run["predicted"], run["rise"], run["fall"], run["ui"]
    print(f"{case[0]} {case[1] * 1e3:.0f} mV: rise {p_rise * 1e9:.2f} ns predicted, {rise * 1e9:.2f} ns simulated "
          f"({100 * (p_rise / rise - 1):+.1f} %); fall {p_fall * 1e9:.2f} against {fall * 1e9:.2f} ns "
          f"({100 * (p_fall / fall - 1):+.1f} %); rise - fall {100 * (p_rise - p_fall) / ui:+.2f} against "
          f"{100 * (rise - fall) / ui:+.2f} % UI")
    assert within(p_rise, rise), f"the rise lies {100 * (p_rise / rise - 1):+.1f} % from the simulated one"
    assert within(p_fall, fall), f"the fall lies {100 * (p_fall / fall - 1):+.1f} % from the simulated one"
    error = dcd_error((p_rise, p_fall), (rise, fall), ui)
    assert error <= DCD_TOL, f"the DCD misses by {error:.2f} % UI, more than {DCD_TOL:g} % UI"
    assert not slower_edge_missed((p_rise, p_fall), (rise, fall), ui), \
        f"the {'rise' if rise > fall else 'fall'} is the slower edge by {100 * abs(rise - fall) / ui:.2f} % UI"


@pytest.mark.parametrize("simulated,predicted,missed", [
    ((12e-9, 10.9e-9), (10e-9, 11.1e-9), True),
    ((10.9e-9, 12e-9), (11.1e-9, 10e-9), True),
    ((12e-9, 10.9e-9), (11.1e-9, 10e-9), False),
    ((12e-9, 11.1e-9), (10e-9, 12e-9), False),
    ((12e-9, 10e-9), (10e-9, 10.9e-9), False),
    ((11.1e-9, 12e-9), (12e-9, 10e-9), False),
    ((10e-9, 12e-9), (10.9e-9, 10e-9), False),
], ids=["rise_slower", "fall_slower", "named", "simulated_under", "predicted_under", "simulated_under_fall",
        "predicted_under_fall"])
def test_slower_edge_bound(simulated, predicted, missed):
    """The sign check with both differences at 1.1 % UI (caught either way), and with either at
    0.9 % (left open)."""
    assert slower_edge_missed(predicted, simulated, 100e-9) is missed


@pytest.mark.after_signoff
def test_a_factor_of_two_or_a_swap_fails(runs):
    """The DCD rejects at every case either predicted delay doubled, and some case rejects rise and
    fall swapped."""
    swap_caught = []
    for case, run in runs.items():
        simulated, ui = (run["rise"], run["fall"]), run["ui"]
        p_rise, p_fall = run["predicted"]
        for doubled in ((2 * p_rise, p_fall), (p_rise, 2 * p_fall)):
            assert dcd_error(doubled, simulated, ui) > DCD_TOL, f"{case}: the DCD passes {doubled}"
        swapped = (p_fall, p_rise)
        if not (within(swapped[0], simulated[0]) and within(swapped[1], simulated[1])) \
                or dcd_error(swapped, simulated, ui) > DCD_TOL or slower_edge_missed(swapped, simulated, ui):
            swap_caught.append(case)
    assert swap_caught, "rise and fall swapped pass at every case"


class LoadMiss(AssertionError):
    """A predicted plate load or drive outside LOAD_TOL of the calibration's."""


def calibrated_load(drive, vpk, c_c, c_p):
    """The receiver's capacitance on RX that a calibrated drive implies: drive_v is the carrier peak
    behind C_C for exactly vpk at the plate, and vpk / drive = C_C / (C_C + C_P + C_in)."""
    if not all(math.isfinite(v) for v in (drive, vpk)) or drive <= vpk or vpk <= 0:
        raise LoadMiss(f"no plate load from a drive of {drive:g} V for {vpk:g} V at the plate")
    return c_c * (drive / vpk - 1) - c_p


def check_load(predicted, simulated, what):
    """predicted within LOAD_TOL of simulated, both finite and positive."""
    if not (math.isfinite(predicted) and math.isfinite(simulated) and simulated > 0):
        raise LoadMiss(f"{what}: {predicted:g} against {simulated:g}")
    error = predicted / simulated - 1
    if abs(error) > LOAD_TOL:
        raise LoadMiss(f"{what}: {predicted:.4g} predicted, {simulated:.4g} from the calibration "
                       f"({100 * error:+.1f} %, over {100 * LOAD_TOL:g} %)")


@pytest.mark.parametrize("drive, load_ff", [(1.3, 52.5), (1.622, 76.65), (2.2, 105.0)])
def test_calibrated_load_by_hand(drive, load_ff):
    """C_C (drive / vpk - 1) - C_P at 200 mV, C_C 15 fF and C_P 30 fF: 15 x 5.5 - 30 = 52.5 fF."""
    assert calibrated_load(drive, 0.2, 15e-15, 30e-15) == pytest.approx(load_ff * 1e-15, rel=1e-9)


@pytest.mark.parametrize("drive", [float("nan"), 0.2, 0.1, -1.0])
def test_calibrated_load_refuses_a_garbled_drive(drive):
    with pytest.raises(LoadMiss):
        calibrated_load(drive, 0.2, 15e-15, 30e-15)


@pytest.mark.parametrize("predicted, missed", [(1.049, False), (1.051, True), (0.951, False), (0.949, True),
                                               (float("nan"), True)])
def test_load_band(predicted, missed):
    """Just inside and just past 5 % on either side, and a missing prediction."""
    if missed:
        with pytest.raises(LoadMiss):
            check_load(predicted, 1.0, "a case")
    else:
        check_load(predicted, 1.0, "a case")


@pytest.mark.after_signoff
@pytest.mark.parametrize("vpk", [0.2, 0.55], ids=["200mv", "550mv"])
def test_plate_load_against_calibration(built, runs, vpk):
    """The receiver's capacitance on RX and the drive for vpk against signoff's calibration at
    tt_27; the same figures predicted with the load halved or doubled must miss."""
    sizing = json.loads((built / "sizing.json").read_text())
    conditions = sizing["conditions"]
    drive = runs[("tt_27", vpk)]["figures"]["drive_v"]
    c_c, c_p = sizing["inputs"]["c_c_fF"] * 1e-15, sizing["inputs"]["c_p_fF"] * 1e-15
    simulated = calibrated_load(drive, vpk, c_c, c_p)
    predicted = conditions["c_in"]
    predicted_drive = conditions["a_tx" if vpk == conditions["vpk"] else "a_tx_max"]
    assert predicted_drive == pytest.approx(vpk * (c_c + c_p + predicted) / c_c, rel=1e-9)
    print(f"{vpk * 1e3:.0f} mV: drive {drive:.4f} V, C_in {simulated * 1e15:.1f} fF; predicted "
          f"{predicted_drive:.4f} V and {predicted * 1e15:.1f} fF")
    check_load(predicted, simulated, "C_in")
    check_load(predicted_drive, drive, "the drive")
    for scale in (0.5, 2.0):
        with pytest.raises(LoadMiss):
            check_load(predicted * scale, simulated, f"C_in x {scale}")
        with pytest.raises(LoadMiss):
            check_load(vpk * (c_c + c_p + scale * predicted) / c_c, drive, f"the drive for C_in x {scale}")
