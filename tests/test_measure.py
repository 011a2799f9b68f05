import numpy as np
import pytest

from flovra.measure import (MeasureError, edge_time, gain_error_pct, last_rise, power_down_tail,
                            nonlinearity_pct, settling_time, worst)
from flovra.raw import RawError, read_raw, trace

from conftest import CASES

TAU = 200e-9
EDGE = 1e-6


# nonlinearity of a known cubic

@pytest.mark.parametrize("binary", [True, False])
def test_cubic_from_raw(spice_raw, binary):
    plot = read_raw(spice_raw("cubic.cir", binary))
    x, y = trace(plot, "v(x)"), trace(plot, "v(y)")
    # best line through x + a x^3 on [-1, 1] leaves 0.4 a at the ends
    assert nonlinearity_pct(x, y, full_scale=1.0) == pytest.approx(0.4, rel=0.01)


def test_cubic_scales_with_full_scale():
    x = np.linspace(-1, 1, 2001)
    y = x + 0.01 * x**3
    assert nonlinearity_pct(x, y, 2.0) == pytest.approx(0.2, rel=0.01)
    assert nonlinearity_pct(x, -y, 1.0) == pytest.approx(0.4, rel=0.01)


def test_straight_line_has_none():
    x = np.linspace(-0.1, 0.1, 21)
    assert nonlinearity_pct(x, 8 * x + 1.2, 0.8) == pytest.approx(0.0, abs=1e-9)


# settling of a step with a known edge

def test_step_from_raw(spice_raw):
    plot = read_raw(spice_raw("step.cir"))
    t, y = trace(plot, "time"), trace(plot, "v(y)")
    assert edge_time(t, y, 0.5) == pytest.approx(EDGE + TAU * np.log(2), rel=0.01)
    # to 1 %: ln(100) time constants after the edge
    assert settling_time(t, y, EDGE, band=0.01, final=1.0) == pytest.approx(TAU * np.log(100), rel=0.02)


def synthetic(rising=True, t_edge=EDGE):
    t = np.linspace(0, 5e-6, 5001)
    step = np.where(t < t_edge, 0.0, 1 - np.exp(-(t - t_edge) / TAU))
    return t, (step if rising else 1 - step)


def test_falling_step_settles_alike():
    t, y = synthetic(rising=False)
    assert settling_time(t, y, EDGE, 0.01, final=0.0) == pytest.approx(TAU * np.log(100), rel=0.01)


def test_band_of_two_percent_is_ln2_tau_sooner():
    t, y = synthetic()
    one = settling_time(t, y, EDGE, 0.01, final=1.0)
    two = settling_time(t, y, EDGE, 0.02, final=1.0)
    assert one - two == pytest.approx(TAU * np.log(2), rel=0.02)


def test_time_counts_from_the_given_edge():
    t, y = synthetic(t_edge=2e-6)
    assert settling_time(t, y, 2e-6, 0.01, final=1.0) == pytest.approx(TAU * np.log(100), rel=0.01)
    assert settling_time(t, y, 1e-6, 0.01, final=1.0) == pytest.approx(1e-6 + TAU * np.log(100), rel=0.01)


def test_rising_and_falling_edges_differ():
    t, y = synthetic()
    with pytest.raises(MeasureError):
        edge_time(t, y, 0.5, rising=False)


def test_unsettled_record_fails():
    t, y = synthetic()
    with pytest.raises(MeasureError):
        settling_time(t[:1300], y[:1300], EDGE, 0.001, final=1.0)


# worst case and gain error, in both orders

def test_worst_keeps_sign_in_both_orders():
    assert worst([1.0, -3.0, 2.0]) == -3.0
    assert worst([2.0, -3.0, 1.0]) == -3.0
    assert worst([-0.5, 0.7]) == 0.7
    assert worst([0.7, -0.5]) == 0.7


def test_gain_error_sign():
    assert gain_error_pct(8.08, 8) == pytest.approx(1.0)
    assert gain_error_pct(31.68, 32) == pytest.approx(-1.0)


# missing and garbled raw files

@pytest.mark.parametrize("name", ["missing.raw", "garbled.raw", "truncated.raw"])
def test_bad_raw_fails(name):
    with pytest.raises(RawError):
        read_raw(CASES / name)


def test_missing_vector_fails(spice_raw):
    plot = read_raw(spice_raw("cubic.cir"))
    with pytest.raises(RawError):
        trace(plot, "v(out)")


def test_cut_binary_fails(spice_raw, tmp_path):
    raw = spice_raw("step.cir")
    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(RawError):
        read_raw(cut)


# power-down tail: leakage plus a decaying discharge after EN falls

def discharge(leak=30e-9, peak=2e-6, tau=2e-6, t_off=9e-6):
    t = np.linspace(0, 60e-6, 60001)
    current = np.where(t < t_off, 1e-3, leak + peak * np.exp(-(t - t_off) / tau))
    return t, current


def test_power_down_tail_reads_leak_time_and_charge():
    t, current = discharge()
    settled, settle, charge = power_down_tail(t, current, 9e-6, 5e-6, 0.1e-6)
    assert settled == pytest.approx(30e-9, rel=0.01)
    # down to 0.1 uA from 2 uA: ln(20) time constants; charge is peak times tau
    assert settle == pytest.approx(2e-6 * np.log(20), rel=0.01)
    assert charge == pytest.approx(4e-12, rel=0.01)


def test_power_down_tail_grows_with_the_time_constant():
    _, slow, slow_charge = power_down_tail(*discharge(tau=4e-6), 9e-6, 5e-6, 0.1e-6)
    _, fast, fast_charge = power_down_tail(*discharge(tau=1e-6), 9e-6, 5e-6, 0.1e-6)
    assert slow == pytest.approx(4 * fast, rel=0.01)
    assert slow_charge == pytest.approx(4 * fast_charge, rel=0.01)


def test_power_down_tail_needs_a_settled_record():
    t, current = discharge(peak=20e-6, tau=20e-6)
    with pytest.raises(MeasureError):
        power_down_tail(t, current, 9e-6, 5e-6, 0.1e-6)
    with pytest.raises(MeasureError):
        power_down_tail(t, current, 58e-6, 5e-6, 0.1e-6)


# logic on a ramping supply

def ramp_logic():
    t = np.linspace(0, 10e-6, 1001)
    supply = 3.3 * t / 10e-6
    # follows the ramp at first, held low from 1 us, released at 5 us
    logic = np.where(t < 1e-6, 0.8 * supply, np.where(t < 5e-6, 0.0, supply))
    return t, logic, supply


def test_last_rise_skips_the_early_follow():
    t, logic, supply = ramp_logic()
    assert logic[50] > 0.5 * supply[50]
    assert last_rise(t, logic, 0.5 * supply) == pytest.approx(5e-6, abs=0.02e-6)


def test_last_rise_needs_a_release():
    t, logic, supply = ramp_logic()
    with pytest.raises(MeasureError):
        last_rise(t, np.zeros_like(t), 0.5 * supply)
    with pytest.raises(MeasureError):
        last_rise(t, supply, 0.5 * supply)
