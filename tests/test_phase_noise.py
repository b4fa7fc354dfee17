import numpy as np
import pytest

from bvd import chip, resonator, write_ac
from meas.spicedata import DataError
from model import phase_noise as pn

K = pn.BOLTZMANN
T = 300.0

# LC TANK
# 2 GHz, 1 pF, 500 ohm: Q = w0 C R = 6.283
F0 = 2e9
C = 1e-12
L = 1 / ((2 * np.pi * F0) ** 2 * C)
R = 500.0
SWING = 0.5


def lc_admittance(frequency, conductance):
    omega = 2 * np.pi * frequency
    return conductance + 1j * omega * C + 1 / (1j * omega * L)


def grid(points=201, half_span=1e6):
    return np.linspace(F0 - half_span, F0 + half_span, points)


def classic_leeson_dbc(noise_factor, offset):
    power = SWING ** 2 / (2 * R)
    q = 2 * np.pi * F0 * C * R
    return 10 * np.log10(2 * noise_factor * K * T / power * (F0 / (2 * q * offset)) ** 2)


def test_lc_slope_is_twice_the_capacitance():
    frequency = grid()
    assert pn.susceptance_slope(frequency, lc_admittance(frequency, 1 / R), F0) == pytest.approx(2 * C, rel=1e-6)


@pytest.mark.parametrize("noise_factor", [1.0, 3.0])
def test_lc_tank_matches_classic_leeson(noise_factor):
    frequency = grid()
    slope = pn.susceptance_slope(frequency, lc_admittance(frequency, 1 / R), F0)
    noise_sq = 4 * noise_factor * K * T / R
    level = pn.phase_noise_dbc(noise_sq, slope, SWING, 100e3)
    assert level == pytest.approx(classic_leeson_dbc(noise_factor, 100e3), abs=0.01)


def test_lc_tank_hand_value():
    # 2kT/Ps = 3.3135e-17, (f0 / (2 Q df))^2 = 2.5330e6, so -100.76 dBc/Hz
    level = pn.phase_noise_dbc(4 * K * T / R, 2 * C, SWING, 100e3)
    assert level == pytest.approx(-100.76, abs=0.01)


def test_slope_is_20_db_a_decade_and_falls():
    levels = pn.phase_noise_dbc(1e-22, 50e-12, 0.5, np.array([1e4, 1e5, 1e6]))
    assert np.allclose(np.diff(levels), -20.0)


def test_more_swing_or_slope_is_quieter_and_more_noise_is_louder():
    base = pn.phase_noise_dbc(1e-22, 50e-12, 0.5, 1e5)
    assert pn.phase_noise_dbc(1e-22, 50e-12, 1.0, 1e5) == pytest.approx(base - 6.0206, abs=1e-3)
    assert pn.phase_noise_dbc(1e-22, 100e-12, 0.5, 1e5) == pytest.approx(base - 6.0206, abs=1e-3)
    assert pn.phase_noise_dbc(2e-22, 50e-12, 0.5, 1e5) == pytest.approx(base + 3.0103, abs=1e-3)


@pytest.mark.parametrize("conductance", [-3e-3, 0.0, 2e-3])
def test_slope_ignores_the_real_part(conductance):
    frequency = grid()
    assert pn.susceptance_slope(frequency, lc_admittance(frequency, conductance), F0) == pytest.approx(2 * C, rel=1e-6)


def test_falling_susceptance_is_no_carrier():
    frequency = grid()
    with pytest.raises(pn.PhaseNoiseError):
        pn.susceptance_slope(frequency, np.conj(lc_admittance(frequency, 1 / R)), F0)


def test_slope_needs_points_around_the_carrier():
    frequency = grid()
    with pytest.raises(pn.PhaseNoiseError):
        pn.susceptance_slope(frequency, lc_admittance(frequency, 1 / R), F0 + 2e6)


def test_bvd_slope_matches_the_derivative():
    frequency = np.linspace(1.99e9, 2.01e9, 2001)
    total = resonator(frequency) + chip(frequency)
    at = 2.0e9
    step = 1.0
    exact = (resonator(at + step) + chip(at + step) - resonator(at - step) - chip(at - step)).imag / (2 * step) / (2 * np.pi)
    assert pn.susceptance_slope(frequency, total, at) == pytest.approx(exact, rel=1e-3)


def test_noise_outside_the_analysis_raises():
    with pytest.raises(pn.PhaseNoiseError):
        pn.density_at(np.array([1.0, 2.0]), np.array([1.0, 1.0]), 3.0)


def test_density_is_interpolated_as_power():
    assert pn.density_at(np.array([1.0, 3.0]), np.array([1.0, 3.0]), 2.0) == pytest.approx(5.0)


# RESISTOR CHECK

def resistor_densities(resistance, scale=1.0):
    inoise = np.full(2, np.sqrt(4 * K * T / resistance) * scale)
    return np.array([1e5, 1e6]), inoise, np.full(2, np.sqrt(4 * K * T * resistance))


