import numpy as np
import pytest

from bvd import CE, CM, FM, parallel_frequency
from meas import carrier
from model.resonator import ModelError, Resonator, read_resonator, spice_number
from model.tank import (REFERENCE, ChipSide, Model, Units, dnl, inl, parallel_resonance,
                        shift_coefficient, shift_ppm)

C_CHIP = 0.75e-12
LINEAR = np.linspace(1.9e9, 2.1e9, 20001)


def lossless():
    return Resonator(fm=FM, cm=CM, qm=1e9, ce=CE, re=0.0)


def lossy():
    return Resonator(fm=FM, cm=CM, qm=1000.0, ce=CE, re=0.5)


def flat_chip(capacitance=C_CHIP, conductance=-2e-3, frequency=2e9):
    return ChipSide(frequency, capacitance, 0.0, conductance, 0.0)


def model(resonator, chip, coarse_step=13e-15, band_step=110e-15, fine_step=0.3e-15, unit_g=2e-6):
    return Model(resonator, chip,
                 Units(np.full(4, band_step), np.full(4, 10 * unit_g)),
                 Units(np.full(16, coarse_step), np.full(16, unit_g)),
                 Units(np.full(128, fine_step), np.zeros(128)))


def numeric_carrier(resonator, chip_capacitance, conductance=-2e-3):
    omega = 2 * np.pi * LINEAR
    total = resonator.admittance(LINEAR) + conductance + 1j * omega * chip_capacitance
    return carrier.carrier(LINEAR, total)


# RESONATOR
def test_bench_model_values():
    bvd = read_resonator()
    assert (bvd.cm, bvd.qm, bvd.ce, bvd.re) == (pytest.approx(60e-15), 1000.0, pytest.approx(1e-12), 0.5)
    assert 1.9e9 < bvd.fm < 2.0e9
    assert bvd.rm == pytest.approx(1 / (2 * np.pi * bvd.fm * 1000 * 60e-15))


def test_error_scales_fm_at_fixed_cm():
    bvd = lossy().shifted(1000)
    assert bvd.fm == pytest.approx(FM * 1.001)
    assert bvd.cm == CM


@pytest.mark.parametrize("text", [
    ".subckt bvd a b\n.param cm_val = 60f\n.param qm = 1000\nre n1 n2 0.5\nce n2 b 1.0p\n.ends bvd\n",
    ".subckt bvd a b\n.param cm_val = 60f\n.param qm = 1000\n.param fm_typ = x1.9\nre n1 n2 0.5\nce n2 b 1p\n.ends\n",
    "* no subcircuit\n",
])
def test_garbled_resonator_raises(tmp_path, text):
    path = tmp_path / "resonator.spice"
    path.write_text(text)
    with pytest.raises(ModelError):
        read_resonator(path)


def test_missing_resonator_raises(tmp_path):
    with pytest.raises(ModelError):
        read_resonator(tmp_path / "absent.spice")


def test_spice_numbers():
    assert spice_number("60f") == pytest.approx(60e-15)
    assert spice_number("1.0p") == pytest.approx(1e-12)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("1.966562e9") == 1.966562e9


# CARRIER
def test_carrier_is_equation_7_without_loss():
    found = parallel_resonance(lossless(), lambda f: C_CHIP + 0 * f)
    assert found == pytest.approx(parallel_frequency(C_CHIP), rel=1e-10)


def test_carrier_is_the_rising_root_with_the_fs_root_present():
    resonator = lossy()
    total = resonator.admittance(LINEAR) - 2e-3 + 2j * np.pi * LINEAR * C_CHIP
    roots = carrier.crossings(LINEAR, total)
    falling = [root.frequency for root in roots if not root.rising]
    assert len(falling) == 1
    found = parallel_resonance(resonator, lambda f: C_CHIP + 0 * f)
    assert abs(found - falling[0]) > 20e6
    assert (found / numeric_carrier(resonator, C_CHIP) - 1) * 1e6 == pytest.approx(0, abs=0.8)


