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
RES_LEG = 5.5      # the longest resistor leg drawn, um (keeps the row low)
# Magic's extraction of an xhigh_po 0.35 serpentine of nx legs of length l: one device of
# nx l + SNAKE_BASE_UM + SNAKE_LEG_UM nx, the turns counted as body
SNAKE_BASE_UM = 1.07
SNAKE_LEG_UM = 0.13
GRID = 0.01        # sizes are rounded to this, um
MIM_MIN = 2.0      # the kit's least MIM side, um
# Pelgrom's threshold mismatch, sigma(V_T) = A_VT / sqrt(W L), V um: the kit's
# sw_mm_vth0 of nfet_g5v0d10v5 and pfet_g5v0d10v5 (libs.tech/combined/continuous/models_global.spice)
A_VT = {"nfet": 8.2e-3, "pfet": 12.0e-3}
# the xhigh_po body's mismatch, sigma(R) / R = this / sqrt(W L), um: the kit's sw_mm_sky130_fd_pr__res_xhigh_po
XHIGH_MISMATCH = 4.64e-2
L_PAIR = 1.0       # the comparator pairs' length, um: long enough that their unequal drain
                   # voltages (a diode on one side, a rail on the other) shift them little
# the comparator's mirrors: 1 um, since at 0.5 um an output mirror at 2.3 V carried some 40 %
# more than its diode at 1 V and Z rested near the inverter's trip with no carrier (an op at ss_m40)
L_COMP_MIRROR = 1.0
# the drain clamp followers' own bleed, as a share of I_b
CLAMP_BLEED = 0.25
# the replicas' width and bleed, as a share of the detector's: as large as the followers, which
# then meet the same offset with less gate on the plate
REPLICA_SHARE = 1.0
# the share of C_ox W L that a gate in weak to moderate inversion, in saturation, presents
C_GATE_SHARE = 0.5
# A gate's overlap to its source and to its drain, each, F per um of width: cgso = cgdo of
# nfet_g5v0d10v5 and pfet_g5v0d10v5 at L = 0.5 um in ngspice's operating point of XMDN and XMDP at
# tt_27. BSIM4's cgg leaves them out, and so does cin_follower_f_um2, which is taken from it.
GATE_OVERLAP = {"nfet": 0.320e-15, "pfet": 0.216e-15}
# xhigh_po's poly-to-substrate capacitance (the kit's cap_p2ps, 1.06e-4 F/m2) over the effective
# width W - 0.056 um, and the length that a device's heads add to it
POLY_CAP_F_PER_UM2 = 1.06e-16
XHIGH_W_EFF_UM = 0.35 - 0.056
XHIGH_HEAD_UM = 2.08
# ZB's and WAKE's wiring, from signoff's extraction of the layout of e14606c
WIRE_ZB = 21e-15
WIRE_WAKE = 65e-15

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
    "XMSW": ("nfet", 4.0, 0.5, 1, "drain switch of the pMOS clamp follower, open until EN2"),
    "XMPDRP": ("nfet", 1.0, 0.5, 1, "clamp of REFP to VSS"),
    "XMPDRN": ("pfet", 1.0, 0.5, 1, "clamp of REFN to VDD until EN2"),
    "XMPDZ": ("nfet", 1.0, 0.5, 1, "holds Z, and so WAKE, low until EN3B falls"),
    "XMO1N": ("nfet", 0.5, 0.5, 1, "first inverter as small as drawn: its gate is most of Z's own load"),
    "XMO1P": ("pfet", 4.5, 0.5, 1, "pMOS of the first inverter, nine times the nMOS: its trip above mid-supply, so Z falls as far as it rises after a zero at 550 mV"),
    "XMO2N": ("nfet", 4.0, 0.5, 1, "output inverter: the bench's 50 fF and some 60 fF of wiring on WAKE in about 1 ns"),
    "XMO2P": ("pfet", 4.0, 0.5, 2, "pMOS of the output inverter"),
    "XMPDDL": ("nfet", 1.0, 0.5, 1, "power-down clamp of the delay node to VSS"),
    "XMD1N": ("nfet", 1.0, 2.0, 1, "long first inverter on the slow delay ramp: crowbar under 1 uA"),
    "XMD1P": ("pfet", 1.0, 2.0, 1, "pMOS of that inverter"),
    "XMD2N": ("nfet", 1.0, 0.5, 1, "inverter EN2B -> EN2"),
    "XMD2P": ("pfet", 2.0, 0.5, 1, "pMOS of that inverter"),
    "XMPDDL2": ("nfet", 1.0, 0.5, 1, "clamp of the second delay node until EN2"),
    "XMD3N": ("nfet", 1.0, 2.0, 1, "long inverter on the second delay's slow ramp"),
    "XMD3P": ("pfet", 1.0, 2.0, 1, "pMOS of that inverter"),
}


# the largest share of the carrier period that the followers' transit may take: above their
# transit frequency the carrier reaches the source through the gate's charge, not the channel,
# and the rectification that the step equation describes is gone
F_T_MARGIN = 1.0
# the calibration's aim below a plate row's max (and as far above a min)
PLATE_AIM = 0.99
# the attack's time constant against the bit: "well under the UI"
TAU_A_SHARE = 0.1


class SizingError(Exception):
    """A target the equations cannot meet, or data they lack; the message names it."""


def _r(x: float, step: float = GRID) -> float:
    return round(round(x / step) * step, 6)


def fet(name: str, kind: str, w_total: float, l: float, why: str, hint: str = "") -> dict:
    """A FET of total width w_total drawn as m equal fingers no wider than W_FINGER. A width under
    the kit's least is refused, never raised: the caller re-solves (a longer device, a larger
    current) so that every ratio the equations need survives into the netlist."""
    m = max(1, math.ceil(w_total / W_FINGER - 1e-9))
    w = _r(w_total / m)
    if w < W_MIN:
        raise SizingError(f"impossible target: {name} would be {w_total:.3g} um wide, under the kit's least "
                          f"width of {W_MIN:g} um ({why}){hint}")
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
        raise SizingError(f"impossible target: the carrier fcar = {values['fcar']:g} Hz must lie at least twice "
                          f"above the bit rate rate = {values['rate']:g} b/s, so that a bit holds carrier cycles "
                          f"to detect: raise params.fcar or lower params.rate")
    values["corners"] = corners
    return values


def spec_row(limits: dict, name: str) -> dict:
    for row in limits.get("spec", []):
        if row.get("name") == name:
            return row
    raise SizingError(f"the limits file has no spec row {name}")


def amplitudes(limits: dict) -> tuple[float, float]:
    """The least and the largest plate amplitude, from the binding decode rows decode_200mv and
    decode_max."""
    values = []
    for name in ("decode_200mv", "decode_max"):
        try:
            row = spec_row(limits, name)
        except SizingError:
            what = "least" if name == "decode_200mv" else "largest"
            raise SizingError(f"the limits file has no spec row {name}, the decode at the {what} plate "
                              f"amplitude") from None
        vpk = (row.get("at") or {}).get("vpk")
        if row.get("stretch") or isinstance(vpk, bool) or not isinstance(vpk, (int, float)) or not vpk > 0:
            raise SizingError(f"spec {name} must be a binding row with a positive at.vpk, got "
                              f"stretch = {row.get('stretch', False)!r}, at.vpk = {vpk!r}")
        values.append(float(vpk))
    vpk, vpk_max = values
    if vpk_max < vpk:
        raise SizingError(f"impossible target: decode_max's vpk = {vpk_max:g} V lies below decode_200mv's "
                          f"vpk = {vpk:g} V")
    return vpk, vpk_max


