"""The threshold bench at tt_27 against the equations. The schematic runs need ngspice and the kit
(no skip); the extracted figures are signoff's own runs, read after `signoff run` (make test-signoff)."""

import json
import math
import shutil
import statistics
import tomllib

import numpy as np
import pytest

import signoff_run
from conftest import LAYOUT_SIZING, ROOT
from cuasize import benchrun, proof

CORNER = "tt_27"
TOL = 0.30
# the predicted sigma within this factor of the 30 samples' either way: a factor of 2 fails
SIGMA_FACTOR = 1.5
SAMPLES = 30
LONG_HOLD = 4
MC_ROW = "threshold_mc"
NOMINAL_ROW = "threshold_corners"


@pytest.fixture(scope="module")
def corner():
    limits = tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text())
    c = next(c for c in limits["corner"] if c["name"] == CORNER)
    return c, {"vdd": c["vdd"], **c["params"]}


@pytest.fixture(scope="module")
def sizing(built):
    return json.loads((built / "sizing.json").read_text())


@pytest.fixture(scope="module")
def report(built):
    """signoff's report of the layout that the sizing under test draws."""
    drawn = json.loads(LAYOUT_SIZING.read_text())["devices"]
    assert drawn == json.loads((built / "sizing.json").read_text())["devices"], \
        "build/scrfi_rx was drawn from another sizing than the design's: run make and signoff"
    return signoff_run.load(ROOT / signoff_run.FOLDER, ROOT)


@pytest.fixture(scope="module")
def extracted_run(report):
    """signoff's threshold run at tt_27 without mismatch: its figures and its folder."""
    signoff_run.row(report, NOMINAL_ROW)
    where = signoff_run.point(CORNER)
    figures = signoff_run.run_figures(ROOT / signoff_run.FOLDER, "threshold", where, ["thr_mv", "aimed_mv"])
    return figures, ROOT / signoff_run.FOLDER / "spec/threshold" / where


@pytest.fixture(scope="module")
def wired(built, sizing, tmp_path_factory):
    """The schematic with the wiring that the sizing counts on."""
    path = tmp_path_factory.mktemp("wired") / "scrfi_rx.spice"
    path.write_text(proof.with_wiring(sizing, (built / "scrfi_rx.spice").read_text()))
    return path


def test_rendered_search(built):
    """The deck's search and its timing file agree: eight steps over 40 to 250 mV, each run as long
    as the carrier's idle lead plus its hold, and no carrier before t0."""
    deck = (built / "benches/threshold.sp").read_text()
    info = json.loads((built / "benches/threshold.json").read_text())
    assert info["resolution_v"] == pytest.approx((info["to_v"] - info["from_v"]) / 2 ** 8)
    assert "repeat 8\n" in deck and f"set lo = {info['from_v']:g}\n" in deck and f"set hi = {info['to_v']:g}\n" in deck
    assert deck.count(f"tran 1e-10 {info['t0_s'] + info['t_hold_s']:.6g} 0 ") == 2
    assert f"VON on 0 PWL(0 0 {{tb}} 0 " in deck and f".param tb={info['t0_s']:.9g}" in deck
    assert "wrdata threshold.txt v(rx) v(wake)" in deck


@pytest.mark.after_signoff
def test_predicted_threshold(extracted_run, sizing):
    figures, _ = extracted_run
    predicted = sizing["predictions"][CORNER]["thr_v"] * 1e3
    assert abs(predicted / figures["thr_mv"] - 1) <= TOL, (predicted, figures["thr_mv"])


def sine_amplitude(t, v, fcar):
    """The amplitude of the least-squares fit a + b sin + c cos at fcar."""
    w = 2 * math.pi * fcar * t
    basis = np.column_stack([np.ones_like(t), np.sin(w), np.cos(w)])
    (_, b, c), *_ = np.linalg.lstsq(basis, v, rcond=None)
    return math.hypot(b, c)


