import numpy as np
import pytest

from bunlo import measure


# WINDOWS

def test_time_mean_weights_by_time_step():
    # 1 V for 1 us densely sampled, then 3 V for 8 us in two samples
    time = np.concatenate((np.linspace(0, 1e-6, 200), [1.000001e-6, 9e-6]))
    value = np.concatenate((np.full(200, 1.0), [3.0, 3.0]))
    assert measure.time_mean(time, value, 0.0, 9e-6) == pytest.approx((1 + 3 * 8) / 9, rel=1e-5)


def test_time_mean_interpolates_window_ends():
    time = np.array([0.0, 3e-6, 10e-6])
    value = 2.0 + 1e5 * time
    assert measure.time_mean(time, value, 1e-6, 5e-6) == pytest.approx(2.3)


def test_window_outside_data_fails():
    with pytest.raises(ValueError, match="outside the data"):
        measure.time_mean(np.array([0.0, 1e-6]), np.array([0.9, 0.9]), 0.0, 2e-6)


def test_slope_of_ramp():
    time = np.geomspace(1e-9, 1e-4, 300)
    # 0.2 mV/us falling, with fine steps early on
    value = 0.9 - 200.0 * time
    assert measure.slope(time, value, 2e-5, 1e-4) == pytest.approx(-200.0)


def test_slope_resamples_uneven_steps():
    # 1 mV rising linearly from 40 to 50 us over a 100 us window: a step of h at t0 fits
    # 6 h t0 (T - t0) / T^3, which averages to 14.8 V/s; the raw samples would give 17.3
    time = np.concatenate((np.linspace(0, 50e-6, 6), np.linspace(50.001e-6, 50.1e-6, 500), [75e-6, 100e-6]))
    value = np.where(time < 50e-6, 0.9, 0.901)
    assert measure.slope(time, value, 0.0, 100e-6) == pytest.approx(14.8, rel=0.01)


def test_ripple_about_the_trend():
    time = np.linspace(0, 1e-4, 2001)
    # a sine over whole cycles still tilts the fitted line a little, so the spread reads 4.2 mV
    value = 0.9 + 50.0 * time + 0.002 * np.sin(2 * np.pi * 2e5 * time)
    assert measure.ripple(time, value, 0.0, 1e-4) == pytest.approx(0.004, rel=0.1)
    assert measure.ripple(time, 0.9 + 50.0 * time, 0.0, 1e-4) == pytest.approx(0.0, abs=1e-9)


def test_value_at():
    assert measure.value_at(np.array([0.0, 1e-3]), np.array([0.0, 1.0]), 4e-4) == pytest.approx(0.4)


# LOAD STEP

def test_undershoot_and_overshoot():
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-6
    value = np.array([0.91, 0.90, 0.78, 0.86, 0.95, 0.90])
    assert measure.undershoot(time, value, 1e-6, 0.90) == pytest.approx(0.12)
    assert measure.overshoot(time, value, 1e-6, 0.90) == pytest.approx(0.05)
    # samples before the edge do not count, and a response that never crosses the level reads zero
    assert measure.overshoot(time, value, 4.5e-6, 0.90) == 0.0
    assert measure.overshoot(time, value, 4.5e-6, 0.905) == 0.0


def test_reentry_from_above():
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-6
    value = np.array([0.90, 0.90, 0.99, 0.96, 0.93, 0.92])
    # leaves at 1.5 us, back below 0.945 V at 3.5 us
    assert measure.reentry_time(time, value, 1e-6, 0.855, 0.945) == pytest.approx(2.5e-6)


def test_reentry_takes_the_last_exit():
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-6
    value = np.array([0.90, 0.95, 0.90, 0.90, 0.84, 0.87, 0.90])
    # below 0.855 V until 4.5 us, after a first excursion above
    assert measure.reentry_time(time, value, 1e-6, 0.855, 0.945) == pytest.approx(3.5e-6)


def test_reentry_never_left_and_never_back():
    time = np.array([0, 1, 2]) * 1e-6
    assert measure.reentry_time(time, np.array([0.9, 0.92, 0.9]), 0.0, 0.855, 0.945) == 0.0
    assert np.isnan(measure.reentry_time(time, np.array([0.9, 0.96, 0.95]), 0.0, 0.855, 0.945))


def test_band_return_counts_both_sides():
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7]) * 1e-6
    value = np.array([0.0, 0.0, 0.060, 0.030, 0.004, -0.009, 0.001, 0.0])
    # back inside 5 mV at 3.96 us, out again below -5 mV, and in for good at 5.4 us
    assert measure.band_return_time(time, value, 1e-6, 5e-3) == pytest.approx(4.4e-6, abs=1e-12)
    assert measure.band_return_time(time, -value, 1e-6, 5e-3) == pytest.approx(4.4e-6, abs=1e-12)


def test_band_return_never_left_and_never_back():
    time = np.array([0, 1, 2, 3]) * 1e-6
    # outside only before the edge, and exactly on the edge of the band
    assert measure.band_return_time(time, np.array([0.02, 0.005, -0.004, 0.0]), 1e-6, 5e-3) == 0.0
    assert np.isnan(measure.band_return_time(time, np.array([0.0, 0.0, 0.02, 0.006]), 1e-6, 5e-3))
    assert np.isnan(measure.band_return_time(time, np.array([0.0, 0.0, 0.0, -0.006]), 1e-6, 5e-3))


# DC SWEEP

def test_first_fall():
    sweep = np.linspace(0, 1e-3, 11)
    value = 0.9 - 100.0 * sweep
    assert measure.first_fall(sweep, value, 0.855) == pytest.approx(450e-6)


