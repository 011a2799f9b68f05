"""Flovra behavioural model: the amplifier's figures from the parameters of its blocks.

Symbols, once:
  rf1, rf2  feedback resistors of A1 and A2 (Ohm), rnet
  r3, r4  difference-stage input and feedback resistors of A3 (Ohm), rnet
  g_a, g_b  terminal conductances of the floating resistor, I(RA) / vd and -I(RB) / vd, at the
          servo's balance (S), plant
  a0      open-loop DC gain of one op-amp on its load (V/V), opamp
  vos_s   servo amplifier input offset, V(P) - V(Q) at balance (V), servo_amp
  k_p     servo plant gain d(V(P) - V(Q))/dVC (V/V), plant; k_p(f) its AC response
  A_s(f)  servo amplifier open-loop gain (V/V), servo_amp
"""
import numpy as np

BOLTZMANN = 1.380649e-23


# gain

def local_cubic(x, y, at, points=6):
    """y at x = at, from a cubic through the points nearest it."""
    near = np.argsort(np.abs(x - at))[:points]
    return float(np.polyval(np.polyfit(x[near] - at, y[near], 3), 0.0))


def servo_balance(vc, bridge, vos_s):
    """VC at which the bridge V(P) - V(Q), swept against VC, equals the servo's offset: the root of
    a cubic through the points nearest the crossing."""
    order = np.argsort(bridge)
    first = float(np.interp(vos_s, bridge[order], vc[order]))
    near = np.argsort(np.abs(vc - first))[:6]
    roots = np.roots(np.polyfit(vc[near] - first, bridge[near] - vos_s, 3))
    return first + min((root.real for root in roots if abs(root.imag) < 1e-9), key=abs)


def conductance_at_balance(vc, bridge, current, vd, vos_s):
    """g = I(RA) / (V(RA) - V(RB)) where the servo holds the bridge, for one differential input vd."""
    return local_cubic(vc, current, servo_balance(vc, bridge, vos_s)) / vd


def first_stage_gain(rf1, rf2, g_a, g_b):
    """A1 and A2 with the floating resistor between their inverting inputs: each terminal current
    flows through its own Rf, so V1 - V2 = vd (1 + Rf1 g_a + Rf2 g_b)."""
    return 1.0 + rf1 * g_a + rf2 * g_b


def closed_loop(ideal, a0):
    """A non-inverting stage whose noise gain is its ideal gain: ideal / (1 + ideal / A0)."""
    return ideal / (1.0 + ideal / a0)


def difference_gain(r3, r4, a0):
    """A3 with matched dividers: (R4 / R3) / (1 + (1 + R4 / R3) / A0)."""
    ratio = r4 / r3
    return ratio / (1.0 + (1.0 + ratio) / a0)


def amplifier_gain(rf1, rf2, g_a, g_b, r3, r4, a0):
    """Whole gain: the first stage closed on A1 and A2's finite gain, then A3, all op-amps alike."""
    return closed_loop(first_stage_gain(rf1, rf2, g_a, g_b), a0) * difference_gain(r3, r4, a0)


def gain_error_pct(gain, nominal):
    return 100.0 * (gain / nominal - 1.0)


# DC nonlinearity

def transfer(vd, gains):
    """Output for each differential input, with the gain each point of the plant sweep gives."""
    return np.asarray(gains) * np.asarray(vd)


def cubic_fit(vd, vout):
    """vout = c0 + c1 vd + c2 vd^2 + c3 vd^3, coefficients from c0 up."""
    return np.polynomial.polynomial.polyfit(vd, vout, 3)


def cubic_nonlinearity_pct(coefficients, vd_fs, full_scale):
    """Largest departure of the cubic from its own best straight line over +-vd_fs, in % of full scale."""
    x = np.linspace(-vd_fs, vd_fs, 401)
    y = np.polynomial.polynomial.polyval(x, coefficients)
    line = np.polyfit(x, y, 1)
    return 100.0 * float(np.max(np.abs(y - np.polyval(line, x)))) / full_scale


# offset

def offset_sigma(sigma_a1, sigma_a2, sigma_core, sigma_a3, g1):
    """Input-referred offset sigma: A1 and A2 and the floating resistor at the input, A3 through its
    noise gain of 2 divided by the first stage's gain."""
    return float(np.sqrt(sigma_a1 ** 2 + sigma_a2 ** 2 + sigma_core ** 2 + (2.0 * sigma_a3 / g1) ** 2))


# noise

def thermal_density(resistance, temp_c):
    """Thermal noise density of a resistor, sqrt(4 k T R) (V/rtHz)."""
    return np.sqrt(4.0 * BOLTZMANN * (temp_c + 273.15) * resistance)


def input_noise(e_amp, e_core, rf1, rf2, r3, r4, r_source, g1, temp_c):
    """Input-referred density: both first-stage op-amps and the floating resistor at the input, the
    two Rf and the four difference-stage resistors divided by the first stage's gain, A3 with its
    noise gain of 2, and the two source resistors of the bench."""
    e_rf2 = thermal_density(rf1, temp_c) ** 2 + thermal_density(rf2, temp_c) ** 2
    e_rd = np.sqrt(thermal_density(r3, temp_c) ** 2 + thermal_density(r4, temp_c) ** 2)
    referred = e_rf2 + 2.0 * e_rd ** 2 + (2.0 * e_amp) ** 2
    return np.sqrt(2.0 * e_amp ** 2 + e_core ** 2 + referred / g1 ** 2
                   + 2.0 * thermal_density(r_source, temp_c) ** 2)


def flicker_fit(freq, density):
    """density^2 = white^2 (1 + f_corner / f), fitted in least squares on the power's relative error."""
    power = density ** 2
    design = np.column_stack((np.ones_like(freq), 1.0 / freq)) / power[:, None]
    (white2, corner2), *_ = np.linalg.lstsq(design, np.ones_like(freq), rcond=None)
    if white2 <= 0:
        raise ValueError("the noise density has no white floor to fit")
    return float(np.sqrt(white2)), float(corner2 / white2)


# wake-up

def servo_crossover(freq, amplifier, plant):
    """The servo loop crosses where |A_s(f) k_p(f)|, the amplifier's gain times the plant's, falls
    through one."""
    loop = np.abs(amplifier * plant)
    index = int(np.nonzero(loop < 1.0)[0][0])
    if index == 0:
        raise ValueError("the servo loop gain is below one at the lowest frequency")
    x0, x1 = np.log10(freq[index - 1]), np.log10(freq[index])
    y0, y1 = np.log10(loop[index - 1]), np.log10(loop[index])
    return float(10 ** (x0 - y0 * (x1 - x0) / (y1 - y0)))


def servo_settling(delta_vc, k_p, f_c, band):
    """A first-order loop from its preset: ln(k_p |dVC| / band) time constants of 1 / (2 pi f_c)."""
    start = k_p * abs(delta_vc)
    return max(np.log(start / band), 0.0) / (2.0 * np.pi * f_c)


def wake_time(t_bias, t_run, t_servo, t_amp):
    """Bias first, then the start-up sequence and the servo beside the op-amps' own settling."""
    return t_bias + max(t_run + t_servo, t_amp)


# duty-cycled current

def average_current(rate, i_active, i_off, q_enable, q_off, t_on):
    """I = I_off + rate (Q_enable + Q_off + (I_active - I_off) t_on), until the reads run back to back."""
    rate = np.asarray(rate, dtype=float)
    duty = np.minimum(rate * t_on, 1.0)
    per_read = np.where(rate * t_on < 1.0, rate * (q_enable + q_off), 0.0)
    return i_off + duty * (i_active - i_off) + per_read
