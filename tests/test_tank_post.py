import numpy as np
import pytest

import bvd
from bvd import chip, parallel_frequency, resonator, write_ac
from meas import post
from meas.spicedata import DataError
from printed import figures

LOG = np.logspace(3, 10, 7 * 200 + 1)
COARSE_FF = 15e-15
BAND_FF = 115e-15
BASE = 0.55e-12
G_CHIP = -3e-3


def write_tank(path, frequency, capacitance, conductance=G_CHIP):
    y_res = resonator(frequency)
    y_total = y_res + chip(frequency, capacitance, conductance)
    write_ac(path, frequency, 1 / y_total, y_res / y_total)


def exact_root(capacitance, conductance=G_CHIP):
    return bvd.exact_root(capacitance, conductance)


def window(centre, below=1.5e6, above=0.5e6, points=201):
    return np.linspace(centre - below, centre + above, points)


def coarse(code):
    return BASE + 2 * BAND_FF + code * COARSE_FF


def band(number):
    return BASE + number * BAND_FF + 8 * COARSE_FF


HEAVIEST = BASE + 4 * BAND_FF + 16 * COARSE_FF
LIGHTEST = BASE


def coarse_folder(folder, order=range(17)):
    # Each narrow window is placed from the carrier of the code before, as the deck does.
    previous = parallel_frequency(coarse(order[0]))
    for file_index, code in enumerate(order):
        c = coarse(code)
        write_tank(folder / f"tank_log_{file_index}", LOG, c)
        write_tank(folder / f"tank_narrow_{file_index}", window(previous), c)
        previous = parallel_frequency(c)


def extra_folder(folder, band_order=range(5)):
    for code in range(17):
        write_tank(folder / f"tank7_log_{code}", LOG, coarse(code), -4e-3)
    for name, c in (("light", LIGHTEST), ("heavy", HEAVIEST)):
        write_tank(folder / f"tank_{name}5_log", LOG, c)
        write_tank(folder / f"tank_{name}7_log", LOG, c, -4e-3)
    write_tank(folder / "tank_heavy5_narrow", window(parallel_frequency(band(4)), 5e6, -0.5e6, 451),
               HEAVIEST, -2e-3)
    for file_index, number in enumerate(band_order):
        write_tank(folder / f"tank_band_{file_index}", window(parallel_frequency(band(number)), 2e6, 1e6, 301),
                   band(number))


def ratio_at(frequency, conductance):
    return -conductance / resonator(np.array([frequency])).real[0]


# COARSE CODES

def test_coarse_steps_and_ratio_from_known_tanks(tmp_path, capsys):
    coarse_folder(tmp_path)
    assert post.main(["post", "tank_ac", str(tmp_path)]) == 0
    got = figures(capsys)
    roots = [exact_root(coarse(code)) for code in range(17)]
    for code in (0, 8, 16):
        assert got[f"carrier_c{code}_hz"][0] == pytest.approx(roots[code], abs=5e3)
    steps = [(roots[code] - roots[code + 1]) / roots[8] * 1e6 for code in range(16)]
    assert got["coarse_step_ppm"] == pytest.approx(steps, abs=0.01)
    assert min(steps) > 50 and steps[0] > steps[-1]
    assert got["coarse_up_ppm"][0] == pytest.approx((roots[0] / roots[8] - 1) * 1e6, abs=0.01)
    assert got["coarse_down_ppm"][0] == pytest.approx((1 - roots[16] / roots[8]) * 1e6, abs=0.01)
    assert got["gm_ratio"] == pytest.approx([ratio_at(f, G_CHIP) for f in roots], rel=1e-3)
    assert got["modes"] == [1] * 17
    assert "band_step_ppm" not in got and "modes_isel7" not in got


def test_coarse_files_in_reverse_order_give_negative_steps(tmp_path, capsys):
    coarse_folder(tmp_path, order=range(16, -1, -1))
    assert post.main(["post", "tank_ac", str(tmp_path)]) == 0
    got = figures(capsys)
    assert len(got["coarse_step_ppm"]) == 16 and max(got["coarse_step_ppm"]) < -50
    assert got["coarse_up_ppm"][0] < -500 and got["coarse_down_ppm"][0] < -500


