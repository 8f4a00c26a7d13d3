"""The equation layer against numbers worked out by hand."""

import math

import pytest

from cuasize import equations as eq
from cuasize.design import DesignError, load_limits
from cuasize.sizing import SizingError, conditions

from conftest import ROOT


def test_paper_claim_coupler_corner():
    # "Advanced RF/Baseband Interconnect Schemes for Inter- and Intra-ULSI Communications",
    # section IV: C from 10 to 20 fF with R from 10 to 20 kOhm gives f_hp from 0.40 to 1.59 GHz,
    # 6.3 to 25 times below a 10 GHz carrier; C is split into unequal C_C and C_P, so that the
    # corner is seen to take their sum
    lo = eq.coupler_corner(20e3, 12e-15, 8e-15)
    hi = eq.coupler_corner(10e3, 4e-15, 6e-15)
    assert lo == pytest.approx(0.398e9, rel=2e-3)
    assert hi == pytest.approx(1.592e9, rel=2e-3)
    assert 10e9 / hi == pytest.approx(6.28, rel=2e-3)
    assert 10e9 / lo == pytest.approx(25.1, rel=2e-3)


def test_coupler_corner_needs_positive_values():
    with pytest.raises(ValueError):
        eq.coupler_corner(0.0, 15e-15, 30e-15)


def test_plate_divider_and_its_inverse():
    # 0.6 V through 15 fF onto 15 + 30 fF: a third
    assert eq.plate_amplitude(0.6, 15e-15, 30e-15) == pytest.approx(0.2)
    assert eq.drive_amplitude(0.2, 15e-15, 30e-15) == pytest.approx(0.6)


def test_thermal_voltage():
    # k / q = 8.617333e-5 V/K at 300.15 K and 233.15 K; 273 K for 0 C would read 5e-4 low at 27 C
    assert eq.thermal_voltage(27.0) == pytest.approx(0.0258649, rel=1e-5)
    assert eq.thermal_voltage(-40.0) == pytest.approx(0.0200913, rel=1e-5)


def test_ln_i0_both_branches():
    # I0(1) = 1.26606587775, I0(3) = 4.88079258587 (tables); the asymptote joins the series at 30
    assert eq.ln_i0(1.0) == pytest.approx(math.log(1.26606587775), rel=1e-9)
    assert eq.ln_i0(3.0) == pytest.approx(math.log(4.88079258587), rel=1e-9)
    assert eq.ln_i0(29.999) == pytest.approx(eq.ln_i0(30.0), abs=1e-3)


def test_detector_step_hand_point():
    # the architecture's prototype follower: n = 1.6, n_s = 1, A = 0.2 V at 27 C moved 79 mV
    # by hand: 0.2 V / (1.6 x 25.865 mV) = 4.833, I0(4.833) = 23.47, 25.865 mV x ln 23.47 = 81.62 mV
    ut = eq.thermal_voltage(27.0)
    assert eq.detector_step(0.2, 1.6, 1.0, ut) == pytest.approx(0.08162, rel=1e-3)
    assert eq.detector_step(0.2, 1.6, 1.0, ut) == pytest.approx(0.079, rel=0.05)
    # n = 1 or n U_T in place of U_T misses by about a factor of 2
    assert eq.detector_step(0.2, 1.0, 1.0, ut) > 1.5 * 0.079
    assert eq.detector_step(0.2, 1.6, 1.6, ut) > 1.5 * 0.079