class _Sizing:
    """The state that the sizing steps share: conditions, device data per corner, the devices chosen
    so far and the mirror currents still to be drawn."""

    def __init__(self, design, limits, dev_data):
        cond = conditions(limits)
        self.fcar, self.rate, self.vdd = cond["fcar"], cond["rate"], cond["vdd"]
        self.ui = 1.0 / self.rate
        self.corners = cond["corners"]
        for c in self.corners:
            if c["name"] not in dev_data:
                raise SizingError(f"the device data has no corner {c['name']}; run make characterise")
        self.vpk, self.vpk_max = amplitudes(limits)
        self.thr_max = float(spec_row(limits, "threshold_mc")["max"]) * 1e-3
        self.dcd_max = float(spec_row(limits, "dcd")["max"]) / 100
        self.inp, self.tgt = design["inputs"], design["targets"]
        self.c_c, self.c_p = self.inp["c_c_fF"] * 1e-15, self.inp["c_p_fF"] * 1e-15
        self.i_ref = self.inp["i_ref_uA"] * 1e-6
        self.data = {c["name"]: dev_data[c["name"]] for c in self.corners}
        self.ut = {n: eq.thermal_voltage(d["temp"]) for n, d in self.data.items()}
        self.nominal = self.corners[0]["name"]  # the first corner of the specification is the typical one
        self.nf = self.data[self.nominal]["nfet"]
        self.pf = self.data[self.nominal]["pfet"]
        self.sides = {n: [(d["nfet"]["n_sb"], d["nfet"]["n_s"]), (d["pfet"]["n_sb"], d["pfet"]["n_s"])]
                      for n, d in self.data.items()}
        self.dev: dict[str, dict] = {}
        # mirror devices, drawn together once every current is known: name -> (kind, current, why)
        self.mirrors: dict[str, tuple[str, float, str]] = {}
        # the xhigh_po body at each corner's temperature against what ngspice simulates
        self.r_factor = {}
        for c in self.corners:
            res = c.get("res", "typ")
            if res not in eq.XHIGH_SHEET_OHM:
                raise SizingError(f"corner {c['name']}: res must be one of {', '.join(eq.XHIGH_SHEET_OHM)}, "
                                  f"got {res!r}")
            self.r_factor[c["name"]] = eq.xhigh_factor(self.data[c["name"]]["temp"], eq.XHIGH_SHEET_OHM[res])

    def res_value(self, corner, length, at_temperature=False):
        """A drawn xhigh_po resistor, one kit device, at the corner: as ngspice simulates it, or with
        its body at the corner's temperature."""
        r = self.data[corner]["xhigh_po"]
        body = r["ohm_per_um"] * length * (self.r_factor[corner] if at_temperature else 1.0)
        return body + r["head_ohm"]

    def follower_c(self, name, corner=None):
        d = self.dev[name]
        return self.data[corner or self.nominal][d["kind"]]["cin_follower_f_um2"] * d["w"] * d["l"] * d["m"]

    def follower_ic(self, side, corner, i):
        d = self.dev["XMDN" if side == "n" else "XMDP"]
        return eq.inversion_coefficient(i, self.data[corner][d["kind"]]["i_spec_sq_sb"], d["w"] * d["m"] / d["l"])


def _threshold(s):
    """The replicas' gates sit v_thr over and under VB, on taps of VB's own resistor, so each half
    of the detector must step v_thr before the comparator turns: v_thr is a resistor drop, the same
    at every corner, and puts the hottest corner's threshold amplitude at its target."""
    a_target = s.tgt["thr_share"] * s.thr_max
    thr_at = {n: (lambda v, n=n: eq.amplitude_for_step(2 * v, s.sides[n], s.ut[n])) for n in s.data}
    lo, hi = 1e-3, 0.3
    if max(f(hi) for f in thr_at.values()) < a_target:
        raise SizingError(f"impossible target: no threshold voltage puts the threshold at {a_target * 1e3:.0f} mV: "
                          f"lower targets.thr_share")
    for _ in range(100):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if max(f(mid) for f in thr_at.values()) < a_target else (lo, mid)
    s.v_thr = _r(lo, 0.0005)
    s.thr = {n: thr_at[n](s.v_thr) for n in s.data}


def _reference(s):
    """I_ref through XRREF into the diode XMNB; every mirror scales with it over the corners."""
    s.wl_nb = s.i_ref / (s.tgt["mirror_ic"] * s.nf["i_spec_sq"])
    s.vgs_nb = eq.vgs_ekv(s.tgt["mirror_ic"], s.nf["vth"], s.nf["n"], s.ut[s.nominal])
    s.r_ref = (s.vdd - s.vgs_nb) / s.i_ref
    if s.r_ref <= 0:
        raise SizingError(f"impossible target: the reference diode's V_GS {s.vgs_nb:.2f} V leaves no headroom "
                          f"under VDD = {s.vdd:g} V: lower targets.mirror_ic")
    s.ref_len, ref_legs, ref_leg = resistor_length(s.r_ref, s.data[s.nominal]["xhigh_po"])
    s.i_ref_c = {n: reference_current(s, n) for n in s.data}
    s.scale = {n: s.i_ref_c[n] / s.i_ref_c[s.nominal] for n in s.data}
    s.slow_corner, s.slow = eq.worst(s.scale, largest=False)
    s.dev["XRREF"] = {"kind": "res", "w": 0.35, "l": s.ref_len, "m": 1, "legs": ref_legs, "leg": ref_leg,
                      "r_ohm": _r(s.r_ref, 1),
                      "why": f"I_ref = (VDD - V_GS) / R = ({s.vdd:g} - {s.vgs_nb:.2f} V) / {s.r_ref / 1e6:.2f} MOhm"}
    s.mirrors["XMNB"] = ("nfet", s.i_ref, f"reference diode at IC = {s.tgt['mirror_ic']:g}: "
                                          f"{s.i_ref * 1e6:g} uA")
    s.mirrors["XMNPB"] = ("nfet", s.i_ref, "mirror 1:1 of the reference into the pMOS diode")
    s.mirrors["XMPB"] = ("pfet", s.i_ref, "pMOS diode at the reference current")


def reference_current(s, corner, at_temperature=False):
    """I_ref = (VDD - V_GS(I_ref)) / R_REF at the corner, solved by iteration."""
    d = s.data[corner]["nfet"]
    r = s.res_value(corner, s.ref_len, at_temperature)
    i = s.i_ref
    for _ in range(50):
        ic = i / (s.wl_nb * d["i_spec_sq"])
        i = (s.vdd - eq.vgs_ekv(ic, d["vth"], d["n"], s.ut[corner])) / r
    return i


def _comparator(s):
    """The tails from the output's slew into Z at the slowest corner; the pairs at pair_ic."""
    c_z = s.tgt["c_z_fF"] * 1e-15
    t_comp = s.tgt["t_comp_ns"] * 1e-9
    if t_comp / s.slow >= s.ui / 2:
        raise SizingError(f"impossible target: the comparator answers in {t_comp / s.slow * 1e9:.3g} ns at "
                          f"{s.slow_corner}, no shorter than half a bit ({s.ui / 2 * 1e9:.3g} ns at "
                          f"rate = {s.rate:g} b/s): lower targets.t_comp_ns or params.rate")
    s.c_z, s.t_comp = c_z, t_comp
    # Z's mirrors are 1:2; a full swing of both pairs moves twice both tails into Z
    s.ratio = 2
    i_t = c_z * (s.vdd / 2) / (2 * s.ratio * t_comp) / s.slow
    s.i_t = _r(i_t * 1e6, 0.1) * 1e-6
    s.mirrors["XMCTA"] = ("pfet", s.i_t, f"tail {s.i_t * 1e6:.1f} uA: Z slews VDD / 2 in "
                                         f"{s.tgt['t_comp_ns']:g} ns at {s.slow_corner}")
    s.mirrors["XMCTB"] = ("nfet", s.i_t, "tail of the nMOS pair, equal")
    ic_pair = s.tgt["pair_ic"]
    s.w_pa = (s.i_t / 2) / (ic_pair * s.pf["i_spec_sq"]) * L_PAIR
    s.w_pb = (s.i_t / 2) / (ic_pair * s.nf["i_spec_sq"]) * L_PAIR
    # the pairs' gates load the hold capacitors: DETP sees the pMOS pair, DETN the nMOS pair
    s.c_pair = {"n": C_GATE_SHARE * s.pf["cox_f_um2"] * s.w_pa * L_PAIR,
                "p": C_GATE_SHARE * s.nf["cox_f_um2"] * s.w_pb * L_PAIR}
    hint = ": lower targets.pair_ic or targets.t_comp_ns (a larger tail)"
    s.dev["XMCA1"] = fet("XMCA1", "pfet", s.w_pa, L_PAIR, f"pMOS pair at IC = {ic_pair:g}, inputs near 0.75 V", hint)
    s.dev["XMCA2"] = fet("XMCA2", "pfet", s.w_pa, L_PAIR, "the other half of the pMOS pair (REFP)", hint)
    s.dev["XMCB1"] = fet("XMCB1", "nfet", s.w_pb, L_PAIR, f"nMOS pair at IC = {ic_pair:g}, inputs near 2.5 V", hint)
    s.dev["XMCB2"] = fet("XMCB2", "nfet", s.w_pb, L_PAIR, "the other half of the nMOS pair (REFN)", hint)
    lm = L_COMP_MIRROR
    s.dev["XMCN1"] = fet("XMCN1", "nfet", 2.0, lm, "diode of the rest side: DETP's and, through XMCP5, DETN's current")
    s.dev["XMCN2"] = {**fet("XMCN2", "nfet", 2.0, lm, "mirror output 1:2 pulling Z down"), "m": 2}
    s.dev["XMCN3"] = fet("XMCN3", "nfet", 2.0, lm, "diode of REFP's current")
    s.dev["XMCN5"] = fet("XMCN5", "nfet", 2.0, lm, "REFP's current 1:1 into CB, the carrier side")
    s.dev["XMCP1"] = fet("XMCP1", "pfet", 4.0, lm, "diode of the carrier side: REFN's and, through XMCN5, REFP's current")
    s.dev["XMCP2"] = {**fet("XMCP2", "pfet", 4.0, lm, "mirror output 1:2 pulling Z up"), "m": 2}
    s.dev["XMCP3"] = fet("XMCP3", "pfet", 4.0, lm, "diode of DETN's current")
    s.dev["XMCP5"] = fet("XMCP5", "pfet", 4.0, lm, "DETN's current 1:1 into CA, the rest side")


