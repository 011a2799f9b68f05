import numpy as np
import pytest

from flovra import model


def test_first_stage_gain_at_the_design_values():
    # 35 kOhm either side and 10 kOhm between the terminals give gain 8
    assert model.first_stage_gain(35e3, 35e3, 1 / 10e3, 1 / 10e3) == pytest.approx(8.0)
    assert model.first_stage_gain(35e3, 35e3, 1 / 2.258e3, 1 / 2.258e3) == pytest.approx(32.0, rel=1e-3)


def test_finite_open_loop_gain_lowers_the_gain():
    assert model.closed_loop(32.0, 1e12) == pytest.approx(32.0)
    assert model.closed_loop(32.0, 3200.0) == pytest.approx(32.0 / 1.01)
    assert model.difference_gain(40e3, 40e3, 1e12) == pytest.approx(1.0)
    assert model.difference_gain(40e3, 40e3, 200.0) == pytest.approx(1 / 1.01)


def test_servo_balance_reads_the_crossing_at_the_offset():
    vc = np.linspace(1.9, 2.1, 41)
    bridge = 0.5 * (vc - 2.0)
    assert model.servo_balance(vc, bridge, 0.0) == pytest.approx(2.0)
    assert model.servo_balance(vc, bridge, 1e-3) == pytest.approx(2.002)
    current = 1e-4 * vc
    assert model.conductance_at_balance(vc, bridge, current, 0.01, 0.0) == pytest.approx(2e-4 / 0.01)


def test_servo_balance_is_exact_on_a_cubic_bridge():
    vc = np.linspace(1.9, 2.1, 21)
    bridge = 0.5 * (vc - 2.0) + 3 * (vc - 2.0) ** 3
    assert model.servo_balance(vc, bridge, 0.0) == pytest.approx(2.0, abs=1e-12)


def test_servo_crossover_of_an_integrator():
    freq = np.logspace(3, 8, 101)
    amplifier = 1e6 / (1j * freq)
    assert model.servo_crossover(freq, amplifier, 0.5 * np.ones_like(freq)) == pytest.approx(5e5, rel=1e-6)


def test_cubic_of_a_line_has_no_nonlinearity():
    x = np.linspace(-0.1, 0.1, 41)
    coefficients = model.cubic_fit(x, 0.2 + 8 * x)
    assert model.cubic_nonlinearity_pct(coefficients, 0.1, 0.8) == pytest.approx(0.0, abs=1e-9)
    bent = model.cubic_fit(x, 8 * x + 10 * x ** 3)
    assert model.cubic_nonlinearity_pct(bent, 0.1, 0.8) > 0.0


def test_flicker_fit_recovers_white_level_and_corner():
    freq = np.logspace(2, 7, 51)
    density = 20e-9 * np.sqrt(1 + 5e3 / freq)
    white, corner = model.flicker_fit(freq, density)
    assert white == pytest.approx(20e-9, rel=1e-6)
    assert corner == pytest.approx(5e3, rel=1e-6)


def test_thermal_density_of_one_kilohm():
    assert model.thermal_density(1e3, 27.0) == pytest.approx(4.07e-9, rel=1e-3)


def test_servo_settling_counts_time_constants():
    f_c = 1e6
    start, band = 0.1, 1e-3
    assert model.servo_settling(start, 1.0, f_c, band) == pytest.approx(np.log(100) / (2 * np.pi * f_c))
    assert model.servo_settling(1e-4, 1.0, f_c, band) == 0.0
    assert model.wake_time(0.1, 1.7, 0.6, 0.9) == pytest.approx(2.4)
    assert model.wake_time(0.1, 0.1, 0.1, 0.9) == pytest.approx(1.0)


def test_average_current_runs_from_leakage_to_continuous():
    i_active, i_off, t_on = 1e-3, 1e-8, 5e-6
    rates = np.array([1.0, 1e3, 2 / t_on])
    current = model.average_current(rates, i_active, i_off, 1e-12, 1e-12, t_on)
    assert current[0] == pytest.approx(i_off + (i_active - i_off) * t_on + 2e-12)
    assert current[-1] == pytest.approx(i_active)
    assert np.all(np.diff(current) > 0)
