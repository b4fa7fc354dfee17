"""Phase noise of the running macro at band 2, coarse 8, fine 64: an estimate, not a simulation.

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
current across the tank is taken from .noise at the operating point, at the carrier, and put into
Leeson's form (D. B. Leeson, "A simple model of feedback oscillator noise spectrum", Proc. IEEE,
vol. 54, no. 2, 1966). Within the resonator's half bandwidth and above the flicker corner, it reads

    L(df) = (2 F k T / Ps) (f0 / (2 Q df))^2

with Ps the carrier power dissipated in the tank's loss and F the noise factor of the sustaining
circuit, as T. H. Lee and A. Hajimiri write it ("Oscillator phase noise: a tutorial", IEEE J.
Solid-State Circuits, vol. 35, no. 3, 2000). The tests check the tank form below against it.

We write it for the tank. A noise current of one-sided density i_n^2 across a tank whose
admittance near the carrier is j B' (w - w0) gives a voltage density i_n^2 |Z|^2 at each offset.
Half of it is phase, and the carrier's mean square is A^2 / 2 for a peak differential swing A, so

    L(df) = i_n^2 |Z(df)|^2 / A^2,    |Z(df)| = 1 / (B' 2 pi df)

B' = dB/dw is the slope of the whole tank's susceptance at the carrier. The real part is taken as
zero, as in steady state, where the core's large-signal conductance cancels the loss. The
small-signal admittance has a negative real part there and must not be used for |Z|. For a
parallel RLC tank, B' = 2C, Q = w0 C R, i_n^2 = 4 F k T / R and Ps = A^2 / (2 R) turn the second
form into the first.

The noise current holds the thermal noise of the core and the resonator at the carrier. To it we
add the low-frequency noise of the core current, which frequency-modulates the carrier through
the sensitivity df/dI of the AC carrier to the core current. A frequency noise of one-sided
density S_f = (df/dI)^2 S_I gives a phase noise density S_f / fm^2, half of it in each sideband:

    L(fm) = (df/dI)^2 S_I(fm) / (2 fm^2)

df/dI is a central difference over isel 4 to 6, the core current being the sum of both core
drain currents. S_I is the noise of pbias times the summed gm of both source devices, since
pbias drives both alike. The source devices' own drain noise is left out: each is 50 fingers of
the reference device that sets pbias, so its own noise power is about 1/50 of the reference
noise it copies in its branch, and 1/100 of the sum's.
"""

import os
import sys
from pathlib import Path

import numpy as np

from meas import carrier
from meas.post import STEADY_STATE, carrier_of, emit, recorded_tank_peak
from meas.spicedata import DataError, read_columns, tank_admittance

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
RESISTOR_TOLERANCE = 0.03
GM_TOLERANCE = 0.03
SLOPE_SPAN_HZ = 200e3
CURVE_OFFSETS_HZ = np.logspace(3, 7, 41)


class PhaseNoiseError(Exception):
    pass


# READERS

def read_noise(path):
    """Frequency, input-referred and output noise densities of a .noise wrdata file."""
    data = read_columns(path, 4)
    frequency = data[:, 0]
    if not np.array_equal(data[:, 2], frequency):
        raise DataError(f"{path}: frequency columns disagree")
    if np.any(np.diff(frequency) <= 0):
        raise DataError(f"{path}: frequency does not rise")
    inoise, onoise = data[:, 1], data[:, 3]
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise DataError(f"{path}: noise density that is not positive")
    return frequency, inoise, onoise


def read_pair(path):
    """The two positive numbers that the deck echoed on one line for the two core branches."""
    try:
        fields = Path(path).read_text().split()
    except OSError as error:
        raise DataError(f"{path}: {error}") from error
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise DataError(f"{path}: {error}") from error
    if len(values) != 2 or not all(np.isfinite(values)) or min(values) <= 0:
        raise DataError(f"{path}: expected two positive numbers, found {fields}")
    return values


def temperature_kelvin():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise PhaseNoiseError("SIGNOFF_TEMP is not set")
    try:
        celsius = float(text)
    except ValueError as error:
        raise PhaseNoiseError(f"SIGNOFF_TEMP = {text!r} is not a number") from error
    return celsius + CELSIUS


# TANK

def susceptance_slope(frequency, admittance, at, span=SLOPE_SPAN_HZ):
    """dB/dw of Im(Y) at one frequency, from a cubic through the points within span of it."""
    frequency = np.asarray(frequency, dtype=float)
    near = np.abs(frequency - at) <= span
    if np.count_nonzero(near) < 5 or not frequency[near][0] < at < frequency[near][-1]:
        raise PhaseNoiseError(f"fewer than 5 points around {at:g} Hz for the susceptance slope")
    offset = (frequency[near] - at) / span
    poly = np.polynomial.Polynomial.fit(offset, np.imag(admittance)[near], 3, domain=[-1, 1],
                                        window=[-1, 1])
    slope = poly.deriv()(0.0) / span / (2 * np.pi)
    if slope <= 0:
        raise PhaseNoiseError(f"susceptance falls at {at:g} Hz, which is no carrier")
    return slope