def _detector(s):
    """Followers from the mismatch budget, the bleed from the duty-cycle budget at every corner and
    from a single zero at the largest amplitude, and the hold capacitors."""
    l_f = s.tgt["l_follower_um"]
    for name, twin, kind in (("XMDN", "XMRN", "nfet"), ("XMDP", "XMRP", "pfet")):
        w = (A_VT[kind] / (s.tgt["sigma_vt_mv"] * 1e-3)) ** 2 / l_f
        why = f"sigma(V_T) <= {s.tgt['sigma_vt_mv']:g} mV; weak inversion at I_b"
        if w < W_MIN:
            # a wider follower only lowers its mismatch, so the least width serves the target
            w, why = W_MIN, f"the kit's least width, for sigma(V_T) <= {s.tgt['sigma_vt_mv']:g} mV; weak inversion"
        s.dev[name] = fet(name, kind, w, l_f, why)
        s.dev[twin] = fet(twin, kind, w * REPLICA_SHARE, l_f,
                          f"{name} at {REPLICA_SHARE:g} of its width and bleed: the same density, so the same V_GS")

    s.c_h = s.tgt["c_h_fF"] * 1e-15
    s.v_clamp = s.tgt["v_clamp_mv"] * 1e-3
    # what the bleed discharges: C_H, the pair's gate, and the follower's own gate capacitance,
    # which its source sees while the plate holds the gate
    c_wire = s.tgt["c_det_wire_fF"] * 1e-15
    s.c_eff = {"n": s.c_h + c_wire + s.c_pair["n"] + s.follower_c("XMDN"),
               "p": s.c_h + c_wire + s.c_pair["p"] + s.follower_c("XMDP")}
    budget = s.tgt["dcd_share"] * s.dcd_max * s.ui
    need_ib = {}
    for n in s.data:
        worst_side = 0.0
        for side, (gn, gns) in zip(("n", "p"), s.sides[n]):
            step = eq.detector_step(s.vpk, gn, gns, s.ut[n])
            off = s.v_thr
            # fall - rise <= budget; rise ~ tau_a ln(step / (step - off)) is small: solve for I_b
            ce = s.c_eff[side]
            ib = ce * (step - off) / budget
            for _ in range(20):
                t_rise = eq.rise_delay(step, off, eq.attack_tau(ce, ib, gns, s.ut[n], s.follower_ic(side, n, ib)))
                t_fall_1a = eq.decay_time(step, off, 1.0, ce, gns, s.ut[n])  # at 1 A: scales as 1 / I_b
                ib = t_fall_1a / (budget + t_rise)
            worst_side = max(worst_side, ib)
            # a single zero at the largest plate amplitude: the fall from its step to the offset,
            # with the comparator's answer, within half a bit
            step_max = min(eq.detector_step(s.vpk_max, gn, gns, s.ut[n]), s.v_clamp)
            room = s.ui / 2 - s.t_comp / s.scale[n]
            worst_side = max(worst_side, eq.decay_time(step_max, off, 1.0, ce, gns, s.ut[n]) / room)
        need_ib[n] = worst_side / s.scale[n]  # the nominal bleed that gives this at corner n
    s.ib_corner, i_b = eq.worst(need_ib)
    s.i_b = math.ceil(i_b * 1e8 - 1e-6) * 1e-8  # up to 10 nA: the bleed meets what it is sized for
    for name, side in (("XMDN", "n"), ("XMDP", "p")):
        ic = s.follower_ic(side, s.nominal, s.i_b)
        if ic > s.tgt["follower_ic"]:
            raise SizingError(f"impossible target: {name} works at IC = {ic:.3f} at I_b = {s.i_b * 1e6:.2f} uA, "
                              f"above targets.follower_ic = {s.tgt['follower_ic']:g}: lower targets.sigma_vt_mv "
                              f"(wider followers) or raise targets.follower_ic or targets.c_h_fF")
    s.mirrors["XMBN"] = ("nfet", s.i_b, f"bleed sink I_b = {s.i_b * 1e6:.2f} uA: slew I_b / C_H from the DCD "
                                        f"budget at {s.ib_corner}")
    s.mirrors["XMBP"] = ("pfet", s.i_b, "bleed source I_b, equal to the nMOS half")
    s.mirrors["XMRBN"] = ("nfet", REPLICA_SHARE * s.i_b, f"replica bleed at the detector's density: its gate on "
                                                          f"VTP sets the threshold, v_thr = {s.v_thr * 1e3:.1f} mV")
    s.mirrors["XMRBP"] = ("pfet", REPLICA_SHARE * s.i_b, "replica bleed, the pMOS twin, its gate on VTN")
    mim = s.data[s.nominal]["mim"]
    s.dev["XCHP"] = mim_cap("XCHP", s.c_h, mim, "C_H: with I_b it sets slew and ripple")
    s.dev["XCHN"] = mim_cap("XCHN", s.c_h, mim, "C_H of the pMOS half")
    # every other capacitor is drawn as long as the hold capacitors, so the capacitor row above
    # the channel is no taller than they are
    s.cap_row = s.dev["XCHP"]["l"]

    # drain clamps: each follower carries its own bleed of I_b / 4 and the detector's and the
    # replica's drains, at the density of the detector's follower, so DCP sits v_clamp above
    # DETP's rest. The detector always draws I_b on average, so a small own bleed serves.
    share = CLAMP_BLEED + 1 + REPLICA_SHARE
    for name, twin, bleed, cap, kind in (("XMKN", "XMDN", "XMKBN", "XCKP", "nfet"),
                                         ("XMKP", "XMDP", "XMKBP", "XCKN", "pfet")):
        d = s.dev[twin]
        s.dev[name] = fet(name, kind, d["w"] * d["m"] * share, d["l"],
                          f"{twin} x {share:.2f}: its own bleed, {twin}'s and its replica's at {twin}'s density")
        s.mirrors[bleed] = (kind, CLAMP_BLEED * s.i_b, f"the clamp follower's own bleed, I_b / {1 / CLAMP_BLEED:g}")
        s.dev[cap] = mim_cap(cap, s.tgt["c_clamp_fF"] * 1e-15, mim,
                             "holds the clamp while the followers draw their charge at the carrier's peaks",
                             length=s.cap_row)