def test_missing_coarse_file_fails(tmp_path):
    coarse_folder(tmp_path)
    (tmp_path / "tank_narrow_16").unlink()
    assert post.main(["post", "tank_ac", str(tmp_path)]) == 1
    coarse_folder(tmp_path)
    (tmp_path / "tank_log_0").unlink()
    assert post.main(["post", "tank_ac", str(tmp_path)]) == 1


def test_narrow_window_without_the_carrier_fails(tmp_path, capsys):
    coarse_folder(tmp_path)
    write_tank(tmp_path / "tank_narrow_5", window(parallel_frequency(coarse(5)) + 3e6), coarse(5))
    assert post.main(["post", "tank_ac", str(tmp_path)]) == 1
    assert "0 carrier roots" in capsys.readouterr().err


# BAND CODES, EXTREME TANKS AND ISEL 7

def test_band_steps_and_heaviest_tank_from_known_tanks(tmp_path, capsys):
    extra_folder(tmp_path)
    assert post.main(["post", "tank_extra", str(tmp_path)]) == 0
    got = figures(capsys)
    roots = [exact_root(band(number)) for number in range(5)]
    expected = [(roots[number] - roots[number + 1]) / roots[2] * 1e6 for number in range(4)]
    assert got["band_step_ppm"] == pytest.approx(expected, abs=0.01)
    assert expected[0] > 1.1 * expected[3]
    assert got["modes_extreme"] == [1, 1, 1, 1]
    assert got["modes_isel7"] == [1] * 17
    heavy = exact_root(HEAVIEST, -2e-3)
    assert got["carrier_heaviest_hz"][0] == pytest.approx(heavy, abs=5e3)
    assert got["gm_ratio_heaviest"][0] == pytest.approx(ratio_at(heavy, -2e-3), rel=1e-3)
    assert "gm_ratio" not in got and "coarse_step_ppm" not in got


def test_band_files_out_of_order_give_negative_steps(tmp_path, capsys):
    extra_folder(tmp_path, band_order=(4, 3, 2, 1, 0))
    assert post.main(["post", "tank_extra", str(tmp_path)]) == 0
    steps = figures(capsys)["band_step_ppm"]
    assert len(steps) == 4 and max(steps) < -700


def test_missing_band_file_fails(tmp_path):
    extra_folder(tmp_path)
    (tmp_path / "tank_band_4").unlink()
    assert post.main(["post", "tank_extra", str(tmp_path)]) == 1
    extra_folder(tmp_path)
    (tmp_path / "tank_heavy7_log").unlink()
    assert post.main(["post", "tank_extra", str(tmp_path)]) == 1


def test_fine_span_from_the_bank_switched_off_and_on(tmp_path, capsys):
    light, heavy = BASE, BASE + 40e-15
    f_light, f_heavy = exact_root(light), exact_root(heavy)
    grid = window(f_light)
    write_tank(tmp_path / "fine_span_0", grid, light)
    write_tank(tmp_path / "fine_span_128", grid, heavy)
    post.fine_span_mid(tmp_path)
    got = figures(capsys)["fine_span_ppm"]
    expected = (f_light - f_heavy) / f_light * 1e6
    assert expected > 100
    assert got == [pytest.approx(expected, abs=0.05)]


def test_fine_span_with_its_files_swapped_is_negative(tmp_path, capsys):
    light, heavy = BASE, BASE + 40e-15
    grid = window(exact_root(light))
    write_tank(tmp_path / "fine_span_0", grid, heavy)
    write_tank(tmp_path / "fine_span_128", grid, light)
    post.fine_span_mid(tmp_path)
    assert figures(capsys)["fine_span_ppm"][0] < -100


def test_fine_span_missing_or_garbled_file_fails(tmp_path):
    grid = window(exact_root(BASE))
    write_tank(tmp_path / "fine_span_0", grid, BASE)
    with pytest.raises(DataError, match="not found"):
        post.fine_span_mid(tmp_path)
    (tmp_path / "fine_span_128").write_text("frequency garbled\n1 2\n")
    with pytest.raises((DataError, ValueError)):
        post.fine_span_mid(tmp_path)
