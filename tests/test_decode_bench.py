"""The decode bench at tt_27 on the schematic: its calibration, a second reading of its waveform and its step."""

import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, cuasize
from cuasize import benchrun, render, spice

CORNER = "tt_27"
AMPLITUDES = (0.2, 0.55)
IDS = ("200mv", "550mv")
DRIVE_KEYS = {0.2: "a_tx", 0.55: "a_tx_max"}
# the calibrated drive against the sizing's for the schematic's own load on the plate: this file's
# runs at tt_27 read -3.6 % at 200 mV and -1.0 % at 550 mV, and +21.7 and +24.9 % against a load
# 40 % low, -20.2 and -18.0 % against one 40 % high
DRIVE_BAND = 0.06
EXACT_PASSES = 6
FINE_NS = 0.05
HARMONICS = 5
COLUMNS = ["time", "v(rx)", "v(wake)"]
# WAKE's later edge at tt_27 on the schematic, at both amplitudes: the rise waits for the
# detector's attack and for the comparator's answer to a small overdrive. This file's runs give a
# rise of 12.7 ns and a fall of 5.1 ns at 200 mV (8.7 and 5.8 ns at 550 mV). The sizing's delay
# equations predict 14.6 ns and 14.9 ns at 200 mV, a slower fall, so the sense is taken from the
# runs and not from the sizing.
SLOWER = "rise"


class WaveError(Exception):
    """A decode waveform that the second reading cannot take a figure from."""


class PlateMiss(AssertionError):
    """Two readings of the plate amplitude that disagree."""


class DelayMiss(AssertionError):
    """Two readings of WAKE's rise and fall delays that disagree, or a fall faster than the rise."""


class DriveMiss(AssertionError):
    """A calibrated drive that lies outside its band around another figure of the drive."""


# the second reading: numpy on decode.txt, nothing from cuasize.measure

def prbs7(n):
    """x^7 + x^6 + 1 from a seed of all ones."""
    bits = [1] * 7
    for k in range(7, n):
        bits.append(bits[k - 7] ^ bits[k - 6])
    return "".join(str(b) for b in bits[:n])