def _bias(s):
    """The bias resistor from the coupler corner, VB's capacitor and VB's own branch."""
    f_hp_max = s.fcar / 10
    r_min = {n: 1.0 / (2 * math.pi * f_hp_max * (s.c_c + s.c_p)) for n in s.data}
    per_um = {n: s.data[n]["xhigh_po"]["ohm_per_um"] for n in s.data}
    low_corner, low = eq.worst(per_um, largest=False)
    rb_want = s.tgt["f_hp_margin"] * r_min[low_corner] / low
    rb_len, rb_legs, rb_leg = drawn_length(rb_want)
    s.dev["XRB"] = {"kind": "res", "w": 0.35, "l": rb_len, "m": 1, "legs": rb_legs, "leg": rb_leg,
                    "r_ohm": _r(rb_want * per_um[s.nominal], 1),
                    "why": f"f_hp <= fcar / 10 with {s.tgt['f_hp_margin']:g}x margin at {low_corner}, "
                           f"where the resistor is least"}
    s.r_b = {n: s.res_value(n, rb_len) for n in s.data}

    # VB's capacitor: its impedance at fcar a thirtieth of R_B keeps the carrier off the replica
    mim = s.data[s.nominal]["mim"]
    s.c_vb = 30 / (2 * math.pi * s.fcar * s.r_b[s.nominal])
    s.dev["XCVB"] = mim_cap("XCVB", s.c_vb, mim, "1 / (2 pi fcar C_VB) = R_B / 30: the carrier stays off VB",
                            length=s.cap_row)

    # VB: the followers' outputs centred in the supply
    vs_n, vs_p = s.nf["vs_follower"], s.pf["vs_follower"]
    s.vb = (s.vdd + vs_n - vs_p) / 2
    s.i_vb = s.tgt["vb_ratio"] * s.i_ref
    s.wl_vb1 = 4.0 / 2.0
    ic_vb1 = s.i_vb / (s.wl_vb1 * s.nf["i_spec_sq"])
    vgs_vb1 = eq.vgs_ekv(ic_vb1, s.nf["vth"], s.nf["n"], s.ut[s.nominal])
    r_vb = (s.vb - vgs_vb1) / s.i_vb
    if r_vb <= 0:
        raise SizingError(f"impossible target: VB = {s.vb:.2f} V lies below the diode's V_GS {vgs_vb1:.2f} V: "
                          f"lower targets.vb_ratio")
    # VB's branch from XMPVB down: VBH, VTP, VB, VTN, VBL, VM. The clamps' gates sit v_clamp over
    # and under VB, the replicas' gates v_thr.
    xhigh = s.data[s.nominal]["xhigh_po"]
    r_clamp, r_thr = s.v_clamp / s.i_vb, s.v_thr / s.i_vb
    if s.v_clamp <= s.v_thr:
        raise SizingError(f"impossible target: the clamp's {s.v_clamp * 1e3:.0f} mV lies under the threshold's "
                          f"{s.v_thr * 1e3:.1f} mV: raise targets.v_clamp_mv")
    if r_vb - r_clamp <= 0:
        raise SizingError(f"impossible target: the clamp's {s.v_clamp * 1e3:.0f} mV does not fit in VB's "
                          f"{s.i_vb * r_vb:.2f} V over its diode: lower targets.v_clamp_mv")
    s.vb_len, vb_legs, vb_leg = resistor_length(r_vb - r_clamp, xhigh)
    outer, inner = resistor_length(r_clamp - r_thr, xhigh), resistor_length(r_thr, xhigh)
    for name, r, (length, legs, leg), why in (
            ("XRVH", r_clamp - r_thr, outer, f"VBH over VTP: with XRTP, v_clamp = {s.v_clamp * 1e3:.0f} mV over VB at "
                            f"{s.i_vb * 1e6:g} uA, the nMOS clamp's gate"),
            ("XRTP", r_thr, inner, f"VTP over VB by v_thr = {s.v_thr * 1e3:.1f} mV: the nMOS replica's gate"),
            ("XRTN", r_thr, inner, f"VTN under VB by v_thr: the pMOS replica's gate"),
            ("XRVL", r_clamp - r_thr, outer, "VTN over VBL: VBL sits v_clamp under VB, the pMOS clamp's gate")):
        s.dev[name] = {"kind": "res", "w": 0.35, "l": length, "m": 1, "legs": legs, "leg": leg, "r_ohm": _r(r, 1),
                       "why": why}
    s.mirrors["XMPVB"] = ("pfet", s.i_vb, f"{s.tgt['vb_ratio']:g} x I_ref into VB, so VB recovers fast after "
                                          f"its clamp")
    s.dev["XMVB1"] = fet("XMVB1", "nfet", 4.0, 2.0, f"diode at {s.i_vb * 1e6:g} uA under XRVB")
    s.dev["XRVB"] = {"kind": "res", "w": 0.35, "l": s.vb_len, "m": 1, "legs": vb_legs, "leg": vb_leg,
                     "r_ohm": _r(r_vb - r_clamp, 1),
                     "why": f"VB = V_GS + I R = {vgs_vb1:.2f} + {s.i_vb * r_vb:.2f} V = {s.vb:.2f} V, midway "
                            f"between the followers' outputs' headroom"}


def _delays(s):
    """EN2 after VB and RX settle; EN3B, which releases Z, after RX recovers from EN2's kick."""
    mim = s.data[s.nominal]["mim"]
    t_vb = s.c_vb * s.vb / (s.i_vb * s.slow)
    s.t_rx = 5 * max(s.r_b.values()) * (s.c_c + s.c_p)
    t_delay = s.tgt["delay_margin"] * (t_vb + s.t_rx)
    s.i_dl = s.tgt["i_delay_uA"] * 1e-6
    s.c_dl = t_delay * s.i_dl * s.slow / (s.vdd / 2)
    s.mirrors["XMDL"] = ("pfet", s.i_dl, f"{s.tgt['i_delay_uA']:g} uA into the delay capacitor")
    s.dev["XCDL"] = mim_cap("XCDL", s.c_dl, mim,
                            f"EN2 at VDD / 2 after {t_delay * 1e9:.0f} ns = {s.tgt['delay_margin']:g} x "
                            f"(VB's {t_vb * 1e9:.0f} ns + 5 R_B C {s.t_rx * 1e9:.0f} ns) at {s.slow_corner}",
                            length=s.cap_row)
    t_delay2 = s.tgt["delay_margin"] * s.t_rx
    s.c_dl2 = t_delay2 * s.i_dl * s.slow / (s.vdd / 2)
    s.mirrors["XMDL2"] = ("pfet", s.i_dl, f"{s.tgt['i_delay_uA']:g} uA into the second delay capacitor")
    s.dev["XCDL2"] = mim_cap("XCDL2", s.c_dl2, mim,
                             f"EN3B falls {t_delay2 * 1e9:.0f} ns after EN2: {s.tgt['delay_margin']:g} x "
                             f"5 R_B C at {s.slow_corner}",
                             length=s.cap_row)


def _mirrors(s):
    """Every mirror at one length and one inversion coefficient, so their currents keep the ratios the
    equations chose. Where the least current would need a width under the kit's least, the length
    grows for all of them alike, never the width of one alone."""
    ic = s.tgt["mirror_ic"]
    i_spec = {"nfet": s.nf["i_spec_sq"], "pfet": s.pf["i_spec_sq"]}
    l_m = s.tgt["l_mirror_um"]
    need = max(W_MIN * ic * i_spec[kind] / i for kind, i, _ in s.mirrors.values())
    least = min(s.mirrors, key=lambda name: s.mirrors[name][1] / i_spec[s.mirrors[name][0]])
    note = ""
    if need > l_m:
        l_new = math.ceil(need / 0.05 - 1e-9) * 0.05
        note = (f"; L raised from targets.l_mirror_um = {l_m:g} to {l_new:g} um so that {least} is drawn at "
                f"the kit's least width or wider")
        l_m = l_new
    s.l_m = _r(l_m)
    for name, (kind, i, why) in s.mirrors.items():
        s.dev[name] = fet(name, kind, i * s.l_m / (ic * i_spec[kind]), s.l_m, why + note)


