"""Figures read from bench waveforms: nonlinearity, settling time, worst case."""
import numpy as np


class MeasureError(ValueError):
    """The waveform cannot give the figure asked for."""


def best_line(x, y):
    """Least-squares straight line through (x, y): slope and intercept."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise MeasureError("need at least three points of equal length")
    if np.ptp(x) == 0:
        raise MeasureError("input does not move")
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept


def nonlinearity_pct(x, y, full_scale):
    """Worst deviation from the best straight line, as % of full_scale."""
    if full_scale <= 0:
        raise MeasureError("full scale must be positive")
    slope, intercept = best_line(x, y)
    residual = np.asarray(y, dtype=float) - (slope * np.asarray(x, dtype=float) + intercept)
    return 100.0 * np.max(np.abs(residual)) / full_scale


def settling_time(t, y, t_start, band, final=None, hold=None):
    """Time from t_start until y stays within band of its final value.

    final defaults to the last sample. The record must stay settled for at
    least hold seconds (default: 5 % of the record after t_start) so that a
    record cut short on a moving edge is an error, not a small figure.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.size < 3:
        raise MeasureError("need a waveform of at least three points")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not increasing")
    if not t[0] <= t_start < t[-1]:
        raise MeasureError("start time lies outside the record")
    if band <= 0:
        raise MeasureError("band must be positive")
    if final is None:
        final = y[-1]
    if hold is None:
        hold = 0.05 * (t[-1] - t_start)

    after = t >= t_start
    outside = after & (np.abs(y - final) > band)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == t.size - 1:
        raise MeasureError("waveform never settles within the band")
    # interpolate the crossing back into the band
    y0, y1 = abs(y[last] - final), abs(y[last + 1] - final)
    frac = (y0 - band) / (y0 - y1) if y0 != y1 else 1.0
    t_settle = t[last] + frac * (t[last + 1] - t[last])
    if t[-1] - t_settle < hold:
        raise MeasureError("record ends too soon after settling to trust it")
    return t_settle - t_start


def edge_time(t, y, level, rising=True):
    """First time y crosses level in the given direction (linear interpolation)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if rising:
        hits = np.nonzero((y[:-1] < level) & (y[1:] >= level))[0]
    else:
        hits = np.nonzero((y[:-1] > level) & (y[1:] <= level))[0]
    if hits.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    k = hits[0]
    return t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def last_rise(t, y, level):
    """Time of the last rise of y through level, after which y stays above it.

    level may be a waveform of its own, such as half a ramping supply. The first
    crossing is no use for logic on a ramping supply, which follows the ramp
    while the supply is below a threshold voltage.
    """
    t = np.asarray(t, dtype=float)
    margin = np.asarray(y, dtype=float) - np.asarray(level, dtype=float)
    if t.shape != margin.shape or t.size < 3:
        raise MeasureError("need a waveform of at least three points")
    low = np.nonzero(margin < 0)[0]
    if low.size == 0:
        raise MeasureError("never below the level")
    k = low[-1]
    if k == t.size - 1:
        raise MeasureError("still below the level at the end of the record")
    return t[k] - margin[k] * (t[k + 1] - t[k]) / (margin[k + 1] - margin[k])


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    return max(values, key=abs)


def gain_error_pct(gain, nominal):
    """Error of a measured gain against its nominal value, in %."""
    if nominal == 0:
        raise MeasureError("nominal gain is zero")
    return 100.0 * (gain / nominal - 1.0)


def tian_loop_gain(v_volt, i_volt, v_curr, i_curr):
    """Loop gain from a Tian probe's two AC runs.

    The probe is a voltage source from the driver to the load side of the loop
    and a current source into the load side. v_* is the load-side voltage and
    i_* the current through the voltage source, in the run with the voltage
    source driven (*_volt) and with the current source driven (*_curr).
    """
    v1, i1, v2, i2 = (np.asarray(a, dtype=complex) for a in (v_volt, i_volt, v_curr, i_curr))
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(freq, loop_gain):
    """Unity-gain frequency and phase margin in degrees of a loop gain T(f).

    T is positive at low frequency for negative feedback; the phase is
    unwrapped from there, so a margin can be read past -180 degrees too.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain is below one at the lowest frequency")
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at low frequency: positive feedback or a reversed probe")
    below = np.nonzero(magnitude <= 1.0)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to one")
    k = below[0]
    # interpolate on log axes
    x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
    y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase_at = phase[k - 1] + (phase[k] - phase[k - 1]) * (x - x0) / (x1 - x0)
    return 10 ** x, 180.0 + phase_at


def power_down_tail(t, current, t_off, tail, band):
    """Settled current, time to settle within band of it, and excess charge after t_off.

    The settled current is the mean over the last tail seconds of the record. The
    charge is the integral of the current above that level from t_off to the end.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or t.size < 3:
        raise MeasureError("need a waveform of at least three points")
    if tail <= 0 or t[-1] - tail <= t_off:
        raise MeasureError("record ends before a settled tail after t_off")
    last = t >= t[-1] - tail
    settled = np.trapezoid(current[last], t[last]) / (t[last][-1] - t[last][0])
    settle = settling_time(t, current, t_off, band, final=settled, hold=tail)
    after = t >= t_off
    charge = np.trapezoid(current[after] - settled, t[after])
    return settled, settle, charge
