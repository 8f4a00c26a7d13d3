"""The transient predictions at tt_27 against ngspice on the sized schematic netlist."""

import json
import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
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
    wave = proof.burst_wave(sizing, netlist, corner, devices, run / "burst", tmax, gain)
    return {"sizing": sizing, "netlist": netlist, "corner": corner, "devices": devices, "run": run,
            "gain": gain, "wave": wave, "steps": proof.step_figures(wave, sizing["conditions"]["fcar"]), "tmax": tmax,
            "ut": eq.thermal_voltage(corner["temp"])}


@pytest.fixture(scope="module")
def burst(setup):
    """Every figure of the burst run, the decay's crossings among them."""
    return proof.burst_figures(setup["wave"], setup["sizing"]["conditions"]["fcar"])


class StepSizeMiss(AssertionError):
    """The detector's step lies outside TOL of its prediction."""


def check(name, predicted, simulated, miss=AssertionError):
    error = simulated / predicted - 1
    print(f"{name}: predicted {predicted:.4g}, simulated {simulated:.4g}, {100 * error:+.1f} %")
    if abs(simulated - predicted) > TOL * abs(predicted):
        raise miss(f"{name}: {100 * error:+.1f} % from the prediction, more than {TOL:.0%}")


SIGN = "DETP - DETN fell with the carrier: the detector's polarity is swapped"

# The step at 0.1 V misses: each half's held level, its step less half the predicted ripple, comes
# to -1.7 mV summed at tt_27 where 42.8 mV is simulated (0.4 ns step, the sizing's wiring added).
# The ripple equation takes the droop over the whole period the follower is off, which at 0.1 V is
# more than twice the step; the follower conducts over more of the period than it allows. A listed
# miss. Only the size check may fail here, so the drive, sign and replica checks still count.
RIPPLE_LOWERS_STEP = pytest.mark.xfail(strict=True, raises=StepSizeMiss,
                                       reason="the held level's ripple term outgrows the step at 0.1 V")


@pytest.mark.parametrize("which", ["1", pytest.param("2", marks=RIPPLE_LOWERS_STEP)], ids=["200mv", "100mv"])
def test_detector_step_and_sign(setup, which):
    b = setup["steps"]
    plate = b[f"plate{which}"]
    assert abs(plate - setup["sizing"]["conditions"]["vpk"] / int(which)) < 0.02, "the drive missed the plate"
    step = b[f"step{which}"]
    assert step > 0, SIGN

    # the replicas sit on VTP and VTN and must not move with the carrier
    assert abs(b[f"ref{which}"]) < 0.1 * step, "REFP - REFN moved with the carrier"

    predicted, _ = proof.predicted_step(plate, setup["devices"], setup["corner"]["temp"], setup["sizing"], CORNER)
    check(f"DETP - DETN step at {plate * 1e3:.0f} mV", predicted, step, StepSizeMiss)


@pytest.fixture(scope="module")
def attack(setup):
    st = setup
    return proof.attack_figures(st["sizing"], st["netlist"], st["corner"], st["devices"], st["run"] / "attack")


# The pMOS half's attack is 31.1 % slower than tau_a = C n_s U_T / I_b (2.53 ns against 1.93 ns at
# tt_27): its follower sits some 140 mV over its drain clamp DCN, and the equation leaves out the
# conductance that the small drain voltage costs. A listed miss.
CLAMP_SLOWS_ATTACK = pytest.mark.xfail(strict=True, reason="the attack equation leaves out the drain clamp")


@pytest.mark.parametrize("side", ["n", pytest.param("p", marks=CLAMP_SLOWS_ATTACK)], ids=["nmos", "pmos"])
def test_attack_time_constant(setup, attack, side):
    p = setup["sizing"]["predictions"][CORNER]
    check(f"tau_a of the {side}MOS half", p[f"tau_a_{side}_s"], attack[f"tau_a_{side}"])


