"""The model's parameters from the files of its block runs (benches/model_macro.spice and the banks
alone, benches/banks_alone_run.spice)."""

from pathlib import Path

import numpy as np

from meas.spicedata import read_ac, tank_admittance

from .resonator import ModelError, read_resonator
from .tank import BANDS, COARSE_CODES, FINE_CODES, ChipSide, Model, Units, parallel_resonance

FINE_MEASURED = tuple(range(0, FINE_CODES, 16))


def bank_admittance(path):
    """Differential admittance of a bank on its own, from the node voltage and both source
    currents (a source's current flows into its positive node, out of the bank)."""
    frequency, (voltage, current_p, current_n) = read_ac(path, 3)
    if np.any(voltage == 0):
        raise ModelError(f"{path}: zero drive voltage")
    return frequency, -(current_p - current_n) / 2 / voltage


def at_frequency(path, frequency):
    """Capacitance and conductance of a bank on its own at one frequency."""
    grid, admittance = bank_admittance(path)
    if not grid[0] <= frequency <= grid[-1]:
        raise ModelError(f"{path}: {frequency:g} Hz lies outside the sweep")
    capacitance = np.interp(frequency, grid, admittance.imag / (2 * np.pi * grid))
    conductance = np.interp(frequency, grid, admittance.real)
    return capacitance, conductance


def chip_side(path):
    """Chip side at the reference code, total less resonator admittance, fitted linear in
    frequency about the middle of the sweep."""
    frequency, total, resonator = tank_admittance(path)
    if len(frequency) < 3:
        raise ModelError(f"{path}: too few points for a slope")
    chip = total - resonator
    centre = 0.5 * (frequency[0] + frequency[-1])
    capacitance = chip.imag / (2 * np.pi * frequency)
    c_slope, c_value = np.polyfit(frequency - centre, capacitance, 1)
    g_slope, g_value = np.polyfit(frequency - centre, chip.real, 1)
    return ChipSide(centre, c_value, c_slope, g_value, g_slope)


def units(totals, name):
    """Each unit's capacitance and conductance from the bank's totals at successive codes."""
    capacitance = np.diff([c for c, _ in totals])
    conductance = np.diff([g for _, g in totals])
    if np.any(capacitance <= 0):
        raise ModelError(f"a {name} unit adds no capacitance: {capacitance}")
    return capacitance, conductance


def from_folder(folder, resonator=None, banks=None):
    """The model at the corner of the block runs in `folder`, with the banks' files in `banks`
    (default `folder`)."""
    folder = Path(folder)
    banks = Path(banks) if banks is not None else folder
    resonator = resonator or read_resonator()
    chip = chip_side(folder / "model_chip")

    # Units are taken at the reference code's carrier, where the chip side is as measured.
    carrier = float(parallel_resonance(resonator, chip.capacitance_at))

    band = [at_frequency(banks / f"model_coarse_band{code}", carrier) for code in range(BANDS)]
    coarse = [at_frequency(banks / f"model_coarse_code{code}", carrier) for code in range(COARSE_CODES)]
    fine = [at_frequency(banks / f"model_fine_code{code}", carrier) for code in FINE_MEASURED]

    band_units = Units(*units(band, "band"))
    coarse_units = Units(*units(coarse, "coarse"))
    fine_c, fine_g = units(fine, "fine")
    group = FINE_MEASURED[1] - FINE_MEASURED[0]
    fine_units = Units(np.repeat(fine_c / group, group), np.repeat(fine_g / group, group))
    return Model(resonator, chip, band_units, coarse_units, fine_units)
