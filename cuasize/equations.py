"""The equation layer (architecture section 4): pure functions in SI units.

Every function takes plain numbers and returns a number; none reads a file or runs a
simulator. The device parameters they take (n, n_s, I_spec, V_th, C_ox) come from
cuasize/data/devices.json through cuasize/sizing.py.

The followers obey, in weak inversion, I = I_s exp((V_G - V_T0 - m V_S) / (n U_T)) with the
bulk at 0: n is the gate's slope factor and n_s = n / m the source's. A carrier A cos(wt) on
the gate at a fixed mean current I_b lifts the source by n_s U_T ln I0(A / (n U_T)); a current
k times smaller lowers it by n_s U_T ln k. With n_s = n = m (no interface charge) these are the
architecture's U_T ln I0(A / (n U_T)) and U_T ln k.
"""

import math

K_Q = 1.380649e-23 / 1.602176634e-19  # Boltzmann constant over the elementary charge, V/K
EKV_V_IC1 = 2 * math.log(math.e - 1)   # normalised overdrive at inversion coefficient 1


def thermal_voltage(temp_c: float) -> float:
    """U_T = k T / q at temp_c degrees Celsius."""
    return K_Q * (temp_c + 273.15)


# -- coupler ----------------------------------------------------------------------------------
def coupler_corner(r_b: float, c_c: float, c_p: float) -> float:
    """f_hp = 1 / (2 pi R_B (C_C + C_P)): the high-pass corner of the plate."""
    if min(r_b, c_c + c_p) <= 0:
        raise ValueError("R_B and C_C + C_P must be positive")
    return 1.0 / (2 * math.pi * r_b * (c_c + c_p))


def plate_amplitude(a_tx: float, c_c: float, c_p: float) -> float:
    """A_plate = A_tx C_C / (C_C + C_P): the capacitive divider of the coupler."""
    return a_tx * c_c / (c_c + c_p)


def drive_amplitude(a_plate: float, c_c: float, c_p: float) -> float:
    """The transmit amplitude that puts a_plate on the receive plate (the divider's inverse)."""
    return a_plate * (c_c + c_p) / c_c


def plate_offset(delta_i_b: float, r_b: float) -> float:
    """Delta V_RX = Delta I_b R_B: the plate's shift from an unbalanced bleed (0 for followers)."""
    return delta_i_b * r_b


def gate_capacitance(c_per_um2: float, w: float, l: float, c_overlap_per_um: float) -> float:
    """C_G = C' W L + 2 C_ov W: a gate's area capacitance and its overlaps to source and drain,
    with W the whole drawn width (fingers times finger width) in um."""
    return c_per_um2 * w * l + 2 * c_overlap_per_um * w


def resistor_plate_capacitance(c_per_um2: float, w_eff: float, length: float, devices: int,
                               head_um: float) -> float:
    """C_RB = C' W_eff (L + devices l_head) / 3: the share of the bias resistor's poly-to-substrate
    capacitance that the plate sees. The carrier falls linearly along R_B to VB, which its capacitor
    holds, so a piece at the share x of the length from RX counts (1 - x)^2, a third on average."""
    return c_per_um2 * w_eff * (length + devices * head_um) / 3


# -- resistors ----------------------------------------------------------------------------------
# the kit's resbody model card of sky130_fd_pr__res_xhigh_po, and its sheet at the res corners
XHIGH_TNOM_C = 25.0
XHIGH_TC2 = 2.7e-6
XHIGH_SHEET_OHM = {"typ": 2000.0, "low": 1700.0, "high": 2300.0}


def xhigh_tc1(sheet_ohm: float) -> float:
    """tc1 = -1.47e-3 - 5e-7 rs per kelvin, rs the sheet resistance in ohm per square."""
    return -1.47e-3 - 5e-7 * sheet_ohm


def xhigh_factor(temp_c: float, sheet_ohm: float) -> float:
    """R(T) / R = 1 + tc1 (T - 25) + tc2 (T - 25)^2: the xhigh_po body at temp_c against the value
    that ngspice simulates at every temperature."""
    dt = temp_c - XHIGH_TNOM_C
    return 1 + xhigh_tc1(sheet_ohm) * dt + XHIGH_TC2 * dt * dt


