"""cuasize.measure on synthetic start-up and supply waveforms: readiness, glitches, window currents,
limits and bad inputs."""

import json
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from cuasize import measure

VDD, UI = 3.3, 100e-9
T_EN = 200e-9           # EN's crossing of half the supply, where bit 0 starts
RAMP = 0.2e-9
STEP = 0.4e-9
BITS = "10101010101010101010101"
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text())["spec"]}


# synthetic waveforms

def grid(t_end, step=STEP):
    n = int(round(t_end / step))
    return [k * step for k in range(n + 1)]


def ramp_level(times, changes, start=0.0):
    """A level that moves to each (time, value) of changes on a linear ramp of RAMP centred there."""
    values = []
    for t in times:
        level, before = start, start
        for when, value in changes:
            if t >= when + RAMP / 2:
                level = before = value
            elif t > when - RAMP / 2:
                level = before + (value - before) * (t - when + RAMP / 2) / RAMP
                break
            else:
                break
        values.append(level)
    return values


def with_corners(times, moments):
    return sorted(set(times) | {m + side * RAMP / 2 for m in moments for side in (-1, 1)})


def startup_wave(edges, bits=BITS, t_en=T_EN, tail_bits=2):
    """(time, en, wake): EN rises at t_en, WAKE moves to VDD (+1) or 0 (-1) at each edge."""
    t_end = T_EN + (len(bits) + tail_bits) * UI
    times = with_corners(grid(t_end), [t_en] + [t for t, _ in edges])
    en = ramp_level(times, [(t_en, VDD)])
    wake = ramp_level(times, [(t, VDD if sense > 0 else 0.0) for t, sense in edges])
    return times, en, wake


def pattern_edges(bits, first, delay=20e-9):
    """WAKE's edges for bits from bit first on, each transition delay after its bit's start, and the
    fall after the last bit."""
    line = bits + "0"
    edges = []
    for k, (before, now) in enumerate(zip("0" + line, line)):
        if k >= first and before != now:
            edges.append((T_EN + k * UI + delay, 1 if now == "1" else -1))
    return edges


def started(edges, bits=BITS, t_en=T_EN):
    time, en, wake = startup_wave(edges, bits, t_en)
    return measure.startup(time, en, wake, bits, T_EN, UI, VDD)[0]


# start-up