def test_resistor_hand_value():
    resistance, ratio = pn.resistor_check(*resistor_densities(4445.6), T)
    assert resistance == pytest.approx(4445.6)
    assert ratio == pytest.approx(1.0)


def test_resistor_noise_off_by_two_raises():
    with pytest.raises(pn.PhaseNoiseError):
        pn.resistor_check(*resistor_densities(1000.0, np.sqrt(2)), T)


def test_resistor_check_reports_the_worst_point_in_either_order():
    frequency, inoise, onoise = resistor_densities(1000.0)
    for scales in ([1.01, 0.98], [0.98, 1.01]):
        _, ratio = pn.resistor_check(frequency, inoise * np.array(scales), onoise, T)
        assert ratio == pytest.approx(0.98)


# FILES

def write_noise(path, frequency, inoise, onoise):
    np.savetxt(path, np.column_stack([frequency, inoise, frequency, onoise]))


G_RESONATOR = 0.6e-3
G_CHIP = -2e-3
NOISE_SQ = 3e-22


def write_run(folder):
    frequency = grid()
    y_res = np.full(len(frequency), G_RESONATOR, dtype=complex)
    total = lc_admittance(frequency, G_RESONATOR + G_CHIP)
    write_ac(folder / "pn_tank", frequency, 1 / total, y_res / total)
    noise_frequency = np.linspace(F0 - 200e3, F0 + 200e3, 5)
    write_noise(folder / "pn_noise", noise_frequency, np.full(5, np.sqrt(NOISE_SQ)), np.full(5, 1e-8))
    write_noise(folder / "pn_resistor", *resistor_densities(4000.0))


def test_estimate_of_a_written_run(tmp_path):
    write_run(tmp_path)
    result = pn.estimate(tmp_path, "typical", T)
    assert result["carrier_hz"] == pytest.approx(F0, rel=1e-9)
    assert result["slope_f"] == pytest.approx(2 * C, rel=1e-6)
    assert result["noise_sq"] == pytest.approx(NOISE_SQ)
    assert result["resonator_sq"] == pytest.approx(4 * K * T * G_RESONATOR)
    assert result["chip_sq"] == pytest.approx(NOISE_SQ - 4 * K * T * G_RESONATOR)
    assert result["swing_v"] == pytest.approx(0.4929)


def test_main_prints_figures_and_writes_the_curve(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_cold")
    monkeypatch.setenv("SIGNOFF_TEMP", "26.85")
    assert pn.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "estimate" in lines[0]
    printed = {}
    for line in lines[1:]:
        name, value = line.split(" = ")
        printed.setdefault(name, []).append(float(value))
    hand = 10 * np.log10(NOISE_SQ / (0.4081 ** 2 * (2 * C * 2 * np.pi * 1e5) ** 2))
    assert printed["pn_100k_dbc"] == [pytest.approx(hand, abs=1e-3)]
    assert printed["pn_1m_dbc"] == [pytest.approx(hand - 20, abs=1e-3)]
    assert printed["swing_v"] == [pytest.approx(0.4081)]
    curve = np.loadtxt(tmp_path / "phase_noise_curve.txt")
    assert curve[0, 0] == pytest.approx(1e3) and curve[-1, 0] == pytest.approx(1e7)
    assert curve[20, 1] == pytest.approx(hand, abs=1e-3)


def test_tank_noise_below_the_resonator_raises(tmp_path):
    write_run(tmp_path)
    frequency = np.linspace(F0 - 200e3, F0 + 200e3, 5)
    write_noise(tmp_path / "pn_noise", frequency, np.full(5, 1e-12), np.full(5, 1e-8))
    with pytest.raises(pn.PhaseNoiseError):
        pn.estimate(tmp_path, "typical", T)


@pytest.mark.parametrize("name", ["pn_tank", "pn_noise", "pn_resistor"])
def test_missing_file_raises(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(DataError):
        pn.estimate(tmp_path, "typical", T)


@pytest.mark.parametrize("name", ["pn_tank", "pn_noise", "pn_resistor"])
def test_garbled_file_raises(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).write_text("2.0e9 nan 2.0e9 1e-8\n2.1e9 1e-11 2.1e9\n")
    with pytest.raises(DataError):
        pn.estimate(tmp_path, "typical", T)


def test_noise_columns_that_disagree_raise(tmp_path):
    np.savetxt(tmp_path / "noise", [[1e9, 1e-11, 1e9, 1e-8], [2e9, 1e-11, 2.1e9, 1e-8]])
    with pytest.raises(DataError):
        pn.read_noise(tmp_path / "noise")


def test_zero_noise_raises(tmp_path):
    write_noise(tmp_path / "noise", np.array([1e5, 1e6]), np.zeros(2), np.zeros(2))
    with pytest.raises(DataError):
        pn.read_noise(tmp_path / "noise")


def test_corner_without_steady_record_raises(tmp_path):
    write_run(tmp_path)
    with pytest.raises(pn.PhaseNoiseError):
        pn.estimate(tmp_path, "fast_cold", T)


def test_main_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert pn.main() == 1


def test_main_fails_without_a_temperature(tmp_path, monkeypatch):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert pn.main() == 1
