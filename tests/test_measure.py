"""cuasize.measure on synthetic decode waveforms: bits, delays, pulses, plate amplitude, bad inputs."""

import json
import math
import os
import random
import subprocess
import sys
from bisect import bisect_right

import pytest

from conftest import ROOT
from cuasize import measure, render, spice

VDD, T0, UI, TC = 3.3, 50e-9, 100e-9, 5e-9
RAMP = 0.2e-9
VB = 1.5
STEPS_BENCH = (0.25e-9, 0.5e-9)   # uneven, up to the bench's largest allowed step
STEPS_DECK = (0.1e-9, 0.25e-9)    # the decode deck's tstep and tmax
STEPS_STEADY = (0.4e-9, 0.4e-9)   # a steady step at the largest tmax of the decks


def prbs7(n):
    bits = [1] * 7
    while len(bits) < n:
        bits.append(bits[-7] ^ bits[-6])
    return "".join(map(str, bits[:n]))


PRBS = prbs7(64)


# synthetic waveforms

def uneven(t_end, steps, seed):
    rng = random.Random(seed)
    times = [0.0]
    while times[-1] < t_end:
        times.append(times[-1] + rng.uniform(*steps))
    return times


def pattern_edges(bits, rise=20e-9, fall=20e-9, delays=None):
    """WAKE edges for the bits sent from T0 after an idle zero; delays overrides by transition."""
    edges = []
    for k, (before, now) in enumerate(zip("0" + bits, bits)):
        if before != now:
            delay = (delays or {}).get(k, rise if now == "1" else fall)
            edges.append((T0 + k * UI + delay, 1 if now == "1" else -1))
    return edges


def wake_values(times, edges):
    """VDD or 0 between edges, each edge a linear ramp of RAMP centred on its time."""
    starts = [t - RAMP / 2 for t, _ in edges]
    values = []
    for t in times:
        i = bisect_right(starts, t)
        if i == 0:
            values.append(0.0)
            continue
        before = 0.0 if i == 1 else (VDD if edges[i - 2][1] > 0 else 0.0)
        after = VDD if edges[i - 1][1] > 0 else 0.0
        part = min((t - starts[i - 1]) / RAMP, 1.0)
        values.append(before + (after - before) * part)
    return values


def carrier(times, bits, amplitude):
    """RX: VB plus a carrier of the given peak during one-bits, phase 0 at each bit's start."""
    values = []
    for t in times:
        k = math.floor((t - T0) / UI)
        on = 0 <= k < len(bits) and bits[k] == "1"
        values.append(VB + (amplitude * math.sin(2 * math.pi * (t - T0) / TC) if on else 0.0))
    return values


def wave(bits, edges, amplitude=0.2, steps=STEPS_BENCH, seed=1, tail_bits=2):
    """(time, rx, wake) over the bits and tail_bits more, on uneven steps plus the ramps' corners."""
    t_end = T0 + (len(bits) + tail_bits) * UI
    corners = [t + side * RAMP / 2 for t, _ in edges for side in (-1, 1)]
    times = sorted(set(uneven(t_end, steps, seed)) | set(corners))
    return times, carrier(times, bits, amplitude), wake_values(times, edges)


def decoded(bits, edges):
    time, _, wake = wave(bits, edges)
    return measure.decode(time, wake, bits, T0, UI, VDD)


# bit errors

