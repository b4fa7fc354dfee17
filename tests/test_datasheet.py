import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402
from meas.envelope import EnvelopeError  # noqa: E402
from meas.spicedata import DataError  # noqa: E402

CODES = np.arange(17)


def write_model_check(path, codes=CODES):
    transistor = 2.0011e9 * (1 - 135e-6 * (codes - 8))
    model = transistor * (1 + 2e-6 * (codes - 8))
    columns = [codes, model, transistor, (model / model[8] - 1) * 1e6, (transistor / transistor[8] - 1) * 1e6]
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), header="code model_hz transistor_hz model_ppm transistor_ppm")
    return model, transistor


def write_phase_noise(path):
    offset = np.logspace(3, 7, 9)
    level = -118 - 20 * np.log10(offset / 1e5)
    path.parent.mkdir(parents=True, exist_ok=True)
    thermal = level - 20
    np.savetxt(path, np.column_stack([offset, level, thermal, level + 0.01]),
               header="Phase noise estimate\noffset_hz total thermal core_current")
    return offset, level


def write_startup(folder, tau, swing=0.4, kick=0.01, stop=400e-9):
    time = np.arange(0, stop, 5e-12)
    peak = np.minimum(kick * np.exp(time / tau), swing)
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "startup_wave", np.column_stack([time, peak * np.sin(2 * np.pi * 2e9 * time)]))


# MODEL CHECK TABLE

def test_model_check_table_reads_back(tmp_path):
    path = tmp_path / "model_check_table.txt"
    model, transistor = write_model_check(path)
    table = datasheet.read_model_check(path)
    assert list(table["code"]) == list(CODES)
    assert table["model_hz"] == pytest.approx(model, rel=1e-12)
    assert table["transistor_hz"] == pytest.approx(transistor, rel=1e-12)
    assert table["transistor_ppm"][0] == pytest.approx(1080, rel=1e-6)


@pytest.mark.parametrize("text", ["", "0 2e9 2e9 0\n1 2e9 2e9 0\n", "0 2e9 2e9 0 0\n1 2e9 two 0 0\n",
                                  "0 2e9 2e9 0 0\n0 2e9 2e9 0 0\n", "0 2e9 -2e9 0 0\n1 2e9 2e9 0 0\n",
                                  "0.5 2e9 2e9 0 0\n1 2e9 2e9 0 0\n"])
def test_garbled_model_check_table_fails(tmp_path, text):
    path = tmp_path / "model_check_table.txt"
    path.write_text(text)
    with pytest.raises(DataError):
        datasheet.read_model_check(path)


def test_missing_model_check_table_fails(tmp_path):
    with pytest.raises(DataError):
        datasheet.read_model_check(tmp_path / "model_check_table.txt")


# PHASE NOISE CURVE

def test_phase_noise_curve_reads_back(tmp_path):
    path = tmp_path / "phase_noise_curve.txt"
    offset, level = write_phase_noise(path)
    got_offset, got_level, got_thermal, _ = datasheet.read_phase_noise(path)
    assert got_offset == pytest.approx(offset)
    assert got_level[np.argmin(abs(got_offset - 1e5))] == pytest.approx(-118)
    assert got_thermal[np.argmin(abs(got_offset - 1e5))] == pytest.approx(-138)


@pytest.mark.parametrize("text", ["", "1e5 -118 -130\n", "1e5 -118 -138 -118\n1e4 -98 -118 -98\n",
                                  "1e4 -98 -118 -98\n1e5 12 -138 12\n", "1e4 -98 -118 -98\n1e5 nan -138 -118\n",
                                  "0 -98 -118 -98\n1e5 -118 -138 -118\n"])
def test_garbled_phase_noise_curve_fails(tmp_path, text):
    path = tmp_path / "phase_noise_curve.txt"
    path.write_text(text)
    with pytest.raises(DataError):
        datasheet.read_phase_noise(path)


# RUN FOLDERS

def test_absent_runs_are_skipped_and_nothing_is_drawn(tmp_path, capsys):
    assert datasheet.main(["datasheet", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    for title in ("carrier against coarse code", "fine step", "start-up envelope", "phase noise"):
        assert f"{title}: skipped" in out
    assert "model_check_table.txt" in out and "phase_noise_curve.txt" in out


def test_first_folder_with_the_run_is_read(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    write_model_check(second / "model_check" / "typical" / "model_check_table.txt")
    write_model_check(first / "model_check" / "fast_hot" / "model_check_table.txt")
    runs = datasheet.runs_of([first, second], "model_check", "model_check_table.txt")
    assert runs == {"typical": second / "model_check" / "typical", "fast_hot": first / "model_check" / "fast_hot"}


def test_garbled_table_in_a_run_fails_the_generator(tmp_path, capsys):
    path = tmp_path / "model_check" / "slow_cold" / "model_check_table.txt"
    path.parent.mkdir(parents=True)
    path.write_text("code model transistor\n0 2e9\n")
    assert datasheet.main(["datasheet", str(tmp_path)]) == 1
    assert "carrier against coarse code: error" in capsys.readouterr().err


def test_fine_ac_run_missing_a_file_fails(tmp_path):
    run = tmp_path / "fine_ac" / "typical"
    (run / "fine_alone").mkdir(parents=True)
    (run / "fine_alone" / "fine_alone_0").write_text("frequency y_1_1 y_1_1\n1 2 3\n")
    with pytest.raises(DataError):
        datasheet.fine_steps(run)


# START-UP

def test_startup_fit_and_worst_corner_in_both_orders(tmp_path):
    write_startup(tmp_path / "fast", 60e-9)
    write_startup(tmp_path / "slow", 120e-9)
    fast, slow = datasheet.startup_fit(tmp_path / "fast"), datasheet.startup_fit(tmp_path / "slow")
    assert fast["tau"] == pytest.approx(60e-9, rel=0.02)
    assert slow["tau"] == pytest.approx(120e-9, rel=0.02)
    assert datasheet.worst_startup({"fast_hot": fast, "slow_cold": slow})[0] == "slow_cold"
    assert datasheet.worst_startup({"slow_cold": slow, "fast_hot": fast})[0] == "slow_cold"
    assert datasheet.worst_startup({"typical": slow, "fast_hot": fast})[0] == "typical"


def test_startup_missing_or_flat_fails(tmp_path):
    with pytest.raises(DataError):
        datasheet.startup_fit(tmp_path)
    time = np.arange(0, 400e-9, 5e-12)
    np.savetxt(tmp_path / "startup_wave", np.column_stack([time, 0.01 * np.sin(2 * np.pi * 2e9 * time)]))
    with pytest.raises(EnvelopeError):
        datasheet.startup_fit(tmp_path)
