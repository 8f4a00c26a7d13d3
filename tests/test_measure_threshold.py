"""The threshold reading of cuasize.measure on synthetic waveforms."""

import json
import math
import os
import random
import subprocess
import sys

import pytest

from conftest import ROOT
from cuasize import measure

VDD, T0, TC = 3.3, 20e-9, 5e-9
T_HOLD = 2e-6
FROM, RESOLUTION = 0.04, 0.0008
LOWEST = FROM + 2 * RESOLUTION
VB = 1.5
EDGE = 0.2e-9
STEPS = (0.1e-9, 0.25e-9)


def uneven(t_end, seed):
    rng = random.Random(seed)
    times = [0.0]
    while times[-1] < t_end:
        times.append(times[-1] + rng.uniform(*STEPS))
    return times


def amplitude_of_cycle(k, start=0.04, step=0.0005):
    """The carrier's peak over cycle k: a staircase, constant within a cycle, so that each cycle's
    figure is exact and every cycle's differs."""
    return start + step * k


def ramp(rises=(), falls=(), high_from_start=False, seed=5, t_end=T0 + T_HOLD + 2 * TC,
         amplitude=amplitude_of_cycle):
    """(time, rx, wake): no carrier before T0, then the staircase; WAKE switches at the given times."""
    time = uneven(t_end, seed)
    rx, wake = [], []
    edges = sorted([(t, 1) for t in rises] + [(t, -1) for t in falls])
    for t in time:
        if t < T0:
            rx.append(VB)
        else:
            k = int((t - T0) / TC)
            rx.append(VB + amplitude(k) * math.sin(2 * math.pi * (t - T0) / TC))
        level = VDD if high_from_start else 0.0
        for edge, sense in edges:
            if t >= edge + EDGE / 2:
                level = VDD if sense > 0 else 0.0
            elif t > edge - EDGE / 2:
                before = level
                after = VDD if sense > 0 else 0.0
                level = before + (after - before) * (t - edge + EDGE / 2) / EDGE
                break
        wake.append(level)
    return time, rx, wake


def cycle_for(mv, start=0.04, step=0.0005):
    """The cycle of the staircase whose peak is mv, and the time a third into it."""
    k = round((mv / 1000 - start) / step)
    return k, T0 + (k + 1 / 3) * TC


def read(time, rx, wake):
    return measure.threshold_mv(time, rx, wake, T0, T_HOLD, TC, VDD, LOWEST)


# the figure

@pytest.mark.parametrize("mv", [199.9, 200.1], ids=["199p9mv", "200p1mv"])
def test_threshold_at_the_limit(mv):
    # cycle 200 carries mv, its neighbours 0.5 mV less and more
    figure = read(*ramp(rises=[T0 + 200.4 * TC], amplitude=lambda k: mv / 1000 + 0.0005 * (k - 200)))
    assert figure == pytest.approx(mv, abs=0.05)
    assert (figure <= 200) == (mv <= 200)


def test_the_cycle_of_the_rise_is_read():
    k, t = cycle_for(130)
    assert read(*ramp(rises=[t])) == pytest.approx(130, abs=0.05)
    # a rise at the very end of the cycle still reads that cycle, not the next
    assert read(*ramp(rises=[T0 + (k + 0.97) * TC])) == pytest.approx(130, abs=0.05)


@pytest.mark.parametrize("first,second", [(120, 180), (180, 120)], ids=["lower_first", "higher_first"])
def test_the_first_rise_is_read(first, second):
    # WAKE rises in cycle 100, falls, and rises again in cycle 300, whose carriers differ: a
    # reading that took the lower or the higher of the two would fail one of the orders
    wave = ramp(rises=[T0 + 100.5 * TC, T0 + 300.5 * TC], falls=[T0 + 200.5 * TC],
                amplitude=lambda k: (first if k < 200 else second) / 1000)
    assert read(*wave) == pytest.approx(first, abs=0.05)


def test_hand_check():
    # cycle 160 of 0.5 mV steps from 40 mV: 40 + 160 x 0.5 = 120 mV
    assert read(*ramp(rises=[T0 + 160.5 * TC])) == pytest.approx(120.0, abs=0.05)


# receivers that read no threshold

def test_wake_that_never_rises_has_no_threshold():
    with pytest.raises(measure.MeasureError, match="WAKE never rises"):
        read(*ramp())


def test_stuck_high_wake_has_no_threshold():
    with pytest.raises(measure.MeasureError, match="stuck high"):
        read(*ramp(high_from_start=True))


def test_wake_high_before_the_carrier_has_no_threshold():
    # a pulse before the carrier starts, then a proper rise at 120 mV
    _, t = cycle_for(120)
    with pytest.raises(measure.MeasureError, match="stuck high"):
        read(*ramp(rises=[5e-9, t], falls=[12e-9]))


