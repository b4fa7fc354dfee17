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


# DIVISION
RUN = np.arange(0, 40e-9, 2e-12)
INPUT = 0.2 * np.sin(2 * np.pi * 2e9 * RUN)


def clock_at(frequency, vdd=1.8):
    return vdd * (np.sin(2 * np.pi * frequency * RUN + 0.3) > 0)


def test_quarter_rate_clock_divides():
    assert clock.divides(RUN, INPUT, clock_at(500e6), 4, 1.8, 18e-9, 10)


def test_other_ratios_and_stuck_outputs_do_not_divide():
    assert not clock.divides(RUN, INPUT, clock_at(1e9), 4, 1.8, 18e-9, 10)
    assert not clock.divides(RUN, INPUT, clock_at(250e6), 4, 1.8, 18e-9, 10)
    assert not clock.divides(RUN, INPUT, np.full_like(RUN, 1.8), 4, 1.8, 18e-9, 10)
    assert not clock.divides(RUN, INPUT, 0.5 * clock_at(500e6) + 0.45, 4, 1.8, 18e-9, 10)


def test_free_running_clock_near_the_quarter_does_not_divide():
    assert not clock.divides(RUN, INPUT, clock_at(504e6), 4, 1.8, 18e-9, 10)


def test_alternating_three_and_five_cycles_does_not_divide():
    period = 0.5e-9
    starts = 18.1e-9 + np.cumsum([0] + [3 * period if k % 2 else 5 * period for k in range(1, 12)])
    out = np.zeros_like(RUN)
    for start in starts:
        out[(RUN >= start) & (RUN < start + period)] = 1.8
    assert not clock.divides(RUN, INPUT, out, 4, 1.8, 18e-9, 10)


def test_window_beyond_the_run_fails():
    with pytest.raises(clock.ClockError):
        clock.divides(RUN, INPUT, clock_at(500e6), 4, 1.8, 30e-9, 10)
    with pytest.raises(clock.ClockError):
        clock.divides(RUN, np.zeros_like(RUN), clock_at(500e6), 4, 1.8, 18e-9, 10)


def test_smallest_working_needs_every_larger_setting():
    assert clock.smallest_working({400: True, 200: True, 100: False, 50: True}) == 200
    assert clock.smallest_working({50: True, 100: False, 200: True, 400: True}) == 200
    assert clock.smallest_working({25: True, 400: True, 100: True}) == 25
    with pytest.raises(clock.ClockError):
        clock.smallest_working({400: False, 200: True})
    with pytest.raises(clock.ClockError):
        clock.smallest_working({})
