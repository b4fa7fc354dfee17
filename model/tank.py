"""Carrier, conductance ratio, start-up and swing of the loaded resonator against the trim codes.

Equations are those of Guillot et al., "A 2GHz 65nm CMOS digitally-tuned BAW oscillator",
section II-B, with the chip side (core, banks, dividers and wiring) as its capacitance Cosc + Ct
and conductance Gosc.
"""

from dataclasses import dataclass

import numpy as np

from meas.carrier import steps_ppm

from .resonator import ModelError

BANDS = 5
COARSE_CODES = 17
FINE_CODES = 129
REFERENCE = (2, 8, 64)  # band, coarse, fine of the chip side's own run

# Loss across the tank besides the resonator and the banks at the reference code, mostly the
# core's coupling network (about 1.2 mS, measured for the phase-noise estimate). Only its
# share of the whole loss matters, through the swing against code.
OTHER_LOSS = 1.2e-3


@dataclass(frozen=True)
class ChipSide:
    """Capacitance and conductance across res_p and res_n at the reference code, each linear in
    frequency about `frequency`."""
    frequency: float
    capacitance: float
    capacitance_slope: float  # F/Hz
    conductance: float
    conductance_slope: float  # S/Hz

    def capacitance_at(self, frequency):
        return self.capacitance + self.capacitance_slope * (np.asarray(frequency) - self.frequency)

    def conductance_at(self, frequency):
        return self.conductance + self.conductance_slope * (np.asarray(frequency) - self.frequency)


@dataclass(frozen=True)
class Units:
    """Each switched unit's capacitance and conductance at the carrier, in thermometer order."""
    capacitance: np.ndarray
    conductance: np.ndarray

    def at_code(self, code, reference):
        """Capacitance and conductance added by going from the reference code to `code`."""
        c = np.concatenate([[0.0], np.cumsum(self.capacitance)])
        g = np.concatenate([[0.0], np.cumsum(self.conductance)])
        return c[code] - c[reference], g[code] - g[reference]


def parallel_resonance(resonator, chip_capacitance, iterations=50, tolerance=1e-4):
    """Carrier in Hz: the rising zero of Im(Y) near the parallel resonance, never the one by fs.

    Guillot, equations 6 and 7: f'p = fm sqrt((Cp + Cm)/Cp) with Cp = Ce + Cchip(f'p), iterated
    because Cchip moves with frequency. Equation 7 is lossless. The losses move the zero of Im(Y)
    by a first-order term, derived from the same BVD. With X = omega Lm - 1/(omega Cm), the
    motional arm adds Rm^2/X^3 to the susceptance and Re in series adds
    2 Re Re(Yin) |Im(Yin)| = 2 Re Rm omega^3 Cp^2 Cchip, at 1/X = omega Cp. Divided by the slope
    dB/domega = Cp + (Lm + 1/(omega^2 Cm)) omega^2 Cp^2, that is

        df/f = -Rm omega^2 Cp (Rm Cp + 2 Re Cchip) / (1 + (omega^2 Lm + 1/Cm) Cp),

    about -18 ppm here, which changes by about 3 ppm over the coarse range.
    `chip_capacitance` maps frequency (array) to Cchip.
    """
    fm, cm, ce = resonator.fm, resonator.cm, resonator.ce
    frequency = fm * np.sqrt(1 + cm / (ce + chip_capacitance(fm)))
    for _ in range(iterations):
        cp = ce + chip_capacitance(frequency)
        if np.any(cp <= 0):
            raise ModelError("tank capacitance is not positive")
        update = fm * np.sqrt((cp + cm) / cp)
        if np.all(np.abs(update - frequency) < tolerance):
            frequency = update
            break
        frequency = update
    else:
        raise ModelError("the parallel resonance did not converge")

    cchip = chip_capacitance(frequency)
    cp = ce + cchip
    omega = 2 * np.pi * frequency
    rm, lm, re = resonator.rm, resonator.lm, resonator.re
    loss_shift = -rm * omega ** 2 * cp * (rm * cp + 2 * re * cchip) / (1 + (omega ** 2 * lm + 1 / cm) * cp)
    return frequency * (1 + loss_shift)