def _resistors(s, at_temperature: bool) -> dict:
    """Per corner, what the resistors set: I_ref and the scale of every mirrored current, R_B,
    XRVB, and the threshold and clamp drops on VB's branch, with every resistor as ngspice
    simulates it or with its body at the corner's temperature."""
    rc = {"i_ref": {}, "scale": {}, "r_b": {}, "r_vb": {}, "v_thr": {}, "v_clamp": {}}
    for n in s.data:
        rc["i_ref"][n] = s.i_ref_c[n] if not at_temperature else reference_current(s, n, True)

        def r(name, n=n):
            return s.res_value(n, s.dev[name]["l"], at_temperature)
        rc["r_b"][n], rc["r_vb"][n] = r("XRB"), r("XRVB")
        rc["v_thr"][n], rc["v_clamp"][n] = r("XRTP"), r("XRVH") + r("XRTP")
    for n in s.data:
        sc = rc["scale"][n] = rc["i_ref"][n] / s.i_ref_c[s.nominal]
        rc["v_thr"][n] *= s.i_vb * sc
        rc["v_clamp"][n] *= s.i_vb * sc
    return rc


def wake_delays(s, n: str, rc: dict, vpk: float) -> dict:
    """WAKE's rise and fall delays after a bit edge at corner n, the plate's carrier at vpk.

    The detector's halves head for their held levels after the carrier's first peaks (a quarter and
    three quarters of a period after the edge, which falls on a zero) and decay from their clamped
    steps after its last ones (three quarters and a quarter of a period before). DETP drives the
    pMOS pair, DETN the nMOS pair, against replicas v_thr n_s / n from rest: the replica's gate moves
    v_thr, its source that much less. Z swings between the output mirrors' saturation at twice the
    tail and the first inverter's trip; the buffer follows (equations.wake_rise, wake_fall and
    buffer_delay)."""
    d, ut, sc = s.data[n], s.ut[n], rc["scale"][n]
    ib, i_t, t_car = s.i_b * sc, s.i_t * sc, 1 / s.fcar
    v_clamp = rc["v_clamp"][n]

    def pair_gm(kind, w):
        return eq.gm_ekv(i_t / 2, d[kind]["n"], ut, eq.inversion_coefficient(i_t / 2, d[kind]["i_spec_sq"], w / L_PAIR))

    def i_spec(name):
        x = s.dev[name]
        return d[x["kind"]]["i_spec_sq"] * x["w"] * x["m"] / x["l"]

    gm = {"n": pair_gm("pfet", s.w_pa), "p": pair_gm("nfet", s.w_pb)}
    rise, fall = [], []
    for side, (g_n, g_ns), first, last in (("n", s.sides[n][0], t_car / 4, 3 * t_car / 4),
                                          ("p", s.sides[n][1], 3 * t_car / 4, t_car / 4)):
        c = s.c_eff[side]
        off = rc["v_thr"][n] * g_ns / g_n
        step = eq.detector_step(vpk, g_n, g_ns, ut)
        held = eq.held_level(step, v_clamp, eq.ripple(ib, c, s.fcar, vpk, g_n, ut))
        tau = eq.approach_tau(eq.attack_tau(c, ib, g_ns, ut, s.follower_ic(side, n, ib)), step, v_clamp)
        g_held = gm[side] if held == off else eq.pair_current(held - off, gm[side], i_t) / (held - off)
        rise.append((first, held, tau, off, g_held))
        fall.append((last, min(step, v_clamp), ib, c, g_ns, ut, off, gm[side]))

    low = eq.saturation_voltage(2 * i_t / i_spec("XMCN2"), ut)
    high = s.vdd - eq.saturation_voltage(2 * i_t / i_spec("XMCP2"), ut)
    nf, pf = d["nfet"], d["pfet"]
    v_m, i_m = eq.inverter_trip(s.vdd, (nf["vth"], nf["n"], i_spec("XMO1N")), (pf["vth"], pf["n"], i_spec("XMO1P")), ut)
    g_trip = (eq.gm_ekv(i_m, nf["n"], ut, i_m / i_spec("XMO1N")) +
              eq.gm_ekv(i_m, pf["n"], ut, i_m / i_spec("XMO1P")))
    c_mid = WIRE_ZB + sum(eq.gate_capacitance(d[s.dev[x]["kind"]]["cox_f_um2"], s.dev[x]["w"] * s.dev[x]["m"],
                                              s.dev[x]["l"], GATE_OVERLAP[s.dev[x]["kind"]]) for x in ("XMO2N", "XMO2P"))
    c_out = s.tgt["c_load_fF"] * 1e-15 + WIRE_WAKE
    t_up, z_up, i_up = eq.wake_rise(rise, s.ratio, s.c_z, v_m - low)
    t_down, z_down, i_down = eq.wake_fall(fall, s.ratio, s.c_z, high - v_m)
    out = {"thr_rise": t_up, "thr_fall": t_down, "z_rise": z_up, "z_fall": z_down, "v_trip": v_m}
    if math.isinf(z_up):
        out["rise"] = math.inf
    else:
        out["rise"] = z_up + eq.buffer_delay(c_mid, s.vdd, g_trip, i_up / s.c_z, c_out,
                                             eq.drain_current_ekv(s.vdd / 2, pf["vth"], pf["n"], ut, i_spec("XMO2P")))
    out["fall"] = z_down + eq.buffer_delay(c_mid, s.vdd, g_trip, i_down / s.c_z, c_out,
                                           eq.drain_current_ekv(s.vdd / 2, nf["vth"], nf["n"], ut, i_spec("XMO2N")))
    return out


def plate_load(s, corner: str | None = None) -> dict:
    """The receiver's capacitance on RX at the corner (the typical one by default): the followers'
    gates (in weak inversion, with their overlaps), XRB's share of its poly, nothing of the pairs
    (their gates sit on DETP, DETN and the replicas) and RX's wiring."""
    d = s.data[corner or s.nominal]
    gates = sum(eq.gate_capacitance(d[s.dev[x]["kind"]]["cin_follower_f_um2"], s.dev[x]["w"] * s.dev[x]["m"],
                                    s.dev[x]["l"], GATE_OVERLAP[s.dev[x]["kind"]]) for x in ("XMDN", "XMDP"))
    rb = s.dev["XRB"]
    c_rb = eq.resistor_plate_capacitance(POLY_CAP_F_PER_UM2, XHIGH_W_EFF_UM, rb["l"], 1, XHIGH_HEAD_UM)
    wire = s.tgt["c_rx_wire_fF"] * 1e-15
    return {"gates": gates, "bias_resistor": c_rb, "wire": wire, "total": gates + c_rb + wire}