# -- detector ---------------------------------------------------------------------------------
def ln_i0(x: float) -> float:
    """ln I0(x) of the modified Bessel function, by its series (x < 30) or its asymptote."""
    x = abs(x)
    if x < 30:
        term, total, k = 1.0, 1.0, 0
        while term > 1e-17 * total:
            k += 1
            term *= (x / 2) ** 2 / (k * k)
            total += term
        return math.log(total)
    return x - 0.5 * math.log(2 * math.pi * x) + math.log1p(1 / (8 * x) + 9 / (128 * x * x))


def detector_step(a: float, n: float, n_s: float, u_t: float) -> float:
    """Delta V(A) = n_s U_T ln I0(A / (n U_T)): how far a follower's output moves on a carrier
    of peak A at its gate, at a fixed mean bleed current (weak inversion)."""
    return n_s * u_t * ln_i0(a / (n * u_t))


def replica_offset(k: float, n_s: float, u_t: float) -> float:
    """n_s U_T ln k: how far a follower at I_b / k sits from its twin at I_b (the threshold)."""
    if k <= 0:
        raise ValueError("the bleed ratio k must be positive")
    return n_s * u_t * math.log(k)


def threshold_amplitude(k: float, sides: list[tuple[float, float]], u_t: float) -> float:
    """The plate amplitude A at which the summed steps of the detector's halves equal their summed
    replica offsets: sum n_s U_T ln I0(A / (n U_T)) = sum n_s U_T ln k over sides [(n, n_s), ...]."""
    return amplitude_for_step(sum(replica_offset(k, ns, u_t) for _, ns in sides), sides, u_t)


def amplitude_for_step(target: float, sides: list[tuple[float, float]], u_t: float) -> float:
    """The plate amplitude A whose summed detector steps over sides [(n, n_s), ...] equal target."""
    def excess(a):
        return sum(detector_step(a, n, ns, u_t) for n, ns in sides) - target

    lo, hi = 0.0, 1.0
    if excess(hi) < 0:
        raise ValueError(f"no amplitude below 1 V gives a summed step of {target * 1e3:.1f} mV")
    for _ in range(200):  # bisection to well under a microvolt
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if excess(mid) < 0 else (lo, mid)
    return (lo + hi) / 2


def bleed_ratio(a_thr: float, n: float, u_t: float) -> float:
    """k = I0(A_thr / (n U_T)): the replica's bleed ratio that puts the threshold at a_thr."""
    return math.exp(ln_i0(a_thr / (n * u_t)))


def attack_tau(c_h: float, i_b: float, n_s: float, u_t: float, ic: float = 0.0) -> float:
    """tau_a = C_H / g_m with the follower's mean source conductance g_m = I_b / (n_s U_T), lowered
    by the EKV factor 0.5 + sqrt(0.25 + IC) as it leaves weak inversion: how fast the hold
    capacitor settles towards its carrier-on level once close to it."""
    return c_h * n_s * u_t * (0.5 + math.sqrt(0.25 + ic)) / i_b


def decay_slew(i_b: float, c_h: float) -> float:
    """I_b / C_H in V/s: how fast the hold capacitor falls once the carrier stops."""
    return i_b / c_h


def ripple(i_b: float, c_h: float, fcar: float, a: float | None = None, n: float = 1.0,
           u_t: float = 0.0) -> float:
    """I_b T_c / C_H: the droop between the carrier's peaks. Given the carrier's peak a (and the
    follower's n and U_T), the droop lasts only while the follower is off: it conducts over the
    part of each period where the carrier lies within n U_T of its peak, the phase
    arccos(1 - n U_T / a) either side of it, which the droop loses."""
    droop = i_b / (c_h * fcar)
    if a is None:
        return droop
    theta = math.acos(max(-1.0, 1.0 - n * u_t / a))
    return droop * (1.0 - theta / math.pi)


def rise_delay(step: float, offset: float, tau_a: float) -> float:
    """Time for a half's output to cross its offset after the carrier starts, settling with tau_a
    towards step: tau_a ln(step / (step - offset)); infinite when the step never reaches it."""
    if step <= offset:
        return math.inf
    return tau_a * math.log(step / (step - offset))


def fall_delay(step: float, offset: float, slew: float) -> float:
    """Time for a half's output to fall from step to its offset after the carrier stops, at the
    bleed's slew alone (the follower off): the large-signal limit of decay_time."""
    return max(step - offset, 0.0) / slew