def test_decay(setup, burst):
    b, sz, d, ut = burst, setup["sizing"], setup["devices"], setup["ut"]
    c, p = sz["conditions"], sz["predictions"][CORNER]
    predicted = eq.decay_time(0.5 * b["span_n"], 0.25 * b["span_n"], p["i_b_a"], c["c_eff_n"], d["nfet"]["n_s"], ut)
    check("DETP's fall from half to a quarter of its step", predicted, b["t_decay"])


def test_ripple(setup, burst):
    b, sz, d, ut = burst, setup["sizing"], setup["devices"], setup["ut"]
    c, p = sz["conditions"], sz["predictions"][CORNER]
    predicted = eq.ripple(p["i_b_a"], c["c_eff_n"], c["fcar"], b["plate1"], d["nfet"]["n_sb"], ut)
    check("DETP's ripple at fcar", predicted, b["ripple"])


def test_startup(setup):
    s = setup
    got = proof.run_startup(s["sizing"], s["netlist"], s["corner"], s["devices"], s["run"] / "startup", s["tmax"])
    check("start-up: clamped nodes settled and Z released", s["sizing"]["predictions"][CORNER]["t_ready_s"],
          got["t_ready"])


STEPS_NS = (0.25, 0.4, 0.5, 1.0)

# With the drain clamps DETP falls from half to a quarter of its step in 1.7 ns, four samples at
# 0.4 ns, and reads 6.6 % long there against a 0.05 ns run (the other burst figures lie within
# 1.1 %, the decode bench's edges within 0.1 ns: tests/test_decode_bench.py). A listed miss.
DECAY_UNDER_FOUR_STEPS = pytest.mark.xfail(strict=True, reason="t_decay reads 6.6 % long at 0.4 ns")


@DECAY_UNDER_FOUR_STEPS
def test_time_step(setup, burst):
    """The benches' step is the coarsest of STEPS_NS whose burst figures lie within 2 % of a 0.05 ns
    run: they do at the step, and at the next coarser one some figure does not."""
    s = setup
    figures = ("plate1", "step1", "step2", "t_decay", "ripple")
    step = s["sizing"]["benches"]["tmax_ns"]
    assert step in STEPS_NS, f"the benches' step {step:g} ns is none of {STEPS_NS}"
    coarser = next((t for t in STEPS_NS if t > step), 2 * step)

    def run(tmax_ns, name):
        got = proof.run_burst(s["sizing"], s["netlist"], s["corner"], s["devices"], s["run"] / name,
                              tmax_ns * 1e-9, s["gain"])
        print(f"{tmax_ns:g} ns: " + ", ".join(f"{f} {got[f]:.5g}" for f in figures))
        return got
    fine = run(0.05, "burst_fine")
    coarse = run(coarser, "burst_coarse")
    for f in figures:
        print(f"{f}: {100 * (burst[f] / fine[f] - 1):+.2f} % at {step:g} ns, "
              f"{100 * (coarse[f] / fine[f] - 1):+.2f} % at {coarser:g} ns")
    for f in figures:
        assert abs(burst[f] / fine[f] - 1) <= 0.02, f"{f} at {step:g} ns"
    assert any(abs(coarse[f] / fine[f] - 1) > 0.02 for f in figures), \
        f"{coarser:g} ns is as good: the recorded step is not the coarsest"