def read_wave(path):
    """(time, rx, wake) arrays of a wrdata file with the vector names on its first line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise WaveError(f"{path}: cannot be read ({e})") from None
    if not lines or lines[0].split() != COLUMNS:
        raise WaveError(f"{path}: the first line is not the header {' '.join(COLUMNS)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as e:
        raise WaveError(f"{path}: a line that does not parse as numbers ({e})") from None
    if data.shape[0] < 3 or data.shape[1] != len(COLUMNS):
        raise WaveError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) > 0):
        raise WaveError(f"{path}: a value that is not finite, or time that does not increase")
    return data[:, 0], data[:, 1], data[:, 2]


def carrier_fit(time, rx, bits, t0, ui, tc):
    """(fundamental, harmonics, half peak-to-peak) of RX in V, each the mean over the settled bits.

    A bit is settled when it is a one after a one. Its whole cycles but the last are fitted by least
    squares with an offset, the carrier and its harmonics up to the fifth; harmonics is the sum of the
    amplitudes of the second to the fifth, and half the peak-to-peak is the fitted waveform's.
    """
    omega = 2 * np.pi / tc
    grid = np.linspace(0, tc, 720, endpoint=False)
    found = []
    for k in range(1, len(bits)):
        if bits[k - 1:k + 1] != "11":
            continue
        start = t0 + k * ui
        m = (time >= start) & (time < start + ui - tc)
        # the highest harmonic would alias onto a lower one
        widest = np.diff(time[m]).max() if m.sum() > 1 else np.inf
        if m.sum() < 4 * HARMONICS or widest > tc / (2 * HARMONICS + 2):
            raise WaveError(f"the bit at {start:.6g} s holds {m.sum()} samples, {widest:.3g} s apart at most: "
                            f"too few for the harmonics up to {HARMONICS}")
        terms = [np.ones(m.sum())]
        for h in range(1, HARMONICS + 1):
            terms += [np.sin(h * omega * (time[m] - t0)), np.cos(h * omega * (time[m] - t0))]
        coefficients, *_ = np.linalg.lstsq(np.column_stack(terms), rx[m], rcond=None)
        sines, cosines = coefficients[1::2], coefficients[2::2]
        amplitudes = np.hypot(sines, cosines)
        shape = sum(sines[h - 1] * np.sin(h * omega * grid) + cosines[h - 1] * np.cos(h * omega * grid)
                    for h in range(1, HARMONICS + 1))
        found.append((amplitudes[0], amplitudes[1:].sum(), np.ptp(shape) / 2))
    if not found:
        raise WaveError(f"no one-bit after a one-bit in {bits}")
    return tuple(float(x) for x in np.mean(found, axis=0))


def edge_delays(time, wake, bits, t0, ui, vdd):
    """(mean rise delay, mean fall delay) in s: from each transition of the bits to the first crossing
    of VDD / 2 in its direction within the bit. The line idles at zero before bit 0."""
    level = vdd / 2
    high = wake > level
    i = np.nonzero(high[1:] != high[:-1])[0]
    at = time[i] + (level - wake[i]) * (time[i + 1] - time[i]) / (wake[i + 1] - wake[i])
    rising = high[i + 1]
    delays = {True: [], False: []}
    for k, (before, bit) in enumerate(zip("0" + bits, bits)):
        if before == bit:
            continue
        up = bit == "1"
        start = t0 + k * ui
        hit = np.nonzero((at >= start) & (at < start + ui) & (rising == up))[0]
        if not len(hit):
            raise WaveError(f"no {'rise' if up else 'fall'} of WAKE within bit {k} at {start:.6g} s")
        delays[up].append(at[hit[0]] - start)
    return float(np.mean(delays[True])), float(np.mean(delays[False]))


# the comparisons

def check_plate(plate_mv, fit, tolerance=0.003):
    """measure.py's plate_mv against the fitted waveform's half peak-to-peak, and against its
    fundamental within the sum of its harmonics. RX carries a few mV of harmonics (some 2 mV at
    200 mV, 7 mV at 550 mV), and they move half the peak-to-peak from the fundamental by at most
    their sum."""
    fundamental, harmonics, half = (1e3 * x for x in fit)
    print(f"plate: measure.py {plate_mv:.3f} mV, fit {half:.3f} mV half peak-to-peak "
          f"({100 * (plate_mv / half - 1):+.3f} %), fundamental {fundamental:.3f} mV, harmonics {harmonics:.3f} mV")
    if abs(plate_mv / half - 1) > tolerance:
        raise PlateMiss(f"plate_mv {plate_mv:.3f} mV against {half:.3f} mV from the fit")
    if abs(plate_mv - fundamental) > harmonics + 1e-3 * fundamental:
        raise PlateMiss(f"plate_mv {plate_mv:.3f} mV lies {plate_mv - fundamental:+.3f} mV from the fundamental, "
                        f"the harmonics sum to {harmonics:.3f} mV")


def check_delays(figures, rise, fall, ui, slower, tolerance=0.1e-9):
    """measure.py's latency and DCD against the second reading's mean rise and fall delays.

    measure.py gives the DCD as a magnitude, so the edge that must come later is given as slower
    ("rise" or "fall"), and the second reading must show that sense. Both readings interpolate the
    same samples, so 0.1 ns is ample."""
    if slower not in ("rise", "fall"):
        raise ValueError(f"slower must be rise or fall, got {slower!r}")
    faster = "fall" if slower == "rise" else "rise"
    latency, half = figures["latency_ns"] * 1e-9, figures["dcd_pct"] / 100 * ui / 2
    second = {"rise": rise, "fall": fall}
    first = {slower: latency + half, faster: latency - half}
    print(f"rise {rise * 1e9:.4f} ns against {first['rise'] * 1e9:.4f} ns, fall {fall * 1e9:.4f} ns against "
          f"{first['fall'] * 1e9:.4f} ns, DCD {100 * (second[slower] - second[faster]) / ui:.4f} % against "
          f"{figures['dcd_pct']:.4f} %")
    if second[slower] <= second[faster]:
        raise DelayMiss(f"WAKE's {slower} ({second[slower] * 1e9:.3f} ns) is no slower than its {faster} "
                        f"({second[faster] * 1e9:.3f} ns)")
    for name in ("rise", "fall"):
        if abs(second[name] - first[name]) > tolerance:
            raise DelayMiss(f"mean {name} delay {second[name] * 1e9:.4f} ns, measure.py's {first[name] * 1e9:.4f} ns")
    dcd = 100 * (second[slower] - second[faster]) / ui
    if abs(dcd - figures["dcd_pct"]) > 100 * tolerance / ui:
        raise DelayMiss(f"DCD {dcd:.4f} %, measure.py's {figures['dcd_pct']:.4f} %")


def schematic_drive(conditions, inputs, vpk, load_scale=1.0):
    """The sizing's drive for vpk at the plate when the plate carries C_P and the cell's own load
    (the followers' gates and XRB) times load_scale, but not RX's wiring, as in the schematic."""
    c_c, c_p = inputs["c_c_fF"] * 1e-15, inputs["c_p_fF"] * 1e-15
    load = (conditions["c_plate_in"] + conditions["c_rb_in"]) * load_scale
    return vpk * (c_c + c_p + load) / c_c


def check_drive(drive, reference, band, what):
    """drive within band (a share) of the reference drive that what names."""
    error = drive / reference - 1
    print(f"drive {drive:.5f} V against {reference:.5f} V from {what}, {100 * error:+.2f} %")
    if abs(error) > band:
        raise DriveMiss(f"the drive {drive:.5f} V lies {100 * error:+.2f} % from {what} ({reference:.5f} V), "
                        f"over {100 * band:g} %")


# runs

@pytest.fixture(scope="module")
def limits():
    return tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text())


@pytest.fixture(scope="module")
def corner(limits):
    return next(c for c in limits["corner"] if c["name"] == CORNER)


def decode_run(out_dir, corner, vpk, folder):
    """The bench's figures of one run, with what the second reading needs."""
    params = benchrun.corner_params(corner, {"vpk": vpk, "noise": 0})
    figures = benchrun.run("decode", out_dir, corner, params, folder)
    return {"figures": figures, "params": params, "out_dir": Path(out_dir), "folder": Path(folder),
            "ui": 1 / params["rate"]}


def second_reading(run):
    """(carrier_fit, edge_delays) of a run's waveform."""
    info = json.loads((run["out_dir"] / "benches/decode.json").read_text())
    bits = prbs7(len(info["bits"]))
    assert info["bits"] == bits, "the bench does not send PRBS7 from a seed of all ones"
    time, rx, wake = read_wave(run["folder"] / "decode.txt")
    params, t0 = run["params"], info["t0_s"]
    return (carrier_fit(time, rx, bits, t0, run["ui"], 1 / params["fcar"]),
            edge_delays(time, wake, bits, t0, run["ui"], params["vdd"]))


def calibration_run(built, corner, vpk, aim, passes, folder):
    """drive_v and cal_plate_mv of the decode deck rendered with the calibration aiming at aim x
    vpk over passes lead-ins, and with its last run cut to a lead-in's length."""
    c, _ = render.decode_context(json.loads((built / "sizing.json").read_text()))
    c.update(passes=passes, aims=[[vpk, aim]], t_stop=c["t_lead"])
    deck = render.environment().get_template("benches/decode.sp.j2").render(
        c=c, generated=f"Rendered by {__name__} from {built / 'sizing.json'}.")
    params = benchrun.corner_params(corner, {"vpk": vpk, "noise": 0})
    log = spice.batch(benchrun.header(corner, params, built / "scrfi_rx.spice") + deck, folder, name="run.sp")
    names = ["drive_v", "cal_plate_mv"]
    found = spice.figures(log, str(folder), names)
    assert set(found) == set(names), f"{folder}: the deck printed {sorted(found)} of {names}"
    return found


@pytest.fixture(scope="module")
def exact(built, corner, tmp_path_factory):
    """A second calibration at 200 mV, aimed at 1.0 and given more lead-ins than the bench's. Its
    plate lands within 0.1 % of 200 mV, so its drive_v is its last lead-in's drive to 0.1 %."""
    found = calibration_run(built, corner, AMPLITUDES[0], 1.0, EXACT_PASSES, tmp_path_factory.mktemp("exact"))
    print(f"second calibration: {found['drive_v']:.5f} V for {found['cal_plate_mv']:.3f} mV")
    assert abs(found["cal_plate_mv"] / (1e3 * AMPLITUDES[0]) - 1) <= 0.001, \
        f"{EXACT_PASSES} lead-ins aimed at 1.0 leave the plate at {found['cal_plate_mv']:.3f} mV"
    return found


@pytest.fixture(scope="module")
def runs(built, corner, tmp_path_factory):
    folder = tmp_path_factory.mktemp("decode")
    return {vpk: decode_run(built, corner, vpk, folder / name) for vpk, name in zip(AMPLITUDES, IDS)}


@pytest.fixture(scope="module")
def fine_build(built, tmp_path_factory):
    """The project's design with the benches' step at FINE_NS, sized and rendered."""
    folder = tmp_path_factory.mktemp("fine")
    design, n = re.subn(r"^tmax_ns *=.*$", f"tmax_ns = {FINE_NS}", (ROOT / "designs/scrfi_rx.toml").read_text(),
                        flags=re.M)
    assert n == 1, "designs/scrfi_rx.toml holds no single tmax_ns line"
    (folder / "scrfi_rx.toml").write_text(design)
    out = folder / "scrfi_rx"
    for step in (("size", "--design", folder / "scrfi_rx.toml", "--out", out), ("netlist", "--out", out)):
        r = cuasize(*step)
        assert r.returncode == 0, f"cuasize {step[0]} failed:\n{r.stdout}{r.stderr}"

    # only the step differs
    def body(path):
        return [line for line in path.read_text().splitlines() if not line.startswith("* Generated")]
    assert body(out / "scrfi_rx.spice") == body(built / "scrfi_rx.spice")
    fine, coarse = body(out / "benches/decode.sp"), body(built / "benches/decode.sp")
    assert len(fine) == len(coarse)
    changed = [(a, b) for a, b in zip(fine, coarse) if a != b]
    assert changed and all(a.split()[0] == b.split()[0] == "tran" for a, b in changed), changed
    return out


# the bench

@pytest.mark.slow
@pytest.mark.parametrize("vpk", AMPLITUDES, ids=IDS)
def test_calibration_reading_is_the_plate(runs, limits, vpk):
    """The deck's last lead-in reading against measure.py's plate_mv of the run, and the side of the
    plate row that the calibration aims at."""
    figures = runs[vpk]["figures"]
    deck, plate = figures["cal_plate_mv"], figures["plate_mv"]
    print(f"{vpk * 1e3:.0f} mV: cal_plate_mv {deck:.3f}, plate_mv {plate:.3f}, {100 * (deck / plate - 1):+.3f} %")
    assert abs(deck / plate - 1) <= 0.003, "the calibration's reading is not the run's plate amplitude"

    row = next(r for r in limits["spec"] if r["figure"] == "decode.plate_mv" and r["at"]["vpk"] == vpk)
    if "max" in row:
        assert plate <= row["max"], f"{row['name']}: {plate:.3f} mV over {row['max']} mV"
    else:
        assert plate >= row["min"], f"{row['name']}: {plate:.3f} mV under {row['min']} mV"


@pytest.mark.slow
@pytest.mark.parametrize("vpk", AMPLITUDES, ids=IDS)
def test_second_reading(runs, vpk):
    """plate_mv, the DCD and the latency against a least-squares fit of RX and WAKE's crossings."""
    run = runs[vpk]
    fit, delays = second_reading(run)
    check_plate(run["figures"]["plate_mv"], fit)
    check_delays(run["figures"], *delays, run["ui"], SLOWER)


@pytest.mark.slow
@pytest.mark.parametrize("vpk", AMPLITUDES, ids=IDS)
def test_drive_against_sizing(built, runs, vpk):
    """The calibrated drive against the sizing's for the schematic, which is its a_tx without RX's
    wiring; the same drive against a load 40 % low or high must fail."""
    sizing = json.loads((built / "sizing.json").read_text())
    conditions, inputs = sizing["conditions"], sizing["inputs"]
    assert (conditions["vpk"], conditions["vpk_max"]) == AMPLITUDES
    wire = sizing["targets"]["c_rx_wire_fF"] * 1e-15
    assert conditions["c_in"] == pytest.approx(conditions["c_plate_in"] + conditions["c_rb_in"] + wire, rel=1e-9)
    predicted = schematic_drive(conditions, inputs, vpk)
    assert conditions[DRIVE_KEYS[vpk]] == pytest.approx(predicted + vpk * wire / (inputs["c_c_fF"] * 1e-15),
                                                        rel=1e-9)

    drive = runs[vpk]["figures"]["drive_v"]
    check_drive(drive, predicted, DRIVE_BAND, f"the sizing's {DRIVE_KEYS[vpk]} without RX's wiring")
    for scale in (0.6, 1.4):
        with pytest.raises(DriveMiss):
            check_drive(drive, schematic_drive(conditions, inputs, vpk, scale), DRIVE_BAND, f"a load x {scale}")


@pytest.mark.slow
def test_drive_is_for_exactly_vpk(runs, exact):
    """The decode run's drive_v at 200 mV, whose calibration aims at 0.99 x vpk, against the second
    calibration's drive."""
    figures = runs[AMPLITUDES[0]]["figures"]
    print(f"decode: drive_v {figures['drive_v']:.5f} V, last lead-in's plate {figures['cal_plate_mv']:.3f} mV")
    check_drive(figures["drive_v"], exact["drive_v"], 0.005, "the second calibration")


@pytest.mark.parametrize("aim", (0.98, 1.02))
def test_drive_scales_by_vpk_over_the_plate(built, corner, exact, aim, tmp_path):
    """A calibration that leaves the plate 2 % off 200 mV still gives the drive for 200 mV: the
    lead-in's own drive would read 2 % off, and a scale by plate over vpk 4 %."""
    found = calibration_run(built, corner, AMPLITUDES[0], aim, render.CAL_PASSES, tmp_path)
    off = found["cal_plate_mv"] / (1e3 * AMPLITUDES[0]) - 1
    print(f"aim {aim}: plate {found['cal_plate_mv']:.3f} mV ({100 * off:+.2f} %), drive_v {found['drive_v']:.5f} V")
    assert abs(off - (aim - 1)) <= 0.005, f"the plate lies {100 * off:+.2f} % from 200 mV, not {100 * (aim - 1):+.0f} %"
    check_drive(found["drive_v"], exact["drive_v"], 0.005, "the second calibration")


@pytest.mark.slow
@pytest.mark.parametrize("vpk", AMPLITUDES, ids=IDS)
def test_step_against_fine(runs, fine_build, corner, vpk, tmp_path):
    """The bench's figures at its own step against a run at FINE_NS."""
    coarse, fine = runs[vpk], decode_run(fine_build, corner, vpk, tmp_path / "fine")
    print(f"{vpk * 1e3:.0f} mV, the bench's step against {FINE_NS} ns: " + ", ".join(
        f"{k} {coarse['figures'][k]:.4f} / {fine['figures'][k]:.4f}" for k in ("errors", "plate_mv", "dcd_pct")))
    delays = list(zip(("rise", "fall"), second_reading(coarse)[1], second_reading(fine)[1]))
    for name, a, b in delays:
        print(f"mean {name} delay {a * 1e9:.4f} / {b * 1e9:.4f} ns")
    assert coarse["figures"]["errors"] == fine["figures"]["errors"]
    assert abs(coarse["figures"]["plate_mv"] / fine["figures"]["plate_mv"] - 1) <= 0.003, \
        f"plate_mv {coarse['figures']['plate_mv']:.3f} mV, {fine['figures']['plate_mv']:.3f} mV at {FINE_NS} ns"
    for name, a, b in delays:
        assert abs(a - b) <= 0.5e-9, f"mean {name} delay {a * 1e9:.3f} ns, {b * 1e9:.3f} ns at {FINE_NS} ns"
    assert abs(coarse["figures"]["dcd_pct"] - fine["figures"]["dcd_pct"]) <= 0.5


# the second reading on made-up waveforms

T0, UI, TC, VDD = 50e-9, 100e-9, 5e-9, 3.3
BITS = prbs7(64)


def uneven_time(seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.1e-9, 0.25e-9, int((len(BITS) + 2) * UI / 0.1e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time < T0 + (len(BITS) + 2) * UI]


def made_up_rx(time, amplitude, third=0.0):
    on = np.array([k >= 0 and k < len(BITS) and BITS[k] == "1" for k in np.floor((time - T0) / UI).astype(int)])
    phase = 2 * np.pi * (time - T0) / TC
    return 1.5 + on * (amplitude * np.sin(phase) + third * np.sin(3 * phase))


def made_up_wake(time, rise, fall):
    """0 or VDD, each edge a 2 ns ramp that reaches VDD / 2 at its delay after the transition."""
    wake = np.zeros_like(time)
    for k, (before, bit) in enumerate(zip("0" + BITS, BITS)):
        if before != bit:
            at = T0 + k * UI + (rise if bit == "1" else fall)
            ramp = np.clip((time - at) / 2e-9 + 0.5, 0, 1)
            after = time >= at - 1e-9
            wake[after] = VDD * (ramp if bit == "1" else 1 - ramp)[after]
    return wake


def test_fit_of_a_made_up_carrier():
    time = uneven_time()
    fundamental, harmonics, half = carrier_fit(time, made_up_rx(time, 0.2), BITS, T0, UI, TC)
    assert fundamental == pytest.approx(0.2, rel=1e-6) and half == pytest.approx(0.2, rel=1e-4)
    assert harmonics < 1e-6

    # a third harmonic in antiphase at the crests: 0.17 sin + 0.04 sin^3, whose crest is 0.21
    fundamental, harmonics, half = carrier_fit(time, made_up_rx(time, 0.2, third=-0.01), BITS, T0, UI, TC)
    assert fundamental == pytest.approx(0.2, rel=1e-6) and harmonics == pytest.approx(0.01, rel=1e-4)
    assert half == pytest.approx(0.21, rel=1e-4)
    check_plate(210.0, (fundamental, harmonics, half))
    with pytest.raises(PlateMiss, match="from the fit"):
        check_plate(210.0 * 1.004, (fundamental, harmonics, half))
    with pytest.raises(PlateMiss, match="from the fit"):
        check_plate(210.0 * 0.996, (fundamental, harmonics, half))
    with pytest.raises(PlateMiss, match="from the fundamental"):
        check_plate(213.0, (fundamental, harmonics, 0.213))

    # at 0.5 ns the fifth harmonic sits at the Nyquist rate
    coarse = np.arange(0, time[-1], 0.5e-9)
    with pytest.raises(WaveError, match="too few for the harmonics"):
        carrier_fit(coarse, made_up_rx(coarse, 0.2), BITS, T0, UI, TC)


def test_delays_of_a_made_up_wake():
    time = uneven_time(2)
    rise, fall = edge_delays(time, made_up_wake(time, 6e-9, 7e-9), BITS, T0, UI, VDD)
    assert rise == pytest.approx(6e-9, abs=1e-12) and fall == pytest.approx(7e-9, abs=1e-12)
    figures = {"latency_ns": 6.5, "dcd_pct": 1.0}
    check_delays(figures, rise, fall, UI, "fall")
    check_delays(figures, fall, rise, UI, "rise")

    # the other sense, a doubled DCD, and a reading just past the tolerance on either side
    with pytest.raises(DelayMiss, match="fall .* no slower than its rise"):
        check_delays(figures, fall, rise, UI, "fall")
    with pytest.raises(DelayMiss, match="rise .* no slower than its fall"):
        check_delays(figures, rise, fall, UI, "rise")
    with pytest.raises(DelayMiss, match="mean rise delay"):
        check_delays({"latency_ns": 6.5, "dcd_pct": 2.0}, rise, fall, UI, "fall")
    with pytest.raises(DelayMiss, match="mean rise delay"):
        check_delays(figures, rise + 0.11e-9, fall, UI, "fall")
    with pytest.raises(DelayMiss, match="mean fall delay"):
        check_delays(figures, rise, fall - 0.11e-9, UI, "fall")
    with pytest.raises(DelayMiss, match="mean fall delay"):
        check_delays(figures, fall, rise + 0.11e-9, UI, "rise")
    with pytest.raises(DelayMiss, match="DCD 0.88"):
        check_delays(figures, rise + 0.06e-9, fall - 0.06e-9, UI, "fall")
    with pytest.raises(DelayMiss, match="DCD 0.88"):
        check_delays(figures, fall - 0.06e-9, rise + 0.06e-9, UI, "rise")
    with pytest.raises(ValueError, match="rise or fall"):
        check_delays(figures, rise, fall, UI, "both")


def test_wake_that_misses_an_edge_is_an_error():
    time = uneven_time(3)
    wake = made_up_wake(time, 6e-9, 7e-9)
    # the fall after bit 13 comes a bit late
    wake[(time > T0 + 13.5 * UI) & (time < T0 + 15 * UI)] = VDD
    with pytest.raises(WaveError, match="no fall of WAKE within bit 14"):
        edge_delays(time, wake, BITS, T0, UI, VDD)


def test_bad_waveform_files_are_errors(tmp_path):
    with pytest.raises(WaveError, match="cannot be read"):
        read_wave(tmp_path / "nosuch.txt")
    rows = ["time v(rx) v(wake)"] + [f"{k}e-9 1.5 0" for k in range(10)]
    (tmp_path / "good.txt").write_text("\n".join(rows) + "\n")
    assert read_wave(tmp_path / "good.txt")[0][-1] == pytest.approx(9e-9)
    (tmp_path / "header.txt").write_text("\n".join(["time v(wake) v(rx)"] + rows[1:]) + "\n")
    with pytest.raises(WaveError, match="not the header"):
        read_wave(tmp_path / "header.txt")
    (tmp_path / "garbled.txt").write_text("\n".join(rows[:5] + ["5e-9 1.5O 0"] + rows[6:]) + "\n")
    with pytest.raises(WaveError, match="does not parse"):
        read_wave(tmp_path / "garbled.txt")
    (tmp_path / "back.txt").write_text("\n".join(rows[:5] + ["2e-9 1.5 0"] + rows[6:]) + "\n")
    with pytest.raises(WaveError, match="does not increase"):
        read_wave(tmp_path / "back.txt")
    (tmp_path / "short.txt").write_text("\n".join(rows[:3]) + "\n")
    with pytest.raises(WaveError, match="2 rows"):
        read_wave(tmp_path / "short.txt")
    with pytest.raises(WaveError, match="no one-bit after a one-bit"):
        carrier_fit(*read_wave(tmp_path / "good.txt")[:2], "0101", 0, 1e-9, 0.1e-9)


def test_drive_band_edges():
    check_drive(1.2, 1.2 / 1.059, DRIVE_BAND, "a reference")
    check_drive(1.2, 1.2 / 0.941, DRIVE_BAND, "a reference")
    with pytest.raises(DriveMiss, match=r"\+6.10 % from a reference"):
        check_drive(1.2, 1.2 / 1.061, DRIVE_BAND, "a reference")
    with pytest.raises(DriveMiss, match=r"-6.10 % from a reference"):
        check_drive(1.2, 1.2 / 0.939, DRIVE_BAND, "a reference")
    check_drive(1.2035, 1.2, 0.005, "a reference")
    with pytest.raises(DriveMiss, match=r"\+0.51 %"):
        check_drive(1.2061, 1.2, 0.005, "a reference")
    with pytest.raises(DriveMiss, match=r"-0.51 %"):
        check_drive(1.1939, 1.2, 0.005, "a reference")

    # the sizing's drive for a plate load 40 % low and high, from conditions that are not the design's
    conditions, inputs = {"c_plate_in": 40e-15, "c_rb_in": 5e-15}, {"c_c_fF": 15.0, "c_p_fF": 30.0}
    assert schematic_drive(conditions, inputs, 0.2) == pytest.approx(1.2)
    assert schematic_drive(conditions, inputs, 0.2, 0.6) == pytest.approx(0.96)
    assert schematic_drive(conditions, inputs, 0.2, 1.4) == pytest.approx(1.44)
    with pytest.raises(KeyError):
        schematic_drive({"c_plate_in": 40e-15}, inputs, 0.2)


def test_benchrun_refuses_an_unknown_corner(tmp_path):
    r = subprocess.run([sys.executable, "-m", "cuasize.benchrun", "decode", "nokit_27", str(tmp_path / "run")],
                       cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert r.returncode == 2 and "no corner nokit_27" in r.stderr


def test_benchrun_fails_on_a_missing_netlist(built, tmp_path):
    corner = next(c for c in tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text())["corner"]
                  if c["name"] == "tt_27")
    netlist = (tmp_path / "nosuch.spice").resolve()
    with pytest.raises(benchrun.BenchError, match=f"include file {re.escape(str(netlist))}"):
        benchrun.run("decode", built, corner, {"vdd": 3.3, "fcar": 2e8, "rate": 1e7, "vpk": 0.2, "noise": 0},
                     tmp_path / "run", netlist=netlist)
