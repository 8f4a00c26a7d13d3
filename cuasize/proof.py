"""Proof benches of the transient predictions (architecture section 8, tests/test_proof.py): own
batch ngspice runs on the sized netlist at one corner, and the figures read off their waveforms.

small: an .ac run at the operating point with EN high: the plate's transfer from the transmit
source at fcar (which sets the drive of the burst), and the followers' transfer from RX to DETP
and DETN, a low-pass whose corner is the attack time constant tau_a = C n_s U_T / I_b (the
attack is faster than a carrier period, so no transient resolves it).
burst: EN high from 10 ns; a carrier of 0.2 V at the plate from T_BURST1 for 600 ns, then none,
then 0.1 V from T_BURST2 for 600 ns. Read off it: the plate amplitude and the settled DETP - DETN
and REFP - REFN of each burst against rest, the decay slew of DETP once the carrier stops, and
its ripple at fcar.
startup: EN low for 200 ns after a power-down operating point, then high, no carrier: when VB,
DETP, DETN, REFP and REFN have settled and Z is released.
pattern: EN high, then a few bits on-off keyed at the rate, and the bits WAKE gives back (a single
zero between ones at the largest plate amplitude, from the second review of the plan).
"""

import math
from pathlib import Path

import numpy as np

from cuasize import equations as eq
from cuasize import spice
from cuasize.devices import model_lines
from cuasize.measure import carrier_peak, refined

T_EN = 10e-9
T_BURST1, T_BURST2, T_ON = 1.0e-6, 2.2e-6, 0.6e-6
T_STOP = 2.9e-6
WINDOW = 100e-9   # the settled part of a state that is averaged
T_EN_STARTUP, T_STOP_STARTUP = 200e-9, 2.0e-6
COLUMNS = ("rx", "detp", "detn", "refp", "refn", "vb", "en3b")


class ProofError(Exception):
    """A waveform that does not give the figure (a missing file, too few points, no crossing)."""


def mim_side(c: float, mim: dict) -> float:
    """The side of a square cap_mim_m3_1 of capacitance c."""
    return round(math.sqrt(c / mim["f_per_um2"]) - mim["dw_um"], 3)


def with_wiring(sizing: dict, netlist: str) -> str:
    """The schematic with the wiring that the sizing counts on, as capacitors to VSS inside the
    cell: targets.c_det_wire_fF on DETP and DETN, targets.c_rx_wire_fF on RX. The hold MIMs are
    drawn smaller by the wiring that the layout adds, so the bare schematic would ripple and decay
    twice as fast as the block that signoff extracts."""
    end = ".ends scrfi_rx"
    if netlist.count(end) != 1:
        raise ProofError(f"the netlist has {netlist.count(end)} lines '{end}', not one")
    t = sizing["targets"]
    wires = (f"CWIREP DETP VSS {t['c_det_wire_fF']:g}f\nCWIREN DETN VSS {t['c_det_wire_fF']:g}f\n"
             f"CWIRERX RX VSS {t['c_rx_wire_fF']:g}f\n")
    return netlist.replace(end, wires + end)


def header(sizing: dict, netlist: str, corner: dict, devices: dict) -> str:
    """Models, temperature, the netlist with the sizing's wiring, the supply and the coupler (C_C in
    series, C_P to ground)."""
    netlist = with_wiring(sizing, netlist)
    inp, mim = sizing["inputs"], devices["mim"]
    cc, cp = mim_side(inp["c_c_fF"] * 1e-15, mim), mim_side(inp["c_p_fF"] * 1e-15, mim)
    return f"""* cuasize proof bench at {corner['name']}
{chr(10).join(model_lines(corner))}
.temp {corner['temp']}
{netlist}
VDD vdd 0 {sizing['conditions']['vdd']}
XCC tx rx sky130_fd_pr__cap_mim_m3_1 W={cc} L={cc} mult=1 m=1
XCP rx 0 sky130_fd_pr__cap_mim_m3_1 W={cp} L={cp} mult=1 m=1
X1 rx en wake vdd 0 scrfi_rx
"""


PROBES = {"rx": "v(rx)", "detp": "v(x1.detp)", "detn": "v(x1.detn)", "refp": "v(x1.refp)",
          "refn": "v(x1.refn)", "vb": "v(x1.vb)", "en3b": "v(x1.en3b)", "wake": "v(wake)"}