def decay_time(v1: float, v2: float, i_b: float, c: float, n_s: float, u_t: float) -> float:
    """Time for a follower's output to fall from v1 to v2 above its rest once the carrier stops.
    The bleed pulls C down at I_b while the follower, as the output nears rest, gives back
    I_b exp(-v / (n_s U_T)): C dv/dt = I_b (exp(-v / a) - 1), a = n_s U_T, whose solution gives
    t = (C a / I_b) ln((exp(v1 / a) - 1) / (exp(v2 / a) - 1)); far above rest it is the slew C (v1 - v2) / I_b."""
    if not v1 >= v2 > 0:
        raise ValueError("decay_time needs v1 >= v2 > 0")
    a = n_s * u_t
    # ln(exp(x) - 1) without overflow: x + ln(1 - exp(-x))
    def lnexpm1(x):
        return x + math.log(-math.expm1(-x))
    return c * a / i_b * (lnexpm1(v1 / a) - lnexpm1(v2 / a))


def dcd(t_rise: float, t_fall: float, ui: float) -> float:
    """Duty-cycle distortion |t_rise - t_fall| / UI, as a fraction."""
    return abs(t_rise - t_fall) / ui


def held_level(step: float, clamp: float, ripple_v: float) -> float:
    """V_held = min(Delta V, V_clamp) - ripple / 2: a half's mean level over the carrier. The follower
    lifts its source to the step (no further than the drain clamp) at each peak of the carrier, and
    the bleed pulls it down by the ripple until the next one."""
    return min(step, clamp) - ripple_v / 2


def approach_tau(tau_a: float, step: float, clamp: float) -> float:
    """tau = tau_a min(Delta V, V_clamp) / Delta V: a half heads for its step at the attack's rate
    Delta V / tau_a, so a clamped half settles sooner by the share of the step that it reaches."""
    return tau_a * min(step, clamp) / step


def attack_level(t: float, level: float, tau: float) -> float:
    """V(t) = V_held (1 - exp(-t / tau)) for t > 0, from the half's first carrier peak."""
    return level * -math.expm1(-t / tau) if t > 0 else 0.0


def attack_integral(t: float, level: float, tau: float) -> float:
    """The integral of attack_level from 0 to t: V_held (t - tau (1 - exp(-t / tau)))."""
    return level * (t + tau * math.expm1(-t / tau)) if t > 0 else 0.0


def decay_level(v1: float, t: float, i_b: float, c: float, n_s: float, u_t: float) -> float:
    """V(t) = a ln(1 + (exp(v1 / a) - 1) exp(-t / tau)), a = n_s U_T, tau = C a / I_b: the solution
    of decay_time's C dv/dt = I_b (exp(-v / a) - 1) from v1 at t = 0."""
    a = n_s * u_t
    return a * math.log1p(math.expm1(v1 / a) * math.exp(-t / (c * a / i_b)))


def decay_integral(v1: float, t: float, i_b: float, c: float, n_s: float, u_t: float) -> float:
    """The integral of decay_level from 0 to t: a tau (Li2(-B exp(-t / tau)) - Li2(-B)),
    B = exp(v1 / a) - 1, since d/dx Li2(-B exp(-x)) = ln(1 + B exp(-x))."""
    a = n_s * u_t
    tau = c * a / i_b
    b = math.expm1(v1 / a)
    return a * tau * (dilog(-b * math.exp(-t / tau)) - dilog(-b))


def dilog(z: float) -> float:
    """The real dilogarithm Li2(z) = sum z^k / k^2 for z <= 1/2, by Li2(z) = -Li2(z / (z - 1))
    - ln^2(1 - z) / 2 on [-1, 0) and Li2(z) = -pi^2 / 6 - ln^2(-z) / 2 - Li2(1 / z) below -1."""
    if z > 0.5:
        raise ValueError(f"dilog takes z <= 1/2, got {z}")
    if z < -1:
        return -math.pi ** 2 / 6 - 0.5 * math.log(-z) ** 2 - dilog(1 / z)
    if z < 0:
        return -dilog(z / (z - 1)) - 0.5 * math.log1p(-z) ** 2
    total, power, k = 0.0, z, 1
    while abs(power) > 1e-17 * k * k:
        total += power / (k * k)
        k += 1
        power *= z
    return total


# -- devices ------------------------------------------------------------------------------------
def inversion_coefficient(i_d: float, i_spec_sq: float, w_over_l: float) -> float:
    """IC = I_D / (I_spec_sq W / L)."""
    return i_d / (i_spec_sq * w_over_l)


def gm_ekv(i_d: float, n: float, u_t: float, ic: float) -> float:
    """g_m = I_D / (n U_T (0.5 + sqrt(0.25 + IC))): the EKV interpolation from weak to strong."""
    return i_d / (n * u_t * (0.5 + math.sqrt(0.25 + ic)))