def test_first_fall_takes_the_first():
    sweep = np.array([0, 1, 2, 3, 4]) * 1e-4
    value = np.array([0.90, 0.85, 0.88, 0.80, 0.70])
    assert measure.first_fall(sweep, value, 0.855) == pytest.approx(0.9e-4)


def test_first_fall_at_start_and_never():
    sweep = np.array([0.0, 1e-4])
    assert measure.first_fall(sweep, np.array([0.80, 0.70]), 0.855) == 0.0
    assert np.isnan(measure.first_fall(sweep, np.array([0.90, 0.89]), 0.855))


# LOOP GAIN

def probe_runs(a, b, c, d):
    """Voltage at x and probe current in both Tian runs for a network seen from the break.

    The network draws i_x = a v_x + b v_f from node x and i_f = c v_x + d v_f from the far
    side f. The series source makes v_x = v_f + vs, and the probe current runs from x to f.
    """
    runs = []
    for vs, ishunt in ((1.0, 0.0), (0.0, 1.0)):
        # unknowns v_x, v_f, probe current; rows: series source, KCL at x, KCL at f
        matrix = np.array([[1, -1, 0], [a, b, 1], [c, d, -1]], dtype=complex)
        v_x, _, current = np.linalg.solve(matrix, np.array([vs, ishunt, 0.0], dtype=complex))
        runs += [v_x, current]
    return runs


def two_pole(freq, gain, p1, p2):
    s = 1j * freq
    return gain / ((1 + s / p1) * (1 + s / p2))


def test_tian_returns_a_unilateral_loop():
    freq = np.geomspace(1, 1e7, 141)
    expected = two_pole(freq, 1000.0, 100.0, 1e5)
    # transconductance from the far side into x, conductances to ground on both sides
    g_x, g_f = 2e-5, 3e-5
    found = [measure.tian_loop_gain(*probe_runs(g_x, t * (g_x + g_f), 0.0, g_f)) for t in expected]
    assert np.allclose(found, expected, rtol=1e-9)


def test_tian_does_not_depend_on_probe_side():
    # reverse transmission c; the probe turned round swaps the roles of the two sides
    a, b, c, d = 1.3e-5, 4e-4 - 2e-5j, -3e-6 + 1e-6j, 2.1e-5
    assert measure.tian_loop_gain(*probe_runs(a, b, c, d)) == pytest.approx(
        measure.tian_loop_gain(*probe_runs(d, c, b, a)), rel=1e-9)


def test_two_pole_margins():
    gain, p1, p2 = 1000.0, 100.0, 1e5
    freq = np.geomspace(1, 1e8, 161)
    loop = two_pole(freq, gain, p1, p2)
    # |T| = 1: x = f^2 solves x^2 / (p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - T0^2 = 0
    qa, qb, qc = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - gain ** 2
    ugf = np.sqrt((-qb + np.sqrt(qb ** 2 - 4 * qa * qc)) / (2 * qa))
    margin = 180 - np.degrees(np.arctan(ugf / p1) + np.arctan(ugf / p2))
    assert measure.unity_gain_frequency(freq, loop) == pytest.approx(ugf, rel=0.01)
    assert measure.phase_margin(freq, loop) == pytest.approx(margin, abs=0.3)
    assert measure.gain_margin_db(freq, loop) == measure.NO_PHASE_CROSSING_DB


def test_three_pole_margins():
    # T0 / (1 + s/p)^3 with T0 = 4: phase -180 at sqrt(3) p where |T| = 1/2
    p = 1e4
    freq = np.geomspace(10, 1e7, 121)
    loop = 4.0 / (1 + 1j * freq / p) ** 3
    ugf = p * np.sqrt(4 ** (2 / 3) - 1)
    assert measure.unity_gain_frequency(freq, loop) == pytest.approx(ugf, rel=0.01)
    assert measure.phase_margin(freq, loop) == pytest.approx(180 - 3 * np.degrees(np.arctan(ugf / p)), abs=0.3)
    assert measure.gain_margin_db(freq, loop) == pytest.approx(20 * np.log10(2), abs=0.05)


def test_positive_feedback_has_no_margin():
    freq = np.geomspace(1, 1e8, 161)
    loop = -two_pole(freq, 1000.0, 100.0, 1e5)
    assert measure.phase_margin(freq, loop) < 1.0
    assert measure.gain_margin_db(freq, loop) < 0.0


def test_loop_without_gain_has_no_unity_crossing():
    freq = np.geomspace(1, 1e6, 61)
    assert np.isnan(measure.phase_margin(freq, two_pole(freq, 0.5, 100.0, 1e5)))


# SUPPLY REJECTION

def test_psrr_interpolates_in_log_frequency():
    # |vout/vin| rises as f / 1 MHz, so 60 dB at 1 kHz, which lies between the points
    freq = np.geomspace(13, 1.3e5, 29)
    vin = np.full(freq.size, 2.0 + 0j)
    vout = vin * 1j * freq / 1e6
    assert measure.psrr_db(freq, vout, vin, 1e3) == pytest.approx(60.0, abs=1e-6)
    assert np.isnan(measure.psrr_db(freq, vout, vin, 1.0))


def test_nodes_outside_keeps_nodes_past_either_rail():
    listing = {"vin": 1.2, "vout": 0.9, "xdut.sd": 6.4e7, "xdut.cz": -0.62, "@m.xdut.m1[id]": 5.0,
               "vsupply#branch": -3.0}
    assert measure.nodes_outside(listing, -0.1, 1.3) == {"xdut.sd": 6.4e7, "xdut.cz": -0.62}
    assert measure.nodes_outside(listing, -1.0, 7e7) == {}