def tran(t_stop: float, tmax: float, out: str, columns) -> str:
    """The control block of a transient: one thread, steps of at most tmax, the probes written."""
    return f""".control
set num_threads=1
tran {min(tmax, 0.1e-9):g} {t_stop:g} 0 {tmax:g}
set wr_singlescale
wrdata {out} {' '.join(PROBES[c] for c in columns)}
.endc
.end
"""


def small_deck(sizing: dict, netlist: str, corner: dict, devices: dict, what: str) -> str:
    """An .ac run at the operating point with EN high: what = "plate" measures the plate's gain at
    fcar, what = "attack" the corners of the followers' transfer from RX to DETP and DETN."""
    c = sizing["conditions"]
    if what == "plate":
        meas = f"""let gain = abs(v(rx) / v(tx))
meas ac plate_gain find gain at={c['fcar']:g}"""
    else:
        meas = """let hp = abs(v(x1.detp) / v(rx))
let hn = abs(v(x1.detn) / v(rx))
meas ac hp0 find hp at=2meg
meas ac hn0 find hn at=2meg
let hpn = hp / hp0
let hnn = hn / hn0
meas ac fap when hpn=0.70711 fall=1
meas ac fan when hnn=0.70711 fall=1"""
    return header(sizing, netlist, corner, devices) + f"""VEN en 0 {c['vdd']}
VTX tx 0 dc 0 ac 1
.control
set num_threads=1
ac dec 50 1meg 10g
{meas}
.endc
.end
"""


def plate_gain(sizing, netlist, corner, devices, folder: Path) -> float:
    """The plate's gain from the transmit source at fcar, which sets the bursts' drive."""
    return spice.run(small_deck(sizing, netlist, corner, devices, "plate"), folder, ["plate_gain"])["plate_gain"]


def attack_figures(sizing, netlist, corner, devices, folder: Path) -> dict:
    """tau_a of each half from the corner of its transfer from RX."""
    got = spice.run(small_deck(sizing, netlist, corner, devices, "attack"), folder, ["fap", "fan"])
    return {"tau_a_n": 1 / (2 * math.pi * got["fap"]), "tau_a_p": 1 / (2 * math.pi * got["fan"])}


def burst_deck(sizing: dict, netlist: str, corner: dict, devices: dict, tmax: float,
               plate_gain: float) -> str:
    c = sizing["conditions"]
    # 0.2 V and 0.1 V at the plate through the gain the small-signal run measured
    a1, a2 = c["vpk"] / plate_gain, c["vpk"] / 2 / plate_gain
    env = (f"PWL(0 0 {T_BURST1} 0 {T_BURST1 + 0.5e-9} {a1} {T_BURST1 + T_ON} {a1} "
           f"{T_BURST1 + T_ON + 0.5e-9} 0 {T_BURST2} 0 {T_BURST2 + 0.5e-9} {a2} {T_BURST2 + T_ON} {a2} "
           f"{T_BURST2 + T_ON + 0.5e-9} 0)")
    return header(sizing, netlist, corner, devices) + f"""VEN en 0 PWL(0 0 {T_EN} 0 {T_EN + 0.5e-9} {c['vdd']})
VENV env 0 {env}
BTX tx 0 V = v(env) * sin(2 * 3.14159265358979 * {c['fcar']:g} * time)
""" + tran(T_STOP, tmax, "burst.txt", COLUMNS)


def startup_deck(sizing: dict, netlist: str, corner: dict, devices: dict, tmax: float) -> str:
    c = sizing["conditions"]
    return header(sizing, netlist, corner, devices) + f"""VEN en 0 PWL(0 0 {T_EN_STARTUP} 0 {T_EN_STARTUP + 0.5e-9} {c['vdd']})
VTX tx 0 0
""" + tran(T_STOP_STARTUP, tmax, "startup.txt", COLUMNS)


