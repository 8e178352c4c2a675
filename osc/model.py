# ----------------------------------------------------------------------------
# model.py    frequency, amplitude and phase-noise model of the oscillator
# ----------------------------------------------------------------------------
# Symbols, per tank side unless marked differential:
#   L        inductance (H)                 C(b)   tank capacitance at bank code b (F)
#   C_fixed  capacitance outside the bank   C_k    capacitance of bank bit k (F)
#   I(t)     tail current at tail code t    R_p    tank loss, parallel, a side (Ohm)
#   A        differential peak amplitude    V_s    slope voltage of the pair, n U_T (V)
#   eta      switching efficiency           k      large-swing scale, fitted
#   F        noise factor                   Q      loaded quality factor
import math

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
BITS = 5
CODES = 2 ** BITS


class ModelError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if not (value > 0 and math.isfinite(value)):
            raise ModelError(f"{name} must be positive and finite, got {value}")


# ----------------------------------------------------------------------------
# Frequency against bank code
# ----------------------------------------------------------------------------

def bank_capacitance(code, c_bank0, c_bits):
    """Bank capacitance a side: C_bank0 + sum of b_k C_k."""
    if not 0 <= code < 2 ** len(c_bits):
        raise ModelError(f"bank code {code} out of range")
    return c_bank0 + sum(c_bits[bit] for bit in range(len(c_bits)) if code >> bit & 1)


def resonance(inductance, capacitance):
    """f = 1 / (2 pi sqrt(L C)), in Hz."""
    _positive(inductance=inductance, capacitance=capacitance)
    return 1.0 / (2 * math.pi * math.sqrt(inductance * capacitance))


def fit_fixed_capacitance(frequency, inductance, bank_code, c_bank0, c_bits):
    """C_fixed from one measured frequency: 1 / ((2 pi f)^2 L) - C_bank(b).

    C_fixed holds the pair, the inductor's shunts, the loads and the wiring
    at their large-signal values. The bank's code-0 part is C_bank0.
    """
    _positive(frequency=frequency, inductance=inductance)
    fixed = 1.0 / ((2 * math.pi * frequency) ** 2 * inductance) - bank_capacitance(
        bank_code, c_bank0, c_bits)
    if fixed <= 0:
        raise ModelError(f"fitted C_fixed is {fixed:.3e} F, not positive")
    return fixed


def frequencies(inductance, c_fixed, c_bank0, c_bits):
    """f(b) for every bank code, in Hz."""
    return np.array([resonance(inductance, c_fixed + bank_capacitance(code, c_bank0, c_bits))
                     for code in range(2 ** len(c_bits))])


def pick_bank_code(freq_by_code, target):
    """Bank code whose predicted frequency is nearest target; the lower code on a tie."""
    freq_by_code = np.asarray(freq_by_code, dtype=float)
    if freq_by_code.size == 0 or not np.all(np.isfinite(freq_by_code)):
        raise ModelError("no finite predicted frequency")
    return int(np.argmin(np.abs(freq_by_code - target)))


def half_step(freq_by_code, code):
    """Half the larger frequency step from code to its neighbours."""
    freq_by_code = np.asarray(freq_by_code, dtype=float)
    steps = [abs(freq_by_code[code] - freq_by_code[other])
             for other in (code - 1, code + 1) if 0 <= other < len(freq_by_code)]
    return 0.5 * max(steps)


# ----------------------------------------------------------------------------
# Amplitude against tail code
# ----------------------------------------------------------------------------
# The pair's differential current is I tanh(v / 2 V_s). Its fundamental at
# a differential peak A is I G1(A / 2 V_s), which tends to (4 / pi) I, so
# A = (4 / pi) eta I R_p with eta = (pi / 4) G1(A / 2 V_s). V_s comes from
# the pair's small-signal conductance, g = -I / (4 V_s).
# At large swing the tail capacitance feeds the pair in pulses, toward
# class C, and the transistor runs give up to 1.4 times that fundamental.
# The scale k, fitted at one tail code, takes this as
# eta = k (pi / 4) G1(A / 2 k V_s): k sits on V_s too, so that the
# small-signal loop gain I R_p / 2 V_s, and the start-up current with it,
# keep the values that the pair's conductance gives.

_ANGLE = np.linspace(0.0, math.pi, 2001)


def switching_fundamental(x):
    """G1(x) = (2 / pi) integral over 0..pi of tanh(x cos th) cos th."""
    return float(2 / math.pi * np.trapezoid(np.tanh(x * np.cos(_ANGLE)) * np.cos(_ANGLE), _ANGLE))