def test_clean_prbs_decodes_without_errors():
    figures, wrong = decoded(PRBS, pattern_edges(PRBS))
    assert wrong == [] and figures["errors"] == 0
    assert figures["latency_ns"] == pytest.approx(20.0, abs=1e-6)
    assert figures["dcd_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["pwd_pct"] == pytest.approx(0.0, abs=1e-6)


def test_one_wrong_bit_is_one_error():
    # a pulse in zero-bit 9 of the run of six, from -10 to 40 ns: inside the bit's window, which
    # runs from 30 ns before the bit to its sample 70 ns into it, so neither sample sees it
    k = 9
    assert PRBS[7:13] == "000000"
    edges = sorted(pattern_edges(PRBS) + [(T0 + k * UI - 10e-9, 1), (T0 + k * UI + 40e-9, -1)])
    figures, wrong = decoded(PRBS, edges)
    assert wrong == [k] and figures["errors"] == 1


@pytest.mark.parametrize("level,count", [(0.0, PRBS.count("1")), (VDD, PRBS.count("0"))],
                         ids=["stuck_low", "stuck_high"])
def test_dead_wake_misses_every_bit_of_the_other_level(level, count):
    time, _, _ = wave(PRBS, [])
    figures, wrong = measure.decode(time, [level] * len(time), PRBS, T0, UI, VDD)
    assert figures == {"errors": count}
    assert count in (31, 33) and len(wrong) == count


def test_missing_edge_fails_the_bit_whose_sample_is_right():
    # WAKE stays high over the lone zero of ...101...: that bit reads wrong, and the one-bit after
    # it reads right but lacks its rise
    k = PRBS.index("101") + 1
    edges = [e for e in pattern_edges(PRBS) if e[0] not in (T0 + k * UI + 20e-9, T0 + (k + 1) * UI + 20e-9)]
    figures, wrong = decoded(PRBS, edges)
    assert wrong == [k, k + 1] and figures["errors"] == 2


def test_glitch_in_a_run_of_ones_is_an_extra_edge():
    # 5 ns low, 10 ns into bit 3 of the opening seven ones, far from the sample
    glitch = [(T0 + 3 * UI + 10e-9, -1), (T0 + 3 * UI + 15e-9, 1)]
    figures, wrong = decoded(PRBS, sorted(pattern_edges(PRBS) + glitch))
    assert wrong == [3] and figures["errors"] == 1
    assert figures["latency_ns"] == pytest.approx(20.0, abs=1e-6)


def test_late_edge_fails_its_bit_and_the_next():
    # the fall into the six zeros comes 60 ns after every other edge, so it lands in bit 8's window
    figures, wrong = decoded(PRBS, pattern_edges(PRBS, delays={7: 80e-9}))
    assert wrong == [7, 8] and figures["errors"] == 2


def test_latency_over_half_a_bit_decodes():
    # the samples and windows move with d, here 70 ns
    figures, wrong = decoded(PRBS, pattern_edges(PRBS, rise=66e-9, fall=74e-9))
    assert wrong == []
    assert figures["latency_ns"] == pytest.approx(70.0, abs=1e-6)


def test_first_edge_of_the_direction_is_paired():
    # a rise at 20 ns, then a glitch low from 40 to 45 ns: the rise at 20 ns is bit 0's
    bits = "10000000"
    edges = [(T0 + 20e-9, 1), (T0 + 40e-9, -1), (T0 + 45e-9, 1), (T0 + UI + 20e-9, -1)]
    figures, wrong = decoded(bits, edges)
    assert figures["latency_ns"] == pytest.approx(20.0, abs=1e-6)
    assert wrong == [0]


# duty-cycle distortion and pulse width

@pytest.mark.parametrize("later", ["fall", "rise"])
@pytest.mark.parametrize("dcd", [9.9, 10.1])
def test_dcd_at_the_limit(dcd, later):
    slow, fast = 15e-9 + dcd * UI / 100, 15e-9
    rise, fall = (slow, fast) if later == "rise" else (fast, slow)
    figures, wrong = decoded(PRBS, pattern_edges(PRBS, rise=rise, fall=fall))
    assert wrong == []
    assert figures["dcd_pct"] == pytest.approx(dcd, abs=1e-6)
    assert (figures["dcd_pct"] <= 10) == (dcd < 10)
    assert figures["latency_ns"] == pytest.approx((rise + fall) / 2 * 1e9, abs=1e-6)


@pytest.mark.parametrize("falls", [(27e-9, 32e-9), (32e-9, 27e-9)], ids=["worst_last", "worst_first"])
def test_pwd_picks_the_worst_pulse(falls):
    # rises at 20 ns; pulse errors 7, 7, 12 % or 12, 12, 7 %
    bits = "10100000"
    figures, wrong = decoded(bits, pattern_edges(bits, delays={1: falls[0], 3: falls[1]}))
    assert wrong == []
    assert figures["pwd_pct"] == pytest.approx(12.0, abs=1e-6)


def test_hand_check():
    # bits 11010001 from t0 = 50 ns, UI 100 ns, after an idle zero
    #   rises: bit 0 at 64 ns (14), bit 3 at 374 ns (24), bit 7 at 778 ns (28): mean 22 ns
    #   falls: bit 2 at 280 ns (30), bit 4 at 482 ns (32): mean 31 ns
    #   d = 26.5 ns (not 25.6, the mean of all five), dcd = |22 - 31| / 100 = 9 %
    #   glitch low 180 to 185 ns in bit 1's window [126.5, 226.5) ns: bit 1 wrong, samples all right
    #   pulses: 0-2 split by the glitch; 2-3 |24 - 30| = 6, 3-4 |32 - 24| = 8, 4-7 |28 - 32| = 4:
    #   pwd = 8 %
    bits = "11010001"
    ns = 1e-9
    edges = [(64 * ns, 1), (180 * ns, -1), (185 * ns, 1), (280 * ns, -1), (374 * ns, 1), (482 * ns, -1),
             (778 * ns, 1)]
    figures, wrong = decoded(bits, edges)
    assert wrong == [1]
    assert figures == pytest.approx({"errors": 1, "latency_ns": 26.5, "dcd_pct": 9.0, "pwd_pct": 8.0,
                                     "rise_ns": 22.0, "fall_ns": 31.0}, abs=1e-6)


# plate amplitude

def plate(amplitude, steps, seed=3):
    time, rx, _ = wave(PRBS, [], amplitude=amplitude, steps=steps, seed=seed)
    return measure.plate_mv(time, rx, PRBS, T0, UI, TC)


STEP_SERIES = {"steps_0p5ns": STEPS_BENCH, "steps_0p25ns": STEPS_DECK, "steady_0p4ns": STEPS_STEADY}


def plate_cases():
    for mv, bound, sense in [(199.9, 200, "max"), (200.1, 200, "max"), (549.9, 550, "min"), (550.1, 550, "min")]:
        for name, steps in STEP_SERIES.items():
            yield pytest.param(mv, bound, sense, steps, id=f"{mv:g}mv_{name}".replace(".", "p"))


@pytest.mark.parametrize("mv,bound,sense,steps", list(plate_cases()))
def test_plate_at_the_limit(mv, bound, sense, steps):
    read = plate(mv / 1000, steps)
    inside = read <= bound if sense == "max" else read >= bound
    assert inside == (mv <= bound if sense == "max" else mv >= bound), f"{mv} mV reads {read:.4f} mV"
    assert abs(read - mv) < 0.05


@pytest.mark.parametrize("steps", [STEPS_BENCH, STEPS_DECK], ids=["steps_0p5ns", "steps_0p25ns"])
def test_plain_sample_peaks_read_low(steps, monkeypatch):
    refined = plate(0.2, steps)
    monkeypatch.setattr(measure, "carrier_peak", lambda time, values, i, sense, omega: values[i])
    plain = plate(0.2, steps)
    # low by several times the 0.05 mV that the plate reading is held to
    assert 200.0 - plain > 0.3 and refined > plain


def test_parabola_reads_low_where_the_sinusoid_is_exact(monkeypatch):
    exact = plate(0.2001, STEPS_STEADY)
    monkeypatch.setattr(measure, "carrier_peak",
                        lambda time, values, i, sense, omega: measure.refined(time, values, i, sense))
    parabola = plate(0.2001, STEPS_STEADY)
    # 199.993 mV at a steady 0.4 ns, under the 200 mV that the carrier lies above
    assert exact == pytest.approx(200.1, abs=1e-6)
    assert 199.98 < parabola < 200.0


def test_plate_reads_either_carrier_phase():
    # an inverted carrier brings each cycle's least value ahead of its greatest
    assert plate(-0.2, STEPS_DECK) == pytest.approx(plate(0.2, STEPS_DECK), abs=1e-9)
    assert plate(-0.2, STEPS_DECK) == pytest.approx(200.0, abs=0.05)


def test_plate_reads_settled_cycles_only():
    # the first one-bit of each burst at 300 mV, its last cycle at 400 mV; neither may count
    time, rx, _ = wave(PRBS, [], amplitude=0.2, steps=STEPS_DECK)
    for i, t in enumerate(time):
        k, phase = divmod(t - T0, UI)
        k = int(k)
        if 0 <= k < len(PRBS) and PRBS[k] == "1":
            if k == 0 or PRBS[k - 1] == "0":
                rx[i] = VB + (rx[i] - VB) * 1.5
            elif phase >= UI - TC:
                rx[i] = VB + (rx[i] - VB) * 2.0
    assert measure.plate_mv(time, rx, PRBS, T0, UI, TC) == pytest.approx(200.0, abs=0.05)


@pytest.mark.parametrize("mv", [200.1, 549.9], ids=["200p1mv", "549p9mv"])
def test_deck_reads_the_plate_as_measure_does(tmp_path, mv):
    # the decks' plate_reading macro on a steady carrier at the decks' largest step, against
    # measure.py's cycles of the same samples
    macro = render.environment().get_template("benches/drive.j2").module.plate_reading
    deck = "\n".join([
        "* plate_reading of the drive macros on a steady carrier",
        f"VRX rx 0 SIN(1.5 {mv / 1000!r} 200e6)",
        "VWAKE wake 0 0",
        ".control",
        "set num_threads=1",
        "tran 0.1n 100n 0 0.4n",
        str(macro("plate", "10n", "90n", "200000000")),
        "let deck = plate * 1000",
        "echo \"deck_plate_mv = $&deck\"",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt v(rx) v(wake)",
        ".endc",
        ".end", ""])
    deck_mv = spice.figures(spice.batch(deck, tmp_path / "run"), str(tmp_path), ["deck_plate_mv"])["deck_plate_mv"]
    time, rx, _ = measure.read_wave(tmp_path / "run/wave.txt")
    cycles = [measure.cycle_amplitude(time, rx, 10e-9 + k * TC, TC) for k in range(16)]
    own_mv = sum(cycles) / len(cycles) * 1000
    assert max(time[i + 1] - time[i] for i in range(len(time) - 1)) > 0.39e-9
    assert (deck_mv <= 200) == (mv <= 200) and (deck_mv >= 550) == (mv >= 550), f"the deck reads {deck_mv} mV"
    assert deck_mv == pytest.approx(mv, abs=1e-3) and own_mv == pytest.approx(mv, abs=1e-3)
    assert deck_mv == pytest.approx(own_mv, abs=1e-3)


def test_parabola_refinement():
    # y = 1 - (t - 0.3)^2 through uneven points: the vertex is exact
    time = [0.0, 0.4, 1.0]
    top = [1 - (t - 0.3) ** 2 for t in time]
    assert measure.refined(time, top, 1, 1) == pytest.approx(1.0, abs=1e-12)
    assert measure.refined(time, [-y for y in top], 1, -1) == pytest.approx(-1.0, abs=1e-12)
    # flat, opening the wrong way, the vertex beyond the points, or the waveform's end: the sample
    assert measure.refined(time, [0.5, 0.5, 0.5], 1, 1) == 0.5
    assert measure.refined(time, [0.6, 0.5, 0.7], 1, 1) == 0.5
    assert measure.refined([0.0, 1.0, 2.0], [0.0, 1.0, 1.9], 1, 1) == 1.0
    assert measure.refined(time, top, 0, 1) == top[0]


def test_sinusoid_refinement():
    # 0.3 + 0.2 cos(omega (t - 0.3)) through uneven points: the peak is exact
    omega = 2.0
    time = [0.0, 0.4, 1.0]
    top = [0.3 + 0.2 * math.cos(omega * (t - 0.3)) for t in time]
    assert measure.carrier_peak(time, top, 1, 1, omega) == pytest.approx(0.5, abs=1e-12)
    assert measure.carrier_peak(time, [-y for y in top], 1, -1, omega) == pytest.approx(-0.5, abs=1e-12)
    # flat, a trough taken for a peak, the peak beyond the points, or the waveform's end: the sample
    assert measure.carrier_peak(time, [0.5, 0.5, 0.5], 1, 1, omega) == 0.5
    assert measure.carrier_peak(time, [-y for y in top], 1, 1, omega) == -top[1]
    late = [math.cos(omega * (t - 1.3)) for t in time]
    assert measure.carrier_peak(time, late, 1, 1, omega) == late[1]
    assert measure.carrier_peak(time, top, 0, 1, omega) == top[0]


@pytest.mark.parametrize("time", [[0.0, 1.6, 2.0], [0.0, 0.5, 2.1]], ids=["step_before", "step_after"])
def test_refinement_fails_at_half_a_period_or_more(time):
    # omega 2: half a period is pi / 2 = 1.571
    with pytest.raises(measure.MeasureError, match="not under half the carrier's period"):
        measure.carrier_peak(time, [0.0, 1.0, 0.0], 1, 1, 2.0)


# the command, as signoff runs it

def env_for(folder, **changes):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(folder), SIGNOFF_VDD="3.3", SIGNOFF_RATE="1e7",
               SIGNOFF_FCAR="2e8")
    for key, value in changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return env


