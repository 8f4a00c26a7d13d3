"""The sizing: what the templates and the layout generator read (build/scrfi_rx/sizing.json).

`size()` chooses every device of scrfi_rx from the specification's limits, the design's inputs
and targets, and the device data of cuasize/data/devices.json, through cuasize/equations.py. It
runs no simulator. Each choice is made at the corner where it is hardest; the predictions are
written beside the sizes, with the corner that sets them, for `cuasize size` to print.
"""

import json
import math
from pathlib import Path

from cuasize import equations as eq

CELL = "scrfi_rx"
SIZING = "sizing.json"
DEVICES = Path(__file__).resolve().parent / "data" / "devices.json"

L_MIN = 0.5        # the thick-oxide devices' least drawn length, um
W_MIN = 0.42       # and least width
W_FINGER = 5.0     # the widest finger drawn; wider devices get more fingers
RES_SEGMENT = 5.5  # the longest resistor segment drawn, um (keeps the row low)
GRID = 0.01        # sizes are rounded to this, um
# Pelgrom's threshold mismatch, sigma(V_T) = A_VT / sqrt(W L), V um: the kit's
# sw_mm_vth0 of nfet_g5v0d10v5 and pfet_g5v0d10v5 (libs.tech/combined/continuous/models_global.spice)
A_VT = {"nfet": 8.2e-3, "pfet": 12.0e-3}
L_PAIR = 1.0       # the comparator pairs' length, um: long enough that their unequal drain
                   # voltages (a diode on one side, a rail on the other) shift them little
# the share of C_ox W L that a gate in weak to moderate inversion, in saturation, presents
C_GATE_SHARE = 0.5

# Switches and logic: sized by rule, not by a figure of the specification. A switch is a
# least-length device whose on-resistance (some 10 kOhm) empties its node's tens of fF within
# a nanosecond; the logic inverters are least-length with the pMOS twice the nMOS.
RULES = {
    "XMIEN": ("nfet", 1.0, 0.5, 1, "logic inverter EN -> ENB; its load is a few switch gates"),
    "XMIEP": ("pfet", 2.0, 0.5, 1, "pMOS twice the nMOS for about equal edges"),
    "XMEN": ("pfet", 2.0, 0.5, 1, "enable switch of the reference; at 2 uA its drop is some 10 mV"),
    "XMPDNB": ("nfet", 1.0, 0.5, 1, "power-down clamp of NB to VSS"),
    "XMPDPB": ("pfet", 1.0, 0.5, 1, "power-down clamp of PB to VDD"),
    "XMPDVB": ("nfet", 1.0, 0.5, 1, "power-down clamp of VB, and through XRB of RX, to VSS"),
    "XMPDDP": ("nfet", 1.0, 0.5, 1, "clamp of DETP to VSS: its follower recovers it upwards (R4)"),
    "XMPDDN": ("pfet", 1.0, 0.5, 1, "clamp of DETN to VDD until EN2: its follower recovers it downwards"),
    "XMSW": ("nfet", 4.0, 0.5, 1, "drain switch of the pMOS followers, open until EN2"),
    "XMPDRP": ("nfet", 1.0, 0.5, 1, "clamp of REFP to VSS"),
    "XMPDRN": ("pfet", 1.0, 0.5, 1, "clamp of REFN to VDD until EN2"),
    "XMPDZ": ("nfet", 1.0, 0.5, 1, "holds Z, and so WAKE, low until EN3B falls"),
    "XMO1N": ("nfet", 1.0, 1.0, 1, "first inverter small and long: a light load on Z, little crowbar current"),
    "XMO1P": ("pfet", 2.0, 1.0, 1, "pMOS of the first inverter"),
    "XMO2N": ("nfet", 2.0, 0.5, 1, "output inverter: some 50 fF on WAKE in about 1 ns"),
    "XMO2P": ("pfet", 4.0, 0.5, 1, "pMOS of the output inverter"),
    "XMPDDL": ("nfet", 1.0, 0.5, 1, "power-down clamp of the delay node to VSS"),
    "XMD1N": ("nfet", 1.0, 2.0, 1, "long first inverter on the slow delay ramp: crowbar under 1 uA"),
    "XMD1P": ("pfet", 1.0, 2.0, 1, "pMOS of that inverter"),
    "XMD2N": ("nfet", 1.0, 0.5, 1, "inverter EN2B -> EN2"),
    "XMD2P": ("pfet", 2.0, 0.5, 1, "pMOS of that inverter"),
    "XMPDDL2": ("nfet", 1.0, 0.5, 1, "clamp of the second delay node until EN2"),
    "XMD3N": ("nfet", 1.0, 2.0, 1, "long inverter on the second delay's slow ramp"),
    "XMD3P": ("pfet", 1.0, 2.0, 1, "pMOS of that inverter"),
}


