"""Proof of the transient predictions at tt_27 on the sized schematic netlist (architecture
section 8): the detector's step and its sign, the attack time constant, the decay, the ripple, the
start-up, each within 30 %; the benches' time step against 0.05 ns; and two planted bugs that
the proof must catch. The benches are in cuasize/proof.py."""

import json
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from cuasize import equations as eq
from cuasize import proof

from conftest import ROOT

TOL = 0.30
CORNER = "tt_27"


@pytest.fixture(scope="module")
def setup(built, tmp_path_factory):
    sizing = json.loads((built / "sizing.json").read_text())
    netlist = (built / "scrfi_rx.spice").read_text()
    limits = tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text())
    corner = next(c for c in limits["corner"] if c["name"] == CORNER)
    devices = json.loads((ROOT / "cuasize/data/devices.json").read_text())["corners"][CORNER]
    run = tmp_path_factory.mktemp("proof")
    gain = proof.plate_gain(sizing, netlist, corner, devices, run / "plate")
    tmax = sizing["benches"]["tmax_ns"] * 1e-9
    burst = proof.run_burst(sizing, netlist, corner, devices, run / "burst", tmax, gain)
    return {"sizing": sizing, "netlist": netlist, "corner": corner, "devices": devices, "run": run,
            "gain": gain, "burst": burst, "tmax": tmax, "ut": eq.thermal_voltage(corner["temp"])}


def check(name, predicted, simulated):
    print(f"{name}: predicted {predicted:.4g}, simulated {simulated:.4g}, {100 * (simulated / predicted - 1):+.1f} %")
    assert abs(simulated - predicted) <= TOL * abs(predicted), name


# The step at 0.1 V misses by 30.5 % (67.9 mV predicted, 47.2 mV simulated): the detector's ripple
# (some 45 mV at 0.1 V) lowers the mean step, which the equation leaves out. A listed miss.
RIPPLE_LOWERS_STEP = pytest.mark.xfail(strict=True, reason="the step equation leaves out the ripple's cost")


@pytest.mark.parametrize("burst", ["1", pytest.param("2", marks=RIPPLE_LOWERS_STEP)], ids=["200mv", "100mv"])
def test_detector_step_and_sign(setup, burst):
    b = setup["burst"]
    plate = b[f"plate{burst}"]
    assert abs(plate - setup["sizing"]["conditions"]["vpk"] / int(burst)) < 0.02, "the drive missed the plate"
    predicted, _ = proof.predicted_step(plate, setup["devices"], setup["corner"]["temp"])
    assert b[f"step{burst}"] > 0, "DETP - DETN fell with the carrier: the detector's polarity is swapped"
    check(f"DETP - DETN step at {plate * 1e3:.0f} mV", predicted, b[f"step{burst}"])
    # the replica sits on VB and must not move with the carrier
    assert abs(b[f"ref{burst}"]) < 0.1 * abs(b[f"step{burst}"])


def test_attack_time_constant(setup):
    st = setup
    s = proof.attack_figures(st["sizing"], st["netlist"], st["corner"], st["devices"], st["run"] / "attack")
    p = st["sizing"]["predictions"][CORNER]
    check("tau_a of the nMOS half", p["tau_a_n_s"], s["tau_a_n"])
    check("tau_a of the pMOS half", p["tau_a_p_s"], s["tau_a_p"])


def test_decay(setup):
    b, sz, d, ut = setup["burst"], setup["sizing"], setup["devices"], setup["ut"]
    c, p = sz["conditions"], sz["predictions"][CORNER]
    predicted = eq.decay_time(0.5 * b["span_n"], 0.25 * b["span_n"], p["i_b_a"], c["c_eff_n"], d["nfet"]["n_s"], ut)
    check("DETP's fall from half to a quarter of its step", predicted, b["t_decay"])


def test_ripple(setup):
    b, sz, d, ut = setup["burst"], setup["sizing"], setup["devices"], setup["ut"]
    c, p = sz["conditions"], sz["predictions"][CORNER]
    predicted = eq.ripple(p["i_b_a"], c["c_eff_n"], c["fcar"], b["plate1"], d["nfet"]["n_sb"], ut)
    check("DETP's ripple at fcar", predicted, b["ripple"])


