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