def test_replica_offset_and_threshold_hand_point():
    # at 85 C: 1.5 x 30.8630 mV x ln 5 (1.609438) = 74.508 mV; with 273 K in place of 273.15 K
    # it would be 74.477 mV, with 85 K in place of 358.15 K 17.7 mV
    assert eq.replica_offset(5.0, 1.5, eq.thermal_voltage(85.0)) == pytest.approx(0.0745081, rel=1e-5)
    ut = eq.thermal_voltage(27.0)
    with pytest.raises(ValueError):
        eq.replica_offset(0.0, 1.5, ut)
    # equal halves: the threshold is where I0(A / (n U_T)) = k, and bleed_ratio inverts it
    a = eq.threshold_amplitude(5.0, [(1.6, 1.5), (1.6, 1.5)], ut)
    assert math.exp(eq.ln_i0(a / (1.6 * ut))) == pytest.approx(5.0, rel=1e-6)
    assert eq.bleed_ratio(a, 1.6, ut) == pytest.approx(5.0, rel=1e-6)
    # I0(3.0265) = 5: A = 1.6 x 25.865 mV x 3.0265 = 125.2 mV
    assert a == pytest.approx(0.1252, rel=2e-3)


def test_threshold_out_of_reach():
    with pytest.raises(ValueError):
        eq.threshold_amplitude(1e30, [(1.6, 1.5)], eq.thermal_voltage(27.0))


def test_attack_decay_ripple_hand_points():
    ut = eq.thermal_voltage(27.0)
    # 100 fF, 1 uA, n_s = 1.5: tau = 100f x 1.5 x 25.865 mV / 1 uA = 3.88 ns in weak inversion;
    # at IC = 2 the factor 0.5 + sqrt(0.25 + 2) = 2 doubles it to 7.76 ns
    assert eq.attack_tau(100e-15, 1e-6, 1.5, ut) == pytest.approx(3.880e-9, rel=1e-3)
    assert eq.attack_tau(100e-15, 1e-6, 1.5, ut, 2.0) == pytest.approx(7.759e-9, rel=1e-3)
    assert eq.decay_slew(1e-6, 100e-15) == pytest.approx(1e7)          # 10 mV/ns
    assert eq.ripple(1e-6, 100e-15, 200e6) == pytest.approx(0.05)      # 50 mV
    # a 0.1 V carrier, n = 1.6: the follower conducts for arccos(1 - 41.38 mV / 0.1 V) = 0.9445 rad
    # either side of the peak, so the droop lasts 1 - 0.9445 / pi = 0.6994 of the period: 34.97 mV
    assert eq.ripple(1e-6, 100e-15, 200e6, 0.1, 1.6, ut) == pytest.approx(0.03497, rel=1e-3)
    # rise: tau ln(step / (step - offset)) = 4 ns x ln(100 / 50) = 2.773 ns; fall: 50 mV at 10 mV/ns
    assert eq.rise_delay(0.1, 0.05, 4e-9) == pytest.approx(2.7726e-9, rel=1e-4)
    assert eq.rise_delay(0.05, 0.05, 4e-9) == math.inf
    assert eq.fall_delay(0.1, 0.05, 1e7) == pytest.approx(5e-9)
    assert eq.fall_delay(0.04, 0.05, 1e7) == 0.0
    assert eq.dcd(4e-9, 9e-9, 100e-9) == pytest.approx(0.05)
    assert eq.dcd(9e-9, 4e-9, 100e-9) == pytest.approx(0.05)


def test_decay_time_in_both_regimes():
    ut = eq.thermal_voltage(27.0)
    # near rest the follower gives current back: with a = n_s U_T = 1.5 x 25.865 mV = 38.797 mV,
    # from a ln 3 = 42.623 mV to a ln 2 = 26.892 mV, exp(v / a) - 1 goes from 2 to 1, so
    # t = (100 fF x 38.797 mV / 1 uA) ln 2 = 2.689 ns, where the slew alone would give 1.573 ns
    assert eq.decay_time(0.042623, 0.026892, 1e-6, 100e-15, 1.5, ut) == pytest.approx(2.689e-9, rel=1e-3)
    # far above rest it is the slew: 100 fF x 0.2 V / 1 uA = 20 ns
    assert eq.decay_time(0.5, 0.3, 1e-6, 100e-15, 1.5, ut) == pytest.approx(20.0e-9, rel=1e-3)
    for v1, v2 in ((0.3, 0.5), (0.05, 0.0)):
        with pytest.raises(ValueError):
            eq.decay_time(v1, v2, 1e-6, 100e-15, 1.5, ut)