class SizingError(Exception):
    """A target the equations cannot meet, or data they lack; the message names it."""


def _r(x: float, step: float = GRID) -> float:
    return round(round(x / step) * step, 6)


def fet(kind: str, w_total: float, l: float, why: str) -> dict:
    """A FET of total width w_total drawn as m equal fingers no wider than W_FINGER."""
    m = max(1, math.ceil(w_total / W_FINGER - 1e-9))
    w = max(_r(w_total / m), W_MIN)
    return {"kind": kind, "w": w, "l": _r(l), "m": m, "why": why}


def load_devices(names, path=DEVICES) -> dict:
    """The device data of the named corners, each checked by cuasize.devices.load_devices."""
    from cuasize.devices import CharacteriseError, load_devices as load_corner

    try:
        return {n: load_corner(path, n) for n in names}
    except CharacteriseError as e:
        raise SizingError(str(e)) from None


def conditions(limits: dict) -> dict:
    """fcar, rate, vdd and the corners of the specification; fcar must lie above rate."""
    corners = limits.get("corner") or []
    if not corners:
        raise SizingError("the limits file has no [[corner]]")
    values = {}
    for key in ("fcar", "rate"):
        seen = {c.get("params", {}).get(key) for c in corners}
        if len(seen) != 1 or None in seen:
            raise SizingError(f"every corner must give one and the same params.{key}, got {sorted(map(str, seen))}")
        values[key] = float(seen.pop())
    vdds = {c.get("vdd") for c in corners}
    if len(vdds) != 1 or None in vdds:
        raise SizingError(f"every corner must give one and the same vdd, got {sorted(map(str, vdds))}")
    values["vdd"] = float(vdds.pop())
    if values["fcar"] <= 2 * values["rate"]:
        raise SizingError(f"impossible target: the carrier fcar = {values['fcar']:g} Hz must lie well above "
                          f"the bit rate rate = {values['rate']:g} b/s (at least twice)")
    values["corners"] = corners
    return values


def spec_row(limits: dict, name: str) -> dict:
    for row in limits.get("spec", []):
        if row.get("name") == name:
            return row
    raise SizingError(f"the limits file has no spec row {name}")