def read(path: Path, columns=COLUMNS) -> dict[str, np.ndarray]:
    """A wrdata file (single scale): time, then one column a probe."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise ProofError(f"{path}: cannot read the waveform: {e}") from None
    if data.ndim != 2 or data.shape[1] != len(columns) + 1 or data.shape[0] < 100:
        raise ProofError(f"{path}: expected {len(columns) + 1} columns and at least 100 rows, got {data.shape}")
    out = {"t": data[:, 0]}
    out.update({c: data[:, i + 1] for i, c in enumerate(columns)})
    return out


def mean(w, key, t0, t1):
    m = (w["t"] >= t0) & (w["t"] <= t1)
    if m.sum() < 10:
        raise ProofError(f"too few points of {key} between {t0} and {t1}")
    # a time-weighted mean: the steps are not equal
    t, v = w["t"][m], w[key][m]
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def crossing(t, v, level, after, falling):
    """The first time after `after` that v crosses level in the given direction."""
    idx = np.nonzero(t > after)[0]
    for i in idx[:-1]:
        a, b = v[i], v[i + 1]
        if (a > level >= b) if falling else (a < level <= b):
            return float(t[i] + (level - a) * (t[i + 1] - t[i]) / (b - a))
    raise ProofError(f"no {'falling' if falling else 'rising'} crossing of {level:.4g} after {after:.4g} s")


ON1 = (T_BURST1 + T_ON - WINDOW, T_BURST1 + T_ON)
ON2 = (T_BURST2 + T_ON - WINDOW, T_BURST2 + T_ON)


def swing(w, key, m) -> float:
    """The peak-to-peak of w[key] where m holds, each peak refined by a parabola. The largest
    sample alone can lie half a step of phase from the crest, up to 5 % low at 0.5 ns."""
    where = np.nonzero(m)[0]
    top, bottom = where[np.argmax(w[key][m])], where[np.argmin(w[key][m])]
    return float(refined(w["t"], w[key], top, 1) - refined(w["t"], w[key], bottom, -1))


def plate(w, m, fcar: float) -> float:
    """Half the peak-to-peak of RX where m holds, each peak refined by the carrier's sinusoid as
    cuasize.measure reads it."""
    where = np.nonzero(m)[0]
    top, bottom = where[np.argmax(w["rx"][m])], where[np.argmin(w["rx"][m])]
    omega = 2 * np.pi * fcar
    return float(carrier_peak(w["t"], w["rx"], top, 1, omega) - carrier_peak(w["t"], w["rx"], bottom, -1, omega)) / 2


def step_figures(w, fcar: float) -> dict:
    """The plate amplitude and the settled DETP - DETN and REFP - REFN of each burst against rest.
    They need no crossing, so a detector whose output moves the wrong way still gives them."""
    rest = {k: mean(w, k, T_BURST1 - WINDOW, T_BURST1) for k in ("detp", "detn", "refp", "refn")}
    f = {}
    for name, (a, b) in (("1", ON1), ("2", ON2)):
        m = (w["t"] >= a) & (w["t"] <= b)
        f[f"plate{name}"] = plate(w, m, fcar)
        on = {k: mean(w, k, a, b) for k in ("detp", "detn", "refp", "refn")}
        f[f"step{name}"] = (on["detp"] - on["detn"]) - (rest["detp"] - rest["detn"])
        f[f"ref{name}"] = (on["refp"] - on["refn"]) - (rest["refp"] - rest["refn"])
        f[f"step{name}_n"] = on["detp"] - rest["detp"]
    return f


def burst_figures(w, fcar: float) -> dict:
    """The figures of a burst run (see the module's docstring)."""
    f = step_figures(w, fcar)
    rest = mean(w, "detp", T_BURST1 - WINDOW, T_BURST1)
    span = mean(w, "detp", *ON1) - rest
    # decay after burst 1: the time DETP takes from half its step to a quarter of it above rest
    # (at the carrier's end it may sit anywhere in its ripple, so nothing above half is used)
    t_off = T_BURST1 + T_ON
    t50 = crossing(w["t"], w["detp"], rest + 0.5 * span, t_off, falling=True)
    t25 = crossing(w["t"], w["detp"], rest + 0.25 * span, t_off, falling=True)
    f["t_decay"] = t25 - t50
    f["span_n"] = span
    # ripple: DETP's peak-to-peak in each of the last ten carrier periods of burst 1, averaged
    tp = 1.0 / fcar
    pp = []
    for k in range(10):
        m = (w["t"] >= ON1[1] - (k + 1) * tp) & (w["t"] < ON1[1] - k * tp)
        pp.append(swing(w, "detp", m))
    f["ripple"] = float(np.mean(pp))
    return f


def predicted_step(a: float, corner_data: dict, temp: float, sizing: dict | None = None,
                   corner: str | None = None) -> tuple[float, float]:
    """The summed mean step of the two halves, and the nMOS half's, at plate amplitude a. Given the
    sizing and the corner, each half is held under its drain clamp and loses half its ripple
    (equations.held_level); without, it is the unclamped step of a steady source."""
    ut = eq.thermal_voltage(temp)
    halves = []
    for kind, side in (("nfet", "n"), ("pfet", "p")):
        d = corner_data[kind]
        step = eq.detector_step(a, d["n_sb"], d["n_s"], ut)
        if sizing is not None:
            c, p = sizing["conditions"], sizing["predictions"][corner]
            droop = eq.ripple(p["i_b_a"], c[f"c_eff_{side}"], c["fcar"], a, d["n_sb"], ut)
            step = eq.held_level(step, sizing["targets"]["v_clamp_mv"] * 1e-3, droop)
        halves.append(step)
    return sum(halves), halves[0]


def startup_figures(w, tol: float = 0.01) -> dict:
    """When EN3B has fallen (Z released) and every clamped node lies within tol V of its final
    value for good, counted from EN's edge."""
    t = w["t"]
    t_en = T_EN_STARTUP
    vdd = float(np.max(w["en3b"]))
    t_release = crossing(t, w["en3b"], vdd / 2, t_en, falling=True) - t_en
    settled = 0.0
    for k in ("vb", "detp", "detn", "refp", "refn"):
        final = mean(w, k, t[-1] - WINDOW, t[-1])
        off = np.nonzero(np.abs(w[k] - final) > tol)[0]
        last = t[off[-1]] if len(off) else t[0]
        settled = max(settled, last - t_en)
    return {"t_release": t_release, "t_settle": settled, "t_ready": max(t_release, settled)}


def burst_wave(sizing, netlist, corner, devices, folder: Path, tmax: float, plate_gain: float) -> dict:
    spice.run(burst_deck(sizing, netlist, corner, devices, tmax, plate_gain), folder, [])
    return read(Path(folder) / "burst.txt")


def run_burst(sizing, netlist, corner, devices, folder: Path, tmax: float, plate_gain: float) -> dict:
    wave = burst_wave(sizing, netlist, corner, devices, folder, tmax, plate_gain)
    return burst_figures(wave, sizing["conditions"]["fcar"])


def run_startup(sizing, netlist, corner, devices, folder: Path, tmax: float) -> dict:
    spice.run(startup_deck(sizing, netlist, corner, devices, tmax), folder, [])
    return startup_figures(read(Path(folder) / "startup.txt"))


T_PATTERN = 1.0e-6  # bits start here, after start-up


def pattern_deck(sizing: dict, netlist: str, corner: dict, devices: dict, tmax: float, bits: str,
                 drive: float) -> str:
    """EN high from 10 ns, then from T_PATTERN the bits on-off keyed at the rate on a carrier of
    peak `drive` at the transmit source."""
    c = sizing["conditions"]
    ui = 1.0 / c["rate"]
    pts, level = ["0 0"], 0
    for k, b in enumerate(bits):
        t = T_PATTERN + k * ui
        new = drive if b == "1" else 0
        if new != level:
            pts += [f"{t:.6g} {level:.6g}", f"{t + 0.5e-9:.6g} {new:.6g}"]
            level = new
    t_end = T_PATTERN + len(bits) * ui
    pts += [f"{t_end:.6g} {level:.6g}", f"{t_end + 0.5e-9:.6g} 0"]
    return header(sizing, netlist, corner, devices) + f"""VEN en 0 PWL(0 0 {T_EN} 0 {T_EN + 0.5e-9} {c['vdd']})
VENV env 0 PWL({' '.join(pts)})
BTX tx 0 V = v(env) * sin(2 * 3.14159265358979 * {c['fcar']:g} * time)
""" + tran(t_end + 2 * ui, tmax, "pattern.txt", ("rx", "wake"))


def received_bits(w, nbits: int, rate: float, vdd: float) -> str:
    """WAKE read in the second half of each bit: 1 where its mean there lies above VDD / 2."""
    ui = 1.0 / rate
    out = []
    for k in range(nbits):
        a = T_PATTERN + (k + 0.5) * ui
        out.append("1" if mean(w, "wake", a, a + 0.5 * ui) > vdd / 2 else "0")
    return "".join(out)


def run_pattern(sizing, netlist, corner, devices, folder: Path, tmax: float, bits: str, drive: float) -> dict:
    spice.run(pattern_deck(sizing, netlist, corner, devices, tmax, bits, drive), folder, [])
    w = read(Path(folder) / "pattern.txt", ("rx", "wake"))
    m = (w["t"] > T_PATTERN + 0.5 / sizing["conditions"]["rate"]) & (w["t"] < T_PATTERN + 1.0 / sizing["conditions"]["rate"])
    return {"bits": received_bits(w, len(bits), sizing["conditions"]["rate"], sizing["conditions"]["vdd"]),
            "plate": float((w["rx"][m].max() - w["rx"][m].min()) / 2)}
