import numpy as np
import pytest

from meas import post
from test_envelope import saturating_tank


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
    assert abs(float(figures["amplitude_drift_pct"])) < 0.05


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


# DIVIDER
def write_divider_runs(folder, working):
    time = np.arange(0, 40e-9, 4e-12)
    for mv in post.SWINGS_MV:
        tank = 2 * mv * 1e-3 * np.sin(2 * np.pi * 2e9 * time)
        if mv in working:
            out = 1.8 * (np.sin(2 * np.pi * 500e6 * time + 0.3) > 0)
        else:
            out = np.full_like(time, 1.8)
        write_tran(folder / f"divider_{mv}", time, tank, out)


def steady_record(path, text=".param tank_peak_typical = 0.5000\n"):
    path.write_text("* steady record\n.param vkick_typical = 14.81\n" + text)
    return path


def divider_figures(tmp_path, monkeypatch, capsys, corner="typical"):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    code = post.main(["post", "divider", str(tmp_path)])
    output = capsys.readouterr()
    return code, dict(line.split(" = ") for line in output.out.splitlines()), output.err


@pytest.mark.parametrize("miss, smallest", [(50, 75), (150, 200)])
def test_divider_margin_from_the_smallest_working_swing(tmp_path, monkeypatch, capsys, miss, smallest):
    monkeypatch.setattr(post, "STEADY_STATE", steady_record(tmp_path / "steady_state.spice"))
    write_divider_runs(tmp_path, set(post.SWINGS_MV) - {miss})
    code, figures, _ = divider_figures(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert float(figures["min_swing_mv"]) == smallest
    assert float(figures["swing_margin"]) == pytest.approx(0.25 / (smallest * 1e-3), rel=1e-4)
    assert figures[f"divides_{miss}mv"] == "0" and figures["divides_25mv"] == "1"


def test_divider_takes_the_last_of_an_unbroken_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(post, "STEADY_STATE", steady_record(tmp_path / "steady_state.spice"))
    write_divider_runs(tmp_path, set(post.SWINGS_MV))
    code, figures, _ = divider_figures(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert float(figures["min_swing_mv"]) == 25
    assert float(figures["swing_margin"]) == pytest.approx(10.0, rel=1e-4)


def test_divider_fails_at_every_swing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(post, "STEADY_STATE", steady_record(tmp_path / "steady_state.spice"))
    write_divider_runs(tmp_path, {200, 100})
    code, figures, _ = divider_figures(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "min_swing_mv" not in figures


def test_divider_needs_its_own_corner_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(post, "STEADY_STATE", steady_record(tmp_path / "steady_state.spice"))
    write_divider_runs(tmp_path, set(post.SWINGS_MV))
    code, figures, error = divider_figures(tmp_path, monkeypatch, capsys, corner="slow_cold")
    assert code == 1
    assert "swing_margin" not in figures
    assert "no steady swing recorded for slow_cold" in error


def test_divider_missing_or_garbled_inputs_fail(tmp_path, monkeypatch, capsys):
    steady = steady_record(tmp_path / "steady_state.spice", ".param tank_peak_typical = half\n")
    monkeypatch.setattr(post, "STEADY_STATE", steady)
    write_divider_runs(tmp_path, set(post.SWINGS_MV))
    assert divider_figures(tmp_path, monkeypatch, capsys)[0] == 1

    steady.unlink()
    assert divider_figures(tmp_path, monkeypatch, capsys)[0] == 1

    steady_record(steady)
    (tmp_path / "divider_35").unlink()
    assert divider_figures(tmp_path, monkeypatch, capsys)[0] == 1

    write_divider_runs(tmp_path, set(post.SWINGS_MV))
    (tmp_path / "divider_100").write_text("0 0.1 0 0.2\nnot numbers\n")
    assert divider_figures(tmp_path, monkeypatch, capsys)[0] == 1


def test_divider_refuses_a_drive_off_its_step(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(post, "STEADY_STATE", steady_record(tmp_path / "steady_state.spice"))
    write_divider_runs(tmp_path, set(post.SWINGS_MV))
    time = np.arange(0, 40e-9, 4e-12)
    out = 1.8 * (np.sin(2 * np.pi * 500e6 * time + 0.3) > 0)
    write_tran(tmp_path / "divider_150", time, 0.15 * np.sin(2 * np.pi * 2e9 * time), out)
    assert divider_figures(tmp_path, monkeypatch, capsys)[0] == 1


def test_startup_fits_the_exponential_part(tmp_path, capsys):
    time, wave = saturating_tank(40e-9, 0.5, 1e-3)
    write_tran(tmp_path / "startup_wave", time, wave)
    assert post.main(["post", "startup", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["tau_ns"]) == pytest.approx(40, rel=0.02)
    assert float(figures["fit_stop_ns"]) == pytest.approx(207, abs=3)

    short = time < 30e-9
    write_tran(tmp_path / "startup_wave", time[short], wave[short])
    assert post.main(["post", "startup", str(tmp_path)]) == 1
    assert "carrier cycles" in capsys.readouterr().err
    (tmp_path / "startup_wave").unlink()
    assert post.main(["post", "startup", str(tmp_path)]) == 1


def bias_wave(start, tau, stop, level=1.5e-3):
    time = np.arange(0, stop + 25e-9, 50e-9)
    return time, level * (1 - np.exp(-np.maximum(time - start, 0) / tau))


def write_bias(folder, fast, slow):
    write_tran(folder / "bias_start_fast", *fast)
    write_tran(folder / "bias_start_slow", *slow)


def bias_figures(folder, capsys):
    assert post.main(["post", "bias_start", str(folder)]) == 0
    output = capsys.readouterr()
    return [float(line.split(" = ")[1]) for line in output.out.splitlines()], output.err


def test_bias_start_settling_of_each_ramp(tmp_path, capsys):
    write_bias(tmp_path, bias_wave(1e-6, 2e-6, 41e-6), bias_wave(1e-3, 4e-6, 1.04e-3))
    values, _ = bias_figures(tmp_path, capsys)
    assert values == pytest.approx([2 * np.log(20), 4 * np.log(20)], rel=0.02)


def test_bias_left_at_leakage_reports_the_rest_of_the_run(tmp_path, capsys):
    fast = bias_wave(1e-6, 2e-6, 41e-6)
    slow = bias_wave(1e-3, 4e-6, 1.04e-3)
    fast_leakage = (fast[0], 1e-11 * np.ones_like(fast[0]))
    slow_leakage = (slow[0], 1e-11 * np.ones_like(slow[0]))

    write_bias(tmp_path, fast, slow_leakage)
    values, errors = bias_figures(tmp_path, capsys)
    assert values == pytest.approx([2 * np.log(20), 40], rel=0.02)
    assert "slow ramp" in errors and "not started" in errors

    write_bias(tmp_path, fast_leakage, slow)
    values, errors = bias_figures(tmp_path, capsys)
    assert values == pytest.approx([40, 4 * np.log(20)], rel=0.02)
    assert "fast ramp" in errors and "not started" in errors


def test_bias_run_too_short_to_fail_a_dead_loop(tmp_path, capsys):
    write_bias(tmp_path, bias_wave(1e-6, 2e-6, 21e-6), bias_wave(1e-3, 4e-6, 1.04e-3))
    assert post.main(["post", "bias_start", str(tmp_path)]) == 1
    assert "fast ramp: run ends 20 us after the ramp" in capsys.readouterr().err


def test_missing_or_garbled_bias_start_wave_fails(tmp_path):
    assert post.main(["post", "bias_start", str(tmp_path)]) == 1
    write_tran(tmp_path / "bias_start_fast", *bias_wave(1e-6, 2e-6, 41e-6))
    assert post.main(["post", "bias_start", str(tmp_path)]) == 1
    (tmp_path / "bias_start_slow").write_text("0 1e-3\n5e-4 garbled\n")
    assert post.main(["post", "bias_start", str(tmp_path)]) == 1
    time, current = bias_wave(1e-3, 4e-6, 1.04e-3)
    write_tran(tmp_path / "bias_start_slow", time, current, current)
    assert post.main(["post", "bias_start", str(tmp_path)]) == 1