def _predictions(s, at_temperature: bool = False) -> dict:
    """Every predicted figure at every corner, with the resistors as ngspice simulates them or at
    the corner's temperature."""
    rc = _resistors(s, at_temperature)
    # the cell's own load on the plate, without RX's wiring: what the schematic's high-pass sees
    s.c_plate = {n: plate_load(s, n)["gates"] + plate_load(s, n)["bias_resistor"] for n in s.data}
    # below VB's own corner VB is no AC ground, so the high-pass sees R_B in series with XRVB and
    # the diode's 1 / g_m
    gm_vb1 = {n: eq.gm_ekv(s.i_vb * rc["scale"][n], s.data[n]["nfet"]["n"], s.ut[n],
                           eq.inversion_coefficient(s.i_vb * rc["scale"][n], s.data[n]["nfet"]["i_spec_sq"], s.wl_vb1))
              for n in s.data}
    f_hp = {n: eq.coupler_corner(rc["r_b"][n] + rc["r_vb"][n] + 1 / gm_vb1[n], s.c_c, s.c_p + s.c_plate[n])
            for n in s.data}
    sigma_thr = threshold_sigma(s)
    pred = {}
    for n in s.data:
        sc = rc["scale"][n]
        ib_n = s.i_b * sc
        rows = {}
        for side, (gn, gns) in zip(("n", "p"), s.sides[n]):
            step = eq.detector_step(s.vpk, gn, gns, s.ut[n])
            tau = eq.attack_tau(s.c_eff[side], ib_n, gns, s.ut[n], s.follower_ic(side, n, ib_n))
            rows[side] = {"step": step, "offset": s.v_thr, "tau_a": tau}
        # the delay's source stops once DLY reaches VDD, so it draws nothing in the steady state.
        # With no carrier the threshold holds each pair off balance by v_thr: the carrier side
        # keeps the share 1 / (1 + exp(v_thr / (n U_T))) of each tail, which Z's pull-up mirror
        # draws through the pull-down. The re-mirrored halves (XMCN5, XMCP5) draw one tail more.
        share = 1 / (1 + math.exp(s.v_thr / (s.data[n]["nfet"]["n"] * s.ut[n])))
        branches = [rc["i_ref"][n], s.i_vb * sc, 2 * ib_n, 2 * REPLICA_SHARE * ib_n, 2 * CLAMP_BLEED * ib_n,
                    3 * s.i_t * sc, s.ratio * 2 * share * s.i_t * sc]
        # start-up: the reference charges its mirrors' gates, then the slowest clamped node
        # recovers (the delay capacitor behind EN2 is the slowest by design), then RX settles
        d_n, d_p = s.data[n]["nfet"], s.data[n]["pfet"]
        c_nb = d_n["cox_f_um2"] * gate_area(s.dev, NB_GATES)
        c_pb = d_p["cox_f_um2"] * gate_area(s.dev, PB_GATES)
        t_ref = eq.slew_time(c_nb, s.vgs_nb, rc["i_ref"][n]) + eq.slew_time(c_pb, d_p["vth"], rc["i_ref"][n])
        # the two delays run one after the other: one recovery of (c_dl + c_dl2) at i_dl
        clamped = [(s.c_vb, s.vb, s.i_vb * sc), (s.c_dl + s.c_dl2, s.vdd / 2, s.i_dl * sc)]
        t_su = eq.startup_time(t_ref, clamped, rc["r_b"][n], s.c_c, s.c_p, s.t_comp / sc, s.ui)

        def pair_gm(kind, w):
            i = s.i_t * sc / 2
            d = s.data[n][kind]
            return eq.gm_ekv(i, d["n"], s.ut[n], eq.inversion_coefficient(i, d["i_spec_sq"], w / L_PAIR))
        gm_a, gm_b = pair_gm("pfet", s.w_pa), pair_gm("nfet", s.w_pb)
        # the followers' transit frequency, which the carrier must lie below
        f_t = min(eq.gm_ekv(ib_n, s.data[n][kind]["n_sb"], s.ut[n], s.follower_ic(side, n, ib_n))
                  / (2 * math.pi * s.follower_c(name, n))
                  for name, side, kind in (("XMDN", "n", "nfet"), ("XMDP", "p", "pfet")))
        low, high = wake_delays(s, n, rc, s.vpk), wake_delays(s, n, rc, s.vpk_max)
        pred[n] = {
            "t_ref_s": t_ref, "t_su_s": t_su, "t_ready_s": t_su - s.t_comp / sc - s.ui,
            "f_hp_hz": f_hp[n], "i_ref_a": rc["i_ref"][n], "i_b_a": ib_n, "i_tail_a": s.i_t * sc,
            "v_thr_v": rc["v_thr"][n], "v_clamp_v": rc["v_clamp"][n],
            "thr_v": s.thr[n], "step_n_v": rows["n"]["step"], "step_p_v": rows["p"]["step"],
            "offset_n_v": rows["n"]["offset"], "offset_p_v": rows["p"]["offset"],
            "tau_a_s": max(r["tau_a"] for r in rows.values()),
            "tau_a_n_s": rows["n"]["tau_a"], "tau_a_p_s": rows["p"]["tau_a"],
            "slew_v_per_s": eq.decay_slew(ib_n, max(s.c_eff.values())),
            "ripple_v": eq.ripple(ib_n, min(s.c_eff.values()), s.fcar, s.vpk, s.sides[n][0][0], s.ut[n]),
            "t_rise_vpk_s": low["rise"], "t_fall_vpk_s": low["fall"], "dcd_vpk": eq.dcd(low["rise"], low["fall"], s.ui),
            "t_rise_vpk_max_s": high["rise"], "t_fall_vpk_max_s": high["fall"],
            "dcd_vpk_max": eq.dcd(high["rise"], high["fall"], s.ui),
            "v_trip_z_v": low["v_trip"],
            "i_vdd_a": eq.supply_current(rc["i_ref"][n], branches, s.c_z + s.tgt["c_load_fF"] * 1e-15, s.vdd, s.rate),
            "t_delay_s": s.c_dl * (s.vdd / 2) / (s.i_dl * sc),
            "gm_pair_a_v": gm_a, "gm_pair_n_a_v": gm_b,
            # the comparator integrates both pairs' whole differential current on Z
            "f_comp_hz": s.ratio * (gm_a + gm_b) / (2 * math.pi * s.c_z),
            "f_t_follower_hz": f_t,
            "thr_sigma_v": sigma_thr if n == s.nominal else None,
        }
    return pred


def threshold_sigma(s) -> float:
    """The threshold's sigma at the typical corner, in plate amplitude.

    Every device's V_T error is taken to Z as a current: a pair's through its g_m, a follower's and
    a bleed's through the level it moves at the pair's gate, a mirror's through its own g_m at the
    current it carries, and the chain that sets v_thr (XMNB, XMNPB, XMPB, XMPVB, XRTP, XRTN) through
    the replicas' gates. The errors add in power, and the carrier turns them into amplitude at
    2 sum g_m,pair d(step)/dA, each pair on its own half's step.
    """
    n0 = s.nominal
    ut, data = s.ut[n0], s.data[n0]
    i_u = s.i_t / 2
    ic_pair = s.tgt["pair_ic"]

    def sigma_vt(name):
        d = s.dev[name]
        return A_VT[d["kind"]] / math.sqrt(d["w"] * d["l"] * d["m"])

    def gm_per_a(name, current):
        """g_m / I of the device at the current it carries."""
        d = s.dev[name]
        kind = data[d["kind"]]
        return eq.gm_ekv(1.0, kind["n"], ut, eq.inversion_coefficient(current, kind["i_spec_sq"], d["w"] * d["m"] / d["l"]))

    gm = {"pfet": i_u * eq.gm_ekv(1.0, data["pfet"]["n"], ut, ic_pair),
          "nfet": i_u * eq.gm_ekv(1.0, data["nfet"]["n"], ut, ic_pair)}
    # pair A (pMOS) reads DETP and REFP from the nMOS followers, pair B (nMOS) DETN and REFN
    pair_of = {"nfet": "pfet", "pfet": "nfet"}
    errors = []
    for name in ("XMCA1", "XMCA2", "XMCB1", "XMCB2"):
        errors.append(2 * gm[s.dev[name]["kind"]] * sigma_vt(name))
    for name in ("XMDN", "XMRN", "XMDP", "XMRP"):
        kind = s.dev[name]["kind"]
        errors.append(2 * gm[pair_of[kind]] * sigma_vt(name) * data[kind]["n_s"] / data[kind]["n_sb"])
    for name in ("XMBN", "XMRBN", "XMBP", "XMRBP"):
        kind = s.dev[name]["kind"]
        current = s.mirrors[name][1]
        errors.append(2 * gm[pair_of[kind]] * data[kind]["n_s"] * ut * sigma_vt(name) * gm_per_a(name, current))
    # Z's mirrors: the diodes XMCN1 and XMCP1 carry two branches into 1:2 outputs; XMCN3 and XMCP3
    # one, re-mirrored 1:1 into the other side's diode and from there 1:2
    for diode, output in (("XMCN1", "XMCN2"), ("XMCP1", "XMCP2")):
        for name in (diode, output):
            errors.append(4 * i_u * gm_per_a(diode, 2 * i_u) * sigma_vt(name))
    for diode, output in (("XMCN3", "XMCN5"), ("XMCP3", "XMCP5")):
        for name in (diode, output):
            errors.append(2 * i_u * gm_per_a(diode, i_u) * sigma_vt(name))
    # v_thr = I_vb R_TP: the chain's current error moves both replicas' gates alike; each tap its own
    chain = math.sqrt(sum((sigma_vt(name) * gm_per_a(name, current)) ** 2
                          for name, current in (("XMNB", s.i_ref), ("XMNPB", s.i_ref), ("XMPB", s.i_ref),
                                                ("XMPVB", s.i_vb))))
    follow = {kind: data[kind]["n_s"] / data[kind]["n"] for kind in ("nfet", "pfet")}
    errors.append(2 * s.v_thr * chain * (gm["pfet"] * follow["nfet"] + gm["nfet"] * follow["pfet"]))
    for name, kind in (("XRTP", "nfet"), ("XRTN", "pfet")):
        d = s.dev[name]
        body = data["xhigh_po"]["ohm_per_um"] * d["l"]
        share = body / s.res_value(n0, d["l"])
        sigma_r = XHIGH_MISMATCH / math.sqrt(d["w"] * d["l"]) * share
        errors.append(2 * gm[pair_of[kind]] * s.v_thr * sigma_r * follow[kind])

    a = s.thr[n0]
    da = 1e-4
    slope = 0.0
    for (g, gs), pair in zip(s.sides[n0], ("pfet", "nfet")):
        step = (eq.detector_step(a + da, g, gs, ut) - eq.detector_step(a - da, g, gs, ut)) / (2 * da)
        slope += 2 * gm[pair] * step
    return math.sqrt(sum(e * e for e in errors)) / slope


