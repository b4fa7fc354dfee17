"""Brute force of the trim search as trim_sequencer runs it, on counts with window quantisation."""

from typing import NamedTuple

import numpy as np

BANDS, COARSE_CODES, FINE_CODES = 5, 17, 129
BAND_MID, COARSE_MID, FINE_MID = 2, 8, 64
TARGET = 1_000_000
FAIL_COUNTS = 2


# TABLES IN COUNTS

def count_tables(fine_step, trials, rng, mismatch=0.1):
    """Band, coarse and fine unit steps in counts, one table a trial, with random unit mismatch.

    The coarse step is three quarters of the mean fine span and a band step seven coarse steps, so
    the fine bank bridges every coarse step. Steps are drawn per unit, always positive.
    """
    def units(mean, count):
        return mean * np.clip(1 + mismatch * rng.standard_normal((trials, count)), 0.2, None)

    coarse_step = 0.75 * (FINE_CODES - 1) * fine_step
    zero = np.zeros((trials, 1))
    band = np.hstack([zero, np.cumsum(units(7 * coarse_step, BANDS - 1), axis=1)])
    coarse = np.hstack([zero, np.cumsum(units(coarse_step, COARSE_CODES - 1), axis=1)])
    fine = np.hstack([zero, np.cumsum(units(fine_step, FINE_CODES - 1), axis=1)])
    return band, coarse, fine


def true_counts(offset, band, coarse, fine, b, c, f):
    """Count without quantisation: each unit switched in lowers the carrier."""
    rows = np.arange(len(offset))
    return TARGET + offset - band[rows, b] - coarse[rows, c] - fine[rows, f]


# SEARCH

class Trim(NamedTuple):
    band: np.ndarray
    coarse: np.ndarray
    fine: np.ndarray
    count: np.ndarray  # kept fine code's count
    other: np.ndarray  # count of the other code of the last bracket
    fail: np.ndarray


def trim(offset, band, coarse, fine, phase):
    """Kept codes, last counts and fail flag of the band, coarse and fine searches.

    phase(true) gives the counted value of each measurement, so a caller chooses between exact
    rounding and a random window phase.
    """
    trials = len(offset)

    def measure(b, c, f):
        return phase(true_counts(offset, band, coarse, fine, b, c, f))

    # Band 0 to 4 at coarse 8 and fine 64, the nearest count kept, a tie keeps the lower band
    b = np.zeros(trials, dtype=int)
    c = np.full(trials, COARSE_MID)
    f = np.full(trials, FINE_MID)
    best = np.abs(measure(b, c, f) - TARGET)
    for candidate in range(1, BANDS):
        error = np.abs(measure(np.full(trials, candidate), c, f) - TARGET)
        better = error < best
        b = np.where(better, candidate, b)
        best = np.where(better, error, best)

    def search(end, codes_at):
        low = np.zeros(trials, dtype=int)
        high = np.full(trials, end)
        trial = np.full(trials, end // 2)
        while True:
            above = measure(*codes_at(trial)) > TARGET
            low = np.where(above, trial, low)
            high = np.where(above, high, trial)
            if np.all(high - low <= 1):
                break
            trial = (low + high) // 2
        count_low = measure(*codes_at(low))
        count_high = measure(*codes_at(high))
        keep_low = np.abs(count_low - TARGET) <= np.abs(count_high - TARGET)
        return (np.where(keep_low, low, high), np.where(keep_low, count_low, count_high),
                np.where(keep_low, count_high, count_low))

    c, _, _ = search(COARSE_CODES - 1, lambda code: (b, code, f))
    f, kept, other = search(FINE_CODES - 1, lambda code: (b, c, code))
    return Trim(b, c, f, kept, other, np.abs(kept - TARGET) > FAIL_COUNTS)


def window_phase(rng):
    """Edges counted in a window of random phase: the true count rounded down or up."""
    return lambda true: np.floor(true + rng.random(true.shape))


def exact(true):
    return np.round(true)


# BOUND

def bound(step):
    """Largest true residual of a trim within reach, for the local fine step across the crossing.

    The kept code counted no more than the other, and each count is within one of its true value,
    so below a 3-count step the residual stays under 2 counts, and above it under half the step
    plus one.
    """
    step = np.asarray(step, dtype=float)
    return np.where(step < 3, 2.0, step / 2 + 1)


def sweep(fine_step, trials, seed, reach=0.5):
    """Trims on random tables at random resonator offsets, with random window phases.

    reach is the fraction of the band range over which the offset is drawn about mid code; above
    about 0.6 some trims end beyond the banks' reach. Returns the true residual, the local fine
    step across the crossing, whether the fine range at the kept codes brackets the target (within
    reach), and fail.
    """
    rng = np.random.default_rng(seed)
    band, coarse, fine = count_tables(fine_step, trials, rng)
    centre = band[:, BAND_MID] + coarse[:, COARSE_MID] + fine[:, FINE_MID]
    half_range = reach * (band[:, -1] - band[:, 0])
    offset = centre + half_range * rng.uniform(-1, 1, trials)

    b, c, f, _, _, fail = trim(offset, band, coarse, fine, window_phase(rng))
    error = true_counts(offset, band, coarse, fine, b, c, f) - TARGET
    toward = np.clip(np.where(error > 0, f + 1, f - 1), 0, FINE_CODES - 1)
    toward = np.where(toward == f, np.where(f == 0, 1, FINE_CODES - 2), toward)
    step = np.abs(error + TARGET - true_counts(offset, band, coarse, fine, b, c, toward))
    top = true_counts(offset, band, coarse, fine, b, c, np.zeros(trials, dtype=int))
    bottom = true_counts(offset, band, coarse, fine, b, c, np.full(trials, FINE_CODES - 1))
    within = (top >= TARGET) & (bottom <= TARGET)
    return np.abs(error), step, within, fail


def main(trials=20000):
    print("Trims within reach, binned by the local fine step across the crossing (counts)")
    print(f"{'step':>9} {'trims':>7} {'worst residual':>15} {'bound':>6} {'fail':>5}")
    results = [sweep(step, trials, seed=int(round(step * 10))) for step in np.arange(1.0, 2.81, 0.1)]
    residual, step, within, fail = (np.concatenate(part) for part in zip(*results))
    edges = np.append(np.arange(1.0, 3.01, 0.2), np.inf)
    for low, high in zip(edges[:-1], edges[1:]):
        chosen = within & (step >= low) & (step < high)
        if chosen.any():
            label = f"{low:.1f}-{high:.1f}" if np.isfinite(high) else f"{low:.1f}+"
            print(f"{label:>9} {chosen.sum():7d} {residual[chosen].max():15.3f} "
                  f"{bound(step[chosen]).min():6.2f} {fail[chosen].sum():5d}")

    print("Trims over 1.6 times the band range, some beyond reach: worst true error without fail")
    wide = [sweep(step, trials, seed=100 + int(round(step * 10)), reach=0.8) for step in np.arange(1.0, 2.81, 0.3)]
    residual, _, within, fail = (np.concatenate(part) for part in zip(*wide))
    print(f"  {(~within).sum()} of {len(within)} beyond reach, {fail.sum()} fail, "
          f"worst without fail {residual[~fail].max():.3f} counts")


if __name__ == "__main__":
    main()
