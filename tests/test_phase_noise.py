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


def lc_admittance(frequency, conductance, resonance=F0):
    omega = 2 * np.pi * frequency
    inductance = 1 / ((2 * np.pi * resonance) ** 2 * C)
    return conductance + 1j * omega * C + 1 / (1j * omega * inductance)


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


# FM FROM THE CORE CURRENT

def test_fm_hand_value():
    # 1e9 Hz/A on 1e-18 A^2/Hz is 1 Hz^2/Hz, and 1 / (2 * 1e5^2) is -103.01 dBc/Hz
    assert pn.fm_phase_noise_dbc(1e9, 1e-18, 1e5) == pytest.approx(-103.0103, abs=1e-3)


def test_fm_matches_a_sinusoidal_modulation():
    # A tone of peak deviation df at fm has sidebands (df / 2 fm)^2 below the carrier. Its
    # one-sided frequency density in a bin of width bin is df^2 / (2 bin).
    deviation, offset, bin_width = 50.0, 1e5, 10.0
    sideband = 10 * np.log10((deviation / (2 * offset)) ** 2)
    density = pn.fm_phase_noise_dbc(1.0, deviation ** 2 / (2 * bin_width), offset) + 10 * np.log10(bin_width)
    assert density == pytest.approx(sideband, abs=1e-6)


def test_fm_falls_20_db_a_decade_for_white_current_noise():
    levels = pn.fm_phase_noise_dbc(1e9, 1e-18, np.array([1e4, 1e5, 1e6]))
    assert np.allclose(np.diff(levels), -20.0)


def test_fm_sign_of_the_sensitivity_does_not_matter_but_zero_raises():
    assert pn.fm_phase_noise_dbc(-1e9, 1e-18, 1e5) == pytest.approx(pn.fm_phase_noise_dbc(1e9, 1e-18, 1e5))
    with pytest.raises(pn.PhaseNoiseError):
        pn.fm_phase_noise_dbc(0.0, 1e-18, 1e5)


def test_power_sum():
    assert pn.power_sum_dbc(-100.0, -100.0) == pytest.approx(-96.9897, abs=1e-3)
    assert pn.power_sum_dbc(-100.0, -120.0) == pytest.approx(-99.9568, abs=1e-3)
    assert pn.power_sum_dbc(-120.0, -100.0) == pytest.approx(-99.9568, abs=1e-3)


def test_sensitivity_is_a_central_difference():
    assert pn.current_sensitivity([1.0e9, 1.1e9, 1.3e9], [1e-3, 2e-3, 3e-3]) == pytest.approx(1.5e11)


@pytest.mark.parametrize("currents", [[2e-3, 1e-3, 3e-3], [1e-3, 3e-3, 2e-3], [3e-3, 2e-3, 1e-3]])
def test_sensitivity_needs_a_rising_current(currents):
    with pytest.raises(pn.PhaseNoiseError):
        pn.current_sensitivity([1.0e9, 1.1e9, 1.3e9], currents)


def test_log_interpolation_of_a_flicker_slope():
    frequency = np.array([1e3, 1e5])
    density_sq = 1e-14 / frequency
    assert pn.log_interpolate(frequency, density_sq, 1e4) == pytest.approx(1e-18)


def test_offset_outside_the_bias_noise_raises():
    with pytest.raises(pn.PhaseNoiseError):
        pn.log_interpolate(np.array([1e3, 1e7]), np.array([1.0, 1.0]), 2e7)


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


# GM CHECK

def gm_densities(scale=1.0):
    return np.array([1e4, 1e5]), np.full(2, 1e-8), np.full(2, 1e-8 * CHECK_GAIN * scale)


def test_gm_check_hand_value():
    assert pn.gm_check(*gm_densities(), CHECK_GM, CHECK_GDS, 4000.0) == pytest.approx(1.0, abs=1e-5)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_gm_check_off_by_two_raises(scale):
    with pytest.raises(pn.PhaseNoiseError):
        pn.gm_check(*gm_densities(scale), CHECK_GM, CHECK_GDS, 4000.0)