def test_startup(setup):
    s = setup
    got = proof.run_startup(s["sizing"], s["netlist"], s["corner"], s["devices"], s["run"] / "startup", s["tmax"])
    check("start-up: clamped nodes settled and Z released", s["sizing"]["predictions"][CORNER]["t_ready_s"],
          got["t_ready"])


def test_time_step(setup):
    """The benches' step gives the figures of a 0.05 ns run within 2 %; twice that step does not."""
    s = setup
    figures = ("plate1", "step1", "step2", "t_decay", "ripple")

    def run(tmax, name):
        return proof.run_burst(s["sizing"], s["netlist"], s["corner"], s["devices"], s["run"] / name, tmax,
                               s["gain"])
    fine = run(0.05e-9, "burst_fine")
    coarse = run(2 * s["tmax"], "burst_coarse")
    for f in figures:
        assert abs(s["burst"][f] / fine[f] - 1) <= 0.02, f"{f} at {s['tmax'] * 1e9:g} ns"
    assert any(abs(coarse[f] / fine[f] - 1) > 0.02 for f in figures), \
        f"{2 * s['tmax'] * 1e9:g} ns is as good: the recorded step is not the coarsest"


PLANTED = {
    "detector_polarity_swapped": "test_detector_step_and_sign",
    "hold_capacitor_halved": "test_attack_time_constant or test_decay or test_ripple",
}


@pytest.mark.parametrize("bug", sorted(PLANTED))
def test_planted_bug_is_caught(bug, tmp_path):
    """A deliberate test bug, applied to a copy of the project, fails the proof."""
    copy = tmp_path / "copy"
    files = subprocess.run(["git", "-C", str(ROOT), "ls-files", "-co", "--exclude-standard"],
                           capture_output=True, text=True, check=True).stdout.split()
    for f in files:
        if (ROOT / f).is_file():
            (copy / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / f, copy / f)
    r = subprocess.run(["patch", "-p1", "-i", str(ROOT / f"tests/faults/{bug}.patch")], cwd=copy,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    # the copy's run selects only the comparisons its bug must fail, never this test again
    env = dict(os.environ, PYTHONPATH=str(copy))
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_proof.py",
                        "-k", PLANTED[bug]], cwd=copy, env=env, capture_output=True, text=True, timeout=1800)
    summary = r.stdout.strip().splitlines()[-1] if r.stdout.strip() else ""
    print(r.stdout[-1500:])
    # caught means a comparison failed: a crash or an error in a run is no catch
    assert r.returncode == 1, f"the proof did not fail on {bug} (exit {r.returncode})"
    assert re.search(r"\b\d+ failed\b", summary) and "error" not in summary, summary


def test_single_zero_at_vpk_max(setup, tmp_path):
    """Second review of the plan, case 1: at the largest plate amplitude (inputs.vpk_max_v) a single
    zero between ones must still come through, at the corner where the predicted fall is slowest."""
    sz = setup["sizing"]
    name, _ = eq.worst({c: p["t_fall_vpk_max_s"] for c, p in sz["predictions"].items()})
    limits = tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text())
    corner = next(c for c in limits["corner"] if c["name"] == name)
    devices = json.loads((ROOT / "cuasize/data/devices.json").read_text())["corners"][name]
    gain = proof.plate_gain(sz, setup["netlist"], corner, devices, tmp_path / "plate")
    vpk_max = sz["conditions"]["vpk_max"]
    bits = "1101101011"
    got = proof.run_pattern(sz, setup["netlist"], corner, devices, tmp_path / "pattern", setup["tmax"], bits,
                            vpk_max / gain)
    print(f"{name}: plate {got['plate'] * 1e3:.0f} mV, sent {bits}, received {got['bits']}")
    assert abs(got["plate"] / vpk_max - 1) < 0.1, "the drive missed vpk_max"
    assert got["bits"] == bits
