"""Readers for ngspice wrdata files."""

import numpy as np


class DataError(Exception):
    pass


def read_columns(path, columns, header_lines=0):
    """Rows of a wrdata file as a 2-D array with exactly `columns` columns."""
    try:
        data = np.loadtxt(path, ndmin=2, skiprows=header_lines)
    except (OSError, ValueError) as error:
        raise DataError(f"{path}: {error}") from error
    if data.size == 0:
        raise DataError(f"{path}: no rows")
    if data.shape[1] != columns:
        raise DataError(f"{path}: {data.shape[1]} columns, expected {columns}")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: value that is not a number")
    return data


def read_ac(path, vectors):
    """Frequency and the complex vectors of an AC wrdata file (frequency, re, im per vector)."""
    data = read_columns(path, 3 * vectors)
    frequency = data[:, 0]
    for index in range(1, vectors):
        if not np.array_equal(data[:, 3 * index], frequency):
            raise DataError(f"{path}: frequency columns disagree")
    if np.any(np.diff(frequency) <= 0):
        raise DataError(f"{path}: frequency does not rise")
    values = [data[:, 3 * i + 1] + 1j * data[:, 3 * i + 2] for i in range(vectors)]
    return frequency, values


def read_tran(path, vectors):
    """Time and the real vectors of a transient wrdata file (time, value per vector)."""
    data = read_columns(path, 2 * vectors)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise DataError(f"{path}: time runs backwards")
    return time, [data[:, 2 * i + 1] for i in range(vectors)]


def tank_admittance(path):
    """Total and resonator admittance from a probe run with 1 A injected into res_p.

    The file holds v(res_p,res_n) and the resonator's terminal current.
    """
    frequency, (voltage, resonator_current) = read_ac(path, 2)
    if np.any(voltage == 0):
        raise DataError(f"{path}: zero tank voltage")
    total = 1.0 / voltage
    resonator = resonator_current / voltage
    return frequency, total, resonator