def slope_voltage(current, conductance):
    """V_s = n U_T of the pair from its differential conductance g = -I / (4 V_s)."""
    _positive(current=current)
    if not conductance < 0:
        raise ModelError(f"pair conductance {conductance} is not negative")
    return current / (4 * abs(conductance))


def efficiency(amplitude, v_slope, scale=1.0):
    """eta = k (pi / 4) G1(A / 2 k V_s)."""
    _positive(amplitude=amplitude, v_slope=v_slope, scale=scale)
    return scale * math.pi / 4 * switching_fundamental(amplitude / (2 * scale * v_slope))


def loop_gain(current, r_p, v_slope):
    """Small-signal loop gain I R_p / 2 V_s; the core starts above 1."""
    _positive(current=current, r_p=r_p, v_slope=v_slope)
    return current * r_p / (2 * v_slope)


def amplitude(current, r_p, v_slope, scale):
    """A solving A = (4 / pi) eta(A) I R_p; 0 below start-up.

    Over A, the right side falls from I R_p / 2 V_s as A grows, so one
    root lies above start-up and none below.
    """
    _positive(current=current, r_p=r_p, v_slope=v_slope, scale=scale)
    if loop_gain(current, r_p, v_slope) <= 1.0:
        return 0.0
    low, high = 1e-9, scale * current * r_p * 4 / math.pi
    for _ in range(80):
        middle = 0.5 * (low + high)
        if middle < 4 / math.pi * efficiency(middle, v_slope, scale) * current * r_p:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_scale(measured, current, r_p, v_slope):
    """k at which the model gives the measured amplitude at one tail code."""
    _positive(measured=measured)
    low, high = 0.25, 4.0
    if not amplitude(current, r_p, v_slope, low) < measured < amplitude(current, r_p, v_slope, high):
        raise ModelError(f"no scale from {low} to {high} gives {measured:.4g} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if amplitude(current, r_p, v_slope, middle) < measured:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def calibrated_code(amplitude_by_code, target):
    """Lowest tail code whose amplitude reaches target, 31 if none does."""
    for code, value in enumerate(amplitude_by_code):
        if value >= target:
            return code
    return len(amplitude_by_code) - 1


def worst_error_pct(predicted, measured):
    """Largest |predicted / measured - 1| in percent, and its index."""
    if len(predicted) != len(measured) or len(predicted) == 0:
        raise ModelError("predicted and measured amplitudes do not pair up")
    errors = []
    for model, transistors in zip(predicted, measured):
        _positive(measured=transistors)
        errors.append(abs(model / transistors - 1) * 100)
    worst = int(np.argmax(errors))
    return errors[worst], worst


# ----------------------------------------------------------------------------
# Phase noise, Leeson
# ----------------------------------------------------------------------------

def thermal_noise(r_diff, temp_c):
    """4 k T / R, current density of the tank's differential loss (A^2/Hz)."""
    _positive(r_diff=r_diff)
    return 4 * BOLTZMANN * (temp_c + KELVIN) / r_diff


def noise_factor(input_noise, r_diff, temp_c):
    """F: whole noise across the tank over that of its loss alone.

    input_noise is ngspice's inoise_spectrum across the tank (A/sqrt(Hz)).
    """
    _positive(input_noise=input_noise)
    return input_noise ** 2 / thermal_noise(r_diff, temp_c)


def loaded_q(r_diff, frequency, inductance):
    """Q = R_diff / (2 pi f 2 L)."""
    _positive(r_diff=r_diff, frequency=frequency, inductance=inductance)
    return r_diff / (2 * math.pi * frequency * 2 * inductance)


def signal_power(amplitude_diff, r_diff):
    """P_s = A^2 / (2 R_diff), the power that the tank's loss takes."""
    _positive(amplitude_diff=amplitude_diff, r_diff=r_diff)
    return amplitude_diff ** 2 / (2 * r_diff)


def leeson(factor, temp_c, power, frequency, q, offset):
    """L(df) = 10 log10((2 F k T / P_s) (f0 / (2 Q df))^2), dBc/Hz."""
    _positive(factor=factor, power=power, frequency=frequency, q=q, offset=offset)
    kelvin = temp_c + KELVIN
    _positive(kelvin=kelvin)
    return 10 * math.log10(2 * factor * BOLTZMANN * kelvin / power
                           * (frequency / (2 * q * offset)) ** 2)