def test_ekv_hand_points():
    ut = eq.thermal_voltage(27.0)
    # v = 2 ln(exp(sqrt(IC)) - 1) against 2 ln(e - 1) = 1.0826 at IC = 1, times n U_T = 51.73 mV:
    # IC = 4 gives 2 ln(e^2 - 1) = 3.7092, so 0.9 + 51.73 mV x 2.6265 = 1.0359 V; IC = 0.01 gives
    # 2 ln(e^0.1 - 1) = -4.5043, so 0.9 - 51.73 mV x 5.5870 = 0.6110 V
    assert eq.vgs_ekv(4.0, 0.9, 2.0, ut) == pytest.approx(1.0359, abs=1e-4)
    assert eq.vgs_ekv(0.01, 0.9, 2.0, ut) == pytest.approx(0.6110, abs=1e-4)
    # g_m / I_D = 1 / (n U_T (0.5 + sqrt(0.25 + IC))): 1 uA / 51.73 mV = 19.33 uS at IC = 0, and
    # half that at IC = 2, where 0.5 + sqrt(2.25) = 2
    assert eq.gm_ekv(1e-6, 2.0, ut, 0.0) == pytest.approx(19.331e-6, rel=1e-4)
    assert eq.gm_ekv(1e-6, 2.0, ut, 2.0) == pytest.approx(9.666e-6, rel=1e-4)
    assert eq.inversion_coefficient(2e-6, 1e-6, 4.0) == pytest.approx(0.5)


def test_comparator_and_slew_hand_points():
    # 45 MHz into 30 fF: 2 pi x 45e6 x 30e-15 = 8.48 uS
    assert eq.comparator_gm(45e6, 30e-15) == pytest.approx(8.482e-6, rel=1e-3)
    assert eq.slew_time(35e-15, 1.65, 8e-6) == pytest.approx(7.22e-9, rel=1e-3)


def test_startup_hand_point():
    # 50 ns + max(88 fF x 1.5 V / 4 uA = 33 ns, 100 fF x 1.65 V / 1 uA = 165 ns)
    # + 5 x 300 kOhm x 45 fF = 67.5 ns + 4 ns + 100 ns = 386.5 ns
    t = eq.startup_time(50e-9, [(88e-15, 1.5, 4e-6), (100e-15, 1.65, 1e-6)], 300e3, 15e-15, 30e-15, 4e-9,
                        100e-9)
    assert t == pytest.approx(386.5e-9, rel=1e-3)
    # the order of the clamped nodes does not matter
    t2 = eq.startup_time(50e-9, [(100e-15, 1.65, 1e-6), (88e-15, 1.5, 4e-6)], 300e3, 15e-15, 30e-15, 4e-9,
                         100e-9)
    assert t2 == t


def test_supply_current_hand_point():
    # 2 + (2 + 4) uA + 85 fF x 3.3 V x 10 Mb/s / 2 = 8 uA + 1.40 uA
    assert eq.supply_current(2e-6, [2e-6, 4e-6], 85e-15, 3.3, 10e6) == pytest.approx(9.4025e-6)


def test_trnoise_hand_point():
    na, nt = eq.trnoise(1.2e-3, 200e6)
    assert (na, nt) == (1.2e-3, pytest.approx(0.5e-9))


def test_worst_picks_in_both_orders():
    assert eq.worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert eq.worst({"b": 2.0, "a": 1.0}) == ("b", 2.0)
    assert eq.worst({"a": 1.0, "b": 2.0}, largest=False) == ("a", 1.0)
    assert eq.worst({"b": 2.0, "a": 1.0}, largest=False) == ("a", 1.0)
    with pytest.raises(ValueError):
        eq.worst({})


