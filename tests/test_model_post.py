import numpy as np
import pytest

from bvd import write_ac
from meas import carrier
from meas.spicedata import DataError
from model import blocks, post
from model.resonator import ModelError, Resonator
from model.tank import REFERENCE
from printed import figures

RESONATOR = Resonator(fm=1.966562e9, cm=60e-15, qm=1000.0, ce=1e-12, re=0.5)
CHIP_C = 0.69e-12
CHIP_C_SLOPE = 2e-23  # F/Hz
CHIP_G = -1.6e-3
BANK_C = 1.2e-12  # coarse bank at band 2, coarse 8
FINE_C = 0.25e-12  # fine bank at fine 64
COARSE_UNIT = np.linspace(12.5e-15, 14.5e-15, 16)
BAND_UNIT = np.array([100e-15, 110e-15, 120e-15, 130e-15])
FINE_UNIT = 0.3e-15


@pytest.fixture(autouse=True)
def banks_in_the_run_folder(monkeypatch):
    """The banks' files are written beside the macro's here, so no ngspice run of the banks."""
    monkeypatch.setattr(post.alone, "run", lambda folder: folder)
UNIT_G = 1e-6
CHIP_SWEEP = np.linspace(1.985e9, 2.017e9, 161)
BANK_SWEEP = np.linspace(1.985e9, 2.017e9, 5)


def coarse_total(band, coarse):
    c = BANK_C + np.sum(BAND_UNIT[:band]) - np.sum(BAND_UNIT[:2]) \
        + np.sum(COARSE_UNIT[:coarse]) - np.sum(COARSE_UNIT[:8])
    g = UNIT_G * (band - 2 + coarse - 8)
    return c, g


def write_bank(path, capacitance, conductance, frequency=BANK_SWEEP):
    admittance = conductance + 2j * np.pi * frequency * capacitance
    voltage = np.full(len(frequency), 0.8 + 0.1j)
    write_ac(path, frequency, voltage, -admittance * voltage, admittance * voltage)


def chip_admittance(frequency, added_c=0.0, added_g=0.0):
    capacitance = CHIP_C + CHIP_C_SLOPE * (frequency - 2.001e9) + added_c
    return CHIP_G + added_g + 2j * np.pi * frequency * capacitance


def write_tank(path, frequency, added_c=0.0, added_g=0.0):
    resonator = RESONATOR.admittance(frequency)
    total = resonator + chip_admittance(frequency, added_c, added_g)
    voltage = 1 / total
    write_ac(path, frequency, voltage, resonator * voltage)


def block_folder(folder):
    write_tank(folder / "model_chip", CHIP_SWEEP)
    for band in range(5):
        write_bank(folder / f"model_coarse_band{band}", *coarse_total(band, 8))
    for coarse in range(17):
        write_bank(folder / f"model_coarse_code{coarse}", *coarse_total(2, coarse),
                   frequency=CHIP_SWEEP if coarse == 8 else BANK_SWEEP)
    for fine in range(0, 129, 16):
        write_bank(folder / f"model_fine_code{fine}", FINE_C + (fine - 64) * FINE_UNIT, 0.0)
    return folder


def full_folder(folder, coarse_error=None):
    block_folder(folder)
    for coarse in range(17):
        added_c, added_g = coarse_total(2, coarse)
        added_c -= BANK_C
        if coarse_error is not None:
            added_c += coarse_error[coarse]
        centre = 2.001e9 - (coarse - 8) * 270e3
        write_tank(folder / f"model_full_{coarse}", np.linspace(centre - 1.5e6, centre + 1.5e6, 301),
                   added_c, added_g - coarse_total(2, 8)[1])
    return folder


def test_blocks_give_the_units_and_the_chip_side(tmp_path):
    model = blocks.from_folder(block_folder(tmp_path), RESONATOR)
    assert model.coarse.capacitance == pytest.approx(COARSE_UNIT, rel=1e-9)
    assert model.band.capacitance == pytest.approx(BAND_UNIT, rel=1e-9)
    assert model.fine.capacitance == pytest.approx(np.full(128, FINE_UNIT), rel=1e-9)
    assert model.coarse.conductance == pytest.approx(np.full(16, UNIT_G), rel=1e-6)
    assert model.chip.capacitance_at(2.001e9) == pytest.approx(CHIP_C, rel=1e-9)
    assert model.chip.capacitance_slope == pytest.approx(CHIP_C_SLOPE, rel=1e-6)
    assert model.chip.conductance == pytest.approx(CHIP_G, rel=1e-9)


def test_carrier_of_the_blocks_is_the_tank_root(tmp_path):
    model = blocks.from_folder(block_folder(tmp_path), RESONATOR)
    frequency = np.linspace(1.99e9, 2.01e9, 20001)
    exact = carrier.carrier(frequency, RESONATOR.admittance(frequency) + chip_admittance(frequency))
    assert (model.carrier(*REFERENCE) / exact - 1) * 1e6 == pytest.approx(0, abs=0.8)


def test_model_check_agrees_with_its_own_tank(tmp_path, capsys):
    folder = full_folder(tmp_path)
    post.model_check(folder)
    errors = figures(capsys)["coarse_error_ppm"]
    assert len(errors) == 17
    assert max(abs(e) for e in errors) < 0.3
    table = np.loadtxt(folder / post.TABLE)
    assert table.shape == (17, 5)
    assert table[8, 3] == 0 and table[8, 4] == 0
    assert table[0, 3] > 900 and table[16, 3] < -900


def test_model_check_sees_a_transistor_offset_with_its_sign(tmp_path, capsys):
    # 1 fF more at coarse 12 in the full AC lowers that carrier by Cm/(2 Cp (Cp + Cm)) x 1 fF,
    # 9.5 ppm at Cp = 1.744 pF, so the model reads high there.
    extra = np.zeros(17)
    extra[12] = 1e-15
    post.model_check(full_folder(tmp_path, extra))
    errors = figures(capsys)["coarse_error_ppm"]
    assert errors[12] == pytest.approx(9.5, abs=0.2)
    assert max(abs(e) for i, e in enumerate(errors) if i != 12) < 0.3


def test_missing_block_file_raises(tmp_path):
    block_folder(tmp_path)
    (tmp_path / "model_coarse_code5").unlink()
    with pytest.raises(DataError):
        blocks.from_folder(tmp_path, RESONATOR)


def test_garbled_block_file_raises(tmp_path):
    block_folder(tmp_path)
    (tmp_path / "model_fine_code32").write_text("1.98e9 0.5 0.1\nnot a number\n")
    with pytest.raises(DataError):
        blocks.from_folder(tmp_path, RESONATOR)


def test_unit_that_does_not_switch_raises(tmp_path):
    block_folder(tmp_path)
    write_bank(tmp_path / "model_coarse_code9", *coarse_total(2, 8))
    with pytest.raises(ModelError):
        blocks.from_folder(tmp_path, RESONATOR)


def test_post_exits_non_zero_on_a_missing_full_run(tmp_path):
    block_folder(tmp_path)
    assert post.main(["post", "model_check", str(tmp_path)]) == 1


def test_post_prints_every_code(tmp_path, capsys):
    folder = full_folder(tmp_path)
    assert post.main(["post", "model_check", str(folder)]) == 0
    printed = figures(capsys)
    assert len(printed["coarse_error_ppm"]) == 17
    assert 1.5 < printed["model_gm_ratio_min"][0] < 4
