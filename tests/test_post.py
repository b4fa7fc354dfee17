import numpy as np
import pytest

from meas import post


def write_tran(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def test_system_figures_from_known_waves(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.arange(0, 50e-9, 2e-12)
    tank = 0.8 * np.sin(2 * np.pi * 2.0004e9 * time)
    out = np.clip(0.9 + 4.0 * np.sin(2 * np.pi * 2.0004e9 / 4 * time), 0, 1.8)
    current = -2.5e-3 * np.ones_like(time)
    write_tran(tmp_path / "system_wave", time, tank, out, current)
    assert post.main(["post", "system", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["fout_mhz"]) == pytest.approx(500.1, abs=0.02)
    assert float(figures["divide_ratio"]) == pytest.approx(4.0, abs=1e-3)
    assert float(figures["idd_ma"]) == pytest.approx(2.5, rel=1e-6)


def test_divide_by_two_is_not_taken_for_four(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.arange(0, 50e-9, 2e-12)
    tank = 0.8 * np.sin(2 * np.pi * 2e9 * time)
    out = np.clip(0.9 + 4.0 * np.sin(2 * np.pi * 1e9 * time), 0, 1.8)
    write_tran(tmp_path / "system_wave", time, tank, out, -np.ones_like(time) * 1e-3)
    assert post.main(["post", "system", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["divide_ratio"]) == pytest.approx(2.0, abs=1e-3)


def test_missing_or_garbled_results_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["post", "system", str(tmp_path)]) == 1
    (tmp_path / "system_wave").write_text("0 0.1 0 0.2\nx y z\n")
    assert post.main(["post", "system", str(tmp_path)]) == 1
    assert post.main(["post", "tank_ac", str(tmp_path)]) == 1
    assert post.main(["post", "nobench", str(tmp_path)]) == 2