def test_gm_check_without_the_output_conductance_raises():
    with pytest.raises(pn.PhaseNoiseError):
        pn.gm_check(*gm_densities(), CHECK_GM, 0.0, 4000.0)


def test_gm_check_reports_the_worst_point_in_either_order():
    frequency, inoise, onoise = gm_densities()
    for scales in ([1.01, 0.98], [0.98, 1.01]):
        ratio = pn.gm_check(frequency, inoise, onoise * np.array(scales), CHECK_GM, CHECK_GDS, 4000.0)
        assert ratio == pytest.approx(0.98, abs=1e-5)


# FILES

def write_noise(path, frequency, inoise, onoise):
    np.savetxt(path, np.column_stack([frequency, inoise, frequency, onoise]))


G_RESONATOR = 0.6e-3
G_CHIP = -2e-3
NOISE_SQ = 3e-22

# CORE CURRENT
# 0.5 MHz over 0.5 mA is 1e9 Hz/A, and 10 mS on 100 nV/rtHz is 1 nA/rtHz, so the core current's
# term is 1e9^2 * 1e-18 / (2 fm^2): -103.01 dBc/Hz at 100 kHz
F_ISEL4 = F0 - 200e3
F_ISEL6 = F0 + 300e3
CORE_PAIRS = {4: (0.625e-3, 0.625e-3), 5: (0.75e-3, 0.75e-3), 6: (0.875e-3, 0.875e-3)}
SOURCE_GM = (5e-3, 5e-3)
BIAS_NOISE = 1e-7
FM_100K = -103.0103
NEW_FILES = ["pn_isel_4", "pn_isel_6", "pn_core_4", "pn_core_5", "pn_core_6", "pn_source_gm", "pn_bias_noise",
             "pn_gm_noise", "pn_gm_check"]

# GM CHECK DEVICE
# 5 mS into 4000 ohm in parallel with 1/(0.1 mS) is a gain of 14.2857
CHECK_GM, CHECK_GDS, CHECK_GAIN = 5e-3, 1e-4, 14.2857


def write_run(folder):
    frequency = grid()
    y_res = np.full(len(frequency), G_RESONATOR, dtype=complex)
    total = lc_admittance(frequency, G_RESONATOR + G_CHIP)
    write_ac(folder / "pn_tank", frequency, 1 / total, y_res / total)
    noise_frequency = np.linspace(F0 - 200e3, F0 + 200e3, 5)
    write_noise(folder / "pn_noise", noise_frequency, np.full(5, np.sqrt(NOISE_SQ)), np.full(5, 1e-8))
    write_noise(folder / "pn_resistor", *resistor_densities(4000.0))
    for isel, resonance in ((4, F_ISEL4), (6, F_ISEL6)):
        admittance = lc_admittance(frequency, G_RESONATOR + G_CHIP, resonance)
        write_ac(folder / f"pn_isel_{isel}", frequency, 1 / admittance, y_res / admittance)
    for isel, pair in CORE_PAIRS.items():
        (folder / f"pn_core_{isel}").write_text(f"{pair[0]:g} {pair[1]:g}\n")
    (folder / "pn_source_gm").write_text(f"{SOURCE_GM[0]:g} {SOURCE_GM[1]:g}\n")
    bias_frequency = np.logspace(3, 7, 41)
    write_noise(folder / "pn_bias_noise", bias_frequency, np.full(41, 1e-3), np.full(41, BIAS_NOISE))
    write_noise(folder / "pn_gm_noise", np.array([1e4, 1e5]), np.full(2, 1e-8), np.full(2, 1e-8 * CHECK_GAIN))
    (folder / "pn_gm_check").write_text(f"{CHECK_GM:g} {CHECK_GDS:g}\n")