def test_loss_correction_holds_over_the_coarse_range():
    resonator = lossy()
    offsets = []
    for capacitance in (0.58e-12, 0.69e-12, 0.80e-12):
        found = parallel_resonance(resonator, lambda f, c=capacitance: c + 0 * f)
        offsets.append((found / numeric_carrier(resonator, capacitance) - 1) * 1e6)
    assert max(offsets) - min(offsets) < 0.3
    lossless_only = parallel_frequency(0.80e-12) / parallel_frequency(0.58e-12)
    exact = numeric_carrier(resonator, 0.80e-12) / numeric_carrier(resonator, 0.58e-12)
    assert abs(lossless_only / exact - 1) * 1e6 > 2


def test_chip_slope_is_iterated():
    slope = 1e-22  # 0.1 fF per MHz
    chip = ChipSide(1.9e9, C_CHIP, slope, -2e-3, 0.0)
    found = parallel_resonance(lossless(), chip.capacitance_at)
    assert found == pytest.approx(parallel_frequency(chip.capacitance_at(found)), rel=1e-11)
    assert found < parallel_frequency(C_CHIP)


def test_more_capacitance_lowers_the_carrier():
    tank = model(lossy(), flat_chip())
    table = tank.table()
    assert table.shape == (5, 17, 129)
    assert np.all(np.diff(table, axis=0) < 0)
    assert np.all(np.diff(table, axis=1) < 0)
    assert np.all(np.diff(table, axis=2) < 0)
    assert table[REFERENCE] == pytest.approx(parallel_resonance(lossy(), flat_chip().capacitance_at))


def test_offset_of_a_hand_case():
    # fm = 2 GHz, Cm = 60 fF, Ce + Cchip = 2 pF, one coarse unit of 10 fF:
    # sqrt(1 + 0.06/2.01) / sqrt(1 + 0.06/2) - 1 = -72.46 ppm
    resonator = Resonator(fm=2e9, cm=60e-15, qm=1e9, ce=1e-12, re=0.0)
    tank = model(resonator, flat_chip(1e-12), coarse_step=10e-15)
    mid, next_code = tank.carrier(2, 8, 64), tank.carrier(2, 9, 64)
    assert mid == pytest.approx(2e9 * np.sqrt(1.03), rel=1e-12)
    assert (next_code / mid - 1) * 1e6 == pytest.approx(-72.46, abs=0.01)


def test_error_moves_the_whole_table_with_fm():
    tank = model(lossy(), flat_chip())
    ratio = tank.table(error_ppm=500) / tank.table()
    assert np.all(np.abs((ratio - 1) * 1e6 - 500) < 5)


# LINEARITY
def test_dnl_and_inl_of_a_hand_table():
    frequencies = [100.0, 99.0, 97.0, 96.0]
    dnl_ppm, dnl_lsb = dnl(frequencies, 100.0)
    assert dnl_ppm == pytest.approx([-10000 / 3, 20000 / 3, -10000 / 3])
    assert dnl_lsb == pytest.approx([-0.25, 0.5, -0.25])
    inl_ppm, inl_lsb = inl(frequencies, 100.0)
    assert inl_ppm == pytest.approx([0, 10000 / 3, -10000 / 3, 0], abs=1e-9)
    assert inl_lsb == pytest.approx([0, 0.25, -0.25, 0], abs=1e-12)
    reversed_dnl, _ = dnl([100.0, 99.0, 98.0, 96.0], 100.0)
    assert reversed_dnl == pytest.approx([-10000 / 3, -10000 / 3, 20000 / 3])


def test_a_bank_that_raises_the_carrier_is_refused():
    with pytest.raises(ModelError):
        dnl([96.0, 97.0, 99.0], 100.0)
    with pytest.raises(ModelError):
        inl([96.0, 97.0, 99.0], 100.0)


# START-UP
def complex_root(resonator, capacitance, conductance, start):
    """Zero of Y(s) of the BVD and the chip side near j omega, by Newton's method."""
    def admittance(s):
        motional = 1 / (resonator.rm + s * resonator.lm + 1 / (s * resonator.cm))
        return 1 / (resonator.re + 1 / (motional + s * resonator.ce)) + conductance + s * capacitance

    s = 2j * np.pi * start
    for _ in range(100):
        h = 1e-3 * abs(s) * 1e-6
        step = admittance(s) / ((admittance(s + h) - admittance(s - h)) / (2 * h))
        s -= step
        if abs(step) < 1e-3:
            break
    return s


