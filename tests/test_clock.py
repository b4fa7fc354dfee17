import numpy as np
import pytest

from meas import clock

TIME = np.arange(0, 50e-9, 2e-12)


def square(frequency, vdd=1.8, phase=0.0):
    return vdd * (np.sin(2 * np.pi * frequency * TIME + phase) > 0)


def test_edge_frequency_of_a_known_square():
    f, edges = clock.edge_frequency(TIME, square(500e6), 0.9, 10e-9, 50e-9)
    assert f == pytest.approx(500e6, rel=1e-3)
    assert len(edges) == 20


def test_full_swing_refuses_half_a_swing():
    assert clock.full_swing(TIME, square(500e6), 1.8, 10e-9, 50e-9)
    assert not clock.full_swing(TIME, 0.5 * square(500e6) + 0.45, 1.8, 10e-9, 50e-9)


def test_average_of_a_known_wave():
    wave = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 500e6 * TIME)
    assert clock.average(TIME, wave, 10e-9, 40e-9) == pytest.approx(1e-3, rel=1e-4)
    with pytest.raises(clock.ClockError):
        clock.average(TIME, wave, 10e-9, 80e-9)


def test_settle_time_of_an_exponential_in_both_directions():
    time = np.linspace(0, 100e-6, 100001)
    tau = 3e-6
    rising = 1e-3 * (1 - np.exp(-np.maximum(time - 10e-6, 0) / tau))
    falling = 1e-3 * (1 + 2 * np.exp(-np.maximum(time - 10e-6, 0) / tau))
    assert clock.settle_time(time, rising, 10e-6, 0.05, 5e-6) == pytest.approx(tau * np.log(20), rel=0.01)
    assert clock.settle_time(time, falling, 10e-6, 0.05, 5e-6) == pytest.approx(tau * np.log(40), rel=0.01)


def test_unsettled_signal_fails():
    time = np.linspace(0, 10e-6, 1001)
    ramp = 1e-3 * time / 10e-6 + 1e-4
    with pytest.raises(clock.ClockError):
        clock.settle_time(time, ramp, 1e-6, 0.001, 1e-6)
