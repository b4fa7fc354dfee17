import numpy as np
import pytest

import trim_search as search


def linear_table(band_step, coarse_step, fine_step):
    """One table of equal steps in counts."""
    def sums(step, codes):
        return np.arange(codes, dtype=float)[None, :] * step
    return (sums(band_step, search.BANDS), sums(coarse_step, search.COARSE_CODES),
            sums(fine_step, search.FINE_CODES))


def test_exact_counts_give_the_code_worked_by_hand():
    # Bands 700, coarse 100 and fine 2 counts a step, 318 counts above the target at mid code.
    # Band 2 is nearest (+318 against -382 at band 3). The coarse search measures 8 (+318), 12
    # (-82), 10 (+118) and 11 (+18), so the bracket is 11 and 12 and coarse 11 is kept. At coarse 11
    # and fine 64 the count is 18 high, so fine 73 hits the target exactly.
    band, coarse, fine = linear_table(700, 100, 2)
    offset = np.array([2 * 700 + 8 * 100 + 64 * 2 + 318.0])
    result = search.trim(offset, band, coarse, fine, search.exact)
    assert (result.band[0], result.coarse[0], result.fine[0]) == (2, 11, 73)
    assert result.count[0] == search.TARGET and not result.fail[0]


def test_exact_counts_give_the_nearest_fine_code_and_a_tie_keeps_the_lower():
    band, coarse, fine = (np.repeat(part, 2, axis=0) for part in linear_table(700, 100, 2))
    offset = np.array([2 * 700 + 8 * 100 + 64 * 2 + 317.0, 2 * 700 + 8 * 100 + 64 * 2 + 317.6])
    result = search.trim(offset, band, coarse, fine, search.exact)
    # 17 counts high at coarse 11 and fine 64: fine 72 is 1 high and fine 73 1 low, a tie. At 17.6
    # high fine 72 rounds to 2 and fine 73 to 0.
    assert list(result.fine) == [72, 73]


def test_window_phase_rounds_both_ways_and_keeps_the_mean():
    rng = np.random.default_rng(1)
    counted = search.window_phase(rng)(np.full(100_000, 10.3))
    assert set(np.unique(counted)) == {10.0, 11.0}
    assert counted.mean() == pytest.approx(10.3, abs=0.01)


def test_bound_below_and_above_three_counts():
    assert search.bound([1.0, 2.99, 4.0]) == pytest.approx([2.0, 2.0, 3.0])


@pytest.mark.parametrize("step", np.round(np.arange(1.0, 2.81, 0.3), 1))
def test_trims_within_reach_end_under_the_bound(step):
    residual, local, within, fail = search.sweep(step, 4000, seed=int(step * 10))
    assert within.mean() > 0.99
    assert np.all(residual[within] < search.bound(local[within]))
    assert not fail[within].any()
    # The bound is tight: some trim comes within a quarter count of it
    assert residual[within & (local < 3)].max() > 1.75


def test_a_trim_without_fail_is_within_three_ppm():
    for step in (1.0, 2.0, 2.8):
        residual, _, within, fail = search.sweep(step, 4000, seed=50 + int(step * 10), reach=0.8)
        assert (~within).any() and fail.any()
        assert residual[~fail].max() < 3


def test_half_the_step_plus_one_is_no_bound_below_two_counts():
    residual, local, within, _ = search.sweep(1.1, 4000, seed=7)
    small = within & (local < 2)
    assert np.any(residual[small] > local[small] / 2 + 1)


def test_a_fail_rule_on_the_measured_step_passes_a_part_over_three_ppm():
    # A 2.5-count step with fine 128 at +3.6 counts, the old rule: fail at an end code only when
    # the count is more than half the counted step plus one from the target.
    band, coarse, fine = linear_table(700, 100, 2.5)
    trials = 2000
    offset = np.full(trials, 4 * 700 + 16 * 100 + 128 * 2.5 + 3.6)
    band, coarse, fine = (np.repeat(part, trials, axis=0) for part in (band, coarse, fine))
    result = search.trim(offset, band, coarse, fine, search.window_phase(np.random.default_rng(3)))
    assert np.all(result.fine == 128) and np.all(result.fail)
    error = np.abs(result.count - search.TARGET)
    old_fail = 2 * error > np.abs(result.count - result.other) + 2
    assert np.any(~old_fail)