@pytest.mark.parametrize("largest", [True, False])
@pytest.mark.parametrize("values", [{"a": 1.0, "b": math.nan, "c": 2.0}, {"a": math.nan, "b": 1.0},
                                    {"a": 1.0, "b": math.nan}])
def test_worst_refuses_a_nan_at_any_corner(values, largest):
    with pytest.raises(ValueError, match="no figure at"):
        eq.worst(values, largest=largest)


def test_missing_limits_file_fails():
    with pytest.raises(DesignError, match="no such file"):
        load_limits(ROOT / "tests/cases/nosuch.limits.toml")


def test_garbled_limits_file_fails(tmp_path):
    bad = tmp_path / "garbled.limits.toml"
    bad.write_text("[[corner]\nname = 'tt_27'\n")
    with pytest.raises(DesignError, match="not valid TOML"):
        load_limits(bad)


def test_carrier_below_rate_is_refused():
    limits = load_limits(ROOT / "tests/cases/limits_carrier_below_rate.toml")
    with pytest.raises(SizingError, match="impossible target"):
        conditions(limits)



def test_resistor_factor_hand_points():
    # tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3 /K; at -40 C: 1 + 2.47e-3 x 65 + 2.7e-6 x 65^2
    # = 1 + 0.160550 + 0.011408 = 1.171958; at 85 C: 1 - 2.47e-3 x 60 + 2.7e-6 x 60^2 = 0.861520.
    # At the high sheet (2300 ohm/sq, ss_m40): tc1 = -2.62e-3, so 1 + 0.170300 + 0.011408 = 1.181708
    assert eq.xhigh_tc1(2000) == pytest.approx(-2.47e-3, rel=1e-12)
    assert eq.xhigh_factor(-40, 2000) == pytest.approx(1.1719575, rel=1e-9)
    assert eq.xhigh_factor(85, 2000) == pytest.approx(0.86152, rel=1e-9)
    assert eq.xhigh_factor(-40, 2300) == pytest.approx(1.1817075, rel=1e-9)
    assert eq.xhigh_factor(25, 1700) == 1.0
    # the sheet matters: the high corner's resistor falls faster with temperature
    assert eq.xhigh_factor(85, 2300) < eq.xhigh_factor(85, 1700) < 1


def test_dilog_known_values():
    # Li2(-1) = -pi^2 / 12, Li2(1/2) = pi^2 / 12 - ln^2 2 / 2, Li2(-2) = -1.4367463668836809 (tables)
    assert eq.dilog(-1.0) == pytest.approx(-math.pi ** 2 / 12, rel=1e-12)
    assert eq.dilog(0.5) == pytest.approx(math.pi ** 2 / 12 - math.log(2) ** 2 / 2, rel=1e-12)
    assert eq.dilog(-2.0) == pytest.approx(-1.4367463668836809, rel=1e-12)
    assert eq.dilog(0.0) == 0.0
    with pytest.raises(ValueError):
        eq.dilog(0.6)


def test_decay_level_and_integral():
    ut = eq.thermal_voltage(27.0)
    # a = 1.5 x 25.865 mV = 38.80 mV, tau = 100 fF x a / 1 uA = 3.880 ns. Far above rest it is the
    # slew, 10 mV/ns: 0.5 V falls to 0.4 V in 10 ns, enclosing 4.5 V ns
    assert eq.decay_level(0.5, 10e-9, 1e-6, 100e-15, 1.5, ut) == pytest.approx(0.4, rel=1e-4)
    assert eq.decay_integral(0.5, 10e-9, 1e-6, 100e-15, 1.5, ut) == pytest.approx(4.5e-9, rel=1e-4)
    # it inverts decay_time, and its integral matches a sum of 20000 midpoints near rest
    t = eq.decay_time(0.1, 0.03, 2.75e-6, 134.6e-15, 1.609, ut)
    assert eq.decay_level(0.1, t, 2.75e-6, 134.6e-15, 1.609, ut) == pytest.approx(0.03, rel=1e-9)
    span, n = 20e-9, 20000
    total = sum(eq.decay_level(0.1, (k + 0.5) * span / n, 2.75e-6, 134.6e-15, 1.609, ut) for k in range(n)) * span / n
    assert eq.decay_integral(0.1, span, 2.75e-6, 134.6e-15, 1.609, ut) == pytest.approx(total, rel=1e-6)


