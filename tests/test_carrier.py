import numpy as np
import pytest

from bvd import chip, parallel_frequency, resonator, write_ac
from meas import carrier
from meas.spicedata import DataError, read_ac, tank_admittance

C_CHIP = 0.75e-12
LINEAR = np.linspace(1.9e9, 2.1e9, 201)
LOG = np.logspace(3, 10, 7 * 200 + 1)


def exact_fp(c_chip=C_CHIP):
    return parallel_frequency(c_chip)


def test_finder_hits_equation_7_with_the_fs_root_present():
    frequency = LINEAR
    lossless = resonator(frequency, qm=1e7, re=0.0) + chip(frequency, C_CHIP)
    assert carrier.carrier(frequency, lossless) == pytest.approx(exact_fp(), rel=1e-8)
    lossy = resonator(frequency) + chip(frequency, C_CHIP)
    roots = carrier.crossings(frequency, lossy)
    assert len(roots) == 2
    falling = [r for r in roots if not r.rising][0]
    assert falling.real > 0 and falling.frequency < exact_fp() - 20e6
    assert carrier.carrier(frequency, lossy) == pytest.approx(exact_fp(), rel=2e-5)


def test_finder_moves_with_chip_capacitance_by_the_pulling():
    frequency = LINEAR
    low = carrier.carrier(frequency, resonator(frequency, qm=1e7, re=0.0) + chip(frequency, C_CHIP))
    high = carrier.carrier(frequency, resonator(frequency, qm=1e7, re=0.0) + chip(frequency, C_CHIP + 10e-15))
    assert high < low
    assert (low - high) / low * 1e6 == pytest.approx(
        (exact_fp() - exact_fp(C_CHIP + 10e-15)) / exact_fp() * 1e6, abs=0.01)


def test_positive_chip_conductance_gives_no_carrier():
    y = resonator(LINEAR) + chip(LINEAR, C_CHIP, conductance=+2e-3)
    with pytest.raises(carrier.CarrierError):
        carrier.carrier(LINEAR, y)


def test_one_mode_for_a_clean_tank_and_two_with_a_latch():
    y = resonator(LOG) + chip(LOG, C_CHIP)
    assert carrier.count_modes(LOG, y) == 1
    # A regenerative pole pair near 100 MHz: negative conductance with an inductive dip
    omega = 2 * np.pi * LOG
    latch = 1 / (50 + 1j * omega * 100e-9 + 1 / (1j * omega * 20e-12))
    assert carrier.count_modes(LOG, y - 0.5 * latch - 3e-3) >= 2


def test_ratio_catches_a_factor_of_two_and_the_sign():
    frequency = LINEAR
    y_res = resonator(frequency)
    fp = carrier.carrier(frequency, y_res + chip(frequency, C_CHIP, -1e-3))
    g_res = np.interp(fp, frequency, y_res.real)
    assert carrier.conductance_ratio(frequency, chip(frequency, C_CHIP, -2 * g_res), y_res, fp) \
        == pytest.approx(2.0, rel=1e-3)
    assert carrier.conductance_ratio(frequency, chip(frequency, C_CHIP, +2 * g_res), y_res, fp) \
        == pytest.approx(-2.0, rel=1e-3)


def test_steps_and_spread_in_both_orders():
    frequencies = [2.0e9 * (1 + 300e-6), 2.0e9 * (1 + 100e-6), 2.0e9]
    assert carrier.steps_ppm(frequencies, 2.0e9) == pytest.approx([200, 100], rel=1e-6)
    assert carrier.steps_ppm(frequencies[::-1], 2.0e9) == pytest.approx([-100, -200], rel=1e-6)
    assert carrier.spread_ppm(frequencies) == pytest.approx(carrier.spread_ppm(frequencies[::-1]))
    assert carrier.spread_ppm([2.0e9, 2.0e9 * (1 + 20e-6)]) == pytest.approx(20, rel=1e-3)


def test_admittance_file_round_trip(tmp_path):
    frequency = LINEAR
    y_total = resonator(frequency) + chip(frequency)
    y_res = resonator(frequency)
    voltage = 1 / y_total
    write_ac(tmp_path / "tank", frequency, voltage, y_res * voltage)
    f, total, res = tank_admittance(tmp_path / "tank")
    assert np.allclose(total, y_total) and np.allclose(res, y_res)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(DataError):
        read_ac(tmp_path / "absent", 2)
    (tmp_path / "garbled").write_text("1e9 0.1 0.2 1e9 nan\n2e9 0.1\n")
    with pytest.raises(DataError):
        read_ac(tmp_path / "garbled", 2)
    (tmp_path / "short").write_text("1e9 0.1 0.2\n")
    with pytest.raises(DataError):
        read_ac(tmp_path / "short", 2)
