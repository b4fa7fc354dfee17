"""Clock edges, full-swing checks, averages and settling."""

import numpy as np


class ClockError(Exception):
    pass


def rising_edges(time, signal, threshold):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - threshold
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def edge_frequency(time, signal, threshold, start, stop):
    """Mean frequency from rising edges through threshold between start and stop."""
    edges = rising_edges(time, signal, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise ClockError(f"{len(edges)} rising edges between {start:g} and {stop:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0]), edges


def full_swing(time, signal, vdd, start, stop, margin=0.1):
    """True where the signal reaches within margin x vdd of both rails in the window."""
    time = np.asarray(time, dtype=float)
    piece = np.asarray(signal, dtype=float)[(time >= start) & (time <= stop)]
    if len(piece) == 0:
        raise ClockError("no samples in the window")
    return bool(piece.min() <= margin * vdd and piece.max() >= (1 - margin) * vdd)


def average(time, signal, start, stop):
    """Time average of the signal between start and stop (trapezoidal)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise ClockError(f"window {start:g} to {stop:g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return np.trapezoid(values, grid) / (stop - start)


def settle_time(time, signal, after, tolerance, final_window):
    """Time from `after` until the signal stays within tolerance of its final value.

    The final value is the mean over the last final_window seconds of the run.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time[-1] - final_window <= after:
        raise ClockError("the run ends before the final window")
    final = average(time, signal, time[-1] - final_window, time[-1])
    if final == 0:
        raise ClockError("final value is zero")
    outside = np.abs(signal - final) > tolerance * abs(final)
    outside &= time >= after
    if outside[-1]:
        raise ClockError("the signal has not settled at the end of the run")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return time[last + 1] - after


def divides(time, reference, out, ratio, vdd, start, periods, tolerance=0.01):
    """True where out is a full-swing clock locked at exactly 1/ratio of the reference.

    The window holds `periods` output periods from start. Every output period must be
    ratio reference periods, and every rising edge must sit at the same reference phase,
    both within `tolerance` of a reference period.
    """
    time = np.asarray(time, dtype=float)
    crossings = rising_edges(time, reference, 0.0)
    crossings = crossings[crossings >= start]
    if len(crossings) < 3:
        raise ClockError(f"{len(crossings)} rising reference crossings after {start:g} s")
    period = (crossings[-1] - crossings[0]) / (len(crossings) - 1)
    stop = start + periods * ratio * period
    if stop > time[-1]:
        raise ClockError(f"the run ends at {time[-1]:g} s, before the window ends at {stop:g} s")

    edges = rising_edges(time, out, vdd / 2)
    edges = edges[(edges >= start) & (edges < stop)]
    if len(edges) != periods or not full_swing(time, out, vdd, start, stop):
        return False
    if np.any(np.abs(np.diff(edges) / period - ratio) > tolerance):
        return False

    # A free-running output near the right frequency drifts against the reference.
    phase = (edges - crossings[0]) / period
    drift = (phase - phase[0] + 0.5) % 1.0 - 0.5
    return bool(np.all(np.abs(drift) <= tolerance))


def smallest_working(results):
    """Smallest setting at or above which every setting works, from {setting: works}."""
    if not results:
        raise ClockError("no settings")
    smallest = None
    for setting in sorted(results, reverse=True):
        if not results[setting]:
            break
        smallest = setting
    if smallest is None:
        raise ClockError(f"the largest setting, {max(results):g}, does not work")
    return smallest
