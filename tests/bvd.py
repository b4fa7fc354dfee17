"""Analytic BVD tank admittances for the measurement tests."""

import numpy as np

CM = 60e-15
CE = 1.0e-12
FM = 1.9665e9


def resonator(frequency, cm=CM, ce=CE, fm=FM, qm=1000.0, re=0.5):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    lm = 1 / ((2 * np.pi * fm) ** 2 * cm)
    rm = 2 * np.pi * fm * lm / qm
    motional = 1 / (rm + 1j * omega * lm + 1 / (1j * omega * cm))
    inner = motional + 1j * omega * ce
    return 1 / (re + 1 / inner)


def chip(frequency, capacitance=0.75e-12, conductance=-2e-3):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return conductance + 1j * omega * capacitance


def write_ac(path, frequency, *vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, np.real(vector), np.imag(vector)]
    np.savetxt(path, np.column_stack(columns))


def parallel_frequency(c_chip, cm=CM, ce=CE, fm=FM):
    # Guillot, equation 7, with Cp = Ce + Cchip
    cp = ce + c_chip
    return fm * np.sqrt((cp + cm) / cp)


def exact_root(capacitance, conductance):
    """Rising zero of Im(Y) near fp of a BVD tank with a chip side, by bisection."""
    def imag(f):
        return (resonator(np.array([f])) + chip(np.array([f]), capacitance, conductance)).imag[0]

    low, high = parallel_frequency(capacitance) - 2e6, parallel_frequency(capacitance) + 2e6
    assert imag(low) < 0 < imag(high)
    for _ in range(80):
        middle = 0.5 * (low + high)
        if imag(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
