import numpy as np
import pytest

import bvd
from bvd import chip, parallel_frequency, resonator, write_ac
from meas import isel
from printed import figures

LOG = np.logspace(3, 10, 7 * 200 + 1)
CHIP_C = 0.75e-12
# The first setting cannot sustain the resonator. The log sweep's 200 points a decade do not
# resolve a crossing with a ratio just above 1, so the next one starts well clear of it.
CONDUCTANCES = (-0.3e-3, -1.2e-3, -1.6e-3, -2.0e-3, -2.4e-3, -2.8e-3, -3.2e-3, -3.6e-3)


def conductance(code):
    return CONDUCTANCES[code]


def write_tank(path, frequency, g):
    y_res = resonator(frequency)
    y_total = y_res + chip(frequency, CHIP_C, g)
    write_ac(path, frequency, 1 / y_total, y_res / y_total)


def exact_root(g):
    return bvd.exact_root(CHIP_C, g)


def settings_folder(folder, branch=lambda code: 125e-6 * (code + 1)):
    centre = parallel_frequency(CHIP_C)
    for code in range(8):
        current = branch(code)
        (folder / f"isel_core_{code}").write_text(f"{current:.6g} {current * 1.02:.6g}\n")
        write_tank(folder / f"isel_narrow_{code}", np.linspace(centre - 2e6, centre + 2e6, 401), conductance(code))
        write_tank(folder / f"isel_log_{code}", LOG, conductance(code))


def test_known_settings(tmp_path, capsys):
    settings_folder(tmp_path)
    assert isel.main(["isel", str(tmp_path)]) == 0
    got = figures(capsys)
    for code in range(8):
        assert got[f"core_current_ua_isel{code}"][0] == pytest.approx(252.5 * (code + 1), rel=1e-4)
        root = exact_root(conductance(code))
        assert got[f"carrier_isel{code}_hz"][0] == pytest.approx(root, abs=5e3)
        expected = -conductance(code) / resonator(np.array([root])).real[0]
        assert got[f"gm_ratio_isel{code}"][0] == pytest.approx(expected, rel=1e-3)
    ratios = [got[f"gm_ratio_isel{code}"][0] for code in range(8)]
    assert ratios[0] < 1 < ratios[7] and np.all(np.diff(ratios) > 0)
    assert [got[f"modes_isel{code}"][0] for code in range(8)] == [int(r > 1) for r in ratios]
    assert [got[f"modes_merged_isel{code}"][0] for code in range(8)] == [int(r > 1) for r in ratios]


def test_narrow_points_find_the_mode_that_the_log_sweep_misses(tmp_path, capsys):
    settings_folder(tmp_path)
    centre = parallel_frequency(CHIP_C)
    write_tank(tmp_path / "isel_narrow_1", np.linspace(centre - 2e6, centre + 2e6, 401), -0.8e-3)
    write_tank(tmp_path / "isel_log_1", LOG, -0.8e-3)
    assert isel.main(["isel", str(tmp_path)]) == 0
    got = figures(capsys)
    assert 1 < got["gm_ratio_isel1"][0] < 1.3
    assert got["modes_isel1"] == [0] and got["modes_merged_isel1"] == [1]


def test_missing_file_fails(tmp_path, capsys):
    for name in ("isel_core_3", "isel_narrow_7", "isel_log_0"):
        settings_folder(tmp_path)
        (tmp_path / name).unlink()
        assert isel.main(["isel", str(tmp_path)]) == 1
        assert name in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "1.2e-4\n", "1.2e-4 nan\n", "1.2e-4 -1e-4\n", "1.2e-4 amps\n",
                                  "1e-4 1e-4 1e-4\n"])
def test_garbled_current_fails(tmp_path, text):
    settings_folder(tmp_path)
    (tmp_path / "isel_core_5").write_text(text)
    assert isel.main(["isel", str(tmp_path)]) == 1


def test_garbled_sweep_fails(tmp_path):
    settings_folder(tmp_path)
    (tmp_path / "isel_narrow_2").write_text("frequency garbled\n1 2\n")
    assert isel.main(["isel", str(tmp_path)]) == 1


def test_window_without_the_carrier_fails(tmp_path, capsys):
    settings_folder(tmp_path)
    centre = parallel_frequency(CHIP_C) + 5e6
    write_tank(tmp_path / "isel_narrow_4", np.linspace(centre - 2e6, centre + 2e6, 401), conductance(4))
    assert isel.main(["isel", str(tmp_path)]) == 1
    assert "0 rising zeros" in capsys.readouterr().err