def density_at(frequency, density, at):
    """Squared noise density at one frequency, interpolated within the analysed points."""
    if not frequency[0] <= at <= frequency[-1]:
        raise PhaseNoiseError(f"{at:g} Hz lies outside the noise analysis")
    return float(np.interp(at, frequency, np.asarray(density) ** 2))


# LEESON

def tank_impedance(slope, offset):
    return 1.0 / (slope * 2 * np.pi * np.asarray(offset, dtype=float))


def phase_noise_dbc(noise_current_sq, slope, swing, offset):
    """L(df) in dBc/Hz for a one-sided noise current density across the tank and a peak swing."""
    if noise_current_sq <= 0 or slope <= 0 or swing <= 0:
        raise PhaseNoiseError("noise, slope and swing must be positive")
    ratio = noise_current_sq * tank_impedance(slope, offset) ** 2 / swing ** 2
    return 10 * np.log10(ratio)


# CORE CURRENT

def current_sensitivity(carriers, currents):
    """df/dI in Hz/A, a central difference over the settings below and above the running one."""
    (f_low, _, f_high), (i_low, i_mid, i_high) = carriers, currents
    if not i_low < i_mid < i_high:
        raise PhaseNoiseError(f"core current does not rise with isel: {i_low:g}, {i_mid:g}, {i_high:g} A")
    return (f_high - f_low) / (i_high - i_low)


