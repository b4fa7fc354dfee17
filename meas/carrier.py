"""Carrier frequency, growing modes and conductance ratio from the tank admittance.

The carrier is the zero of Im(Y) that rises with frequency while Re(Y) is negative.
Just above the series resonance fs there is a falling zero with Re(Y) positive,
which is never taken.
"""

from dataclasses import dataclass

import numpy as np


class CarrierError(Exception):
    pass


@dataclass
class Crossing:
    frequency: float
    real: float
    rising: bool


def _root_in_bracket(frequency, imag, index):
    # CUBIC THROUGH FOUR NEIGHBOURS
    lo = max(0, min(index - 1, len(frequency) - 4))
    hi = min(len(frequency), lo + 4)
    f_left, f_right = frequency[index], frequency[index + 1]
    if hi - lo < 4:
        return f_left - imag[index] * (f_right - f_left) / (imag[index + 1] - imag[index])
    scale = f_right - f_left
    x = (frequency[lo:hi] - f_left) / scale
    poly = np.polynomial.Polynomial.fit(x, imag[lo:hi], 3, domain=[-1, 1], window=[-1, 1])
    a, b = 0.0, 1.0
    fa = poly(a)
    if fa == 0:
        return f_left
    if fa * poly(b) > 0:
        return f_left - imag[index] * scale / (imag[index + 1] - imag[index])
    for _ in range(60):
        m = 0.5 * (a + b)
        fm = poly(m)
        if fa * fm <= 0:
            b = m
        else:
            a, fa = m, fm
    return f_left + 0.5 * (a + b) * scale


def crossings(frequency, admittance):
    """Every zero of Im(Y), with Re(Y) there and the direction of Im(Y)."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.shape != admittance.shape or len(frequency) < 2:
        raise CarrierError("frequency and admittance must be equal arrays of two points or more")
    imag = admittance.imag
    real = admittance.real
    sign = np.where(imag >= 0, 1, -1)
    found = []
    for index in np.nonzero(sign[:-1] != sign[1:])[0]:
        root = _root_in_bracket(frequency, imag, index)
        real_at = np.interp(root, frequency[index:index + 2], real[index:index + 2])
        found.append(Crossing(root, real_at, bool(sign[index + 1] > 0)))
    return found


def count_modes(frequency, admittance):
    """Crossings of the negative real axis by the admittance locus."""
    return sum(1 for c in crossings(frequency, admittance) if c.real < 0)


def carrier(frequency, admittance, low=1.9e9, high=2.1e9):
    """The single rising zero of Im(Y) with Re(Y) < 0 between low and high."""
    found = [c for c in crossings(frequency, admittance)
             if c.rising and c.real < 0 and low <= c.frequency <= high]
    if len(found) != 1:
        raise CarrierError(f"{len(found)} carrier roots between {low:g} and {high:g} Hz")
    return found[0].frequency


def conductance_ratio(frequency, chip, resonator, at):
    """Negative conductance on chip over the resonator's conductance, at one frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise CarrierError(f"{at:g} Hz lies outside the sweep")
    g_chip = np.interp(at, frequency, np.real(chip))
    g_resonator = np.interp(at, frequency, np.real(resonator))
    if g_resonator <= 0:
        raise CarrierError("resonator conductance is not positive")
    return -g_chip / g_resonator


def ppm(frequency, reference):
    return (np.asarray(frequency, dtype=float) / reference - 1.0) * 1e6


def steps_ppm(frequencies, reference):
    """Step down in frequency from each code to the next, in ppm of the reference."""
    frequencies = np.asarray(frequencies, dtype=float)
    return (frequencies[:-1] - frequencies[1:]) / reference * 1e6


def spread_ppm(frequencies):
    """Largest minus smallest frequency, in ppm of their mean."""
    frequencies = np.asarray(frequencies, dtype=float)
    if len(frequencies) < 2:
        raise CarrierError("a spread needs two frequencies or more")
    return (frequencies.max() - frequencies.min()) / frequencies.mean() * 1e6
