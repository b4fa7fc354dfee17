import numpy as np
import pytest

from meas import envelope


def linear_tank(conductance, capacitance=1.75e-12, frequency=2e9, stop=400e-9, step=2e-12):
    """Parallel LC with net conductance, integrated exactly step by step."""
    inductance = 1 / ((2 * np.pi * frequency) ** 2 * capacitance)
    # state (v, i_L): C dv/dt = -g v - i_L, L di/dt = v
    a = np.array([[-conductance / capacitance, -1 / capacitance], [1 / inductance, 0.0]])
    values, vectors = np.linalg.eig(a)
    propagate = (vectors @ np.diag(np.exp(values * step)) @ np.linalg.inv(vectors)).real
    count = int(round(stop / step)) + 1
    state = np.array([10e-3, 0.0])
    wave = np.empty(count)
    for n in range(count):
        wave[n] = state[0]
        state = propagate @ state
    return np.arange(count) * step, wave


def test_fit_returns_two_c_over_g_for_a_growing_tank():
    capacitance, conductance = 1.75e-12, -35e-6
    time, wave = linear_tank(conductance, capacitance)
    tau = envelope.growth_tau(time, wave, 100e-9, 400e-9)
    assert tau == pytest.approx(2 * capacitance / -conductance, rel=0.01)
    assert envelope.frequency(time, wave, 100e-9, 400e-9) == pytest.approx(2e9, rel=1e-3)


def test_decaying_tank_gives_a_negative_tau():
    capacitance, conductance = 1.75e-12, +20e-6
    time, wave = linear_tank(conductance, capacitance)
    assert envelope.growth_tau(time, wave, 100e-9, 400e-9) == pytest.approx(
        -2 * capacitance / conductance, rel=0.01)


def test_too_short_a_record_fails():
    time, wave = linear_tank(-35e-6, stop=50e-9)
    with pytest.raises(envelope.EnvelopeError):
        envelope.growth_tau(time, wave, 100e-9, 400e-9)
    with pytest.raises(envelope.EnvelopeError):
        envelope.frequency(time, wave, 100e-9, 400e-9)