def test_attack_and_held_level_hand_points():
    # at t = tau the half is at 1 - 1/e of its level and has enclosed level tau / e
    assert eq.attack_level(2e-9, 0.06, 2e-9) == pytest.approx(0.06 * (1 - math.exp(-1)))
    assert eq.attack_integral(2e-9, 0.06, 2e-9) == pytest.approx(0.06 * 2e-9 * math.exp(-1))
    assert eq.attack_level(-1e-9, 0.06, 2e-9) == 0.0 and eq.attack_integral(-1e-9, 0.06, 2e-9) == 0.0
    # 100 mV less half of an 80 mV ripple; a 300 mV step clamped at 100 mV holds the same
    assert eq.held_level(0.1, 0.1, 0.08) == pytest.approx(0.06)
    assert eq.held_level(0.3, 0.1, 0.08) == pytest.approx(0.06)
    assert eq.approach_tau(2e-9, 0.3, 0.1) == pytest.approx(2e-9 / 3)
    assert eq.approach_tau(2e-9, 0.08, 0.1) == 2e-9


def test_pair_current_saturates_both_ways():
    # 100 uS x 10 mV = 1 uA; 100 mV would give 10 uA, the 5 uA tail either way
    assert eq.pair_current(0.01, 1e-4, 5e-6) == pytest.approx(1e-6)
    assert eq.pair_current(0.1, 1e-4, 5e-6) == 5e-6
    assert eq.pair_current(-0.1, 1e-4, 5e-6) == -5e-6


def test_saturation_voltage_and_drain_current():
    ut = eq.thermal_voltage(27.0)
    # 2 U_T sqrt(1/4) + 3 U_T = 4 U_T in weak inversion; 2 U_T 1.5 + 3 U_T = 6 U_T at IC = 2
    assert eq.saturation_voltage(0.0, ut) == pytest.approx(4 * ut)
    assert eq.saturation_voltage(2.0, ut) == pytest.approx(6 * ut)
    # drain_current_ekv turns vgs_ekv round, from weak to strong inversion
    for ic in (0.01, 1.0, 40.0):
        vgs = eq.vgs_ekv(ic, 0.95, 2.1, ut)
        assert eq.drain_current_ekv(vgs, 0.95, 2.1, ut, 3e-6) == pytest.approx(3e-6 * ic, rel=1e-9)


def test_inverter_trip_moves_towards_the_weaker_side():
    ut = eq.thermal_voltage(27.0)
    twin = (1.0, 2.0, 1e-6)
    v_m, i_m = eq.inverter_trip(3.3, twin, twin, ut)
    assert v_m == pytest.approx(1.65, abs=1e-9)
    assert i_m == pytest.approx(eq.drain_current_ekv(1.65, 1.0, 2.0, ut, 1e-6))
    strong = (1.0, 2.0, 4e-6)
    assert eq.inverter_trip(3.3, twin, strong, ut)[0] > 1.65 > eq.inverter_trip(3.3, strong, twin, ut)[0]


def test_buffer_delay_hand_point():
    # sqrt(2 x 40 fF x 1.65 V / (400 uS x 0.15 V/ns)) = sqrt(2.2e-18) s = 1.4832 ns, then
    # 115 fF x 1.65 V / 300 uA = 0.6325 ns
    assert eq.buffer_delay(40e-15, 3.3, 400e-6, 0.15e9, 115e-15, 300e-6) == pytest.approx(2.1157e-9, rel=1e-4)