def test_estimate_of_a_written_run(tmp_path):
    write_run(tmp_path)
    result = pn.estimate(tmp_path, "typical", T)
    assert result["carrier_hz"] == pytest.approx(F0, rel=1e-9)
    assert result["slope_f"] == pytest.approx(2 * C, rel=1e-6)
    assert result["noise_sq"] == pytest.approx(NOISE_SQ)
    assert result["resonator_sq"] == pytest.approx(4 * K * T * G_RESONATOR)
    assert result["chip_sq"] == pytest.approx(NOISE_SQ - 4 * K * T * G_RESONATOR)
    assert result["swing_v"] == pytest.approx(0.4929)
    assert result["carriers_hz"][0] == pytest.approx(F_ISEL4, rel=1e-9)
    assert result["carriers_hz"][2] == pytest.approx(F_ISEL6, rel=1e-9)
    assert result["core_currents_a"] == pytest.approx([1.25e-3, 1.5e-3, 1.75e-3])
    assert result["sensitivity_hz_per_a"] == pytest.approx(1e9, rel=1e-6)
    assert result["source_gm_s"] == pytest.approx(10e-3)
    assert result["gm_ratio"] == pytest.approx(1.0, abs=1e-5)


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
    total = 10 * np.log10(10 ** (hand / 10) + 10 ** (FM_100K / 10))
    assert printed["pn_100k_thermal_dbc"] == [pytest.approx(hand, abs=1e-3)]
    assert printed["pn_100k_flicker_dbc"] == [pytest.approx(FM_100K, abs=1e-3)]
    assert printed["pn_100k_dbc"] == [pytest.approx(total, abs=1e-3)]
    assert printed["pn_1m_dbc"] == [pytest.approx(total - 20, abs=1e-3)]
    assert printed["df_di_hz_per_ua"] == [pytest.approx(1000.0, rel=1e-5)]
    assert printed["core_current_ua"] == [pytest.approx(1500.0)]
    assert printed["swing_v"] == [pytest.approx(0.4081)]
    curve = np.loadtxt(tmp_path / "phase_noise_curve.txt")
    assert curve.shape == (41, 4)
    assert curve[0, 0] == pytest.approx(1e3) and curve[-1, 0] == pytest.approx(1e7)
    assert curve[20, 1] == pytest.approx(total, abs=1e-3)
    assert curve[20, 2] == pytest.approx(hand, abs=1e-3)
    assert curve[20, 3] == pytest.approx(FM_100K, abs=1e-3)


def test_tank_noise_below_the_resonator_raises(tmp_path):
    write_run(tmp_path)
    frequency = np.linspace(F0 - 200e3, F0 + 200e3, 5)
    write_noise(tmp_path / "pn_noise", frequency, np.full(5, 1e-12), np.full(5, 1e-8))
    with pytest.raises(pn.PhaseNoiseError):
        pn.estimate(tmp_path, "typical", T)


@pytest.mark.parametrize("name", ["pn_tank", "pn_noise", "pn_resistor", *NEW_FILES])
def test_missing_file_raises(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(DataError):
        pn.estimate(tmp_path, "typical", T)


@pytest.mark.parametrize("name", ["pn_tank", "pn_noise", "pn_resistor", *NEW_FILES])
def test_garbled_file_raises(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).write_text("2.0e9 nan 2.0e9 1e-8\n2.1e9 1e-11 2.1e9\n")
    with pytest.raises(DataError):
        pn.estimate(tmp_path, "typical", T)


@pytest.mark.parametrize("text", ["0.001\n", "0.001 -0.001\n", "0.001 abc\n", "0.001 nan\n", ""])
def test_bad_core_pair_raises(tmp_path, text):
    write_run(tmp_path)
    (tmp_path / "pn_core_6").write_text(text)
    with pytest.raises(DataError):
        pn.estimate(tmp_path, "typical", T)


def test_main_fails_on_a_missing_bias_noise(tmp_path, monkeypatch):
    write_run(tmp_path)
    (tmp_path / "pn_bias_noise").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert pn.main() == 1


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