# the comparisons each bug must fail, and the message every failure must carry (None: any comparison)
PLANTED = {
    "detector_polarity_swapped": ("test_detector_step_and_sign", SIGN),
    "hold_capacitor_halved": ("test_attack_time_constant or test_decay or test_ripple", None),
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
    # the copy's run selects only the comparisons its bug must fail, never this test again; a wide
    # terminal keeps each failure's whole message in the short summary
    env = dict(os.environ, PYTHONPATH=str(copy), COLUMNS="1000")
    selection, message = PLANTED[bug]
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rfE", "-p", "no:cacheprovider",
                        "tests/test_proof.py", "-k", selection], cwd=copy, env=env, capture_output=True, text=True,
                       timeout=1800)
    summary = r.stdout.strip().splitlines()[-1] if r.stdout.strip() else ""
    print(r.stdout[-1500:])
    # caught means a comparison failed: a crash or an error in a run is no catch
    assert r.returncode == 1, f"the proof did not fail on {bug} (exit {r.returncode})"
    assert re.search(r"\b\d+ failed\b", summary) and "error" not in summary, summary
    failed = [line for line in r.stdout.splitlines() if line.startswith("FAILED ")]
    assert failed, "no FAILED line in the short summary"
    if message:
        # every case the bug fails must fail on this message, not on another check
        assert all(message in line for line in failed), "\n".join(failed)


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


def test_unreadable_waveform_is_an_error(tmp_path):
    with pytest.raises(proof.ProofError, match="cannot read"):
        proof.read(tmp_path / "nosuch.txt")
    row = " ".join(["1e-9"] * (len(proof.COLUMNS) + 1))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join([row] * 150 + [row.replace("1e-9", "1e-9O", 1)]) + "\n")
    with pytest.raises(proof.ProofError, match="cannot read"):
        proof.read(garbled)
    short = tmp_path / "short.txt"
    short.write_text("\n".join([row] * 99) + "\n")
    with pytest.raises(proof.ProofError, match=r"got \(99, 8\)"):
        proof.read(short)
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("\n".join([row.rsplit(" ", 1)[0]] * 150) + "\n")
    with pytest.raises(proof.ProofError, match=r"expected 8 columns .* got \(150, 7\)"):
        proof.read(narrow)


def test_mean_of_too_few_points_is_an_error():
    w = {"t": np.linspace(0, 1e-6, 101), "detp": np.ones(101)}
    assert proof.mean(w, "detp", 0, 1e-6) == 1.0
    # 10 ns apart: a 50 ns window holds 6 points
    with pytest.raises(proof.ProofError, match="too few points of detp"):
        proof.mean(w, "detp", 0, 50e-9)


def test_crossing_found_only_in_its_direction():
    t = np.linspace(0, 1, 101)
    fall = 1 - t
    # 1 - t crosses 0.25 at t = 0.75, whatever the point after which we look
    assert proof.crossing(t, fall, 0.25, 0.0, falling=True) == pytest.approx(0.75)
    assert proof.crossing(t, fall, 0.25, 0.5, falling=True) == pytest.approx(0.75)
    with pytest.raises(proof.ProofError, match="no rising crossing"):
        proof.crossing(t, fall, 0.25, 0.0, falling=False)
    with pytest.raises(proof.ProofError, match="no falling crossing"):
        proof.crossing(t, fall, 0.25, 0.8, falling=True)
    with pytest.raises(proof.ProofError, match="no falling crossing"):
        proof.crossing(t, fall, 1.5, 0.0, falling=True)


def test_burst_that_never_decays_is_an_error():
    """DETP that stays up after burst 1: the steps read, the decay is an error and not a zero."""
    t = np.arange(0, proof.T_STOP, 1e-9)
    on = (t >= proof.T_BURST1) & (t < proof.T_BURST1 + proof.T_ON)
    w = {"t": t, "rx": 0.2 * np.sin(2 * np.pi * 200e6 * t) * on, "detp": 1.0 + 0.1 * (t >= proof.T_BURST1),
         "detn": np.full_like(t, 2.0), "refp": np.full_like(t, 1.2), "refn": np.full_like(t, 1.8)}
    steps = proof.step_figures(w, 200e6)
    assert steps["step1"] == pytest.approx(0.1) and steps["step2"] == pytest.approx(0.1)
    assert steps["ref1"] == 0.0
    with pytest.raises(proof.ProofError, match="no falling crossing of 1.05"):
        proof.burst_figures(w, 200e6)
