"""cuasize.measure on synthetic quiet-bench waveforms: time over half the supply, the peak, and bad
inputs."""

import json

import pytest

from cuasize import measure

VDD = 3.3
T_EN = 200e-9
RUN = 2e-6
STEP = 0.5e-9


def wave(points, t_end=T_EN + RUN + 1e-9):
    """(time, en, wake): EN steps up over 1 ns at T_EN; WAKE is linear between the (time, volts) of
    points and 0 V before the first."""
    n = int(round(t_end / STEP))
    times = sorted({round(k * STEP, 15) for k in range(n + 1)} | {round(t, 15) for t, _ in points})
    en = [0.0 if t <= T_EN - 0.5e-9 else VDD if t >= T_EN + 0.5e-9 else VDD * (t - T_EN + 0.5e-9) / 1e-9
          for t in times]
    wake = []
    for t in times:
        v = 0.0
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                v = v0 + (v1 - v0) * (t - t0) / (t1 - t0)
                break
        wake.append(v)
    return times, en, wake


def pulse(start, width, height=VDD, edge=1e-9):
    """A trapezoid: edge up from start, height for width, edge down."""
    return [(start, 0.0), (start + edge, height), (start + edge + width, height), (start + 2 * edge + width, 0.0)]


def test_low_throughout():
    got = measure.quiet(*wave([]), RUN, VDD)
    assert got["wake_high_ns"] == 0
    assert got["wake_max_v"] == 0


def test_a_pulse_by_hand():
    """A 10 ns plateau with 1 ns edges to VDD crosses VDD / 2 half way up each edge: 11 ns over it."""
    got = measure.quiet(*wave(pulse(1e-6, 10e-9)), RUN, VDD)
    assert got["wake_high_ns"] == pytest.approx(11.0, abs=1e-6)
    assert got["wake_max_v"] == pytest.approx(VDD)


@pytest.mark.parametrize("height, high_ns", [(VDD / 2 + 0.01, 5 + 2 * 100 * 0.01 / (VDD / 2 + 0.01)),
                                             (VDD / 2 - 0.01, 0.0)], ids=["just_over", "just_under"])
def test_a_plateau_next_to_half_the_supply(height, high_ns):
    """A 5 ns plateau 10 mV over half the supply, on 100 ns ramps, counts its width and the last
    0.6 ns of each ramp; 10 mV under counts nothing."""
    points = [(1e-6, 0.0), (1e-6 + 100e-9, height), (1e-6 + 105e-9, height), (1e-6 + 205e-9, 0.0)]
    got = measure.quiet(*wave(points), RUN, VDD)
    assert got["wake_high_ns"] == pytest.approx(high_ns, abs=1e-6)
    assert got["wake_max_v"] == pytest.approx(height)


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)], ids=["larger_last", "larger_first"])
def test_the_larger_of_two_pulses_is_the_peak(first, second):
    got = measure.quiet(*wave(pulse(0.5e-6, 10e-9, first) + pulse(1.5e-6, 20e-9, second)), RUN, VDD)
    assert got["wake_max_v"] == pytest.approx(3.0)
    assert got["wake_high_ns"] > 10


def test_pulses_outside_the_run_do_not_count():
    """Before EN's edge, and after the run's end, WAKE may be high."""
    points = pulse(50e-9, 50e-9) + pulse(T_EN + RUN + 10e-9, 50e-9)
    got = measure.quiet(*wave(points, t_end=T_EN + RUN + 200e-9), RUN, VDD)
    assert got["wake_high_ns"] == 0


def test_a_truncated_waveform_fails():
    with pytest.raises(measure.MeasureError, match="truncated"):
        measure.quiet(*wave([], t_end=T_EN + RUN - 10e-9), RUN, VDD)


def test_en_that_never_rises_fails():
    times, _, wake = wave([])
    with pytest.raises(measure.MeasureError, match="EN never rises"):
        measure.quiet(times, [0.0] * len(times), wake, RUN, VDD)


def write_case(tmp_path, points=(), info=None):
    times, en, wake = wave(list(points))
    path = tmp_path / "quiet.txt"
    path.write_text("time v(en) v(wake)\n" + "".join(f"{t:.12g} {a:.6g} {b:.6g}\n" for t, a, b in zip(times, en, wake)))
    info_path = tmp_path / "quiet.json"
    info_path.write_text(json.dumps(info if info is not None else {"t0_s": T_EN, "run_s": RUN}))
    return ["quiet", "--wave", str(path), "--info", str(info_path), "--vdd", str(VDD)]


def test_the_command_prints_both_figures(tmp_path, capsys):
    assert measure.main(write_case(tmp_path, pulse(1e-6, 10e-9))) == 0
    out = capsys.readouterr().out
    assert "wake_high_ns = 11.0000" in out and "wake_max_v = 3.3000" in out


@pytest.mark.parametrize("info", [{"t0_s": T_EN}, {"t0_s": T_EN, "run_s": 0}, {"t0_s": T_EN, "run_s": "2u"},
                                  {"t0_s": float("nan"), "run_s": RUN}],
                         ids=["no_run", "zero_run", "string_run", "nan_t0"])
def test_a_garbled_timing_fails(tmp_path, info):
    assert measure.main(write_case(tmp_path, info=info)) == 2


def test_a_garbled_or_missing_waveform_fails(tmp_path):
    args = write_case(tmp_path)
    (tmp_path / "quiet.txt").write_text("time v(en) v(wake)\n0 0 x\n")
    assert measure.main(args) == 2
    (tmp_path / "quiet.txt").unlink()
    assert measure.main(args) == 2