def size(design: dict, limits: dict, sources=("designs/scrfi_rx.toml", "signoff/scrfi_rx.limits.toml"),
         devices: dict | None = None) -> dict:
    cond = conditions(limits)
    dev_data = devices if devices is not None else load_devices([c["name"] for c in cond["corners"]])
    fcar, rate, vdd = cond["fcar"], cond["rate"], cond["vdd"]
    ui = 1.0 / rate
    corners = cond["corners"]
    for c in corners:
        if c["name"] not in dev_data:
            raise SizingError(f"the device data has no corner {c['name']}; run make characterise")
    inp, tgt = design["inputs"], design["targets"]
    c_c, c_p = inp["c_c_fF"] * 1e-15, inp["c_p_fF"] * 1e-15
    i_ref = inp["i_ref_uA"] * 1e-6
    vpk = float(spec_row(limits, "decode_200mv")["at"]["vpk"])
    vpk_max = inp["vpk_max_v"]
    if vpk_max < vpk:
        raise SizingError(f"impossible target: inputs.vpk_max_v = {vpk_max:g} V lies below the decode's "
                          f"vpk = {vpk:g} V")
    thr_max = float(spec_row(limits, "threshold_mc")["max"]) * 1e-3
    dcd_max = float(spec_row(limits, "dcd")["max"]) / 100
    f_hp_max = fcar / 10

    data = {c["name"]: dev_data[c["name"]] for c in corners}
    ut = {n: eq.thermal_voltage(d["temp"]) for n, d in data.items()}
    nominal = corners[0]["name"]  # the first corner of the specification is the typical one
    sides = {n: [(d["nfet"]["n_sb"], d["nfet"]["n_s"]), (d["pfet"]["n_sb"], d["pfet"]["n_s"])]
             for n, d in data.items()}
    dev: dict[str, dict] = {}
    pred: dict[str, dict] = {}

    # -- threshold: the replica's bleed ratio k puts the hottest corner's threshold at its target
    a_target = tgt["thr_share"] * thr_max
    thr_at = {n: (lambda k, n=n: eq.threshold_amplitude(k, sides[n], ut[n])) for n in data}
    lo, hi = 1.01, 50.0
    if max(f(hi) for f in thr_at.values()) < a_target:
        raise SizingError(f"impossible target: no bleed ratio puts the threshold at {a_target * 1e3:.0f} mV")
    for _ in range(100):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if max(f(mid) for f in thr_at.values()) < a_target else (lo, mid)
    k = _r(lo, 0.05)
    thr = {n: thr_at[n](k) for n in data}

    # -- the reference: I_ref through XRREF into the diode XMNB
    def res_value(corner, length, segments):
        r = data[corner]["xhigh_po"]
        return r["ohm_per_um"] * length + r["head_ohm"] * segments

    nf = data[nominal]["nfet"]
    l_m = tgt["l_mirror_um"]
    wl_nb = i_ref / (tgt["mirror_ic"] * nf["i_spec_sq"])
    vgs_nb = eq.vgs_ekv(tgt["mirror_ic"], nf["vth"], nf["n"], ut[nominal])
    r_ref = (vdd - vgs_nb) / i_ref
    ref_len, ref_seg = resistor_length(r_ref, data[nominal]["xhigh_po"])

    def i_ref_at(corner):
        """The reference current at a corner: (VDD - V_GS(I)) / R, solved by iteration."""
        d = data[corner]["nfet"]
        r = res_value(corner, ref_len, ref_seg)
        i = i_ref
        for _ in range(50):
            ic = i / (wl_nb * d["i_spec_sq"])
            i = (vdd - eq.vgs_ekv(ic, d["vth"], d["n"], ut[corner])) / r
        return i
    i_ref_c = {n: i_ref_at(n) for n in data}
    scale = {n: i_ref_c[n] / i_ref_c[nominal] for n in data}  # every mirror follows the reference

    # mirror density of the nominal corner: width per ampere at L = l_mirror
    w_per_a_n = l_m / (tgt["mirror_ic"] * nf["i_spec_sq"])
    pf = data[nominal]["pfet"]
    w_per_a_p = l_m / (tgt["mirror_ic"] * pf["i_spec_sq"])

    def nmirror(i, why):
        return fet("nfet", i * w_per_a_n, l_m, why)

    def pmirror(i, why):
        return fet("pfet", i * w_per_a_p, l_m, why)

    # -- comparator: the output's slew into Z at the slowest corner sets the tails
    c_z = tgt["c_z_fF"] * 1e-15
    t_comp = tgt["t_comp_ns"] * 1e-9
    ratio = 2  # mirror outputs XMCN2, XMCP2 are two fingers of the diode's size
    slow_corner, slow = eq.worst(scale, largest=False)
    i_t = c_z * (vdd / 2) / (ratio * t_comp) / slow
    i_t = _r(i_t * 1e6, 0.1) * 1e-6
    dev["XMCTA"] = pmirror(i_t, f"tail {i_t * 1e6:.1f} uA: Z slews VDD / 2 in {tgt['t_comp_ns']:g} ns "
                                f"at {slow_corner}")
    dev["XMCTB"] = nmirror(i_t, "tail of the nMOS pair, equal")
    ic_pair = tgt["pair_ic"]
    w_pa = (i_t / 2) / (ic_pair * pf["i_spec_sq"]) * L_PAIR
    w_pb = (i_t / 2) / (ic_pair * nf["i_spec_sq"]) * L_PAIR
    # the pairs' gates load the hold capacitors: DETP sees the pMOS pair, DETN the nMOS pair
    c_pair = {"n": C_GATE_SHARE * pf["cox_f_um2"] * w_pa * L_PAIR,
            "p": C_GATE_SHARE * nf["cox_f_um2"] * w_pb * L_PAIR}
    dev["XMCA1"] = fet("pfet", w_pa, L_PAIR, f"pMOS pair at IC = {ic_pair:g}, inputs near 0.75 V")
    dev["XMCA2"] = fet("pfet", w_pa, L_PAIR, "the other half of the pMOS pair (REFP)")
    dev["XMCB1"] = fet("nfet", w_pb, L_PAIR, f"nMOS pair at IC = {ic_pair:g}, inputs near 2.5 V")
    dev["XMCB2"] = fet("nfet", w_pb, L_PAIR, "the other half of the nMOS pair (REFN)")
    dev["XMCN1"] = fet("nfet", 1.0, 0.5, "mirror diode, small: its pole far above the band")
    dev["XMCN2"] = {**fet("nfet", 1.0, 0.5, "mirror output 1:2 into Z"), "m": 2}
    dev["XMCP1"] = fet("pfet", 2.0, 0.5, "mirror diode of the nMOS pair's current")
    dev["XMCP2"] = {**fet("pfet", 2.0, 0.5, "mirror output 1:2 into Z"), "m": 2}

    # -- followers: their size from the mismatch budget; weak inversion is checked once I_b is known
    l_f = tgt["l_follower_um"]
    for name, twin, kind in (("XMDN", "XMRN", "nfet"), ("XMDP", "XMRP", "pfet")):
        w = (A_VT[kind] / (tgt["sigma_vt_mv"] * 1e-3)) ** 2 / l_f
        dev[name] = fet(kind, w, l_f, f"sigma(V_T) <= {tgt['sigma_vt_mv']:g} mV; weak inversion at I_b")
        dev[twin] = fet(kind, w, l_f, f"equal to {name}, its replica on VB")

    # -- detector slew from the duty-cycle budget at every corner, with the hold capacitor given
    c_h = tgt["c_h_fF"] * 1e-15
    # what the bleed discharges: C_H, the pair's gate, and the follower's own gate capacitance,
    # which its source sees while the plate holds the gate
    def follower_c(name, corner=nominal):
        d = dev[name]
        return data[corner][d["kind"]]["cin_follower_f_um2"] * d["w"] * d["l"] * d["m"]
    c_eff = {"n": c_h + c_pair["n"] + follower_c("XMDN"), "p": c_h + c_pair["p"] + follower_c("XMDP")}

    def follower_ic(side, corner, i):
        d = dev["XMDN" if side == "n" else "XMDP"]
        return eq.inversion_coefficient(i, data[corner][d["kind"]]["i_spec_sq_sb"], d["w"] * d["m"] / d["l"])
    budget = tgt["dcd_share"] * dcd_max * ui
    need_ib = {}
    for n in data:
        worst_side = 0.0
        for side, (gn, gns) in zip(("n", "p"), sides[n]):
            step = eq.detector_step(vpk, gn, gns, ut[n])
            off = eq.replica_offset(k, gns, ut[n])
            # fall - rise <= budget; rise ~ tau_a ln(step / (step - off)) is small: solve for I_b
            ce = c_eff[side]
            ib = ce * (step - off) / budget
            for _ in range(20):
                t_rise = eq.rise_delay(step, off, eq.attack_tau(ce, ib, gns, ut[n], follower_ic(side, n, ib)))
                # the fall from step to the offset at the bleed's I_b, follower included
                t_fall_1a = eq.decay_time(step, off, 1.0, ce, gns, ut[n])  # at 1 A: scales as 1 / I_b
                ib = t_fall_1a / (budget + t_rise)
            worst_side = max(worst_side, ib)
            # a single zero at the largest plate amplitude: the fall from its step to the offset,
            # with the comparator's answer, within half a bit (second review of the plan, case 1)
            step_max = eq.detector_step(vpk_max, gn, gns, ut[n])
            room = ui / 2 - t_comp / scale[n]
            worst_side = max(worst_side, eq.decay_time(step_max, off, 1.0, ce, gns, ut[n]) / room)
        need_ib[n] = worst_side / scale[n]  # the nominal bleed that gives this at corner n
    ib_corner, i_b = eq.worst(need_ib)
    i_b = math.ceil(i_b * 1e8 - 1e-6) * 1e-8  # up to 10 nA: the bleed meets what it is sized for
    for name, side in (("XMDN", "n"), ("XMDP", "p")):
        ic = follower_ic(side, nominal, i_b)
        if ic > tgt["follower_ic"]:
            raise SizingError(f"impossible target: {name} works at IC = {ic:.3f} at I_b = {i_b * 1e6:.2f} uA, above "
                              f"targets.follower_ic = {tgt['follower_ic']:g}: lower sigma_vt_mv or follower_ic")

    dev["XRREF"] = {"kind": "res", "w": 0.35, "l": ref_len, "m": 1, "segments": ref_seg,
                    "why": f"I_ref = (VDD - V_GS) / R = ({vdd:g} - {vgs_nb:.2f} V) / {r_ref / 1e6:.2f} MOhm"}
    dev["XMNB"] = nmirror(i_ref, f"reference diode at IC = {tgt['mirror_ic']:g}: {i_ref * 1e6:g} uA")
    dev["XMNPB"] = nmirror(i_ref, "mirror 1:1 of the reference into the pMOS diode")
    dev["XMPB"] = pmirror(i_ref, "pMOS diode at the reference current")
    dev["XMBN"] = nmirror(i_b, f"bleed sink I_b = {i_b * 1e6:.2f} uA: slew I_b / C_H from the DCD budget "
                               f"at {ib_corner}")
    dev["XMBP"] = pmirror(i_b, "bleed source I_b, equal to the nMOS half")
    dev["XMRBN"] = nmirror(i_b / k, f"replica bleed I_b / k, k = {k:g}: the threshold")
    dev["XMRBP"] = pmirror(i_b / k, "replica bleed I_b / k, the pMOS twin")

    # -- hold capacitors and the bias capacitor
    mim = data[nominal]["mim"]
    dev["XCHP"] = mim_cap(c_h, mim, "C_H: with I_b it sets slew and ripple")
    dev["XCHN"] = mim_cap(c_h, mim, "C_H of the pMOS half")

    # -- bias resistor: the coupler corner at the corner where R_B is least
    r_min = {n: 1.0 / (2 * math.pi * f_hp_max * (c_c + c_p)) for n in data}
    per_um = {n: data[n]["xhigh_po"]["ohm_per_um"] for n in data}
    low_corner, low = eq.worst(per_um, largest=False)
    rb_len_need = tgt["f_hp_margin"] * r_min[low_corner] / low
    rb_len, rb_seg = _segments(rb_len_need)
    dev["XRB"] = {"kind": "res", "w": 0.35, "l": rb_len, "m": 1, "segments": rb_seg,
                  "why": f"f_hp <= fcar / 10 with {tgt['f_hp_margin']:g}x margin at {low_corner}, "
                         f"where the resistor is least"}
    r_b = {n: res_value(n, rb_len, rb_seg) for n in data}

    # VB's capacitor: its impedance at fcar a thirtieth of R_B keeps the carrier off the replica
    c_vb = 30 / (2 * math.pi * fcar * r_b[nominal])
    dev["XCVB"] = mim_cap(c_vb, mim, "1 / (2 pi fcar C_VB) = R_B / 30: the carrier stays off VB")

    # -- VB: the followers' outputs centred in the supply
    vs_n, vs_p = data[nominal]["nfet"]["vs_follower"], data[nominal]["pfet"]["vs_follower"]
    vb = (vdd + vs_n - vs_p) / 2
    i_vb = tgt["vb_ratio"] * i_ref
    wl_vb1 = 4.0 / 2.0
    ic_vb1 = i_vb / (wl_vb1 * nf["i_spec_sq"])
    vgs_vb1 = eq.vgs_ekv(ic_vb1, nf["vth"], nf["n"], ut[nominal])
    r_vb = (vb - vgs_vb1) / i_vb
    if r_vb <= 0:
        raise SizingError(f"impossible target: VB = {vb:.2f} V lies below the diode's V_GS {vgs_vb1:.2f} V")
    vb_len, vb_seg = resistor_length(r_vb, data[nominal]["xhigh_po"])
    dev["XMPVB"] = pmirror(i_vb, f"{tgt['vb_ratio']:g} x I_ref into VB, so VB recovers fast (R4)")
    dev["XMVB1"] = fet("nfet", 4.0, 2.0, f"diode at {i_vb * 1e6:g} uA under XRVB")
    dev["XRVB"] = {"kind": "res", "w": 0.35, "l": vb_len, "m": 1, "segments": vb_seg,
                   "why": f"VB = V_GS + I R = {vgs_vb1:.2f} + {i_vb * r_vb:.2f} V = {vb:.2f} V, midway "
                          f"between the followers' outputs' headroom"}

    # -- delayed enable: after VB and RX settle
    t_vb = c_vb * vb / (i_vb * slow)
    t_rx = 5 * max(r_b.values()) * (c_c + c_p)
    t_delay = tgt["delay_margin"] * (t_vb + t_rx)
    i_dl = tgt["i_delay_uA"] * 1e-6
    c_dl = t_delay * i_dl * slow / (vdd / 2)
    dev["XMDL"] = pmirror(i_dl, f"{tgt['i_delay_uA']:g} uA into the delay capacitor")
    dev["XCDL"] = mim_cap(c_dl, mim, f"EN2 at VDD / 2 after {t_delay * 1e9:.0f} ns = {tgt['delay_margin']:g} x "
                                     f"(VB's {t_vb * 1e9:.0f} ns + 5 R_B C {t_rx * 1e9:.0f} ns) at {slow_corner}")

    # -- the plate: the followers' gates add to C_P; below VB's own corner, VB is no AC ground,
    # so the high-pass sees R_B in series with XRVB and the diode's 1 / g_m
    c_plate = {n: follower_c("XMDN", n) + follower_c("XMDP", n) for n in data}
    r_vb_c = {n: res_value(n, vb_len, vb_seg) for n in data}
    gm_vb1 = {n: eq.gm_ekv(i_vb * scale[n], data[n]["nfet"]["n"], ut[n],
                           eq.inversion_coefficient(i_vb * scale[n], data[n]["nfet"]["i_spec_sq"], wl_vb1))
              for n in data}
    f_hp = {n: eq.coupler_corner(r_b[n] + r_vb_c[n] + 1 / gm_vb1[n], c_c, c_p + c_plate[n]) for n in data}

    # the second delay releases Z after RX recovers from the drain switch's kick at EN2
    t_delay2 = tgt["delay_margin"] * t_rx
    c_dl2 = t_delay2 * i_dl * slow / (vdd / 2)
    dev["XMDL2"] = pmirror(i_dl, f"{tgt['i_delay_uA']:g} uA into the second delay capacitor")
    dev["XCDL2"] = mim_cap(c_dl2, mim, f"EN3B falls {t_delay2 * 1e9:.0f} ns after EN2: {tgt['delay_margin']:g} x "
                                       f"5 R_B C at {slow_corner}")

    for name, (kind, w, l, m, why) in RULES.items():
        dev[name] = {"kind": kind, "w": w, "l": l, "m": m, "why": why}

    # -- predictions at every corner
    for n in data:
        s = scale[n]
        ib_n = i_b * s
        rows = {}
        for side, (gn, gns) in zip(("n", "p"), sides[n]):
            step = eq.detector_step(vpk, gn, gns, ut[n])
            off = eq.replica_offset(k, gns, ut[n])
            tau = eq.attack_tau(c_eff[side], ib_n, gns, ut[n], follower_ic(side, n, ib_n))
            rows[side] = {"step": step, "offset": off, "tau_a": tau,
                          "t_rise": eq.rise_delay(step, off, tau),
                          "t_fall": eq.decay_time(step, off, ib_n, c_eff[side], gns, ut[n]),
                          "t_fall_max": eq.decay_time(eq.detector_step(vpk_max, gn, gns, ut[n]), off, ib_n,
                                                      c_eff[side], gns, ut[n])}
        t_rise = max(r["t_rise"] for r in rows.values())
        t_fall = max(r["t_fall"] for r in rows.values())
        # the delay's source stops once DLY reaches VDD, so it draws nothing in the steady state
        # with no carrier the offsets hold the pairs off balance: the nMOS pair sends the share
        # 1 / (1 + k^(n_s / n)) of its tail to the output mirror, which draws twice that through Z
        share = 1 / (1 + k ** (sides[n][1][1] / data[n]["nfet"]["n"]))
        branches = [i_ref_c[n], i_vb * s, 2 * ib_n, 2 * ib_n / k, 2 * i_t * s, ratio * share * i_t * s]
        # start-up: the reference charges its mirrors' gates, then the slowest clamped node
        # recovers (the delay capacitor behind EN2 is the slowest by design), then RX settles
        d_n, d_p = data[n]["nfet"], data[n]["pfet"]
        c_nb = d_n["cox_f_um2"] * gate_area(dev, NB_GATES)
        c_pb = d_p["cox_f_um2"] * gate_area(dev, PB_GATES)
        t_ref = eq.slew_time(c_nb, vgs_nb, i_ref_c[n]) + eq.slew_time(c_pb, d_p["vth"], i_ref_c[n])
        # the two delays run one after the other: one recovery of (c_dl + c_dl2) at i_dl
        clamped = [(c_vb, vb, i_vb * s), (c_dl + c_dl2, vdd / 2, i_dl * s)]
        t_su = eq.startup_time(t_ref, clamped, r_b[n], c_c, c_p, t_comp / s, ui)
        pred[n] = {
            "t_ref_s": t_ref, "t_su_s": t_su, "t_ready_s": t_su - t_comp / s - ui,
            "f_hp_hz": f_hp[n], "i_ref_a": i_ref_c[n], "i_b_a": ib_n,
            "thr_v": thr[n], "step_n_v": rows["n"]["step"], "step_p_v": rows["p"]["step"],
            "offset_n_v": rows["n"]["offset"], "offset_p_v": rows["p"]["offset"],
            "tau_a_s": max(r["tau_a"] for r in rows.values()),
            "tau_a_n_s": rows["n"]["tau_a"], "tau_a_p_s": rows["p"]["tau_a"],
            "slew_v_per_s": eq.decay_slew(ib_n, max(c_eff.values())),
            "ripple_v": eq.ripple(ib_n, min(c_eff.values()), fcar, vpk, sides[n][0][0], ut[n]),
            "dcd_det": eq.dcd(t_rise, t_fall, ui),
            "t_fall_vpk_max_s": max(r["t_fall_max"] for r in rows.values()) + t_comp / s,
            "i_vdd_a": eq.supply_current(i_ref_c[n], branches, c_z + tgt["c_load_fF"] * 1e-15, vdd, rate),
            "t_delay_s": c_dl * (vdd / 2) / (i_dl * s),
            "gm_pair_a_v": eq.gm_ekv(i_t * s / 2, data[n]["pfet"]["n"], ut[n],
                                     eq.inversion_coefficient(i_t * s / 2, data[n]["pfet"]["i_spec_sq"],
                                                              w_pa / 1.0)),
        }
    # the drive the benches need on the extracted block: the plate also carries RX's wiring
    a_tx = eq.drive_amplitude(vpk, c_c, c_p + c_plate[nominal] + tgt["c_rx_wire_fF"] * 1e-15)
    return {
        "cell": CELL,
        "generated": f"Generated by cuasize size from {' and '.join(map(str, sources))} and "
                     f"cuasize/data/devices.json; do not edit.",
        "inputs": dict(inp),
        "targets": dict(tgt),
        "benches": dict(design["benches"]),
        "conditions": {"fcar": fcar, "rate": rate, "vdd": vdd, "vpk": vpk, "vpk_max": vpk_max, "k": k, "i_b": i_b,
                       "i_tail": i_t, "vb": vb, "c_h": c_h, "c_eff_n": c_eff["n"],
                       "c_eff_p": c_eff["p"], "c_plate_in": c_plate[nominal], "a_tx": a_tx},
        "devices": dict(sorted(dev.items())),
        "predictions": pred,
        "limits": [{"name": r["name"], "figure": r["figure"], "max": r.get("max")} for r in limits["spec"]],
    }


