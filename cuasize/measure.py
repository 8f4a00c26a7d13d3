"""Figures of the decode, threshold, start-up and supply benches, read from their wrdata waveforms
and printed as `name = number`.

WAKE's crossings of VDD / 2 are paired with the pattern's transitions, and the mean of the rise
and fall delays sets where each bit is sampled. A bit is wrong when its sample is, or when the
edges in a bit-wide window around its delayed start differ from what the pattern gives there. The
plate amplitude is half the peak-to-peak of RX over a carrier cycle, each peak refined by a
sinusoid of the carrier's frequency through it and its two neighbours: averaged over the settled
one-bits for the decode, and taken over the cycle in which WAKE first rises on the last run of the
threshold's search. The start-up reads the same pairing of bits and edges after EN rises, and the
supply averages VDD's current over the windows that the renderer names, and the quiet bench
gives how long WAKE stays over VDD / 2 while EN is high and no carrier is sent.
"""

import argparse
import json
import math
import os
import sys
from bisect import bisect_left, bisect_right
from pathlib import Path

INFO = "build/scrfi_rx/benches/decode.json"
THRESHOLD_INFO = "build/scrfi_rx/benches/threshold.json"
COLUMNS = ("time", "v(rx)", "v(wake)")
STARTUP_INFO = "build/scrfi_rx/benches/startup.json"
SUPPLY_INFO = "build/scrfi_rx/benches/supply.json"
QUIET_INFO = "build/scrfi_rx/benches/quiet.json"
STARTUP_COLUMNS = ("time", "v(en)", "v(wake)")
SUPPLY_COLUMNS = ("time", "v(en)", "i(vdd)")


class MeasureError(Exception):
    """An input that cannot be read, or a waveform from which a figure cannot be taken."""


# reading the inputs

def read_wave(path, names=COLUMNS):
    """(time, rx, wake), or the columns names, as lists of floats from an ngspice wrdata file with a
    header line."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"{path}: cannot be read ({e})") from None
    lines = [(n, line.split()) for n, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = [name.lower() for name in lines[0][1]]
    lacking = [name for name in names if name not in header]
    if lacking:
        raise MeasureError(f"{path}: the header line lacks {', '.join(lacking)} (it reads {' '.join(lines[0][1])})")
    where = [header.index(name) for name in names]

    columns = tuple([] for _ in names)
    for n, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {n} has {len(fields)} columns where the header has {len(header)}")
        try:
            values = [float(fields[i]) for i in where]
        except ValueError:
            raise MeasureError(f"{path}: line {n} does not parse as numbers: {' '.join(fields)}") from None
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}: line {n} holds a value that is not finite: {' '.join(fields)}")
        for column, value in zip(columns, values):
            column.append(value)
    time = columns[0]
    if not time:
        raise MeasureError(f"{path}: a header line and no data")
    for i in range(1, len(time)):
        if time[i] <= time[i - 1]:
            raise MeasureError(f"{path}: time does not increase at data row {i + 1} ({time[i]:.9g} s after "
                               f"{time[i - 1]:.9g} s)")
    return columns


def read_timing(path, keys):
    """The renderer's JSON object of a bench's timing, with every one of keys."""
    path = Path(path)
    try:
        info = json.loads(path.read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"{path}: cannot be read ({e})") from None
    except json.JSONDecodeError as e:
        raise MeasureError(f"{path}: not valid JSON ({e})") from None
    if not isinstance(info, dict):
        raise MeasureError(f"{path}: not a JSON object")
    for key in keys:
        if key not in info:
            raise MeasureError(f"{path}: missing key {key}")
    return info


def read_info(path):
    """(bits, t0) from the renderer's decode.json."""
    info = read_timing(path, ("bits", "t0_s"))

    bits, t0 = info["bits"], info["t0_s"]
    if not isinstance(bits, str) or not bits:
        raise MeasureError(f"{path}: bits must be a non-empty string of 0 and 1, got {bits!r}")
    if set(bits) - {"0", "1"}:
        raise MeasureError(f"{path}: bits holds characters other than 0 and 1: {bits!r}")
    if isinstance(t0, bool) or not isinstance(t0, (int, float)) or not math.isfinite(t0) or t0 < 0:
        raise MeasureError(f"{path}: t0_s must be a finite number of seconds, not negative, got {t0!r}")
    return bits, float(t0)