@pytest.mark.parametrize("conductance", [-1.0e-3, -1.6e-3])
def test_startup_tau_matches_the_growing_root(conductance):
    tank = model(lossy(), flat_chip(conductance=conductance))
    s = complex_root(lossy(), C_CHIP, conductance, tank.carrier(*REFERENCE))
    assert s.real > 0
    assert tank.startup_tau(*REFERENCE) == pytest.approx(1 / s.real, rel=0.02)


def test_startup_tau_is_2q_over_omega_ratio():
    tank = model(lossy(), flat_chip(conductance=-2e-3))
    frequency, chip, resonator = tank.conductances(*REFERENCE)
    omega = 2 * np.pi * frequency
    loaded_q = omega * tank.susceptance_slope(*REFERENCE, frequency) / (2 * resonator)
    ratio = tank.conductance_ratio(*REFERENCE)
    assert ratio == pytest.approx(2e-3 / resonator)
    assert tank.startup_tau(*REFERENCE) == pytest.approx(2 * loaded_q / (omega * (ratio - 1)))


def test_a_tank_that_does_not_grow_is_refused():
    tank = model(lossy(), flat_chip(conductance=-1e-5))
    with pytest.raises(ModelError):
        tank.startup_tau(*REFERENCE)


# SWING AND RUNNING CARRIER
def test_shift_coefficient_of_the_typical_pair():
    ac = 2001.13e6
    running = ac * (1 - 475e-6)
    k = shift_coefficient(ac, running, 0.493)
    assert k == pytest.approx(475 / 0.493 ** 2)
    assert shift_ppm(0.493, k) == pytest.approx(-475)


def test_swing_falls_with_the_loss_of_heavier_codes():
    tank = model(lossy(), flat_chip())
    ratio = tank.swing_ratio(2, np.arange(17), 64)
    assert ratio[8] == pytest.approx(1)
    assert np.all(np.diff(ratio) < 0)
    frequency, _, resonator = tank.conductances(2, 16, 64)
    _, _, resonator_mid = tank.conductances(*REFERENCE)
    loss_mid = resonator_mid + 1.2e-3
    assert ratio[16] == pytest.approx(loss_mid / (resonator + 8 * 2e-6 + 1.2e-3))


def test_running_table_is_anchored_and_shifted_by_the_swing():
    tank = model(lossy(), flat_chip())
    ac = tank.table()
    anchored = tank.running_table(2000.18e6, 0.493, 0.0)
    assert anchored.shape == (5, 17, 129)
    assert anchored[REFERENCE] == pytest.approx(2000.18e6, rel=1e-12)
    assert anchored / anchored[REFERENCE] == pytest.approx(ac / ac[REFERENCE], rel=1e-12)

    k = 1950.0
    running = tank.running_table(2000.18e6, 0.493, k)
    assert running[REFERENCE] == pytest.approx(2000.18e6, rel=1e-12)
    swing = 0.493 * tank.swing_ratio(2, 16, 64)
    expected = (ac[2, 16, 64] / ac[REFERENCE] * (1 - k * swing ** 2 * 1e-6) / (1 - k * 0.493 ** 2 * 1e-6) - 1) * 1e6
    assert tank.running_offset_ppm(0.493, k)[2, 16, 64] == pytest.approx(expected)
    # A smaller swing at coarse 16 shifts less, so the running offset lies above the AC offset.
    assert running[2, 16, 64] / running[REFERENCE] > ac[2, 16, 64] / ac[REFERENCE]
    assert running[2, 0, 64] / running[REFERENCE] < ac[2, 0, 64] / ac[REFERENCE]


def test_running_table_refuses_a_missing_anchor():
    tank = model(lossy(), flat_chip())
    with pytest.raises(ModelError):
        tank.running_table(float("nan"), 0.493, 1950.0)
    with pytest.raises(ModelError):
        tank.running_table(2000.18e6, 0.0, 1950.0)
