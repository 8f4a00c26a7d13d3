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


# -- comparator ---------------------------------------------------------------------------------
def comparator_gm(f_bw: float, c_l: float) -> float:
    """g_m >= 2 pi f_bw C_L: the transconductance that puts the comparator's band at f_bw."""
    return 2 * math.pi * f_bw * c_l


def slew_time(c: float, v: float, i: float) -> float:
    """C V / I: how long current i takes to move capacitance c through v."""
    return c * v / i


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
    """The corner and value of the largest (or smallest) figure; ties go to the first corner."""
    if not values:
        raise ValueError("no corners to choose from")
    pick = max if largest else min
    name = pick(values, key=lambda c: values[c])
    return name, values[name]