def size(design: dict, limits: dict, sources=("designs/scrfi_rx.toml", "signoff/scrfi_rx.limits.toml"),
         devices: dict | None = None) -> dict:
    """Size every device, predict every figure at every corner and hold the predictions to their
    limits (`checks`). Raises SizingError where no sizing exists."""
    if devices is None:
        devices = load_devices([c["name"] for c in conditions(limits)["corners"]])
    s = _Sizing(design, limits, devices)
    _threshold(s)
    _reference(s)
    _comparator(s)
    _detector(s)
    _bias(s)
    _delays(s)
    for name, (kind, w, l, m, why) in RULES.items():
        s.dev[name] = {"kind": kind, "w": w, "l": l, "m": m, "why": why}
    _mirrors(s)
    pred = _predictions(s)
    pred_hot = _predictions(s, at_temperature=True)

    # the drive the benches need on the extracted block: the plate also carries RX's wiring
    load = plate_load(s)
    c_in = load["total"]
    sizing = {
        "cell": CELL,
        "generated": f"Generated by cuasize size from {' and '.join(map(str, sources))} and "
                     f"cuasize/data/devices.json; do not edit.",
        "inputs": dict(s.inp),
        "targets": dict(s.tgt),
        "benches": dict(design["benches"]),
        "conditions": {"fcar": s.fcar, "rate": s.rate, "vdd": s.vdd, "vpk": s.vpk, "vpk_max": s.vpk_max, "v_thr": s.v_thr,
                       "i_b": s.i_b, "i_tail": s.i_t, "vb": s.vb, "c_h": s.c_h, "c_eff_n": s.c_eff["n"],
                       "c_eff_p": s.c_eff["p"], "c_plate_in": load["gates"], "c_rb_in": load["bias_resistor"],
                       "c_in": c_in, "plate_gain": eq.plate_amplitude(1.0, s.c_c, s.c_p + c_in), "l_mirror": s.l_m,
                       "a_tx": eq.drive_amplitude(s.vpk, s.c_c, s.c_p + c_in),
                       "a_tx_max": eq.drive_amplitude(s.vpk_max, s.c_c, s.c_p + c_in),
                       "a_rail": s.vdd / 2},
        "devices": dict(sorted(s.dev.items())),
        "predictions": pred,
        "predictions_at_temperature": pred_hot,
        "limits": [{"name": r["name"], "figure": r["figure"], "max": r.get("max"), "min": r.get("min"),
                    "stretch": bool(r.get("stretch", False))} for r in limits["spec"]],
    }
    sizing["checks"] = checks(pred, sizing["conditions"], limits, pred_hot)
    sizing["drive"] = {"gain": eq.drive_amplitude(1.0, s.c_c, s.c_p + c_in), "aims": plate_aims(limits)}
    return sizing


def plate_aims(limits: dict) -> list[list[float]]:
    """The plate amplitude that the benches' calibration aims at, as a share of vpk, for each
    amplitude that a plate row bounds: a row with a max is approached from below (0.99), one
    with a min from above (1.01), so that the stimulus keeps the row's claim true."""
    aims = []
    for row in limits["spec"]:
        vpk = (row.get("at") or {}).get("vpk")
        if row["figure"] != "decode.plate_mv" or vpk is None:
            continue
        if ("max" in row) == ("min" in row):
            raise SizingError(f"spec {row['name']}: a plate row needs exactly one of max and min")
        aims.append([float(vpk), PLATE_AIM if "max" in row else 2 - PLATE_AIM])
    return aims


NB_GATES = ("XMNB", "XMNPB", "XMBN", "XMRBN", "XMCTB")
PB_GATES = ("XMPB", "XMPVB", "XMBP", "XMRBP", "XMCTA", "XMDL", "XMDL2")


def gate_area(dev: dict, names: tuple[str, ...]) -> float:
    """The summed gate area W L m of the named devices, um2."""
    return sum(dev[n]["w"] * dev[n]["l"] * dev[n]["m"] for n in names)


def drawn_length(length: float) -> tuple[float, int, float]:
    """(extracted length, legs, leg) of one xhigh_po 0.35 device of about this length: a straight
    resistor up to RES_LEG, else a serpentine of the fewest even legs of at most RES_LEG, each leg
    on the grid and the turns counted as Magic extracts them."""
    if length <= RES_LEG:
        leg = _r(length, 0.01)
        return leg, 1, leg
    legs = 2
    while (length - SNAKE_BASE_UM - SNAKE_LEG_UM * legs) / legs > RES_LEG:
        legs += 2
    leg = _r((length - SNAKE_BASE_UM - SNAKE_LEG_UM * legs) / legs, 0.01)
    return _r(legs * leg + SNAKE_BASE_UM + SNAKE_LEG_UM * legs, 0.01), legs, leg


def resistor_length(r: float, xhigh: dict) -> tuple[float, int, float]:
    """The drawing of xhigh_po 0.35 that gives r: one device, whose heads add head_ohm."""
    return drawn_length((r - xhigh["head_ohm"]) / xhigh["ohm_per_um"])


def mim_cap(name: str, c: float, mim: dict, why: str, length: float | None = None) -> dict:
    """A MIM of capacitance c, (w + dw)(l + dw) f_per_um2 = c: square, or of the given length (its
    height in the layout's capacitor row). A side under the kit's least is refused, since a larger
    capacitor would change what it was sized for."""
    area = c / mim["f_per_um2"]
    if length is None:
        w = l = _r(math.sqrt(area) - mim["dw_um"], 0.05)
    else:
        l = _r(length, 0.05)
        w = _r(area / (l + mim["dw_um"]) - mim["dw_um"], 0.05)
    if min(w, l) < MIM_MIN:
        raise SizingError(f"impossible target: {name} would be {c * 1e15:.3g} fF, a side of {min(w, l):g} um under "
                          f"the kit's least MIM side of {MIM_MIN:g} um ({why})")
    return {"kind": "cap", "w": w, "l": l, "m": 1, "why": why}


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


# stretch rows whose checks are left out when the limits file lacks them
OPTIONAL_ROWS = ("threshold_corners", "decode_100mv", "startup_300ns", "i_active_50ua")


def scaled(value, factor):
    return None if value is None else value * factor