class Model:
    """The macro's tank at one corner: the resonator, the chip side at the reference code, and the
    band, coarse and fine units."""

    def __init__(self, resonator, chip, band, coarse, fine):
        if len(band.capacitance) != BANDS - 1 or len(coarse.capacitance) != COARSE_CODES - 1 \
                or len(fine.capacitance) != FINE_CODES - 1:
            raise ModelError("unit counts are not 4 band, 16 coarse and 128 fine")
        self.resonator = resonator
        self.chip = chip
        self.band = band
        self.coarse = coarse
        self.fine = fine

    # ADDED CAPACITANCE AND CONDUCTANCE
    def added(self, band, coarse, fine):
        """Capacitance and conductance added to the chip side from the reference code, broadcast
        over the code arrays."""
        band, coarse, fine = (np.asarray(code) for code in (band, coarse, fine))
        cb, gb = self.band.at_code(band, REFERENCE[0])
        cc, gc = self.coarse.at_code(coarse, REFERENCE[1])
        cf, gf = self.fine.at_code(fine, REFERENCE[2])
        return cb + cc + cf, gb + gc + gf

    def chip_capacitance(self, band, coarse, fine):
        added, _ = self.added(band, coarse, fine)
        return lambda frequency: self.chip.capacitance_at(frequency) + added

    def chip_conductance(self, band, coarse, fine, frequency):
        _, added = self.added(band, coarse, fine)
        return self.chip.conductance_at(frequency) + added

    # CARRIER
    def carrier(self, band, coarse, fine, error_ppm=0.0):
        resonator = self.resonator.shifted(error_ppm)
        return parallel_resonance(resonator, self.chip_capacitance(band, coarse, fine))

    def codes(self):
        return np.ix_(np.arange(BANDS), np.arange(COARSE_CODES), np.arange(FINE_CODES))

    def table(self, error_ppm=0.0):
        """AC carrier in Hz at every band, coarse and fine code, shape (5, 17, 129)."""
        return self.carrier(*self.codes(), error_ppm=error_ppm)

    # START-UP
    def susceptance_slope(self, band, coarse, fine, frequency, error_ppm=0.0):
        """dB/domega of the whole tank at `frequency`."""
        resonator = self.resonator.shifted(error_ppm)
        capacitance = self.chip_capacitance(band, coarse, fine)
        step = 1e-7 * frequency

        def susceptance(f):
            return resonator.admittance(f).imag + 2 * np.pi * f * capacitance(f)

        return (susceptance(frequency + step) - susceptance(frequency - step)) / (2 * np.pi * 2 * step)

    def conductances(self, band, coarse, fine, error_ppm=0.0):
        """Carrier, chip conductance and resonator conductance there."""
        frequency = self.carrier(band, coarse, fine, error_ppm)
        chip = self.chip_conductance(band, coarse, fine, frequency)
        resonator = self.resonator.shifted(error_ppm).admittance(frequency).real
        return frequency, chip, resonator

    def conductance_ratio(self, band, coarse, fine, error_ppm=0.0):
        """-Gosc/Gresonator at the carrier, the margin of Guillot's start-up condition (equation 5)."""
        _, chip, resonator = self.conductances(band, coarse, fine, error_ppm)
        return -chip / resonator

    def startup_tau(self, band, coarse, fine, error_ppm=0.0):
        """Envelope time constant in seconds while the swing is small.

        The envelope grows as exp(sigma t), where Y(j omega + sigma) = 0. To first order
        G + sigma dB/domega = 0, so tau = (dB/domega) / (|Gosc| - Gresonator). With the loaded
        Q = omega (dB/domega) / (2 Gresonator) that is 2 Q / (omega (ratio - 1)).
        """
        frequency, chip, resonator = self.conductances(band, coarse, fine, error_ppm)
        net = -chip - resonator
        if np.any(net <= 0):
            raise ModelError("the tank does not grow at some code")
        return self.susceptance_slope(band, coarse, fine, frequency, error_ppm) / net

    # SWING AND LARGE-SIGNAL SHIFT
    def loss(self, band, coarse, fine, error_ppm=0.0, other_loss=OTHER_LOSS):
        """Loss conductance across the tank at the carrier: the resonator's, the units' change
        from the reference code, and the rest of the chip's at the reference code."""
        frequency, _, resonator = self.conductances(band, coarse, fine, error_ppm)
        _, units = self.added(band, coarse, fine)
        return resonator + units + other_loss

    def swing_ratio(self, band, coarse, fine, error_ppm=0.0, other_loss=OTHER_LOSS):
        """Swing over the swing at the reference code. The core is current limited, so the swing
        goes as the inverse of the tank's loss conductance."""
        reference = self.loss(*REFERENCE, error_ppm=error_ppm, other_loss=other_loss)
        return reference / self.loss(band, coarse, fine, error_ppm, other_loss)

    def running_offset_ppm(self, swing_mid, k, error_ppm=0.0, other_loss=OTHER_LOSS):
        """Running carrier at every code, in ppm from the running carrier at the reference code
        with no resonator error, shape (5, 17, 129)."""
        ac = self.table(error_ppm)
        ac_mid = self.carrier(*REFERENCE)
        swing = swing_mid * self.swing_ratio(*self.codes(), error_ppm=error_ppm, other_loss=other_loss)
        ratio = (ac / ac_mid) * (1 + shift_ppm(swing, k) * 1e-6) / (1 + shift_ppm(swing_mid, k) * 1e-6)
        return (ratio - 1) * 1e6

    def running_table(self, f_running_mid, swing_mid, k, error_ppm=0.0, other_loss=OTHER_LOSS):
        """Running carrier in Hz at every code, shape (5, 17, 129), anchored at the running
        carrier measured at the reference code (band 2, coarse 8, fine 64) with no resonator
        error, its swing (V peak differential) and the corner's shift coefficient k (ppm/V^2)."""
        if not f_running_mid > 0 or not swing_mid > 0:
            raise ModelError("running carrier and swing at mid code must be positive")
        return f_running_mid * (1 + self.running_offset_ppm(swing_mid, k, error_ppm, other_loss) * 1e-6)