def test_plate_load_hand_points():
    # 1.4642 fF/um2 x 14.94 um x 0.5 um + 2 x 0.32 fF/um x 14.94 um = 10.938 + 9.562 fF
    assert eq.gate_capacitance(1.4642e-15, 14.94, 0.5, 0.32e-15) == pytest.approx(20.499e-15, rel=1e-4)
    # 1.06e-4 F/m2 x 0.294 um x (35.28 + 8 x 2.08 um) / 3 = 0.5394 fF
    assert eq.resistor_plate_capacitance(1.06e-16, 0.294, 35.28, 8, 2.08) == pytest.approx(0.5394e-15, rel=1e-3)


def test_wake_rise_hand_point():
    # a half at its level at once (tau 1 fs): 2 x 100 uS x (100 - 30) mV = 14 uA from the start, so
    # Z rises 1.5 V on 35 fF in 3.75 ns
    t_thr, t_trip, i_z = eq.wake_rise([(0.0, 0.1, 1e-15, 0.03, 1e-4)], 2, 35e-15, 1.5)
    assert t_thr < 1e-12
    assert t_trip == pytest.approx(3.75e-9, rel=1e-6)
    assert i_z == pytest.approx(14e-6, rel=1e-6)
    # two unequal halves give the same in either order; a level under its offset never turns Z
    halves = [(1.25e-9, 0.06, 2e-9, 0.025, 6e-5), (3.75e-9, 0.05, 2.5e-9, 0.024, 5e-5)]
    assert eq.wake_rise(halves, 2, 35e-15, 1.5) == eq.wake_rise(halves[::-1], 2, 35e-15, 1.5)
    assert eq.wake_rise([(0.0, 0.02, 2e-9, 0.03, 1e-4)], 2, 35e-15, 1.5)[1] == math.inf


def test_wake_fall_against_a_numerical_integration():
    # the closed form against Z's charge summed over 1 ps steps of the decay equation
    ut = eq.thermal_voltage(27.0)
    halves = [(3.75e-9, 0.1, 2.75e-6, 134.6e-15, 1.609, ut, 0.025, 6e-5),
              (1.25e-9, 0.1, 2.75e-6, 128.3e-15, 1.465, ut, 0.024, 5.4e-5)]
    t_thr, t_trip, i_z = eq.wake_fall(halves, 2, 35e-15, 1.3)
    dt, t, charge, crossed = 1e-12, 0.0, 0.0, None
    while charge < 35e-15 * 1.3:
        current = 2 * sum(g * (off - eq.decay_level(v, since + t + dt / 2, i_b, c, n_s, u))
                          for since, v, i_b, c, n_s, u, off, g in halves)
        if current > 0:
            crossed = t if crossed is None else crossed
            charge += current * dt
        t += dt
    assert t_thr == pytest.approx(crossed, abs=2e-12)
    assert t_trip == pytest.approx(t, abs=2e-12)
    assert eq.wake_fall(halves[::-1], 2, 35e-15, 1.3) == (t_thr, t_trip, i_z)


def test_slow_comparator_is_found_and_a_dead_one_is_infinite():
    # 2 x 1 uS x 10 mV = 20 nA into 35 fF through 1.5 V takes 2.625 us, far past the first bracket;
    # offsets that never turn Z leave it at its rail
    assert eq.wake_rise([(0.0, 0.04, 1e-15, 0.03, 1e-6)], 2, 35e-15, 1.5)[1] == pytest.approx(2.625e-6, rel=1e-6)
    ut = eq.thermal_voltage(27.0)
    assert eq.wake_fall([(0.0, 0.1, 2.75e-6, 134.6e-15, 1.609, ut, 0.0, 6e-5)], 2, 35e-15, 1.3)[1] == math.inf