def run(project, folder, *args, **env_changes):
    # -S keeps site-packages off the path: the script must run on the standard library alone
    return subprocess.run([sys.executable, "-S", "-m", "cuasize.measure", "decode", *map(str, args)],
                          cwd=project, env=env_for(folder, **env_changes), capture_output=True, text=True,
                          timeout=120)


def wave_lines(time, rx, wake, header=("time", "v(rx)", "v(wake)")):
    """wrdata lines with the columns in the header's order; a column of another name holds 0.5."""
    columns = {"time": time, "v(rx)": rx, "v(wake)": wake}
    rows = zip(*(columns.get(name, [0.5] * len(time)) for name in header))
    return ["    ".join(header)] + [" " + " ".join(repr(v) for v in row) for row in rows]


@pytest.fixture(scope="module")
def good_lines():
    return wave_lines(*wave(PRBS, pattern_edges(PRBS, rise=20e-9, fall=24e-9), amplitude=0.2))


def bench(tmp_path, lines, bits=PRBS):
    """A project folder with decode.json where the renderer writes it, and a run folder."""
    project, folder = tmp_path / "project", tmp_path / "run"
    (project / "build/scrfi_rx/benches").mkdir(parents=True)
    folder.mkdir()
    info = {"generated": "test case of tests/test_measure.py", "bits": bits, "t0_s": T0}
    (project / measure.INFO).write_text(json.dumps(info))
    if lines is not None:
        (folder / "decode.txt").write_text("".join(line + "\n" for line in lines))
    return project, folder