def shift_ppm(swing, k):
    """Running carrier below the AC carrier, -k A^2, for a peak differential swing A in volts."""
    return -k * np.asarray(swing, dtype=float) ** 2


def shift_coefficient(f_ac, f_running, swing):
    """k in ppm/V^2 from an AC carrier and the running carrier at the same code and swing."""
    if not swing > 0:
        raise ModelError("swing must be positive")
    return -(f_running / f_ac - 1) * 1e6 / swing ** 2


# BANK LINEARITY
def dnl(frequencies, reference):
    """Each step less the mean step, in ppm and in LSB (mean steps)."""
    steps = steps_ppm(frequencies, reference)
    mean = steps.mean()
    if not mean > 0:
        raise ModelError("the bank does not lower the carrier")
    return steps - mean, steps / mean - 1


def inl(frequencies, reference):
    """Distance of each code's carrier from the line through the end codes, in ppm and LSB."""
    frequencies = np.asarray(frequencies, dtype=float)
    offsets = (frequencies / reference - 1) * 1e6
    line = np.linspace(offsets[0], offsets[-1], len(offsets))
    mean = (offsets[0] - offsets[-1]) / (len(offsets) - 1)
    if not mean > 0:
        raise ModelError("the bank does not lower the carrier")
    return offsets - line, (offsets - line) / mean