def read_numbers(path, keys):
    """{key: value} of the renderer's JSON at path, each value a finite number, not negative."""
    info = read_timing(path, keys)
    values = {}
    for key in keys:
        value = info[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}: {key} must be a finite number, not negative, got {value!r}")
        values[key] = float(value)
    return values


def read_search(path):
    """(t0, t_hold, lowest) from the renderer's threshold.json: the carrier starts at t0 and is held
    for t_hold, and a threshold at or under lowest (the search's lower end and two of its steps)
    cannot be told from one under the search's range."""
    values = read_numbers(path, ("t0_s", "t_hold_s", "from_v", "resolution_v"))
    for key in ("t_hold_s", "resolution_v"):
        if values[key] == 0:
            raise MeasureError(f"{path}: {key} must be positive")
    return values["t0_s"], values["t_hold_s"], values["from_v"] + 2 * values["resolution_v"]


# waveform helpers

def crossings(time, values, level):
    """(time, +1 rising or -1 falling) of each crossing of level, linearly interpolated."""
    edges = []
    above = values[0] > level
    for i in range(1, len(values)):
        now = values[i] > level
        if now != above:
            t0, t1, v0, v1 = time[i - 1], time[i], values[i - 1], values[i]
            edges.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if now else -1))
            above = now
    return edges