def vgs_ekv(ic: float, vth: float, n: float, u_t: float) -> float:
    """V_GS at inversion coefficient ic, with vth the V_GS at IC = 1:
    IC = ln^2(1 + exp(v / 2)), v = (V_GS - V_T0) / (n U_T)."""
    v = 2 * math.log(math.expm1(math.sqrt(ic)))
    return vth + n * u_t * (v - EKV_V_IC1)


def drain_current_ekv(vgs: float, vth: float, n: float, u_t: float, i_spec: float) -> float:
    """I_D = I_spec IC, IC = ln^2(1 + exp(v / 2)), v = (V_GS - vth) / (n U_T) + v(IC = 1): vgs_ekv
    turned round, in saturation; i_spec is the device's I_spec_sq W / L."""
    v = (vgs - vth) / (n * u_t) + EKV_V_IC1
    return i_spec * math.log1p(math.exp(v / 2)) ** 2


def saturation_voltage(ic: float, u_t: float) -> float:
    """V_DSsat = 2 U_T sqrt(IC + 1/4) + 3 U_T: how close to its rail a saturated mirror output can pull."""
    return 2 * u_t * math.sqrt(ic + 0.25) + 3 * u_t


# -- comparator ---------------------------------------------------------------------------------
def comparator_gm(f_bw: float, c_l: float) -> float:
    """g_m >= 2 pi f_bw C_L: the transconductance that puts the comparator's band at f_bw."""
    return 2 * math.pi * f_bw * c_l


def slew_time(c: float, v: float, i: float) -> float:
    """C V / I: how long current i takes to move capacitance c through v."""
    return c * v / i


def pair_current(v_in: float, g_m: float, i_tail: float) -> float:
    """Delta I = g_m v_in, no more than the tail either way: what a pair's input unbalances it by."""
    return max(-i_tail, min(i_tail, g_m * v_in))


def wake_rise(halves: list[tuple[float, float, float, float, float]], ratio: float, c_z: float,
              swing: float) -> tuple[float, float, float]:
    """(t_thr, t_trip, I_Z) after the carrier starts: when the comparator's net current turns, when
    Z has risen through swing to the inverter's trip, and the current it rises on there.

    Each half (start, V_held, tau, V_off, g_m) heads for V_held as attack_level from its first peak
    at start and drives its pair with v = V - V_off. Z is pinned at its low rail until
    I_Z = ratio sum g_m (V - V_off) turns positive at t_thr, then C_Z swing = integral of I_Z from
    t_thr to t_trip."""
    def current(t):
        return ratio * sum(g * (attack_level(t - t0, v, tau) - off) for t0, v, tau, off, g in halves)

    def charge(t, t_from):
        return ratio * sum(g * (attack_integral(t - t0, v, tau) - attack_integral(t_from - t0, v, tau)
                                - off * (t - t_from)) for t0, v, tau, off, g in halves)

    if ratio * sum(g * (v - off) for _, v, _, off, g in halves) <= 0:
        return math.inf, math.inf, 0.0
    t_thr = _first(lambda t: current(t) > 0, max(t0 + tau for t0, _, tau, _, _ in halves))
    t_trip = _first(lambda t: charge(t, t_thr) >= c_z * swing, t_thr + 1e-9, t_thr)
    return t_thr, t_trip, current(t_trip)


def wake_fall(halves: list[tuple[float, float, float, float, float, float, float, float]], ratio: float,
              c_z: float, swing: float) -> tuple[float, float, float]:
    """(t_thr, t_trip, I_Z) after the carrier stops, as wake_rise with Z falling from its high rail.

    Each half (since, V_peak, I_b, C, n_s, U_T, V_off, g_m) decays as decay_level from V_peak at
    its last carrier peak, since before the stop; I_Z = ratio sum g_m (V_off - V) pulls Z down from
    t_thr, and C_Z swing = integral of I_Z from t_thr to t_trip."""
    def level(h, t):
        since, peak, i_b, c, n_s, u_t, _, _ = h
        return decay_level(peak, since + t, i_b, c, n_s, u_t)

    def area(h, t):
        since, peak, i_b, c, n_s, u_t, _, _ = h
        return decay_integral(peak, since + t, i_b, c, n_s, u_t)

    def current(t):
        return ratio * sum(h[7] * (h[6] - level(h, t)) for h in halves)

    def charge(t, t_from):
        return ratio * sum(h[7] * (h[6] * (t - t_from) - area(h, t) + area(h, t_from)) for h in halves)

    if ratio * sum(h[7] * h[6] for h in halves) <= 0:
        return math.inf, math.inf, 0.0
    t_thr = 0.0 if current(0.0) > 0 else _first(lambda t: current(t) > 0, 1e-9)
    t_trip = _first(lambda t: charge(t, t_thr) >= c_z * swing, t_thr + 1e-9, t_thr)
    return t_thr, t_trip, current(t_trip)