NB_GATES = ("XMNB", "XMNPB", "XMBN", "XMRBN", "XMCTB")
PB_GATES = ("XMPB", "XMPVB", "XMBP", "XMRBP", "XMCTA", "XMDL", "XMDL2")


def gate_area(dev: dict, names: tuple[str, ...]) -> float:
    """The summed gate area W L m of the named devices, um2."""
    return sum(dev[n]["w"] * dev[n]["l"] * dev[n]["m"] for n in names)


def _segments(length: float) -> tuple[float, int]:
    """A length drawn as an even number of segments of at most RES_SEGMENT, each on the grid."""
    seg = max(2, math.ceil(length / RES_SEGMENT))
    seg += seg % 2
    each = _r(length / seg, 0.01)
    return _r(each * seg), seg


def resistor_length(r: float, xhigh: dict) -> tuple[float, int]:
    """The length and segments of xhigh_po 0.35 that give r, each segment adding its heads."""
    length = r / xhigh["ohm_per_um"]
    for _ in range(5):  # the heads depend on the segment count, which depends on the length
        _, seg = _segments(length)
        length = (r - seg * xhigh["head_ohm"]) / xhigh["ohm_per_um"]
    return _segments(length)


def mim_cap(c: float, mim: dict, why: str) -> dict:
    """A square MIM of capacitance c: (s + dw)^2 f_per_um2 = c."""
    s = math.sqrt(c / mim["f_per_um2"]) - mim["dw_um"]
    s = max(_r(s, 0.05), 2.0)  # the kit's least MIM side
    return {"kind": "cap", "w": s, "l": s, "m": 1, "why": why}