def checks(pred: dict, cond: dict, limits: dict, pred_hot: dict | None = None) -> list[dict]:
    """Each prediction at the corner where it is worst, held to the bound of the row it serves.
    A binding check that misses stops the sizing; a stretch one is only marked. With pred_hot, the
    predictions with the resistors at temperature, every figure per corner is checked again from
    it, marked beside the first but not binding."""
    rows = {r["name"]: r for r in limits["spec"]}
    nominal = next(c for c, p in pred.items() if p["thr_sigma_v"] is not None)
    ui = 1 / cond["rate"]

    def bound(name, key="max"):
        # a stretch row the file lacks leaves its check out; a binding one stops the sizing
        row = rows.get(name)
        if row is not None and key == "vpk" and isinstance((row.get("at") or {}).get("vpk"), (int, float)):
            return float(row["at"]["vpk"])
        if row is not None and key in row:
            return float(row[key])
        if row is None and name in OPTIONAL_ROWS:
            return None
        raise SizingError(f"the limits file has no spec row {name} with a {key}")

    def overdrive(p):
        return p["step_n_v"] + p["step_p_v"] - p["offset_n_v"] - p["offset_p_v"]

    # label, figure at a corner, pick, bound, display scale and unit, row served, binding, what to change
    table = [
        ("coupler corner f_hp", lambda p: p["f_hp_hz"], "max", cond["fcar"] / 10, 1e-6, "MHz",
         "decode_200mv: f_hp <= fcar / 10", True, "raise targets.f_hp_margin (a longer XRB)"),
        ("threshold + 3 sigma at " + nominal, None, "max", bound("threshold_mc") * 1e-3, 1e3, "mV",
         "threshold_mc", True, "lower targets.thr_share or targets.sigma_vt_mv"),
        ("threshold A_thr", lambda p: p["thr_v"], "max", scaled(bound("threshold_corners"), 1e-3), 1e3, "mV",
         "threshold_corners (stretch)", False, "lower targets.thr_share"),
        ("threshold A_thr", lambda p: p["thr_v"], "max", bound("decode_100mv", "vpk"), 1e3, "mV",
         "decode_100mv (stretch): below its plate amplitude", False, "lower targets.thr_share"),
        ("overdrive at vpk, summed halves", overdrive, "min", 0.0, 1e3, "mV", "decode_200mv: above 0", True,
         "lower targets.thr_share"),
        ("WAKE's rise delay at vpk", lambda p: p["t_rise_vpk_s"], "max", None, 1e9, "ns",
         "no bound: with the fall, it sets dcd", False, ""),
        ("WAKE's fall delay at vpk", lambda p: p["t_fall_vpk_s"], "max", None, 1e9, "ns",
         "no bound: with the rise, it sets dcd", False, ""),
        ("duty-cycle distortion at vpk", lambda p: p["dcd_vpk"], "max", bound("dcd") / 100, 100, "%",
         "dcd", True, "lower targets.t_comp_ns (larger tails) or targets.c_h_fF"),
        ("WAKE's rise delay at vpk_max", lambda p: p["t_rise_vpk_max_s"], "max", None, 1e9, "ns",
         "no bound: with the fall, it sets dcd_max", False, ""),
        ("WAKE's fall delay at vpk_max", lambda p: p["t_fall_vpk_max_s"], "max", ui / 2, 1e9, "ns",
         "decode_max: a single zero within half a bit", True, "lower targets.c_h_fF or targets.t_comp_ns"),
        ("duty-cycle distortion at vpk_max", lambda p: p["dcd_vpk_max"], "max", bound("dcd_max") / 100, 100, "%",
         "dcd_max", True, "lower targets.t_comp_ns (larger tails) or targets.v_clamp_mv"),
        ("attack time constant tau_a", lambda p: p["tau_a_s"], "max", TAU_A_SHARE * ui, 1e9, "ns",
         f"decode_200mv: under {TAU_A_SHARE:g} UI", True, "lower targets.c_h_fF"),
        ("ripple at fcar", lambda p: p["ripple_v"], "max", None, 1e3, "mV",
         "no bound: the comparator's band filters it", False, ""),
        ("start-up t_su", lambda p: p["t_su_s"], "max", bound("startup") * 1e-9, 1e9, "ns", "startup", True,
         "lower targets.delay_margin or raise targets.i_delay_uA"),
        ("start-up t_su", lambda p: p["t_su_s"], "max", scaled(bound("startup_300ns"), 1e-9), 1e9, "ns",
         "startup_300ns (stretch)", False, "lower targets.delay_margin"),
        ("supply current I_VDD", lambda p: p["i_vdd_a"], "max", bound("i_active") * 1e-6, 1e6, "uA", "i_active",
         True, "lower inputs.i_ref_uA or raise targets.t_comp_ns"),
        ("supply current I_VDD", lambda p: p["i_vdd_a"], "max", scaled(bound("i_active_50ua"), 1e-6), 1e6, "uA",
         "i_active_50ua (stretch)", False, "lower inputs.i_ref_uA"),
        ("comparator band", lambda p: p["f_comp_hz"], "min", cond["rate"], 1e-6, "MHz",
         "decode_200mv: above the rate", True, "lower targets.t_comp_ns"),
        ("followers' transit frequency", lambda p: p["f_t_follower_hz"], "min", cond["fcar"] * F_T_MARGIN, 1e-6,
         "MHz", "decode_200mv: above the carrier", True,
         "lower params.fcar or raise targets.sigma_vt_mv (smaller followers)"),
    ]
    out = []
    for label, get, pick, limit, scale, unit, serves, binding, hint in table:
        if limit is None and serves.split()[0] in OPTIONAL_ROWS:
            continue
        sets = [("ngspice", pred, binding)]
        if pred_hot is not None and get is not None:
            sets.append(("at temperature", pred_hot, False))
        for resistors, figures, hold in sets:
            if get is None:
                p = figures[nominal]
                corner, value = nominal, p["thr_v"] + 3 * p["thr_sigma_v"]
            else:
                try:
                    corner, value = eq.worst({c: get(p) for c, p in figures.items()}, largest=pick == "max")
                except ValueError as e:
                    raise SizingError(f"{label} ({resistors}): {e}") from None
            ok = limit is None or (value <= limit if pick == "max" else value > limit)
            out.append({"label": label, "corner": corner, "value": value * scale, "unit": unit,
                        "bound": None if limit is None else limit * scale, "sense": pick, "serves": serves,
                        "binding": hold, "ok": ok, "hint": hint, "resistors": resistors})
    return out


def misses(sizing: dict) -> list[dict]:
    """The binding checks that miss."""
    return [c for c in sizing["checks"] if c["binding"] and not c["ok"]]


def prediction_table(sizing: dict) -> list[str]:
    """One line a prediction, at the corner where it is worst, beside the bound it is held to: first
    with the resistors as ngspice simulates them (27 C), then with them at the corner's temperature."""
    cond = sizing["conditions"]
    lines = [f"{'prediction':34} {'R 27 C':>9} {'corner':8} {'R at T':>9} {'corner':8} {'bound':>11} {'unit':4} "
             f"{'':7} serves"]
    hot = {(c["label"], c["serves"]): c for c in sizing["checks"] if c.get("resistors") == "at temperature"}
    for c in sizing["checks"]:
        if c.get("resistors") == "at temperature":
            continue
        twin = hot.get((c["label"], c["serves"]))
        if c["bound"] is None:
            bound, mark = "-", ""
        else:
            bound = f"{'<=' if c['sense'] == 'max' else '>'} {c['bound']:.4g}"
            mark = "ok" if c["ok"] else ("MISS" if c["binding"] else "miss")
            if twin is not None and not twin["ok"]:
                mark = "miss T" if c["ok"] else mark + "+T"
        other = f"{twin['value']:9.4g} {twin['corner']:8}" if twin else f"{'':9} {'':8}"
        lines.append(f"{c['label']:34} {c['value']:9.4g} {c['corner']:8} {other} {bound:>11} {c['unit']:4} {mark:7} "
                     f"{c['serves']}")
    gain = cond["plate_gain"]
    lines.append(f"plate load: the receiver's {cond['c_in'] * 1e15:.1f} fF on RX (followers' gates "
                 f"{cond['c_plate_in'] * 1e15:.1f} fF, XRB {cond['c_rb_in'] * 1e15:.2f} fF, the pairs none, RX's "
                 f"wiring {sizing['targets']['c_rx_wire_fF']:g} fF) and C_P {sizing['inputs']['c_p_fF']:g} fF "
                 f"behind C_C {sizing['inputs']['c_c_fF']:g} fF: plate gain {gain:.4f}")
    for label, key in (("vpk", "a_tx"), ("vpk_max", "a_tx_max")):
        lines.append(f"drive for {label} = {cond[label]:g} V at the plate: "
                     f"{cond[key]:.3g} V peak through C_C (a rail-to-rail driver gives {cond['a_rail']:.3g} V)")
    lines.append(f"threshold v_thr = {cond['v_thr'] * 1e3:.1f} mV a half, I_b = {cond['i_b'] * 1e6:.3g} uA, tails "
                 f"{cond['i_tail'] * 1e6:.3g} uA, VB = {cond['vb']:.3g} V, mirrors at L = {cond['l_mirror']:g} um")
    return lines
