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


def saturating_tank(tau, swing, kick, capacitance=1.75e-12, frequency=2e9, stop=400e-9, step=2e-12):
    """Van der Pol tank growing as exp(t/tau) when small and settling at the given swing."""
    inductance = 1 / ((2 * np.pi * frequency) ** 2 * capacitance)
    conductance = -2 * capacitance / tau
    cubic = -4 * conductance / (3 * swing ** 2)

    # C dv/dt = -g v - g3 v^3 - i_L, L di/dt = v, by RK4 on plain floats for speed
    def slope(v, i):
        return (-conductance * v - cubic * v ** 3 - i) / capacitance, v / inductance

    count = int(round(stop / step)) + 1
    wave = np.empty(count)
    v, i = kick, 0.0
    for n in range(count):
        wave[n] = v
        k1v, k1i = slope(v, i)
        k2v, k2i = slope(v + step / 2 * k1v, i + step / 2 * k1i)
        k3v, k3i = slope(v + step / 2 * k2v, i + step / 2 * k2i)
        k4v, k4i = slope(v + step * k3v, i + step * k3i)
        v += step / 6 * (k1v + 2 * k2v + 2 * k3v + k4v)
        i += step / 6 * (k1i + 2 * k2i + 2 * k3i + k4i)
    return np.arange(count) * step, wave


def test_fit_returns_two_c_over_g_for_a_growing_tank():
    capacitance, conductance = 1.75e-12, -35e-6
    time, wave = linear_tank(conductance, capacitance)
    tau = envelope.growth_tau(time, wave, 100e-9, 400e-9)
    assert tau == pytest.approx(2 * capacitance / -conductance, rel=0.01)
    assert envelope.frequency(time, wave, 100e-9, 400e-9) == pytest.approx(2e9, rel=1e-3)

    start, stop = envelope.exponential_window(time, wave)
    assert start == 20e-9
    # 10 mV growing e-fold every 100 ns ends at 546 mV, a third of which it reaches at 290 ns
    assert stop == pytest.approx(290e-9, abs=1e-9)
    assert envelope.growth_tau(time, wave, start, stop) == pytest.approx(
        2 * capacitance / -conductance, rel=0.01)


def test_fit_holds_at_the_startup_step():
    # 15 ps leaves about 33 points a carrier cycle for the half-cycle peaks
    time, wave = linear_tank(-35e-6, step=15e-12)
    start, stop = envelope.exponential_window(time, wave)
    assert envelope.growth_tau(time, wave, start, stop) == pytest.approx(100e-9, rel=0.005)
    assert envelope.frequency(time, wave, start, stop) == pytest.approx(2e9, rel=1e-4)


def test_decaying_tank_gives_a_negative_tau():
    capacitance, conductance = 1.75e-12, +20e-6
    time, wave = linear_tank(conductance, capacitance)
    assert envelope.growth_tau(time, wave, 100e-9, 400e-9) == pytest.approx(
        -2 * capacitance / conductance, rel=0.01)
    with pytest.raises(envelope.EnvelopeError, match="does not grow"):
        envelope.exponential_window(time, wave)


def test_window_ends_before_the_limiter():
    time, wave = saturating_tank(40e-9, 0.5, 1e-3)
    start, stop = envelope.exponential_window(time, wave)
    assert envelope.growth_tau(time, wave, start, stop) == pytest.approx(40e-9, rel=0.02)
    assert envelope.frequency(time, wave, start, stop) == pytest.approx(2e9, rel=1e-3)
    # over 100 to 400 ns the limited envelope reads about twice the small-signal value
    assert envelope.growth_tau(time, wave, 100e-9, 400e-9) > 1.5 * 40e-9


def test_too_short_a_record_fails():
    time, wave = linear_tank(-35e-6, stop=50e-9)
    with pytest.raises(envelope.EnvelopeError):
        envelope.growth_tau(time, wave, 100e-9, 400e-9)
    with pytest.raises(envelope.EnvelopeError):
        envelope.frequency(time, wave, 100e-9, 400e-9)
    with pytest.raises(envelope.EnvelopeError, match="carrier cycles"):
        envelope.exponential_window(time, wave)
    with pytest.raises(envelope.EnvelopeError, match="no envelope"):
        envelope.exponential_window(time[time < 15e-9], wave[time < 15e-9])


def test_too_few_exponential_cycles_fail():
    # 8 ns growth from 1 mV reaches a third of 0.5 V after about 41 cycles past 20 ns
    time, wave = saturating_tank(8e-9, 0.5, 1e-3)
    with pytest.raises(envelope.EnvelopeError, match="fewer than the 50"):
        envelope.exponential_window(time, wave)
    start, stop = envelope.exponential_window(time, wave, cycles=30)
    assert stop - start == pytest.approx(20e-9, abs=2e-9)


# AMPLITUDE DRIFT
def drifting_tank(change, offset=0.0):
    """2 GHz carrier whose envelope changes linearly by change (a fraction) every 100 cycles."""
    time = np.arange(0, 50e-9, 2e-12)
    amplitude = 0.5 * (1 + change * time / 50e-9)
    return time, offset + amplitude * np.sin(2 * np.pi * 2e9 * time)


@pytest.mark.parametrize("change", [0.02, -0.02, 0.06])
def test_drift_gives_the_change_over_100_cycles(change):
    time, tank = drifting_tank(change)
    expected = 100 * change / (1 + change * 30e-9 / 50e-9)
    assert envelope.drift_percent(time, tank, 10e-9, 50e-9) == pytest.approx(expected, rel=0.05)


def test_drift_ignores_an_offset_and_reads_zero_on_a_steady_tank():
    time, tank = drifting_tank(0.0, offset=0.3)
    assert abs(envelope.drift_percent(time, tank, 10e-9, 50e-9)) < 0.05


def test_drift_of_too_short_a_window_fails():
    time, tank = drifting_tank(0.02)
    with pytest.raises(envelope.EnvelopeError):
        envelope.drift_percent(time, tank, 10e-9, 12e-9)
