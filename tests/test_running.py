import numpy as np
import pytest

from meas import running


def write_wave(path, frequency, swing, growth=0.0, start=210e-9, stop=250e-9, step=4e-12, offset=0.01):
    """A kept window of the running bench: sine of the given peak, growing by growth per second."""
    time = np.arange(start, stop + step / 2, step)
    peak = swing * (1 + growth * (time - (start + stop) / 2))
    np.savetxt(path, np.column_stack([time, offset + peak * np.sin(2 * np.pi * frequency * time)]))


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_known_sine():
    time = np.arange(210e-9, 250e-9, 4e-12)
    tank = 0.005 + 0.4929 * np.sin(2 * np.pi * 2.0002e9 * time + 0.3)
    frequency, swing, drift = running.running_figures(time, tank)
    assert frequency == pytest.approx(2.0002e9, rel=0.05e-6)
    assert swing == pytest.approx(0.4929, rel=1e-3)
    assert abs(drift) < 0.01


def test_drift_has_the_envelope_sign_and_size(tmp_path):
    # 0.1% per 100 ns is 0.05% over 100 cycles at 2 GHz
    for growth, expected in ((1e4, 0.05), (-1e4, -0.05)):
        write_wave(tmp_path / "wave", 2e9, 0.45, growth)
        _, _, drift = running.running_figures(*running.read_wave(tmp_path / "wave"))
        assert drift == pytest.approx(expected, rel=0.05)


def test_offsets_against_mid_code(tmp_path, capsys):
    mid = 2.0001e9
    for code, ppm, swing in ((0, 1100.0, 0.505), (8, 0.0, 0.493), (16, -950.0, 0.480)):
        write_wave(tmp_path / f"running_{code}", mid * (1 + ppm * 1e-6), swing)
    assert running.main(["running", "codes", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["running_carrier_c8_mhz"] == pytest.approx(2000.1, abs=1e-4)
    assert values["running_offset_c0_ppm"] == pytest.approx(1100.0, abs=0.2)
    assert values["running_offset_c16_ppm"] == pytest.approx(-950.0, abs=0.2)
    assert values["running_swing_c0_v"] == pytest.approx(0.505, rel=1e-3)
    assert values["running_swing_c16_v"] == pytest.approx(0.480, rel=1e-3)
    assert "running_offset_c8_ppm" not in values
    assert abs(values["running_drift_c16_pct"]) < 0.01


def test_step_comparison(tmp_path, capsys):
    write_wave(tmp_path / "running_step_2p", 2e9, 0.493, start=10e-9, stop=30e-9, step=2e-12)
    write_wave(tmp_path / "running_step_4p", 2e9 * (1 - 160e-6), 0.4925, start=10e-9, stop=30e-9)
    assert running.main(["running", "step", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["step_shift_ppm"] == pytest.approx(-160.0, abs=0.2)
    assert values["step_swing_change_pct"] == pytest.approx(-0.1014, abs=0.005)


def test_missing_file_fails(tmp_path):
    for code in (0, 8):
        write_wave(tmp_path / f"running_{code}", 2e9, 0.49)
    assert running.main(["running", "codes", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    for code in (0, 8, 16):
        write_wave(tmp_path / f"running_{code}", 2e9, 0.49)
    (tmp_path / "running_16").write_text("0 0.1\n4e-12 garbled\n")
    assert running.main(["running", "codes", str(tmp_path)]) == 1
    (tmp_path / "running_16").write_text("0 0.1 0.2\n4e-12 0.1 0.2\n")
    assert running.main(["running", "codes", str(tmp_path)]) == 1


def test_short_run_fails(tmp_path):
    for code in (0, 8, 16):
        write_wave(tmp_path / f"running_{code}", 2e9, 0.49, start=230e-9)
    assert running.main(["running", "codes", str(tmp_path)]) == 1


def test_flat_wave_fails(tmp_path):
    time = np.arange(210e-9, 250e-9, 4e-12)
    for code in (0, 8, 16):
        np.savetxt(tmp_path / f"running_{code}", np.column_stack([time, np.full_like(time, 0.2)]))
    assert running.main(["running", "codes", str(tmp_path)]) == 1
