"""Predicted delays against the extracted decode bench. Needs signoff, ngspice and the kit (no skip)."""

import json
import math
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT
from cuasize import benchrun, measure

CASES = [("tt_27", 0.2), ("tt_27", 0.55), ("ss_m40", 0.2), ("ss_m40", 0.55)]
IDS = [f"{corner}_{vpk * 1e3:.0f}mv" for corner, vpk in CASES]
TOL = 0.30
# |predicted - simulated| of the signed DCD, rise minus fall, in % UI. Every delay here is over
# 10 % UI, so a factor of 2 on either delay moves the DCD by more than twice this bound.
DCD_TOL = 5.0
C_IN_TOL = 0.15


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
def runs(built, extracted, tmp_path_factory):
    """The decode bench of every case on the extracted netlist, two runs at a time."""
    limits = tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text())
    corners = {c["name"]: c for c in limits["corner"]}
    sizing = json.loads((built / "sizing.json").read_text())
    folder = tmp_path_factory.mktemp("delays")

    def one(case):
        name, vpk = case
        corner = corners[name]
        params = {"vdd": corner["vdd"], **corner["params"], "vpk": vpk, "noise": 0}
        run = folder / f"{name}_{vpk:g}"
        figures = benchrun.run("decode", built, corner, params, run, extracted)
        rise, fall = edge_delays(run / "decode.txt", built / "benches/decode.json", params["vdd"], params["rate"])
        ui = 1 / params["rate"]
        # the pairing above and cuasize.measure's must agree
        assert abs(abs(rise - fall) / ui * 100 - figures["dcd_pct"]) < 0.01
        assert abs((rise + fall) / 2 * 1e9 - figures["latency_ns"]) < 0.01
        which = "vpk" if vpk == sizing["conditions"]["vpk"] else "vpk_max"
        assert vpk == sizing["conditions"][which]
        p = sizing["predictions"][name]
        return case, {"rise": rise, "fall": fall, "ui": ui, "figures": figures,
                      "predicted": (p[f"t_rise_{which}_s"], p[f"t_fall_{which}_s"])}

    with ThreadPoolExecutor(2) as pool:
        return dict(pool.map(one, CASES))


def within(predicted, simulated):
    return abs(predicted / simulated - 1) <= TOL


def dcd_error(predicted, simulated, ui):
    """|(rise - fall) predicted - (rise - fall) simulated| in % UI."""
    return abs((predicted[0] - predicted[1]) - (simulated[0] - simulated[1])) / ui * 100


@pytest.mark.slow
@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_delays_and_dcd(runs, case):
    """Rise and fall within TOL of the simulated ones, and the signed DCD within DCD_TOL."""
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


@pytest.mark.slow
def test_a_factor_of_two_or_a_swap_fails(runs):
    """The comparisons reject at every case either predicted delay doubled or halved, the DCD rejects
    either delay doubled, and some case rejects rise and fall swapped."""
    swap_caught = False
    for case, run in runs.items():
        simulated, ui = (run["rise"], run["fall"]), run["ui"]
        p_rise, p_fall = run["predicted"]
        for k in (2, 0.5):
            assert not within(k * p_rise, simulated[0]) and not within(k * p_fall, simulated[1]), f"{case}: x {k:g}"
        for doubled in ((2 * p_rise, p_fall), (p_rise, 2 * p_fall)):
            assert dcd_error(doubled, simulated, ui) > DCD_TOL, f"{case}: the DCD passes {doubled}"
        swap_caught |= not (within(p_fall, simulated[0]) and within(p_rise, simulated[1])
                            and dcd_error((p_fall, p_rise), simulated, ui) <= DCD_TOL)
    assert swap_caught, "rise and fall swapped pass at every case"


@pytest.mark.slow
@pytest.mark.parametrize("vpk", [0.2, 0.55], ids=["200mv", "550mv"])
def test_plate_load_against_calibration(built, runs, vpk):
    """The receiver's capacitance on RX against the plate gain that the calibration finds at tt_27:
    gain = plate / drive = C_C / (C_C + C_P + C_in)."""
    sizing = json.loads((built / "sizing.json").read_text())
    figures = runs[("tt_27", vpk)]["figures"]
    gain = figures["plate_mv"] / 1000 / figures["drive_v"]
    c_c, c_p = sizing["inputs"]["c_c_fF"] * 1e-15, sizing["inputs"]["c_p_fF"] * 1e-15
    simulated = c_c / gain - c_c - c_p
    predicted = sizing["conditions"]["c_in"]
    print(f"{vpk * 1e3:.0f} mV: plate gain {gain:.4f}, C_in {simulated * 1e15:.1f} fF; predicted "
          f"{predicted * 1e15:.1f} fF ({100 * (predicted / simulated - 1):+.1f} %)")
    assert math.isfinite(simulated) and simulated > 0
    assert abs(predicted / simulated - 1) <= C_IN_TOL, \
        f"C_in {predicted * 1e15:.1f} fF predicted, {simulated * 1e15:.1f} fF from the calibration"