def test_rise_at_the_searchs_lower_end_has_no_threshold():
    # the carrier just under and just over the lowest figure that the search can tell
    with pytest.raises(measure.MeasureError, match="at the search's lower end"):
        read(*ramp(rises=[T0 + 10.5 * TC], amplitude=lambda k: LOWEST - 0.0002))
    assert read(*ramp(rises=[T0 + 10.5 * TC], amplitude=lambda k: LOWEST + 0.0002)) == pytest.approx(
        LOWEST * 1000 + 0.2, abs=0.05)


def test_rise_exactly_at_the_searchs_lower_end_has_no_threshold():
    # lowest set to exactly the figure that the cycle of the rise reads, then to one step of the
    # floating point under it
    time, rx, wake = ramp(rises=[T0 + 10.5 * TC], amplitude=lambda k: LOWEST)
    figure = measure.cycle_amplitude(time, rx, T0 + 10 * TC, TC)
    with pytest.raises(measure.MeasureError, match="at the search's lower end"):
        measure.threshold_mv(time, rx, wake, T0, T_HOLD, TC, VDD, figure)
    under = math.nextafter(figure, 0)
    assert measure.threshold_mv(time, rx, wake, T0, T_HOLD, TC, VDD, under) == figure * 1000


# the command, as signoff runs it

def wave_lines(time, rx, wake, header=("time", "v(rx)", "v(wake)")):
    """wrdata lines with the columns in the header's order; a column of another name holds 0.5."""
    columns = {"time": time, "v(rx)": rx, "v(wake)": wake}
    rows = zip(*(columns.get(name, [0.5] * len(time)) for name in header))
    return ["    ".join(header)] + [" " + " ".join(repr(v) for v in row) for row in rows]


@pytest.fixture(scope="module")
def good_lines():
    return wave_lines(*ramp(rises=[cycle_for(130)[1]]))


def bench(tmp_path, lines, info=None):
    project, folder = tmp_path / "project", tmp_path / "run"
    (project / "build/scrfi_rx/benches").mkdir(parents=True)
    folder.mkdir()
    if info is None:
        info = search_info(FROM, RESOLUTION)
    (project / measure.THRESHOLD_INFO).write_text(info)
    if lines is not None:
        (folder / "threshold.txt").write_text("".join(line + "\n" for line in lines))
    return project, folder


def run(project, folder, **env_changes):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(folder), SIGNOFF_VDD="3.3", SIGNOFF_FCAR="2e8")
    for key, value in env_changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return subprocess.run([sys.executable, "-S", "-m", "cuasize.measure", "threshold"], cwd=project, env=env,
                          capture_output=True, text=True, timeout=120)


def test_command_prints_the_threshold(tmp_path, good_lines):
    project, folder = bench(tmp_path, good_lines)
    r = run(project, folder)
    assert r.returncode == 0, r.stderr
    name, value = r.stdout.strip().split(" = ")
    assert name == "thr_mv" and float(value) == pytest.approx(130, abs=0.05)


@pytest.mark.parametrize("header", [("time", "v(wake)", "v(rx)"), ("time", "v(en)", "v(rx)", "v(wake)"),
                                    ("v(wake)", "time", "v(rx)")], ids=["swapped", "extra_column", "time_second"])
def test_command_reads_the_columns_by_their_names(tmp_path, good_lines, header):
    project, folder = bench(tmp_path / "named", good_lines)
    expected = run(project, folder)
    project, folder = bench(tmp_path / "moved", wave_lines(*ramp(rises=[cycle_for(130)[1]]), header=header))
    r = run(project, folder)
    assert expected.returncode == 0 and r.returncode == 0, expected.stderr + r.stderr
    assert r.stdout == expected.stdout
    assert float(r.stdout.split(" = ")[1]) == pytest.approx(130, abs=0.05)


def search_info(from_v, resolution_v):
    return json.dumps({"generated": "test case of tests/test_measure_threshold.py", "t0_s": T0,
                       "t_hold_s": T_HOLD, "from_v": from_v, "to_v": 0.25, "resolution_v": resolution_v})


@pytest.mark.parametrize("from_v,resolution_v,lowest", [(0.04, 0.0008, 0.0416), (0.05, 0.0002, 0.0504),
                                                        (0.002, 0.02, 0.042)],
                         ids=["bench", "fine_steps", "coarse_steps"])
def test_lowest_figure_is_two_steps_over_the_searchs_start(tmp_path, from_v, resolution_v, lowest):
    path = tmp_path / "threshold.json"
    path.write_text(search_info(from_v, resolution_v))
    assert measure.read_search(path) == pytest.approx((T0, T_HOLD, lowest), abs=1e-15)