def _first(done, t_hi: float, t_lo: float = 0.0) -> float:
    """The earliest t after t_lo at which done(t) holds, for done false before it and true after:
    the bracket grows to thrice its width until done holds at its end (at most 40 times), then
    bisection."""
    for _ in range(40):
        if done(t_hi):
            break
        t_lo, t_hi = t_hi, t_hi + 2 * (t_hi - t_lo)
    else:
        return math.inf
    for _ in range(60):
        mid = (t_lo + t_hi) / 2
        t_lo, t_hi = (t_lo, mid) if done(mid) else (mid, t_hi)
    return t_hi


def inverter_trip(vdd: float, nmos: tuple[float, float, float], pmos: tuple[float, float, float],
                  u_t: float) -> tuple[float, float]:
    """(V_M, I_M): the input at which the nMOS and the pMOS (each (vth, n, I_spec W / L)) carry the
    same current I_M, both in saturation (drain_current_ekv)."""
    (vth_n, n_n, i_n), (vth_p, n_p, i_p) = nmos, pmos

    def excess(v):
        return drain_current_ekv(v, vth_n, n_n, u_t, i_n) - drain_current_ekv(vdd - v, vth_p, n_p, u_t, i_p)

    lo, hi = 0.0, vdd
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if excess(mid) < 0 else (lo, mid)
    v_m = (lo + hi) / 2
    return v_m, drain_current_ekv(v_m, vth_n, n_n, u_t, i_n)


def buffer_delay(c_mid: float, vdd: float, g_trip: float, slope: float, c_out: float, i_out: float) -> float:
    """t_buf = sqrt(2 C_mid (VDD / 2) / (G_M s_Z)) + C_out (VDD / 2) / I_out. Z crosses the first
    inverter's trip at the slope s_Z, so that inverter's net current grows as G_M s_Z t and moves its
    output, of capacitance C_mid, through half the supply; the output inverter then moves C_out
    through half the supply on I_out, its device's current with half the supply on its gate."""
    return math.sqrt(2 * c_mid * (vdd / 2) / (g_trip * slope)) + slew_time(c_out, vdd / 2, i_out)


# -- start-up and supply ------------------------------------------------------------------------
def startup_time(t_ref: float, clamped: list[tuple[float, float, float]], r_b: float, c_c: float,
                 c_p: float, t_comp: float, ui: float) -> float:
    """t_su = t_ref + max over clamped nodes (C V / I) + 5 R_B (C_C + C_P) + t_comp + UI."""
    recovery = max((slew_time(c, v, i) for c, v, i in clamped), default=0.0)
    return t_ref + recovery + 5 * r_b * (c_c + c_p) + t_comp + ui


def supply_current(i_ref: float, branches: list[float], c_l: float, vdd: float, rate: float) -> float:
    """I_VDD = I_ref + sum of branch currents + C_L V_DD rate / 2 (the output's switching)."""
    return i_ref + sum(branches) + c_l * vdd * rate / 2


# -- noise --------------------------------------------------------------------------------------
def trnoise(vn_in: float, fcar: float) -> tuple[float, float]:
    """The trnoise source that stands for the input-referred noise: NA = v_n,in and
    NT = 1 / (10 fcar), fine enough to reach past the carrier."""
    return vn_in, 1.0 / (10 * fcar)


# -- worst cases --------------------------------------------------------------------------------
def worst(values: dict[str, float], *, largest: bool = True) -> tuple[str, float]:
    """The corner and value of the largest (or smallest) figure; ties go to the first corner. A NaN
    raises, since max and min would pass over it anywhere but first."""
    if not values:
        raise ValueError("no corners to choose from")
    garbled = [c for c, v in values.items() if math.isnan(v)]
    if garbled:
        raise ValueError(f"no figure at {', '.join(garbled)} (NaN)")
    pick = max if largest else min
    name = pick(values, key=lambda c: values[c])
    return name, values[name]
