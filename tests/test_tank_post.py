import numpy as np
import pytest

from bvd import chip, parallel_frequency, resonator, write_ac
from meas import post

LOG = np.logspace(3, 10, 7 * 200 + 1)
LINEAR = np.linspace(1.9e9, 2.1e9, 201)
COARSE_FF = 15e-15
BAND_FF = 115e-15
BASE = 0.55e-12




def write_tank(path, frequency, capacitance, conductance=-3e-3):
    y_res = resonator(frequency)
    y_total = y_res + chip(frequency, capacitance, conductance)
    write_ac(path, frequency, 1 / y_total, y_res / y_total)


def narrow(capacitance):
    centre = parallel_frequency(capacitance)
    return np.linspace(centre - 0.5e6, centre + 0.5e6, 51)


def tank_folder(folder, band_order=range(5)):
    for code in range(17):
        c = BASE + 2 * BAND_FF + code * COARSE_FF
        write_tank(folder / f"tank_log_{code}", LOG, c)
        write_tank(folder / f"tank_lin_{code}", LINEAR, c)
        write_tank(folder / f"tank_narrow_{code}", narrow(c), c)
        write_tank(folder / f"tank7_log_{code}", LOG, c, -4e-3)
    for name, c in (("light", BASE), ("heavy", BASE + 4 * BAND_FF + 16 * COARSE_FF)):
        write_tank(folder / f"tank_{name}5_log", LOG, c)
        write_tank(folder / f"tank_{name}7_log", LOG, c, -4e-3)
    heavy = BASE + 4 * BAND_FF + 16 * COARSE_FF
    write_tank(folder / "tank_heavy5_narrow", narrow(heavy), heavy, -2e-3)
    for file_index, band in enumerate(band_order):
        c = BASE + band * BAND_FF + 8 * COARSE_FF
        write_tank(folder / f"tank_band_{file_index}", narrow(c), c)


def figures(capsys):
    out = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        out.setdefault(name, []).append(float(value))
    return out


def test_band_steps_and_heaviest_tank_from_known_tanks(tmp_path, capsys):
    tank_folder(tmp_path)
    assert post.main(["post", "tank_ac", str(tmp_path)]) == 0
    got = figures(capsys)
    mid = parallel_frequency(BASE + 2 * BAND_FF + 8 * COARSE_FF)
    expected = [(parallel_frequency(BASE + b * BAND_FF + 8 * COARSE_FF) - parallel_frequency(BASE + (b + 1) * BAND_FF + 8 * COARSE_FF))
                / mid * 1e6 for b in range(4)]
    assert got["band_step_ppm"] == pytest.approx(expected, abs=2)
    assert expected[0] > 1.1 * expected[3]
    assert got["modes_extreme"] == [1, 1, 1, 1]
    assert len(got["modes_isel7"]) == 17
    heavy = parallel_frequency(BASE + 4 * BAND_FF + 16 * COARSE_FF)
    g_res = resonator(np.array([heavy])).real[0]
    assert got["gm_ratio_heaviest"][0] == pytest.approx(2e-3 / g_res, rel=0.02)


def test_band_files_out_of_order_give_negative_steps(tmp_path, capsys):
    tank_folder(tmp_path, band_order=(4, 3, 2, 1, 0))
    assert post.main(["post", "tank_ac", str(tmp_path)]) == 0
    steps = figures(capsys)["band_step_ppm"]
    assert len(steps) == 4 and max(steps) < -700


def test_missing_band_file_fails(tmp_path):
    tank_folder(tmp_path)
    (tmp_path / "tank_band_4").unlink()
    assert post.main(["post", "tank_ac", str(tmp_path)]) == 1