def test_a_receiver_ready_from_its_first_one_bit():
    figures = started(pattern_edges(BITS, 0))
    assert figures["t_start_ns"] == pytest.approx(20.0, abs=0.01)
    assert figures["glitches"] == 0
    assert figures["latency_ns"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("shift_ns, t_start", [(31.0, 999.0), (29.0, 1001.0)], ids=["999ns", "1001ns"])
def test_start_just_inside_and_just_past_the_limit(shift_ns, t_start):
    # WAKE follows from bit 10 (1000 ns after bit 0) with a 30 ns delay; EN crosses shift_ns after
    # bit 0's start, so t_start reads 1030 - shift_ns
    figures = started(pattern_edges(BITS, 10, delay=30e-9), t_en=T_EN + shift_ns * 1e-9)
    assert figures["t_start_ns"] == pytest.approx(t_start, abs=0.01)
    assert (figures["t_start_ns"] <= LIMITS["startup"]["max"]) == (t_start < 1000)


def test_readiness_inside_a_run_of_zeros_is_not_credited_early():
    bits = "1111111000000" + "1010101010"
    # WAKE stays low through the ones and wakes correctly only from the one after the six zeros:
    # the zeros match a dead WAKE, but the first one-bit after which all is valid is bit 13
    edges = pattern_edges(bits, 13)
    figures = started(edges, bits)
    assert figures["t_start_ns"] == pytest.approx(1320.0, abs=0.01)


def test_a_glitch_after_the_first_valid_bit_moves_the_start_later():
    clean = pattern_edges(BITS, 0)
    glitch_at = T_EN + 8 * UI + 60e-9   # inside bit 8, a one: a dip and back
    glitched = sorted(clean + [(glitch_at, -1), (glitch_at + 5e-9, 1)])
    figures = started(glitched)
    assert figures["glitches"] == 2
    assert figures["t_start_ns"] == pytest.approx(1020.0, abs=0.01)


def test_a_pulse_while_en_is_low_is_a_glitch():
    edges = [(100e-9, 1), (120e-9, -1)] + pattern_edges(BITS, 0)
    figures = started(edges)
    assert figures["glitches"] == 2
    assert figures["t_start_ns"] == pytest.approx(20.0, abs=0.01)


def test_a_dead_wake_gives_no_start():
    figures = started([])
    assert "t_start_ns" not in figures and figures["glitches"] == 0


def test_wake_stuck_high_gives_no_start():
    figures = started([(T_EN + 20e-9, 1)])
    assert "t_start_ns" not in figures


def test_a_receiver_valid_only_in_the_first_half_gives_no_start():
    edges = [e for e in pattern_edges(BITS, 0) if e[0] < T_EN + 10 * UI]
    figures = started(edges)
    assert "t_start_ns" not in figures


def test_en_that_never_rises_fails():
    time, _, wake = startup_wave(pattern_edges(BITS, 0))
    with pytest.raises(measure.MeasureError, match="EN never rises"):
        measure.startup(time, [0.0] * len(time), wake, BITS, T_EN, UI, VDD)


# supply

ACTIVE = [[50e-9, 1.05e-6], [1.05e-6, 1.5495e-6]]
POWER_DOWN = [2.25e-6, 2.55e-6]
T_OFF = 1.55e-6


def supply_wave(first_ua, second_ua, pd_na, t_end=2.55e-6, spike=True):
    """(time, en, i(vdd)): EN high from 50 ns to T_OFF; the source's current (negative while it
    delivers) steps between the windows, with a start-up spike in the first window. Each step is a
    ramp of one grid step, which moves a window's mean by some 0.05 uA."""
    times = with_corners(grid(t_end, 1e-9), [50e-9, T_OFF])
    en = ramp_level(times, [(50e-9, VDD), (T_OFF, 0.0)])
    current = []
    for t in times:
        if t < 50e-9:
            drawn = pd_na * 1e-9
        elif t < 1.05e-6:
            drawn = first_ua * 1e-6
        elif t < T_OFF:
            drawn = second_ua * 1e-6
        else:
            drawn = pd_na * 1e-9
        current.append(-drawn)
    if spike:
        # a charge spike at the enable edge, which the first window's mean must include
        for i, t in enumerate(times):
            if 60e-9 <= t < 70e-9:
                current[i] -= 100e-6
    return times, en, current


def supplied(*args, **kwargs):
    time, en, current = supply_wave(*args, **kwargs)
    return measure.supply(time, en, current, ACTIVE, POWER_DOWN, VDD)


def test_window_means_include_the_enable_spike():
    i_active, i_pd, means = supplied(50.0, 40.0, 20.0)
    # 100 uA for 10 ns over a 1 us window adds 1 uA
    assert means[0] == pytest.approx(51.0, abs=0.05)
    assert means[1] == pytest.approx(40.0, abs=0.05)
    assert i_active == means[0]
    assert i_pd == pytest.approx(20.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [(60.0, 80.0), (80.0, 60.0)], ids=["second_larger", "first_larger"])
def test_i_active_is_the_larger_window(first, second):
    i_active, _, means = supplied(first, second, 10.0, spike=False)
    assert i_active == pytest.approx(80.0, abs=0.05)
    assert sorted(means) == pytest.approx([60.0, 80.0], abs=0.05)


@pytest.mark.parametrize("ua, inside", [(99.9, True), (100.1, False)])
def test_i_active_just_inside_and_just_past_the_limit(ua, inside):
    i_active, _, _ = supplied(ua, 50.0, 10.0, spike=False)
    assert i_active == pytest.approx(ua, abs=0.06)
    assert (i_active <= LIMITS["i_active"]["max"]) == inside


@pytest.mark.parametrize("na, inside", [(99.9, True), (100.1, False)])
def test_i_pd_just_inside_and_just_past_the_limit(na, inside):
    _, i_pd, _ = supplied(50.0, 50.0, na)
    assert i_pd == pytest.approx(na, rel=1e-6)
    assert (i_pd <= LIMITS["i_pd"]["max"]) == inside


def test_en_high_in_the_power_down_window_fails():
    time, en, current = supply_wave(50.0, 50.0, 10.0)
    en = [VDD if t > 2.4e-6 else v for t, v in zip(time, en)]
    with pytest.raises(measure.MeasureError, match="EN is high"):
        measure.supply(time, en, current, ACTIVE, POWER_DOWN, VDD)


def test_a_supply_wave_cut_short_fails():
    time, en, current = supply_wave(50.0, 50.0, 10.0, t_end=2.4e-6)
    with pytest.raises(measure.MeasureError, match="truncated"):
        measure.supply(time, en, current, ACTIVE, POWER_DOWN, VDD)


# the command line, as signoff's post runs it

def write_wave(path, header, columns):
    rows = [" ".join(f"{v:.9e}" for v in values) for values in zip(*columns)]
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def post(bench, wave, info):
    return subprocess.run([sys.executable, "-m", "cuasize.measure", bench, "--wave", str(wave), "--info", str(info),
                           "--vdd", str(VDD), "--rate", str(1 / UI), "--fcar", "200e6"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.fixture
def startup_files(tmp_path):
    info = tmp_path / "startup.json"
    info.write_text(json.dumps({"bits": BITS, "t0_s": T_EN}))
    return tmp_path / "startup.txt", info


@pytest.fixture
def supply_files(tmp_path):
    info = tmp_path / "supply.json"
    info.write_text(json.dumps({"active_s": ACTIVE, "power_down_s": POWER_DOWN}))
    return tmp_path / "supply.txt", info


def test_post_prints_the_start(startup_files):
    wave, info = startup_files
    write_wave(wave, measure.STARTUP_COLUMNS, startup_wave(pattern_edges(BITS, 4)))
    r = post("startup", wave, info)
    assert r.returncode == 0, r.stderr
    assert "t_start_ns = 420.0000" in r.stdout and "glitches = 0" in r.stdout


def test_post_of_a_dead_receiver_prints_no_start_and_exits_0(startup_files):
    wave, info = startup_files
    write_wave(wave, measure.STARTUP_COLUMNS, startup_wave([]))
    r = post("startup", wave, info)
    assert r.returncode == 0, r.stderr
    assert "t_start_ns" not in r.stdout and "glitches = 0" in r.stdout


def test_post_of_a_startup_wave_cut_short_fails(startup_files):
    wave, info = startup_files
    time, en, wake = startup_wave(pattern_edges(BITS, 0))
    keep = [i for i, t in enumerate(time) if t < 2.0e-6]
    write_wave(wave, measure.STARTUP_COLUMNS, [[c[i] for i in keep] for c in (time, en, wake)])
    r = post("startup", wave, info)
    assert r.returncode == 2 and "truncated" in r.stderr


@pytest.mark.parametrize("damage", ["garbled", "no_en", "bits_garbled"])
def test_post_of_a_bad_startup_input_fails(startup_files, damage):
    wave, info = startup_files
    write_wave(wave, measure.STARTUP_COLUMNS, startup_wave(pattern_edges(BITS, 0)))
    lines = wave.read_text().splitlines()
    if damage == "garbled":
        lines[len(lines) // 3] = lines[len(lines) // 3].replace("e", "x", 1)
        wave.write_text("\n".join(lines) + "\n")
    elif damage == "no_en":
        wave.write_text("\n".join([" time v(rx) v(wake)"] + lines[1:]) + "\n")
    else:
        info.write_text(json.dumps({"bits": "10102", "t0_s": T_EN}))
    r = post("startup", wave, info)
    assert r.returncode == 2, r.stdout
    assert "t_start_ns" not in r.stdout


def test_post_prints_the_supply(supply_files):
    wave, info = supply_files
    write_wave(wave, measure.SUPPLY_COLUMNS, supply_wave(50.0, 60.0, 30.0, spike=False))
    r = post("supply", wave, info)
    assert r.returncode == 0, r.stderr
    assert "i_active_ua = 60.0000" in r.stdout and "i_pd_na = 30.0000" in r.stdout


@pytest.mark.parametrize("damage", ["cut", "garbled", "no_current", "empty", "missing"])
def test_post_of_a_bad_supply_file_fails(supply_files, damage):
    wave, info = supply_files
    write_wave(wave, measure.SUPPLY_COLUMNS, supply_wave(50.0, 60.0, 30.0))
    lines = wave.read_text().splitlines()
    if damage == "cut":
        wave.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    elif damage == "garbled":
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        wave.write_text("\n".join(lines) + "\n")
    elif damage == "no_current":
        wave.write_text("\n".join([" time v(en) v(wake)"] + lines[1:]) + "\n")
    elif damage == "empty":
        wave.write_text("")
    else:
        wave.unlink()
    r = post("supply", wave, info)
    assert r.returncode == 2, r.stdout
    assert "i_active_ua" not in r.stdout and "i_pd_na" not in r.stdout


@pytest.mark.parametrize("windows", [
    {"active_s": [], "power_down_s": POWER_DOWN},
    {"active_s": ACTIVE, "power_down_s": [2.55e-6, 2.25e-6]},
    {"active_s": [[50e-9, "1e-6"]], "power_down_s": POWER_DOWN},
    {"active_s": ACTIVE},
], ids=["no_active", "reversed", "string", "no_power_down"])
def test_bad_windows_fail(supply_files, windows):
    wave, info = supply_files
    write_wave(wave, measure.SUPPLY_COLUMNS, supply_wave(50.0, 60.0, 30.0))
    info.write_text(json.dumps(windows))
    r = post("supply", wave, info)
    assert r.returncode == 2 and "supply.json" in r.stderr