def figures_of(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def test_command_prints_the_figures(tmp_path, good_lines):
    project, folder = bench(tmp_path, good_lines)
    r = run(project, folder)
    assert r.returncode == 0, r.stderr
    assert [line.split(" = ")[0] for line in r.stdout.splitlines()] == [
        "errors", "plate_mv", "dcd_pct", "pwd_pct", "latency_ns", "rise_ns", "fall_ns"]
    figures = figures_of(r.stdout)
    assert figures["errors"] == 0
    assert figures["plate_mv"] == pytest.approx(200.0, abs=0.5)
    assert figures["dcd_pct"] == pytest.approx(4.0, abs=1e-3)
    assert figures["pwd_pct"] == pytest.approx(4.0, abs=1e-3)
    assert figures["latency_ns"] == pytest.approx(22.0, abs=1e-3)


@pytest.mark.parametrize("header", [("time", "v(wake)", "v(rx)"), ("time", "v(en)", "v(rx)", "v(wake)"),
                                    ("v(wake)", "time", "v(rx)")], ids=["swapped", "extra_column", "time_second"])
def test_command_reads_the_columns_by_their_names(tmp_path, header):
    time, rx, wake = wave(PRBS, pattern_edges(PRBS, rise=20e-9, fall=24e-9), amplitude=0.2)
    project, folder = bench(tmp_path / "named", wave_lines(time, rx, wake))
    expected = run(project, folder)
    project, folder = bench(tmp_path / "moved", wave_lines(time, rx, wake, header=header))
    r = run(project, folder)
    assert expected.returncode == 0 and r.returncode == 0, expected.stderr + r.stderr
    assert r.stdout == expected.stdout
    assert figures_of(r.stdout)["errors"] == 0


def test_command_options_stand_in_for_the_environment(tmp_path, good_lines):
    project, folder = bench(tmp_path, good_lines)
    r = run(project, tmp_path / "elsewhere", "--wave", folder / "decode.txt", "--info", project / measure.INFO,
            "--vdd", "3.3", "--rate", "1e7", "--fcar", "2e8",
            SIGNOFF_VDD=None, SIGNOFF_RATE=None, SIGNOFF_FCAR=None)
    assert r.returncode == 0, r.stderr
    assert figures_of(r.stdout)["errors"] == 0


def test_command_on_a_dead_wake_prints_errors_and_plate_only(tmp_path):
    time, rx, wake = wave(PRBS, [], amplitude=0.2)
    project, folder = bench(tmp_path, wave_lines(time, rx, wake))
    r = run(project, folder)
    assert r.returncode == 0, r.stderr
    figures = figures_of(r.stdout)
    assert list(figures) == ["errors", "plate_mv"]
    assert figures["errors"] == PRBS.count("1")


def replaced(lines, index, text):
    return lines[:index] + [text] + lines[index + 1:]


BAD = {
    "missing_file": (lambda lines: None, "decode.txt: no such file"),
    "empty_file": (lambda lines: [], "decode.txt: empty file"),
    "header_only": (lambda lines: lines[:1], "a header line and no data"),
    "header_without_time": (lambda lines: replaced(lines, 0, "t v(rx) v(wake)"), "the header line lacks time"),
    "header_without_rx": (lambda lines: replaced(lines, 0, "time v(en) v(wake)"), "the header line lacks v(rx)"),
    "header_without_wake": (lambda lines: replaced(lines, 0, "time v(rx) v(en)"), "the header line lacks v(wake)"),
    "garbled_row": (lambda lines: replaced(lines, 500, " 1.2e-07 0.x5 3.3"), "line 501 does not parse"),
    "short_row": (lambda lines: replaced(lines, 500, " 1.2e-07 1.5"), "line 501 has 2 columns"),
    "long_row": (lambda lines: replaced(lines, 500, lines[500] + " 0.0"), "line 501 has 4 columns"),
    "nan_value": (lambda lines: replaced(lines, 500, lines[500].rsplit(" ", 1)[0] + " nan"),
                  "line 501 holds a value that is not finite"),
    "time_backwards": (lambda lines: lines[:500] + [lines[501], lines[500]] + lines[502:], "time does not increase"),
    "time_repeated": (lambda lines: lines[:501] + [lines[500]] + lines[501:], "time does not increase"),
    "truncated": (lambda lines: lines[:len(lines) * 9 // 10], "truncated"),
    # the run must reach t0 + 65.5 UI; this one stops a tenth of a bit short
    "truncated_just_short": (lambda lines: lines[:1] + [line for line in lines[1:]
                                                        if float(line.split()[0]) < T0 + 65.4 * UI], "truncated"),
    "starts_late": (lambda lines: lines[:1] + lines[200:], "after bit 0"),
}


@pytest.mark.parametrize("case", list(BAD))
def test_command_fails_on_a_bad_wave(tmp_path, good_lines, case):
    make, message = BAD[case]
    project, folder = bench(tmp_path, make(good_lines))
    r = run(project, folder)
    assert r.returncode == 2, r.stdout + r.stderr
    assert r.stdout == ""
    assert r.stderr.count("\n") == 1 and r.stderr.startswith("cuasize.measure: error: ")
    assert str(folder / "decode.txt") in r.stderr and message in r.stderr


def test_command_fails_without_a_settled_cycle(tmp_path):
    bits = "10" * 32
    project, folder = bench(tmp_path, wave_lines(*wave(bits, pattern_edges(bits))), bits=bits)
    r = run(project, folder)
    assert r.returncode == 2 and r.stdout == ""
    assert str(folder / "decode.txt") in r.stderr and "no settled one-bit cycle" in r.stderr


@pytest.mark.parametrize("info,message", [
    (None, "decode.json: no such file"),
    ("{\"bits\": \"11x0\", \"t0_s\": 5e-08}", "bits holds characters other than 0 and 1"),
    ("{\"bits\": \"\", \"t0_s\": 5e-08}", "bits must be a non-empty string"),
    ("{\"bits\": \"1100\"}", "missing key t0_s"),
    ("{\"bits\": \"1100\", \"t0_s\": \"5e-08\"}", "t0_s must be a finite number"),
    ("{\"bits\": ", "not valid JSON"),
], ids=["missing", "other_characters", "empty_bits", "no_t0", "t0_string", "garbled"])
def test_command_fails_on_a_bad_info_file(tmp_path, good_lines, info, message):
    project, folder = bench(tmp_path, good_lines)
    path = project / measure.INFO
    if info is None:
        path.unlink()
    else:
        path.write_text(info)
    r = run(project, folder)
    assert r.returncode == 2 and r.stdout == ""
    assert measure.INFO in r.stderr and message in r.stderr


@pytest.mark.parametrize("changes,message", [
    ({"SIGNOFF_VDD": None}, "no --vdd given and SIGNOFF_VDD is not set"),
    ({"SIGNOFF_RATE": "fast"}, "SIGNOFF_RATE = 'fast' is not a number"),
    ({"SIGNOFF_FCAR": "0"}, "SIGNOFF_FCAR = '0' must be a positive number"),
    ({"SIGNOFF_DIR": None}, "no --wave given and SIGNOFF_DIR is not set"),
], ids=["no_vdd", "rate_text", "fcar_zero", "no_run_folder"])
def test_command_fails_on_a_missing_condition(tmp_path, good_lines, changes, message):
    project, folder = bench(tmp_path, good_lines)
    r = run(project, folder, **changes)
    assert r.returncode == 2 and r.stdout == ""
    assert message in r.stderr