def value_at(time, values, t):
    """values at time t, linearly interpolated; t must lie within the waveform."""
    if not time[0] <= t <= time[-1]:
        raise MeasureError(f"no sample around {t:.9g} s: the waveform spans {time[0]:.9g} to {time[-1]:.9g} s")
    i = bisect_right(time, t)
    if i == len(time):
        return values[-1]
    t0, t1 = time[i - 1], time[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (t - t0) / (t1 - t0)


def check_span(time, bits, t0, ui):
    """The waveform must start by bit 0 and run one bit of latency past the last bit's window."""
    end = t0 + (len(bits) + 1.5) * ui
    if time[0] > t0:
        raise MeasureError(f"the waveform starts at {time[0]:.9g} s, after bit 0 at {t0:.9g} s")
    if time[-1] < end:
        raise MeasureError(f"truncated: the waveform ends at {time[-1]:.9g} s, before {end:.9g} s "
                           f"({len(bits)} bits, half a bit and one bit of latency after t0)")


# bits, delays and pulses

def decode(time, wake, bits, t0, ui, vdd):
    """(figures, wrong bits) of a WAKE waveform against the bits sent from t0.

    The line is idle (no carrier, a zero) before bit 0, so a leading one-bit is a rise at t0.
    figures holds errors always; latency_ns once an edge is paired, rise_ns and fall_ns (the mean
    delays) once an edge of that direction is, dcd_pct once a rise and a fall are, and pwd_pct
    once a pulse lies between two paired edges.
    """
    threshold = vdd / 2
    edges = crossings(time, wake, threshold)
    edge_times = [t for t, _ in edges]
    previous = "0" + bits[:-1]
    transitions = {k: 1 if now == "1" else -1
                   for k, (before, now) in enumerate(zip(previous, bits)) if before != now}

    # pair each transition with the first edge of its direction within a bit
    delays = {}
    for k, direction in transitions.items():
        start = t0 + k * ui
        for t, sense in edges[bisect_left(edge_times, start):]:
            if t >= start + ui:
                break
            if sense == direction:
                delays[k] = t - start
                break
    rises = [delay for k, delay in delays.items() if transitions[k] > 0]
    falls = [delay for k, delay in delays.items() if transitions[k] < 0]
    means = [sum(group) / len(group) for group in (rises, falls) if group]
    d = sum(means) / len(means) if means else 0.0

    # samples and edge windows
    wrong = []
    for k, bit in enumerate(bits):
        sample = value_at(time, wake, t0 + (k + 0.5) * ui + d) > threshold
        bad = sample != (bit == "1")
        if edges and not bad:
            low = t0 + k * ui + d - ui / 2
            inside = [sense for _, sense in edges[bisect_left(edge_times, low):bisect_left(edge_times, low + ui)]]
            bad = inside != ([transitions[k]] if k in transitions else [])
        if bad:
            wrong.append(k)

    figures = {"errors": len(wrong)}
    if delays:
        figures["latency_ns"] = d * 1e9
    if rises and falls:
        figures["dcd_pct"] = abs(sum(rises) / len(rises) - sum(falls) / len(falls)) / ui * 100
    if rises:
        figures["rise_ns"] = sum(rises) / len(rises) * 1e9
    if falls:
        figures["fall_ns"] = sum(falls) / len(falls) * 1e9

    # pulses between the edges of consecutive transitions, with no other edge in between
    order = sorted(transitions)
    pulses = []
    for a, b in zip(order, order[1:]):
        if a in delays and b in delays:
            start, end = t0 + a * ui + delays[a], t0 + b * ui + delays[b]
            if bisect_left(edge_times, end) - bisect_right(edge_times, start) == 0:
                pulses.append(abs(delays[b] - delays[a]) / ui * 100)
    if pulses:
        figures["pwd_pct"] = max(pulses)
    return figures, wrong


# plate amplitude

def refined(time, values, i, sense):
    """values[i] refined by the parabola through i and its neighbours; sense +1 for a max, -1 for a min.

    The sample value is kept at either end of the waveform, where the parabola is flat or opens
    the wrong way, and where its vertex lies outside the three points.
    """
    if i == 0 or i == len(values) - 1:
        return values[i]
    (ta, tb, tc), (ya, yb, yc) = time[i - 1:i + 2], values[i - 1:i + 2]
    h1, h2 = tb - ta, tc - tb
    s1, s2 = (yb - ya) / h1, (yc - yb) / h2
    curvature = (s2 - s1) / (h1 + h2)
    slope = (s1 * h2 + s2 * h1) / (h1 + h2)
    if curvature * sense >= 0:
        return yb
    offset = -slope / (2 * curvature)
    if not -h1 <= offset <= h2:
        return yb
    return yb - slope * slope / (4 * curvature)


def carrier_peak(time, values, i, sense, omega):
    """values[i] refined by the sinusoid of angular frequency omega, with an offset, through i and its
    neighbours; sense +1 for a max, -1 for a min.

    Unlike refined's parabola, which reads a carrier's peak low by a share that grows with the time
    step, this fit is exact for a steady carrier at any step under half its period. The sample
    value is kept at either end of the waveform and where the fitted peak lies outside the three
    points.
    """
    if i == 0 or i == len(values) - 1:
        return values[i]
    (ta, tb, tc), (ya, yb, yc) = time[i - 1:i + 2], values[i - 1:i + 2]
    x1, x2 = omega * (tb - ta), omega * (tc - tb)
    if not (x1 < math.pi and x2 < math.pi):
        raise MeasureError(f"the time steps around {tb:.9g} s ({tb - ta:.3g} and {tc - tb:.3g} s) are not under "
                           f"half the carrier's period, {math.pi / omega:.3g} s")

    # y = yb - a + a cos(omega u) + b sin(omega u) with u = t - tb; 1 - cos x as 2 sin^2(x / 2)
    c1, c2 = 2 * math.sin(x1 / 2) ** 2, 2 * math.sin(x2 / 2) ** 2
    s1, s2 = math.sin(x1), math.sin(x2)
    d1, d2 = ya - yb, yc - yb
    det = -(c1 * s2 + s1 * c2)
    a = (d1 * s2 + s1 * d2) / det
    b = (c2 * d1 - c1 * d2) / det
    offset = math.atan2(sense * b, sense * a) / omega
    if not -(tb - ta) <= offset <= tc - tb:
        return yb
    return yb - a + sense * math.hypot(a, b)


def cycle_amplitude(time, rx, start, tc):
    """Half the peak-to-peak of RX over the carrier cycle from start, in volts."""
    first, last = bisect_left(time, start), bisect_left(time, start + tc)
    if last - first < 3:
        raise MeasureError(f"the carrier cycle at {start:.9g} s holds {last - first} samples, at least 3 are needed")
    window = range(first, last)
    top = max(window, key=rx.__getitem__)
    bottom = min(window, key=rx.__getitem__)
    omega = 2 * math.pi / tc
    return (carrier_peak(time, rx, top, 1, omega) - carrier_peak(time, rx, bottom, -1, omega)) / 2


def plate_cycles(time, rx, bits, t0, ui, tc):
    """Half the peak-to-peak of RX over each settled carrier cycle, in volts, in time order.

    A cycle is settled when its bit is a one-bit after a one-bit and it is not the bit's last
    cycle. Such a bit never opens a burst, so the burst's first two cycles are left out as well.
    """
    per_bit = int(ui / tc * (1 + 1e-9))
    figures = []
    for k in range(1, len(bits)):
        if bits[k - 1:k + 1] != "11":
            continue
        for j in range(per_bit - 1):
            figures.append(cycle_amplitude(time, rx, t0 + k * ui + j * tc, tc))
    return figures


def plate_mv(time, rx, bits, t0, ui, tc):
    """The mean of plate_cycles, in mV."""
    figures = plate_cycles(time, rx, bits, t0, ui, tc)
    if not figures:
        raise MeasureError(f"no settled one-bit cycle, so plate_mv cannot be read ({ui / tc:.3g} carrier "
                           f"cycles a bit, bits {bits})")
    return sum(figures) / len(figures) * 1000


# threshold

def threshold_mv(time, rx, wake, t0, t_hold, tc, vdd, lowest):
    """The plate amplitude over the carrier cycle in which WAKE first rises through VDD / 2, in mV.

    The carrier starts at t0 and lasts t_hold. WAKE must stay low until then: a receiver that is
    high before the carrier starts has no threshold to read. A figure at or under lowest (V) lies
    at the search's lower end, which a threshold under the range reads as well.
    """
    if time[0] > t0:
        raise MeasureError(f"the waveform starts at {time[0]:.9g} s, after the carrier at {t0:.9g} s")
    if time[-1] < t0 + t_hold:
        raise MeasureError(f"truncated: the waveform ends at {time[-1]:.9g} s, before the carrier's end at "
                           f"{t0 + t_hold:.9g} s")
    level = vdd / 2
    early = [t for t, v in zip(time, wake) if t < t0 and v > level]
    if early:
        raise MeasureError(f"WAKE is high at {early[0]:.9g} s, before the carrier starts at {t0:.9g} s: "
                           f"the receiver is stuck high and has no threshold")
    rises = [t for t, sense in crossings(time, wake, level) if sense > 0]
    if not rises:
        raise MeasureError(f"WAKE never rises through {level:g} V up to the waveform's end at {time[-1]:.9g} s")
    cycle = int((rises[0] - t0) / tc)
    figure = cycle_amplitude(time, rx, t0 + cycle * tc, tc)
    if figure <= lowest:
        raise MeasureError(f"WAKE rises on a carrier of {figure * 1e3:.2f} mV, at the search's lower end "
                           f"({lowest * 1e3:.2f} mV or less): the threshold may lie under it and cannot be read")
    return figure * 1000


# start-up from enable

def enable_edge(time, en, vdd, sense=1):
    """The first crossing of EN through VDD / 2 in the direction sense (+1 rising, -1 falling)."""
    for t, edge in crossings(time, en, vdd / 2):
        if edge == sense:
            return t
    raise MeasureError(f"EN never {'rises' if sense > 0 else 'falls'} through {vdd / 2:g} V")


def startup(time, en, wake, bits, t0, ui, vdd):
    """(figures, valid) of a WAKE waveform against the bits sent from t0, after EN rises.

    The bits are paired with WAKE's edges as in decode, but the latency that places the samples is
    taken from the later half of the bits only, where the receiver has started. The receiver is
    ready at the first correctly received one-bit after which every bit is valid: t_start_ns runs
    from EN's crossing of VDD / 2 to WAKE's last rise before that bit's sample. A zero-bit never
    makes the receiver ready, so a WAKE held low is not credited with the zeros it matches. A
    receiver that never becomes ready gives no t_start_ns. glitches counts WAKE's edges that pair
    with no transition of the pattern, before EN rises as well as after.
    """
    t_en = enable_edge(time, en, vdd)
    threshold = vdd / 2
    edges = crossings(time, wake, threshold)
    edge_times = [t for t, _ in edges]
    # the line is idle before bit 0 and after the last bit, whose fall pairs like any other edge
    line = bits + "0"
    transitions = {k: 1 if now == "1" else -1
                   for k, (before, now) in enumerate(zip("0" + line, line)) if before != now}

    delays, used = {}, set()
    for k, direction in transitions.items():
        start = t0 + k * ui
        for i in range(bisect_left(edge_times, start), len(edges)):
            t, sense = edges[i]
            if t >= start + ui:
                break
            if sense == direction:
                delays[k], used = t - start, used | {i}
                break
    figures = {"glitches": len(edges) - len(used)}

    late = range(len(bits) // 2, len(bits))
    rises = [delay for k, delay in delays.items() if k in late and transitions[k] > 0]
    falls = [delay for k, delay in delays.items() if k in late and transitions[k] < 0]
    means = [sum(group) / len(group) for group in (rises, falls) if group]
    if not means:
        return figures, [False] * len(bits)
    d = sum(means) / len(means)
    figures["latency_ns"] = d * 1e9

    valid = []
    for k, bit in enumerate(bits):
        good = (value_at(time, wake, t0 + (k + 0.5) * ui + d) > threshold) == (bit == "1")
        low = t0 + k * ui + d - ui / 2
        inside = [sense for _, sense in edges[bisect_left(edge_times, low):bisect_left(edge_times, low + ui)]]
        valid.append(good and inside == ([transitions[k]] if k in transitions else []))

    ready = None
    for k in range(len(bits) - 1, -1, -1):
        if not valid[k]:
            break
        if bits[k] == "1":
            ready = k
    if ready is not None:
        sample = t0 + (ready + 0.5) * ui + d
        ups = [t for t, sense in edges if sense > 0 and t <= sample]
        figures["t_start_ns"] = ((ups[-1] if ups else sample) - t_en) * 1e9
    return figures, valid


# supply current

def read_windows(path):
    """(active, power_down) from the renderer's supply.json: a list of the enabled windows and the
    settled power-down window, each (start, end) in seconds."""
    info = read_timing(path, ("active_s", "power_down_s"))

    def window(value, key):
        ok = isinstance(value, list) and len(value) == 2 and all(
            not isinstance(v, bool) and isinstance(v, (int, float)) and math.isfinite(v) and v >= 0 for v in value)
        if not ok or not value[0] < value[1]:
            raise MeasureError(f"{path}: {key} must hold windows [start, end] in seconds, start before end, "
                               f"got {value!r}")
        return float(value[0]), float(value[1])

    active = info["active_s"]
    if not isinstance(active, list) or not active:
        raise MeasureError(f"{path}: active_s must be a non-empty list of windows, got {active!r}")
    return [window(w, "active_s") for w in active], window(info["power_down_s"], "power_down_s")


def window_mean(time, values, start, end):
    """The mean of values over [start, end] by the trapezoidal rule, the ends interpolated."""
    if time[0] > start:
        raise MeasureError(f"the waveform starts at {time[0]:.9g} s, after the window from {start:.9g} s")
    if time[-1] < end:
        raise MeasureError(f"truncated: the waveform ends at {time[-1]:.9g} s, before the window's end at "
                           f"{end:.9g} s")
    inner = [(t, v) for t, v in zip(time, values) if start < t < end]
    points = [(start, value_at(time, values, start)), *inner, (end, value_at(time, values, end))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def supply(time, en, current, active, power_down, vdd):
    """(i_active_ua, i_pd_na, means of the enabled windows in uA): the current drawn from VDD (the
    source's current, negated) averaged over each window. EN must be high in every enabled window
    and low in the power-down window, so that the windows and the waveform belong together."""
    drawn = [-i for i in current]
    level = vdd / 2
    for (start, end), high in [*((w, True) for w in active), (power_down, False)]:
        wrong = [t for t, v in zip(time, en) if start < t <= end and (v > level) != high]
        if wrong:
            raise MeasureError(f"EN is {'low' if high else 'high'} at {wrong[0]:.9g} s, inside the "
                               f"{'enabled' if high else 'power-down'} window {start:.9g} to {end:.9g} s")
    means = [window_mean(time, drawn, start, end) * 1e6 for start, end in active]
    return max(means), window_mean(time, drawn, *power_down) * 1e9, means


# command line

def condition(value, variable, option):
    """A positive number from the option, else from the environment variable."""
    if value is None:
        value = os.environ.get(variable)
        if value is None:
            raise MeasureError(f"no {option} given and {variable} is not set")
        where = f"{variable} = {value!r}"
    else:
        where = f"{option} {value!r}"
    try:
        number = float(value)
    except ValueError:
        raise MeasureError(f"{where} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise MeasureError(f"{where} must be a positive number")
    return number


def wave_path(args):
    if args.wave is not None:
        return args.wave
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no --wave given and SIGNOFF_DIR is not set")
    return Path(folder) / f"{args.bench}.txt"


def measure_decode(args):
    """The decode figures as (name, text) in print order."""
    vdd = condition(args.vdd, "SIGNOFF_VDD", "--vdd")
    rate = condition(args.rate, "SIGNOFF_RATE", "--rate")
    fcar = condition(args.fcar, "SIGNOFF_FCAR", "--fcar")
    args.wave = wave_path(args)
    bits, t0 = read_info(args.info or INFO)
    time, rx, wake = read_wave(args.wave)

    ui, tc = 1 / rate, 1 / fcar
    try:
        check_span(time, bits, t0, ui)
        figures, _ = decode(time, wake, bits, t0, ui, vdd)
        figures["plate_mv"] = plate_mv(time, rx, bits, t0, ui, tc)
    except MeasureError as e:
        raise MeasureError(f"{args.wave}: {e}") from None

    lines = [("errors", str(figures["errors"]))]
    for name in ("plate_mv", "dcd_pct", "pwd_pct", "latency_ns", "rise_ns", "fall_ns"):
        if name in figures:
            lines.append((name, f"{figures[name]:.4f}"))
    return lines


def measure_threshold(args):
    """The threshold figure as [(name, text)]."""
    vdd = condition(args.vdd, "SIGNOFF_VDD", "--vdd")
    fcar = condition(args.fcar, "SIGNOFF_FCAR", "--fcar")
    args.wave = wave_path(args)
    t0, t_hold, lowest = read_search(args.info or THRESHOLD_INFO)
    time, rx, wake = read_wave(args.wave)
    try:
        figure = threshold_mv(time, rx, wake, t0, t_hold, 1 / fcar, vdd, lowest)
    except MeasureError as e:
        raise MeasureError(f"{args.wave}: {e}") from None
    return [("thr_mv", f"{figure:.4f}")]


def measure_startup(args):
    """The start-up figures as (name, text); t_start_ns only where the receiver became ready."""
    vdd = condition(args.vdd, "SIGNOFF_VDD", "--vdd")
    rate = condition(args.rate, "SIGNOFF_RATE", "--rate")
    args.wave = wave_path(args)
    bits, t0 = read_info(args.info or STARTUP_INFO)
    time, en, wake = read_wave(args.wave, STARTUP_COLUMNS)
    try:
        check_span(time, bits, t0, 1 / rate)
        figures, _ = startup(time, en, wake, bits, t0, 1 / rate, vdd)
    except MeasureError as e:
        raise MeasureError(f"{args.wave}: {e}") from None
    lines = [(name, f"{figures[name]:.4f}") for name in ("t_start_ns", "latency_ns") if name in figures]
    return lines + [("glitches", str(figures["glitches"]))]


def read_quiet(path):
    """The run's length from the renderer's quiet.json: the run lasts run_s seconds after EN's
    crossing of VDD / 2, near t0_s."""
    run = read_numbers(path, ("t0_s", "run_s"))["run_s"]
    if run == 0:
        raise MeasureError(f"{path}: run_s must be positive")
    return run


def quiet(time, en, wake, run, vdd):
    """{wake_high_ns, wake_max_v}: the time that WAKE spends over VDD / 2 and its largest value,
    from EN's rise through VDD / 2 to run seconds after it, the crossings interpolated."""
    t_en = enable_edge(time, en, vdd)
    end = t_en + run
    if time[-1] < end:
        raise MeasureError(f"truncated: the waveform ends at {time[-1]:.9g} s, before {end:.9g} s "
                           f"({run * 1e9:g} ns after EN's edge at {t_en:.9g} s)")
    level = vdd / 2
    high, peak = 0.0, None
    for i in range(1, len(time)):
        t0, t1 = max(time[i - 1], t_en), min(time[i], end)
        if t1 <= t0:
            continue
        v0, v1 = wake[i - 1], wake[i]
        slope = (v1 - v0) / (time[i] - time[i - 1])
        a, b = v0 + slope * (t0 - time[i - 1]), v0 + slope * (t1 - time[i - 1])
        peak = max(a, b) if peak is None else max(peak, a, b)
        if a > level and b > level:
            high += t1 - t0
        elif a > level or b > level:
            cross = t0 + (level - a) * (t1 - t0) / (b - a)
            high += (cross - t0) if a > level else (t1 - cross)
    return {"wake_high_ns": high * 1e9, "wake_max_v": peak}


def measure_quiet(args):
    """The quiet bench's figures as (name, text)."""
    vdd = condition(args.vdd, "SIGNOFF_VDD", "--vdd")
    args.wave = wave_path(args)
    run = read_quiet(args.info or QUIET_INFO)
    time, en, wake = read_wave(args.wave, STARTUP_COLUMNS)
    try:
        figures = quiet(time, en, wake, run, vdd)
    except MeasureError as e:
        raise MeasureError(f"{args.wave}: {e}") from None
    return [("wake_high_ns", f"{figures['wake_high_ns']:.4f}"), ("wake_max_v", f"{figures['wake_max_v']:.4f}")]


def measure_supply(args):
    """The supply figures as (name, text)."""
    vdd = condition(args.vdd, "SIGNOFF_VDD", "--vdd")
    args.wave = wave_path(args)
    active, power_down = read_windows(args.info or SUPPLY_INFO)
    time, en, current = read_wave(args.wave, SUPPLY_COLUMNS)
    try:
        i_active, i_pd, means = supply(time, en, current, active, power_down, vdd)
    except MeasureError as e:
        raise MeasureError(f"{args.wave}: {e}") from None
    lines = [("i_active_ua", f"{i_active:.4f}"), ("i_pd_na", f"{i_pd:.4f}")]
    return lines + [(f"i_window{k + 1}_ua", f"{mean:.4f}") for k, mean in enumerate(means)]


MEASURES = {"decode": measure_decode, "threshold": measure_threshold, "startup": measure_startup,
            "supply": measure_supply, "quiet": measure_quiet}


def parser():
    p = argparse.ArgumentParser(prog="python3 -m cuasize.measure", description=__doc__.splitlines()[0])
    p.add_argument("bench", choices=sorted(MEASURES), help="the bench whose waveform is read")
    p.add_argument("--wave", metavar="FILE", help="the waveform (default: $SIGNOFF_DIR/BENCH.txt)")
    p.add_argument("--info", metavar="FILE",
                   help=f"the bench's timing from the renderer (default: {INFO}, {THRESHOLD_INFO}, "
                        f"{STARTUP_INFO}, {SUPPLY_INFO} or {QUIET_INFO})")
    p.add_argument("--vdd", metavar="V", help="supply, V (default: $SIGNOFF_VDD)")
    p.add_argument("--rate", metavar="R", help="bit rate, bit/s, for the decode (default: $SIGNOFF_RATE)")
    p.add_argument("--fcar", metavar="F", help="carrier, Hz (default: $SIGNOFF_FCAR)")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        lines = MEASURES[args.bench](args)
    except MeasureError as e:
        print(f"cuasize.measure: error: {e}", file=sys.stderr)
        return 2
    for name, text in lines:
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
