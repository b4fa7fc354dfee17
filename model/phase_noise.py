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

The noise current holds the thermal noise of the core and the resonator at the carrier only.
Upconverted flicker noise is left out, so the curve falls at 20 dB a decade at every offset.
"""

import os
import sys
from pathlib import Path

import numpy as np

from meas import carrier
from meas.post import STEADY_STATE, emit, recorded_tank_peak
from meas.spicedata import DataError, read_columns, tank_admittance

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
RESISTOR_TOLERANCE = 0.03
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


# BENCH

def estimate(folder, corner, temperature):
    resistance, resistor_ratio = resistor_check(*read_noise(folder / "pn_resistor"), temperature)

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
    return {
        "carrier_hz": f0,
        "slope_f": slope,
        "noise_sq": noise_sq,
        "chip_sq": chip_sq,
        "resonator_sq": resonator_sq,
        "swing_v": swing,
        "resistor_ohm": resistance,
        "resistor_ratio": resistor_ratio,
    }


def write_curve(path, result, corner):
    offsets = CURVE_OFFSETS_HZ
    levels = phase_noise_dbc(result["noise_sq"], result["slope_f"], result["swing_v"], offsets)
    header = (f"Phase noise estimate at {corner}, written by model.phase_noise from .noise at the operating point\n"
              "in Leeson's form, thermal noise at the carrier only (no flicker)\n"
              "offset_hz dbc_per_hz")
    np.savetxt(path, np.column_stack([offsets, levels]), fmt="%.6g", header=header)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        print("error: SIGNOFF_DIR and SIGNOFF_CORNER must be set", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        result = estimate(folder, corner, temperature_kelvin())
        noise_sq, slope, swing = result["noise_sq"], result["slope_f"], result["swing_v"]
        print("phase noise: an estimate from .noise at the operating point in Leeson's form, "
              "thermal noise at the carrier only")
        emit("pn_100k_dbc", phase_noise_dbc(noise_sq, slope, swing, 100e3))
        emit("pn_1m_dbc", phase_noise_dbc(noise_sq, slope, swing, 1e6))
        emit("noise_current_pa_rthz", np.sqrt(noise_sq) * 1e12)
        emit("noise_chip_pa_rthz", np.sqrt(result["chip_sq"]) * 1e12)
        emit("noise_resonator_pa_rthz", np.sqrt(result["resonator_sq"]) * 1e12)
        emit("susceptance_slope_pf", slope * 1e12)
        emit("swing_v", swing)
        emit("carrier_hz", result["carrier_hz"])
        emit("resistor_ohm", result["resistor_ohm"])
        emit("resistor_noise_ratio", result["resistor_ratio"])
        write_curve(folder / "phase_noise_curve.txt", result, corner)
    except (DataError, carrier.CarrierError, PhaseNoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
