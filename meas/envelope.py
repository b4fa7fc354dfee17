"""Envelope growth of a kicked oscillator, and its frequency."""

import numpy as np


class EnvelopeError(Exception):
    pass


def zero_crossings(time, signal, rising=True):
    """Interpolated times where the signal crosses zero in one direction."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if rising:
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.nonzero((signal[:-1] >= 0) & (signal[1:] < 0))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def frequency(time, signal, start, stop):
    """Mean frequency from rising zero crossings between start and stop."""
    edges = zero_crossings(time, signal)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise EnvelopeError(f"{len(edges)} rising crossings between {start:g} and {stop:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def envelope(time, signal):
    """Peak magnitude of each half cycle, at the time of that peak."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    sign = np.where(signal >= 0, 1, -1)
    cuts = np.nonzero(sign[:-1] != sign[1:])[0] + 1
    peaks_t, peaks_v = [], []
    for a, b in zip(cuts[:-1], cuts[1:]):
        piece = np.abs(signal[a:b])
        if len(piece) == 0:
            continue
        k = int(np.argmax(piece))
        peaks_t.append(time[a + k])
        peaks_v.append(piece[k])
    return np.array(peaks_t), np.array(peaks_v)


def growth_tau(time, signal, start, stop):
    """Time constant of exp(t/tau) fitted to the envelope between start and stop.

    Negative for a decaying envelope.
    """
    peaks_t, peaks_v = envelope(time, signal)
    keep = (peaks_t >= start) & (peaks_t <= stop) & (peaks_v > 0)
    if keep.sum() < 10:
        raise EnvelopeError(f"{keep.sum()} envelope points between {start:g} and {stop:g} s")
    slope, _ = np.polyfit(peaks_t[keep], np.log(peaks_v[keep]), 1)
    if slope == 0:
        raise EnvelopeError("flat envelope")
    return 1.0 / slope


def exponential_window(time, signal, start=20e-9, fraction=1 / 3, cycles=50):
    """Span after start where the envelope stays below fraction of its value at the end."""
    peaks_t, peaks_v = envelope(time, signal)
    late = np.nonzero(peaks_t >= start)[0]
    if len(late) < 2:
        raise EnvelopeError(f"no envelope after {start:g} s")
    final = peaks_v[-1]
    if final <= peaks_v[late[0]]:
        raise EnvelopeError(f"envelope does not grow after {start:g} s (ends at {final:.3g} V)")

    above = late[peaks_v[late] >= fraction * final]
    stop = peaks_t[above[0] - 1]
    edges = zero_crossings(time, signal)
    count = np.count_nonzero((edges >= start) & (edges <= stop)) - 1
    if count < cycles:
        raise EnvelopeError(
            f"{max(count, 0)} carrier cycles after {start * 1e9:g} ns before the envelope reaches "
            f"{fraction * final:.3g} V ({fraction:.3g} of its final {final:.3g} V), "
            f"fewer than the {cycles} needed for the fit")
    return start, stop


def drift_percent(time, signal, start, stop, cycles=100):
    """Change of the envelope over the given number of carrier cycles, in percent.

    A straight line is fitted to the half-cycle peaks between start and stop and its slope is
    taken over cycles periods of the carrier, relative to the mean peak.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    window = (time >= start) & (time <= stop)
    piece = signal[window] - np.mean(signal[window])
    peaks_t, peaks_v = envelope(time[window], piece)
    if len(peaks_t) < 20:
        raise EnvelopeError(f"{len(peaks_t)} envelope points between {start:g} and {stop:g} s")
    slope, _ = np.polyfit(peaks_t, peaks_v, 1)
    period = 1.0 / frequency(time, signal - np.mean(signal[window]), start, stop)
    return float(slope * cycles * period / np.mean(peaks_v) * 100)