@pytest.mark.after_signoff
def test_second_reading(extracted_run, built, corner):
    """numpy on threshold.txt: the first sample of WAKE over VDD / 2, its carrier cycle, and the
    amplitude of a sine fitted there."""
    figures, folder = extracted_run
    _, params = corner
    info = json.loads((built / "benches/threshold.json").read_text())
    data = np.loadtxt(folder / "threshold.txt", skiprows=1)
    t, rx, wake = data[:, 0], data[:, 1], data[:, 2]
    high = np.nonzero(wake > params["vdd"] / 2)[0]
    assert high.size and t[high[0]] > info["t0_s"]
    tc = 1 / params["fcar"]
    start = info["t0_s"] + math.floor((t[high[0]] - info["t0_s"]) / tc) * tc
    cycle = (t >= start) & (t < start + tc)
    fitted = sine_amplitude(t[cycle], rx[cycle], params["fcar"]) * 1e3
    assert figures["thr_mv"] == pytest.approx(fitted, rel=0.005)
    # the plate at the search's last step against what the calibration aimed at
    assert figures["thr_mv"] == pytest.approx(figures["aimed_mv"], rel=0.02)
    assert info["resolution_v"] * 1e3 < 0.01 * figures["thr_mv"]


def test_hold_against_one_four_times_as_long(built, wired, corner, tmp_path):
    """The comparator answers a small overdrive late; a hold four times as long moves the figure
    by under 2 %, so the 200 ns hold biases it by less than that."""
    c, params = corner
    long_out = tmp_path / "long"
    (long_out / "benches").mkdir(parents=True)
    shutil.copy(built / "sizing.json", long_out)
    info = json.loads((built / "benches/threshold.json").read_text())
    hold = info["t_hold_s"]
    deck = (built / "benches/threshold.sp").read_text()
    stop = f"{info['t0_s'] + hold:.6g}"
    longer = f"{info['t0_s'] + LONG_HOLD * hold:.6g}"
    assert deck.count(f"tran 1e-10 {stop} ") == 2
    (long_out / "benches/threshold.sp").write_text(deck.replace(f"tran 1e-10 {stop} ", f"tran 1e-10 {longer} "))
    (long_out / "benches/threshold.json").write_text(json.dumps({**info, "t_hold_s": LONG_HOLD * hold}))
    short = benchrun.run("threshold", built, c, params, tmp_path / "short_run", wired)["thr_mv"]
    long = benchrun.run("threshold", long_out, c, params, tmp_path / "long_run", wired)["thr_mv"]
    assert abs(short / long - 1) < 0.02, (short, long)


@pytest.fixture(scope="module")
def samples(report):
    """threshold_mc's samples at tt_27 as signoff ran them, checked against the report's mean plus
    three sigma."""
    limits = tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text())
    spec = next(r for r in limits["spec"] if r["name"] == MC_ROW)
    assert spec["samples"] == SAMPLES and spec["statistic"] == "3sigma", spec
    found = [signoff_run.run_figures(ROOT / signoff_run.FOLDER, "threshold", signoff_run.point(CORNER, seed),
                                     ["thr_mv"])["thr_mv"] for seed in range(1, SAMPLES + 1)]
    reported = signoff_run.figure(report, MC_ROW)
    mean, sigma = statistics.fmean(found), statistics.stdev(found)
    assert mean + 3 * sigma == pytest.approx(reported, rel=1e-6), \
        f"the run folders give {mean + 3 * sigma:.4f} mV as mean plus three sigma, report.json {reported:.4f} mV"
    return found


@pytest.mark.after_signoff
def test_predicted_sigma(samples, sizing):
    simulated = float(np.std(samples, ddof=1))
    predicted = sizing["predictions"][CORNER]["thr_sigma_v"] * 1e3
    print(f"threshold sigma at {CORNER}: predicted {predicted:.3f} mV, {simulated:.3f} mV over {len(samples)} samples")
    assert 1 / SIGMA_FACTOR <= predicted / simulated <= SIGMA_FACTOR, (predicted, simulated)


@pytest.mark.after_signoff
def test_samples_differ_and_none_is_stuck(samples, extracted_run):
    """Every sample differs from the others and from the run without mismatch: a seed that drew no
    mismatch would repeat the nominal figure."""
    nominal = round(extracted_run[0]["thr_mv"], 3)
    assert len(set(round(v, 3) for v in samples)) == SAMPLES
    stuck = [seed for seed, v in enumerate(samples, 1) if round(v, 3) == nominal]
    assert not stuck, f"samples {stuck} read {nominal} mV, as the run without mismatch"