def write_sizing(sizing, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / SIZING
    path.write_text(json.dumps(sizing, sort_keys=True, indent=1) + "\n")
    return path


def read_sizing(out_dir):
    """Read out_dir/sizing.json; a missing or garbled file is a DesignError naming it."""
    from cuasize.design import DesignError

    path = Path(out_dir) / SIZING
    try:
        sizing = json.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such file; run cuasize size first") from None
    except (OSError, ValueError) as e:
        raise DesignError(f"{path}: cannot read: {e}") from None
    if not isinstance(sizing, dict) or not isinstance(sizing.get("devices"), dict):
        raise DesignError(f"{path}: missing key devices")
    return sizing


def prediction_table(sizing: dict) -> list[str]:
    """One line a prediction, at the corner where it is worst, beside the limit it serves."""
    pred, cond = sizing["predictions"], sizing["conditions"]
    limit = {r["name"]: r["max"] for r in sizing["limits"]}

    def overdrive(p):
        return p["step_n_v"] + p["step_p_v"] - p["offset_n_v"] - p["offset_p_v"]

    rows = [
        ("coupler corner f_hp", lambda p: p["f_hp_hz"], True, 1e-6, "MHz",
         f"decode (architecture 4): <= fcar / 10 = {cond['fcar'] / 10e6:g} MHz"),
        ("threshold A_thr, mean", lambda p: p["thr_v"], True, 1e3, "mV",
         f"threshold_mc: mean + 3 sigma <= {limit.get('threshold_mc')} mV"),
        ("threshold A_thr, mean", lambda p: p["thr_v"], False, 1e3, "mV",
         "decode_100mv (stretch): below 100 mV to decode"),
        ("overdrive at vpk, summed halves", overdrive, False, 1e3, "mV", "decode_200mv: above 0"),
        ("detector duty-cycle distortion", lambda p: p["dcd_det"], True, 100, "%",
         f"dcd: <= {limit.get('dcd')} % with the comparator's share"),
        ("fall at vpk_max, with comparator", lambda p: p["t_fall_vpk_max_s"], True, 1e9, "ns",
         f"a single zero at vpk_max = {cond['vpk_max']:g} V: under UI / 2 = {0.5e9 / cond['rate']:g} ns"),
        ("attack time constant tau_a", lambda p: p["tau_a_s"], True, 1e9, "ns",
         f"decode_200mv: well under the UI of {1e9 / cond['rate']:g} ns"),
        ("ripple at fcar", lambda p: p["ripple_v"], True, 1e3, "mV", "comparator input: filtered by its band"),
        ("start-up t_su", lambda p: p["t_su_s"], True, 1e9, "ns", f"startup: <= {limit.get('startup')} ns"),
        ("supply current I_VDD", lambda p: p["i_vdd_a"], True, 1e6, "uA",
         f"i_active: <= {limit.get('i_active')} uA (stretch {limit.get('i_active_50ua')} uA)"),
        ("comparator pair g_m", lambda p: p["gm_pair_a_v"], False, 1e6, "uS", "comparator band above the rate"),
    ]
    lines = [f"{'prediction':32} {'value':>9} {'unit':4} {'corner':8} serves"]
    for label, get, largest, scale, unit, serves in rows:
        corner, value = eq.worst({c: get(p) for c, p in pred.items()}, largest=largest)
        lines.append(f"{label:32} {value * scale:9.4g} {unit:4} {corner:8} {serves}")
    lines.append(f"drive for vpk = {cond['vpk']:g} V at the plate: {cond['a_tx']:.3g} V through C_C; "
                 f"bleed ratio k = {cond['k']:g}, I_b = {cond['i_b'] * 1e6:.3g} uA, "
                 f"tails {cond['i_tail'] * 1e6:.3g} uA, VB = {cond['vb']:.3g} V")
    return lines