def log_interpolate(frequency, density_sq, at):
    """A squared density at the given offsets, interpolated on log scales within the analysis."""
    at = np.asarray(at, dtype=float)
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise PhaseNoiseError(f"offsets outside the bias noise analysis ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density_sq)))


def fm_phase_noise_dbc(sensitivity, current_sq, offset):
    """L(fm) in dBc/Hz for a current noise density that moves the carrier by sensitivity Hz/A."""
    offset = np.asarray(offset, dtype=float)
    if np.any(np.asarray(current_sq) <= 0) or sensitivity == 0 or np.any(offset <= 0):
        raise PhaseNoiseError("current noise, sensitivity and offset must be non-zero")
    return 10 * np.log10(sensitivity ** 2 * np.asarray(current_sq) / (2 * offset ** 2))


def power_sum_dbc(*levels):
    return 10 * np.log10(sum(10 ** (np.asarray(level) / 10) for level in levels))


# RESISTOR CHECK

def resistor_check(frequency, inoise, onoise, temperature, tolerance=RESISTOR_TOLERANCE):
    """Resistance and the ratio of its noise current to 4kT/R, which must be 1 within tolerance.

    The resistance is onoise over inoise, so inoise * onoise = 4kT for any value of it.
    """
    resistance = onoise / inoise
    ratio = inoise * onoise / (4 * BOLTZMANN * temperature)
    if np.any(np.abs(ratio - 1) > tolerance):
        worst = ratio[np.argmax(np.abs(ratio - 1))]
        raise PhaseNoiseError(f"resistor noise is {worst:.4g} times 4kT/R, so .noise is not trusted")
    return float(np.mean(resistance)), float(ratio[np.argmax(np.abs(ratio - 1))])


def gm_check(frequency, inoise, onoise, gm, gds, resistance, tolerance=GM_TOLERANCE):
    """Ratio of the check device's gate-to-drain gain to gm / (1/R + gds), which must be 1 within tolerance."""
    ratio = (onoise / inoise) * (1 / resistance + gds) / gm
    worst = float(ratio[np.argmax(np.abs(ratio - 1))])
    if abs(worst - 1) > tolerance:
        raise PhaseNoiseError(f"check device's gain is {worst:.4g} times gm / (1/R + gds), so its gm is not trusted")
    return worst


# BENCH

def estimate(folder, corner, temperature):
    resistance, resistor_ratio = resistor_check(*read_noise(folder / "pn_resistor"), temperature)
    gm_ratio = gm_check(*read_noise(folder / "pn_gm_noise"), *read_pair(folder / "pn_gm_check"), resistance)

    frequency, total, resonator = tank_admittance(folder / "pn_tank")
    f0 = carrier.carrier(frequency, total, frequency[0], frequency[-1])
    slope = susceptance_slope(frequency, total, f0)

    noise_frequency, inoise, _ = read_noise(folder / "pn_noise")
    noise_sq = density_at(noise_frequency, inoise, f0)
    resonator_sq = 4 * BOLTZMANN * temperature * float(np.interp(f0, frequency, resonator.real))
    chip_sq = noise_sq - resonator_sq
    if resonator_sq <= 0 or chip_sq <= 0:
        raise PhaseNoiseError(f"tank noise {noise_sq:.4g} A^2/Hz does not exceed the resonator's "
                              f"own {resonator_sq:.4g} A^2/Hz")

    try:
        swing = recorded_tank_peak(STEADY_STATE, corner)
    except DataError as error:
        raise PhaseNoiseError(f"phase noise needs the corner's recorded steady swing: {error}") from error

    carriers = [carrier_of(folder / "pn_isel_4"), f0, carrier_of(folder / "pn_isel_6")]
    currents = [sum(read_pair(folder / f"pn_core_{isel}")) for isel in (4, 5, 6)]
    sensitivity = current_sensitivity(carriers, currents)
    source_gm = sum(read_pair(folder / "pn_source_gm"))
    bias_frequency, _, bias_noise = read_noise(folder / "pn_bias_noise")
    return {
        "carrier_hz": f0,
        "slope_f": slope,
        "noise_sq": noise_sq,
        "chip_sq": chip_sq,
        "resonator_sq": resonator_sq,
        "swing_v": swing,
        "resistor_ohm": resistance,
        "resistor_ratio": resistor_ratio,
        "gm_ratio": gm_ratio,
        "carriers_hz": carriers,
        "core_currents_a": currents,
        "sensitivity_hz_per_a": sensitivity,
        "source_gm_s": source_gm,
        "bias_frequency": bias_frequency,
        "bias_noise_sq": bias_noise ** 2,
    }


def levels(result, offsets):
    """Thermal, core current and total phase noise in dBc/Hz at the given offsets."""
    thermal = phase_noise_dbc(result["noise_sq"], result["slope_f"], result["swing_v"], offsets)
    current_sq = result["source_gm_s"] ** 2 * log_interpolate(result["bias_frequency"], result["bias_noise_sq"], offsets)
    flicker = fm_phase_noise_dbc(result["sensitivity_hz_per_a"], current_sq, offsets)
    return power_sum_dbc(thermal, flicker), thermal, flicker


def write_curve(path, result, corner):
    offsets = CURVE_OFFSETS_HZ
    header = (f"Phase noise estimate at {corner}, written by model.phase_noise from .noise at the operating point:\n"
              "thermal noise at the carrier in Leeson's form, and the core current's low-frequency noise\n"
              "through the carrier's sensitivity to it\n"
              "offset_hz total_dbc_per_hz thermal_dbc_per_hz flicker_dbc_per_hz")
    np.savetxt(path, np.column_stack([offsets, *levels(result, offsets)]), fmt="%.6g", header=header)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        print("error: SIGNOFF_DIR and SIGNOFF_CORNER must be set", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        result = estimate(folder, corner, temperature_kelvin())
        total, thermal, flicker = levels(result, np.array([100e3, 1e6]))
        print("phase noise: an estimate from .noise at the operating point, thermal noise at the carrier "
              "in Leeson's form and the core current's noise through the carrier's sensitivity to it")
        emit("pn_100k_dbc", total[0])
        emit("pn_100k_thermal_dbc", thermal[0])
        emit("pn_100k_flicker_dbc", flicker[0])
        emit("pn_1m_dbc", total[1])
        emit("df_di_hz_per_ua", result["sensitivity_hz_per_a"] * 1e-6)
        emit("core_current_ua", result["core_currents_a"][1] * 1e6)
        emit("source_gm_ms", result["source_gm_s"] * 1e3)
        bias_sq = log_interpolate(result["bias_frequency"], result["bias_noise_sq"], 100e3)
        emit("bias_noise_100k_nv_rthz", np.sqrt(bias_sq) * 1e9)
        emit("core_noise_100k_pa_rthz", np.sqrt(bias_sq) * result["source_gm_s"] * 1e12)
        emit("noise_current_pa_rthz", np.sqrt(result["noise_sq"]) * 1e12)
        emit("noise_chip_pa_rthz", np.sqrt(result["chip_sq"]) * 1e12)
        emit("noise_resonator_pa_rthz", np.sqrt(result["resonator_sq"]) * 1e12)
        emit("susceptance_slope_pf", result["slope_f"] * 1e12)
        emit("swing_v", result["swing_v"])
        emit("carrier_hz", result["carrier_hz"])
        emit("resistor_ohm", result["resistor_ohm"])
        emit("resistor_noise_ratio", result["resistor_ratio"])
        emit("gm_check_ratio", result["gm_ratio"])
        write_curve(folder / "phase_noise_curve.txt", result, corner)
    except (DataError, carrier.CarrierError, PhaseNoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