@pytest.mark.parametrize("mv,fails", [(40.4, True), (41.2, True), (42.0, False)],
                         ids=["half_a_step_over_the_start", "one_and_a_half_steps", "two_and_a_half_steps"])
def test_command_reads_the_searchs_lower_end_from_its_info_file(tmp_path, mv, fails):
    # the search starts at 40 mV in steps of 0.8 mV, so that 41.6 mV is the lowest figure it tells
    _, t = cycle_for(mv)
    lines = wave_lines(*ramp(rises=[t], amplitude=lambda k: mv / 1000))
    project, folder = bench(tmp_path, lines, info=search_info(0.04, 0.0008))
    r = run(project, folder)
    if fails:
        assert r.returncode == 2 and r.stdout == ""
        assert "at the search's lower end (41.60 mV or less)" in r.stderr
    else:
        assert r.returncode == 0, r.stderr
        assert float(r.stdout.split(" = ")[1]) == pytest.approx(mv, abs=0.05)


def test_command_needs_no_bit_rate(tmp_path, good_lines):
    project, folder = bench(tmp_path, good_lines)
    assert run(project, folder, SIGNOFF_RATE=None).returncode == 0


def replaced(lines, index, text):
    return lines[:index] + [text] + lines[index + 1:]


BAD = {
    "missing_file": (lambda lines: None, "threshold.txt: no such file"),
    "empty_file": (lambda lines: [], "threshold.txt: empty file"),
    "header_without_wake": (lambda lines: replaced(lines, 0, "time v(rx) v(en)"), "the header line lacks v(wake)"),
    "garbled_row": (lambda lines: replaced(lines, 900, " 1.2e-07 0.x5 3.3"), "line 901 does not parse"),
    "short_row": (lambda lines: replaced(lines, 900, " 1.2e-07 1.5"), "line 901 has 2 columns"),
    "time_backwards": (lambda lines: lines[:900] + [lines[901], lines[900]] + lines[902:], "time does not increase"),
    # the rise is in, but the run stops before the carrier's end
    "truncated": (lambda lines: lines[:len(lines) * 9 // 10], "truncated"),
    "starts_late": (lambda lines: lines[:1] + lines[400:], "after the carrier"),
}


@pytest.mark.parametrize("case", list(BAD))
def test_command_fails_on_a_bad_wave(tmp_path, good_lines, case):
    make, message = BAD[case]
    project, folder = bench(tmp_path, make(good_lines))
    r = run(project, folder)
    assert r.returncode == 2, r.stdout + r.stderr
    assert r.stdout == ""
    assert r.stderr.startswith("cuasize.measure: error: ") and message in r.stderr


@pytest.mark.parametrize("info,message", [
    ("{\"t0_s\": 2e-08, \"from_v\": 0.04, \"resolution_v\": 0.0008}", "missing key t_hold_s"),
    ("{\"t0_s\": \"2e-08\", \"t_hold_s\": 2e-06, \"from_v\": 0.04, \"resolution_v\": 0.0008}",
     "t0_s must be a finite number"),
    ("{\"t0_s\": 2e-08, \"t_hold_s\": 0, \"from_v\": 0.04, \"resolution_v\": 0.0008}", "t_hold_s must be positive"),
    ("{\"t0_s\": 2e-08, \"t_hold_s\": 2e-06, \"from_v\": 0.04}", "missing key resolution_v"),
    ("[2e-08, 2e-06]", "not a JSON object"),
    ("{\"t0_s\": ", "not valid JSON"),
], ids=["no_hold", "t0_string", "hold_zero", "no_resolution", "list", "garbled"])
def test_command_fails_on_a_bad_info_file(tmp_path, good_lines, info, message):
    project, folder = bench(tmp_path, good_lines, info=info)
    r = run(project, folder)
    assert r.returncode == 2 and r.stdout == ""
    assert measure.THRESHOLD_INFO in r.stderr and message in r.stderr


def test_command_fails_without_its_info_file(tmp_path, good_lines):
    project, folder = bench(tmp_path, good_lines)
    (project / measure.THRESHOLD_INFO).unlink()
    r = run(project, folder)
    assert r.returncode == 2 and "threshold.json: no such file" in r.stderr


def test_command_fails_without_the_carrier_frequency(tmp_path, good_lines):
    project, folder = bench(tmp_path, good_lines)
    r = run(project, folder, SIGNOFF_FCAR=None)
    assert r.returncode == 2 and "no --fcar given and SIGNOFF_FCAR is not set" in r.stderr
