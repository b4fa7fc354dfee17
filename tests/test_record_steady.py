import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import record_steady  # noqa: E402
from meas.envelope import EnvelopeError  # noqa: E402
from meas.spicedata import DataError  # noqa: E402


def write_steady(folder, tank, motional, motional_dc=0.0):
    folder.mkdir(parents=True)
    time = np.arange(0, 20e-9, 2e-12)
    phase = 2 * np.pi * 2e9 * time
    columns = [time, tank * np.sin(phase), time, motional_dc - motional * np.sin(phase)]
    np.savetxt(folder / "steady_wave", np.column_stack(columns))


def test_kick_is_tank_plus_cm_amplitude(tmp_path):
    write_steady(tmp_path / "typical", 0.42, 11.9)
    write_steady(tmp_path / "fast_hot", 0.30, 8.0)
    output = tmp_path / "steady_state.spice"
    kicks = record_steady.record(tmp_path, output)
    assert kicks["typical"] == pytest.approx(12.32, rel=2e-3)
    assert kicks["fast_hot"] == pytest.approx(8.30, rel=2e-3)
    text = output.read_text()
    params = dict(line.split()[1::2] for line in text.splitlines() if line.startswith(".param vkick_") and "?" not in line)
    assert float(params["vkick_fast"]) == pytest.approx(8.30, rel=2e-3)
    assert float(params["vkick_slow"]) == pytest.approx(12.32, rel=2e-3)
    assert "typical's kick used instead: slow_cold" in text


def test_tank_peak_for_recorded_corners_only(tmp_path):
    write_steady(tmp_path / "typical", 0.42, 11.9)
    write_steady(tmp_path / "fast_hot", 0.30, 8.0)
    output = tmp_path / "steady_state.spice"
    record_steady.record(tmp_path, output)
    peaks = {}
    for line in output.read_text().splitlines():
        if line.startswith(".param tank_peak_"):
            name, value = line.split()[1::2]
            peaks[name] = float(value)
    assert peaks["tank_peak_typical"] == pytest.approx(0.42, rel=2e-3)
    assert peaks["tank_peak_fast_hot"] == pytest.approx(0.30, rel=2e-3)
    assert "tank_peak_slow_cold" not in peaks


def test_missing_typical_or_garbled_run_fails(tmp_path):
    write_steady(tmp_path / "slow_cold", 0.4, 11.0)
    with pytest.raises(EnvelopeError):
        record_steady.record(tmp_path, tmp_path / "out.spice")
    (tmp_path / "typical").mkdir()
    (tmp_path / "typical" / "steady_wave").write_text("0 0.1 0\nnot numbers\n")
    with pytest.raises(DataError):
        record_steady.record(tmp_path, tmp_path / "out.spice")


def test_cm_offset_from_the_kick_is_not_read_as_swing(tmp_path):
    # The kick leaves about vkick on Cm as DC, more than the swing, so the wave never crosses zero
    write_steady(tmp_path / "typical", 0.48, 13.8, motional_dc=-14.8)
    kicks = record_steady.record(tmp_path, tmp_path / "steady_state.spice")
    assert kicks["typical"] == pytest.approx(14.28, rel=2e-3)


def test_commit_of_the_runs_is_stamped(tmp_path):
    write_steady(tmp_path / "typical", 0.42, 11.9)
    output = tmp_path / "steady_state.spice"
    record_steady.record(tmp_path, output, "abc1234")
    assert "Recorded at commit abc1234 " in output.read_text()
